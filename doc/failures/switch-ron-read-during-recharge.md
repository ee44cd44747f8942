# Switch on-resistance read while the capacitor recharged

The first switch bench read the on-resistance as the median of
(v(in) - v(hold)) / i over every sample of a track phase at which the
switch current was at least half its peak. It printed ron_min_ohm = 3.96
at tt against about 90 Ohm from a hand reading of the same record. On the
first period after each 0.1 V input step the capacitor recharges through
the switch with a peak near 1 mA, far above the 100 uA test current, so
only the first nanosecond of the phase counted. There the gate is still
rising and the boost network's own currents flow, so the ratio means
nothing.

Fix: switch.py reads the ratio from 10 ns after the clock edge to the end
of the phase, when only the test current flows. Every period at a level
then reads within 0.2 Ohm of the other (85.3 to 92.8 Ohm at tt).
