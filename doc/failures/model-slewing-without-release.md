# Model settling without the release term

The first step model slewed through the pair's tanh into Cc, with the
output at the capacitor's voltage plus tz times the capacitor's current
(the fitted zero) and the slew rate taken from the transistors' slope.
At tt and 27 C (trimmed code 4) it settled the 0.8 V step in 67 ns with
0.086 % overshoot, against 80.6 ns and 0.174 % for the extracted core, an
error of 17 % against the 15 % of the model_settling row. The linear part
alone was right: the 100 mV step through mid-rail settled in 64.3 ns in
the model and 63.5 ns on the transistors.

The transistors hold the output further behind the Miller capacitor while
they slew than the small-signal zero does. The Rz drop (20 uA x 1.66 kOhm,
about 33 mV a side) leads the capacitor, but the o1 node has to move by
the load's and the Miller capacitor's current over gm5, estimated at 60 mV
(45 uA over 0.7 mS), so the output lags, and it catches up when slewing
ends, which adds overshoot.

Fix: the output carries a release term vr h(u), with h(u) =
tanh(u) (1 - sech(u)), which is zero to third order at rest (so T(s) is
unchanged) and tends to the sign of u while the pair is steered. vr is
fitted with the slew rate so that the model's mid-step slope and
overshoot match the transistors'. It comes out as a lag of 36 to 46 mV a
side at every corner and temperature, the size the plan gives the Rz drop
but with the opposite sign. The model then settles within 5.0 % of the
transistors at every corner and temperature (model bench, tt, ss_cold and
ff_hot, -40, 27 and 85 C).
