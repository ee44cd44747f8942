# Full-scale step tail from floating bank plates at 85 C

The -0.8 V to +0.8 V differential output step settled to 0.8 mV in
311 ns at tt, 409 ns at ss_cold and 288 ns at ff_hot, all at 85 C, against
99 to 121 ns at -40 and 27 C (trim bench on the schematic). The output
common mode rose about 20 mV while the outputs slewed and decayed with a
time constant near 125 ns, and the differential error followed it at about
a fifth of its size.

Three attempts at the headroom of the top of the swing left the tail as it
was. The first is the trim bench at tt, 85 C; the other two reran its
full-scale deck with the change and read the settling from the record with
the same band:

| Attempt | Change | Settling |
|---|---|---|
| 1 | M5 widened from 36/0.7 to 72/1 | 311 ns |
| 2 | M5 at 36/1 and at 24/0.7, so that o1 sits lower and the load stack gains 60 to 80 mV | 309 ns |
| 3 | Source resistors under the loads halved (l = 10), 50 mV more across M3 and M4 | 310 ns |

A probe of the bank nodes found the cause. An off unit's plate (b0, b1 at
code 4) floats behind its switch and follows the output through its MIM.
Its leakage level sits near 0.2 to 0.3 V, so the side whose output falls by
0.8 V takes the plate to -0.34 V. The lvt NMOS of the off switch then
conducts from o1 and its drain junction is forward biased, and the charge
it moves recovers slowly. The lower threshold at 85 C makes it worse.

Fix: a small standard-threshold NMOS shunt ties each off plate to z, so the
unit's two plates move together and the plate never leaves the supplies.
With the shunts and the wider M5 of attempt 1, the step settles in
120.4 ns at tt, 125.0 ns at ss_cold and 116.1 ns at ff_hot (85 C, trim
bench on the schematic), and the trimmed codes stay 4, 3 and 5. The wider
M5 is kept because it lifts THD at ss_cold, 85 C with vocm at 0.936 V from
-69.35 dB to -73.95 dB (thd bench on the schematic, both with the shunts).

On the extracted core (CI run of commit 0b07b94) the step settles in
128.9 ns at tt, 133.7 ns at ss_cold and 124.3 ns at ff_hot, all at 85 C,
which meets the fullscale_settling row (at most 250 ns) everywhere.
