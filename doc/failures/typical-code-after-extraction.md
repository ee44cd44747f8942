# Typical part at code 3 on the extracted core

With five fixed units in C0, the trim sweep on the extracted ota read Q
0.763, 0.675, 0.608, 0.563 and 0.525 for codes 0 to 4 at tt (signoff sim
trim --corner tt), so the typical part trimmed to code 3, not to code 4 as
the plan asks. The drawn wiring adds capacitance at o1 and at the outputs,
which lowers Q at every code; 1/Q^2 rose by about 0.477 a code, which put
C0 and its share of the parasitics near 3.6 units.

Fix: C0 has four units, in the schematic (spice/trim_bank.sp) and in the
layout script (trim_bank::c0_units). The same sweep then reads 0.897,
0.765, 0.673, 0.614, 0.564 and 0.526 for codes 0 to 5, and tt trims to
code 4 with Q = 0.564. The common-mode crossover at code 0 rises with the
smaller C0: its ratio to the differential crossover went from 0.31 to 0.39
at tt and 85 C, under the 0.5 of the project row.
