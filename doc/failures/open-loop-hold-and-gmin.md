# Open-loop pins held through 1 GOhm

The open-loop deck first held the OTA's input pins at their operating
point through 1 GOhm onto 1 F. ngspice's gmin (1e-12 S on every node) then
sets the pins' operating point only to within tens of microvolts, which an
open-loop gain near 800 turns into millivolts at the outputs. The same deck
under two run folders gave pins 40 uV apart and a slope while slewing of
22.2 V/us in one against 21.1 V/us in the other (tt, 27 C).

Fix: the hold resistors are 1 MOhm. The hold's time constant is still
1e6 s, and the two folders now give identical records.
