# Tail current 30 % high with the tails drawn at L = 4

The first attempt at common-mode accuracy gave the stage-1 tail (M0) and the
CMFB's split tails (M13, M14) four and eight times their area at the same
W/L, with L = 4 against the L = 2 of the nbias reference. The ratio between
the tails held, but every tail carried about 30 % more than its units
(26 uA in each load instead of 20 uA, read from the drop across a source
resistor at typical). The pair's gm rose with it, Q at code 4 rose from
0.577 to 0.630, and the typical part trimmed to code 5 (trim bench on the
schematic at tt, 27 C).

The same run showed how little the NMOS devices add: with all PMOS of the
mirror and the loads made four times larger, the output common-mode sigma
fell from 21.4 to 7.1 mV, and the larger tails took only about 3 mV more off
it (offset bench, 50 samples at tt, schematic).

Fix: the tails stay at L = 2 and at their units' size, M13 and M14 twice
their old width for the 1:1 mirror. The PMOS side carries the change: a
1:1 mirror and a 4.9 kOhm res_high_po_1p41 source resistor under each of
M3, M4, M11 and M12. Sigma is 10.6 mV at tt and 11.7 mV at ss_cold, -40 C
on the schematic, and tt trims to code 4 with Q = 0.577.
