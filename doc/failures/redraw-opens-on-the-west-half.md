# Opens on the west half of the redrawn core

The first match of the redrawn core (`signoff extract signoff/ota.toml ota`)
found ten nfet_01v8 and eleven nfet_01v8_lvt devices in the layout against
seven and ten in the schematic, with three extra nfet gates on ncasc and
four extra bodies on vss. Both opens were on the west half, which is drawn
as the mirror image of the east half by the sign of x.

The out track of the west sink cascode (M7c on outp) was drawn from the
first odd stripe to the out column. On the east half that stripe is the
one nearest the column, but on the west it is the farthest, so three of the
four drain pairs were left off outp and read as separate devices. The track
now starts at the odd stripe farthest from the out column on either half.

The outer west unit of M10 dropped its gate to the vocm track at the centre
of its gate pad, 0.65 um west of its middle stripe, while the track was
drawn only out to that stripe. Its gate floated. The cm and vocm vias of
every error-pair unit now sit on the finger nearer the axis, so the two
halves are mirror images, and the track is drawn out to the via itself.

With both fixed the match passes, and the input pair's sixteen fingers stay
separate w = 5 devices in build/extracted/ota.spice.
