# Bank supply drop shorted the trim bits

The bank's vdd and vss pins are wide m3 strips along its south edge, and
three of its gate pins (t0, t1, t2 under vss and their complements under
vdd) sit inside their width. The first top-level route dropped each supply
as an m3 rectangle of the pin's full width to its bus, which covered the
gate pins' own m3 drops. The match found t0, t1 and t2 shorted to vss and
their complements to vdd.

Fix: each supply drops as a 0.8 um m3 strap placed in the widest gap
between the gate drops, and the script stops with an error when no gap of
at least 1 um is left.
