# Input-pair dummies counted as devices in the match

The first drawn input pair had a dummy finger at each end with its gate on
the tap strip (vss) and its outer stripe on the tail, so each dummy read
as an nfet_01v8_lvt from the tail to itself with its gate on vss. The match
(`signoff extract`) reported three lvt devices in the layout against two in
the schematic, with two extra source and drain ends on the tail net. Only
a device whose gate, drain and source are all on one net is dropped as a
shorted dummy.

Fix: each dummy's gate is tied by m1 to its own outer stripe, which is on
the tail, so gate, drain and source share the tail net and the dummy is
dropped. The load row's dummies are tied the same way to vdd. The pair's
sixteen fingers stay separate w = 5 devices in build/extracted/ota.spice.
