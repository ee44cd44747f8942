# Planted fault aimed at a stretch row

Once the model's settling no longer caught quarter_bias_reference, the
fault was aimed at sndr_stretch, which the model bench reads at 28 to
32 dB under the fault. The first CI run with it failed the faults check:
"no item of spec:sndr_stretch went from pass to fail (error run: the check
judged nothing)". signoff reports a stretch row as a note and judges no
item of it, so no fault can fail it.

Fix: the project row model_sndr holds the model's SNDR to the same 64 dB
as a judged row at each corner's own temperature, and the fault is aimed
at it.
