# Trim bank GDS lost its implant and upper layers

The first LVS of the drawn trim bank found Rz as res_generic_po and no
res_high_po, while the cell was clean in Magic's DRC. The GDS had been
written in the same Magic session after `drc style drc(full)` and a full
check. That style leaves a different CIF output style selected, so the
written GDS held no precision-resistor implant (86/20), no metal4 and no
MIM layer, and the resistor read back as plain poly.

Fix: the GDS is written right after the cell is drawn, before the DRC style
is changed. The rewritten file holds every layer, and the trim bank matches
its schematic.
