# Model short on the large step at 27 C

With every parameter from block simulations, the model settles the 100 mV
step through mid-rail within 1.4 to 6.5 % of the transistors at every
corner and temperature, but it settles the 0.8 V step 19 to 23 % early at
27 C (model bench, `signoff sim signoff/riecomp.toml model --corner C`,
extracted ota). At tt, 27 C the transistors overshoot by 0.187 % and
settle at 81.0 ns, when the overshoot decays back into the 0.1 % band. The
model overshoots by only 0.057 %, so it settles at its first entry into
the band, at 65.4 ns. At -40 C both overshoots are under 0.1 % and the
model is within 13.1 %. At 85 C both are over 0.1 % and it is within
9.3 %.

Comparing the model's pin voltage and output slope with the transistors'
(tt, 27 C, the large step with the summing nodes saved) shows that the
transistors' pair stays more steered late in the step than the pair's
tanh gives, so the transistors come out of slewing with more speed and
overshoot more.

Three attempts were made, each compared at tt, 27 C against 81.0 ns:

| Attempt | Large step | Small step |
|---|---|---|
| Three poles and a signed zero fitted to the loop gain, all after the slewing pair | 68.7 ns, -15.2 % | -0.8 % |
| The summing nodes' pole taken out of the fit from the feedback network's own transfer and put before the pair, on source and feedback alike (kept) | 65.4 ns, -19.3 % | -4.0 % |
| The pair's characteristic sharper than tanh: square law, and a hard clip as its limit; then an open-loop drive that ramps down during the slew, as the closed loop's pins do | -23.4 % and -10.2 %; -17.9 % with the ramped drive | not compared; -3.9 % with the ramped drive |

A measured pair characteristic lies between tanh (weak inversion) and the
square law (strong inversion), so it can't close the gap. The second
structure is kept because it is the circuit's: the summing node's pole
acts on the source and the output alike, ahead of the pair, and the
open-loop record is taken with the pins driven directly. model_settling
(tt) and model_settling_range (27 C at each corner) stay open in
signoff/pending with these figures.
