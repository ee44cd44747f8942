# DRC of the redraw after the helpers were shared

Once the five layout scripts drew through the one layout/geometry.tcl, the
Magic DRC of `make layout` found 88 met1.2 and 5 met3.2 errors, and the
sign-off DRC failed with them.

The trim bank had drawn its own via1 with metal pads 0.26 um high, which fit
between a switch's gate pad and its stripes. The shared via1 has square
0.32 um pads, which came 0.115 um from the stripes of every short switch.
geometry.tcl now also draws a flat via1 with 0.26 um pads, and the bank's
gate vias use it.

The stage-2 tap strips stopped 0.35 um short of the vss strap that joins
them, so the strap's metal1 stood 0.12 um from each strip. The strips now
run out to the strap.

Where the a3 and a4 tracks swap heights on the axis they are 0.6 um apart,
and the 0.4 um via2 pad on the 0.32 um metal3 riser left a 0.24 um notch
above the crossing bar. Every crossing riser is now 0.4 um wide, as wide as
its via pads.

After the fixes Magic finds no errors, and `signoff run signoff/ota.toml
--only drc` passes in Magic and KLayout.
