# First DRC of the trim bank and CMFB cells

The first drawn cuts had a few dozen Magic DRC errors of three kinds.

The short nfet gates of the trim bank have their poly contacts on
alternate ends, and the upper contacts were left unwired. Their metal1 pads
are smaller than the minimum metal1 area (met1.6). The upper pads are now
joined by a metal1 bar, which is harmless because a poly bar already joins
the fingers at their lower ends.

A guard-ring tap via beside a single-finger gate came 0.13 um from the
gate's metal2 riser (met2.2). The tap vias now sit 0.25 um from the ring's
corner.

In the CMFB cell, the metal3 that carries each bypass capacitor's top plate
down to the output line passed 1.16 um from the capacitor. Metal3 that does
not surround a MIM capacitor must stay 1.34 um from it (capm.11), so the
riser was moved out to 1.42 um. The upright tap columns beside the error
pair also needed their local interconnect extended 0.08 um past the
contacts (li.5).
