# Stage-1 load cascode in triode at ff_hot

With 10/1 loads at 2 uA per um and pcasc set for 0.3 V across them, the
stage-1 gain was 73 at typical but 13 at ff_hot (operating point at ff,
1.98 V, 85 C). There the second stage's VSG, which is all the room the load
and its cascode have, is only about 0.43 V, and the cascode was left with
0.14 V.

Fix: the loads run at 0.5 uA per um (40/1) so their VDSAT is near 0.1 V,
the cascodes are 20/0.5, and the second stage is 36/0.7, which raises its
VSG by about 0.1 V. Stage-1 gain became 74 at ff_hot and 86 at typical
(operating points in a development deck, before the tail moved to L = 2).
The longer second-stage device added input capacitance, so the trim units
were enlarged from 165 fF to 202 fF to bring the typical part back to
code 4.
