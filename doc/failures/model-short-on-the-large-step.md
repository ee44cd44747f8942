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

The large step with the summing nodes and the pair's drain currents saved
(tt, 27 C, outside signoff) shows where the model parts from the
transistors. The pair's differential current follows tanh of the pin
voltage within 2 % on the way out of slewing, and the stage-2 input o1
moves by the same amount per V/us of output slope in the closed and the
open loop. The pins, however, carry about 4 mV more drive late in the step
than the model's, more than the outputs' difference gives through the
feedback network. The pins' own current accounts for it: with 0 V
sources in series with the OTA's inputs (same step, hsa mode), about
1.2 uA differential flows out of the pins while the pair is steered and
its pin voltage falls, 6 to 7 mV across the summing nodes' 5.4 kOhm. The
steered pair's tail follows the on-side gate, which a small-signal
analysis never moves, so the feedback transfer from AC holds none of it.
Modelled as extra summing-node capacitance while steered (0.8 times the
node's own, from that current), it moves the large step from -19.3 % to
-21.3 % and its overshoot from 0.057 % to 0.070 %. About four times that
capacitance would be needed to reach the transistors' overshoot, so it
is not the whole cause, and the model keeps no such term.

Three attempts were made, each compared at tt, 27 C against the
transistors' 81.0 ns. The first and third were run on the model bench's
own decks and records outside signoff, where ngspice ran without the
kit's hsa compatibility mode that signoff's runs select. There the
open-loop slope reads 21.1 V/us in place of 22.2 V/us, and the kept
structure reads -17.4 % in place of the model bench's -19.3 %.

| Attempt | Large step | Small step |
|---|---|---|
| Three poles and a signed zero fitted to the loop gain, all after the slewing pair | 68.7 ns, -15.2 % | -0.8 % |
| The summing nodes' pole taken out of the fit from the feedback network's own transfer and put before the pair, on source and feedback alike (kept; model bench) | 65.4 ns, -19.3 % | -4.0 % |
| The pair's characteristic sharper than tanh: square law, and a hard clip as its limit; then an open-loop drive that ramps down during the slew, as the closed loop's pins do | -23.4 % and -10.2 %; -17.9 % with the ramped drive | not compared; -3.9 % with the ramped drive |

A measured pair characteristic lies between tanh (weak inversion) and the
square law (strong inversion), so it can't close the gap. The second
structure is kept because it is the circuit's: the summing node's pole
acts on the source and the output alike, ahead of the pair, and the
open-loop record is taken with the pins driven directly. model_settling
(tt) and model_settling_range (27 C at each corner) stay open in
signoff/pending with these figures.
