# CMFB margin accepted a negated loop gain

The cmfb bench opens the common-mode loop between cmo and cmi, where a
second, positive common-mode path stays closed (design failure note
"Common-mode loop opened at cmo reads as positive feedback"). The opened
stage then has one right-half-plane pole, and the loop gain starts near
-180 degrees. benches/cmfb.py took that pole count from the sign of the
very loop gain it judged: a negative real part at the lowest frequency
meant one pole, a positive one meant none. A loop gain of either sign was
therefore read as stable.

A swapped error-pair input negates the CMFB path, and with it the loop
gain. The loop gains of the cmfb bench (`signoff sim signoff/riecomp.toml
cmfb --corner X` at commit bcaa1f2, extracted ota), negated and read with
that commit's cmfb.py and measure.py, give these worst margins over the
eight codes, every one at code 0:

| Corner | -40 C | 27 C | 85 C |
|---|---|---|---|
| tt | 254.96 deg | 253.53 deg | 252.67 deg |
| ss_cold | 257.12 deg | 255.86 deg | 255.09 deg |
| ff_hot | 251.83 deg | 250.25 deg | 249.35 deg |

Each passed the 50 degree row. The loop gains as simulated have a
negative real part at 100 Hz at every code, corner and temperature of
those runs (-28.5 at ss_cold, -40 C to -48.9 at ff_hot, 85 C), as the
second path's gain above one requires.

Fix: the pole count is the circuit's. cmfb.py states one opened
right-half-plane pole (OPENED_POLES) and never reads it from the gain.
measure.phase_margin raises when the phase at the lowest frequency lies
more than 135 degrees behind or 45 degrees ahead of the start that the
stated count gives (0 or -180 degrees), and when the phase at the crossover
lies above 0, a margin above 180 degrees. The differential loop (trim and
model benches) states no opened pole and gets the same check. The 72
negated loop gains above now raise. A change to the stage that brings the
second path's gain below one will fail the cmfb bench too, and the count
must then be revisited. tests/test_benches.py holds a linear network with
the same break and inner loop, read through the bench's own files, with
the error amplifier's sign flipped at one code and at every code.
