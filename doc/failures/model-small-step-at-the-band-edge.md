# Model misses the small step where its overshoot meets the band

With M5 at 72/1, the CMFB's 1:1 mirror and the trim bank's shunts, the
typical part trims to Q = 0.555 in place of 0.565, and the 100 mV step's
overshoot sits just above the 0.1 % band. In the CI run of commit 0b07b94
(extracted ota) the model settles the 100 mV step 25.4 % early at tt,
27 C, 24.6 % at ss_cold, 27 C and 20.0 % at ff_hot, -40 C (row
model_small, at most 15 %). The other six points agree within 1.8 to
8.8 %. Before these changes the same row read 6.54 % at worst.

At tt, 27 C the transistors overshoot the 100 mV step by 0.148 % and
settle at 59.6 ns, when the overshoot decays back into the band. The
model overshoots by 0.088 % and settles at its first entry, 44.5 ns. Its
loop-gain fit reads a phase margin of 71.72 deg where the measured loop
gain reads 71.43 deg: the fitted phase lies 0.1 to 0.4 deg short of the
measured one from 3 to 30 MHz. Moving the fitted p2 down by 3 % (phase
margin 71.37 deg) gives the model 0.148 % and 58.4 ns, so the miss is the
band's step in settling time (about 1.8/wn) brought by a 1.5 % error in
the damping. At ff_hot, -40 C the transistors overshoot by only 0.110 %.

Three attempts, each on the model bench's run folders of `signoff sim
signoff/riecomp.toml model --corner C --at temp=T` at commit 3392c53,
refitted outside signoff (scripts not kept in the project). The step
figures are model against transistors.

| Attempt | tt, 27 C | ss_cold, 27 C | ff_hot, -40 C | 0.8 V step, tt, 27 C |
|---|---|---|---|---|
| kept structure (fit down to abs(T) = 0.1) | 25.4 % | 24.6 % | 20.0 % | 14.0 % |
| a third pole of the OTA fitted through its time constant, which may reach 0 | 25.4 % (the fit puts the pole at infinity) | not run | not run | 14.0 % |
| the fit ended at abs(T) = 0.3, about 3 fu, where the closed loop's poles are set | 3.6 % | 6.0 % | 22.2 % | 15.2 % |
| the fit weighted about the crossover (1 + 10 times a Gaussian of one octave in log frequency) | 4.7 % | 8.8 % | 21.8 % | 15.0 % |

The narrower and the weighted fits bring the fitted phase margin within
0.1 deg of the measured one and mend tt and ss_cold, but not ff_hot,
-40 C, where the model's overshoot stays at 0.093 to 0.099 % against the
transistors' 0.110 %, on the other side of the band. Both make the 0.8 V
step worse at tt, 27 C (from 14.0 % to 15.0 and 15.2 %, past the row),
so neither was kept: the fit stays as it was, and model_small stands in
signoff/pending with these figures. A settling time read at 0.1 % can't
follow a model whose overshoot is within a few tens of percent of 0.1 %,
unless the model's damping is right to a fraction of a percent.
