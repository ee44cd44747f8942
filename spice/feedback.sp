* ----------------------------------------------------------------------------
* feedback.sp : input and feedback resistors, beta = 1/3
* ----------------------------------------------------------------------------
* Rin is one 8 kOhm unit and Rf two units in series, so the gain is set by
* a ratio of equal units. Each side's Rf returns from the opposite output.
* No Cf is needed across Rf: the summing-node pole, (200 + Rin) || Rf with
* about 0.2 pF of pair and wiring capacitance, lies near 150 MHz, above
* ten times the loop's 11 MHz crossover.

.subckt feedback inp inn sump sumn outp outn vss

* input resistors
xrip  inp  sump vss sky130_fd_pr__res_high_po_1p41 l=33.5
xrin  inn  sumn vss sky130_fd_pr__res_high_po_1p41 l=33.5

* feedback resistors
xrfp1 sump fp   vss sky130_fd_pr__res_high_po_1p41 l=33.5
xrfp2 fp   outn vss sky130_fd_pr__res_high_po_1p41 l=33.5
xrfn1 sumn fn   vss sky130_fd_pr__res_high_po_1p41 l=33.5
xrfn2 fn   outp vss sky130_fd_pr__res_high_po_1p41 l=33.5

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* The block is not drawn yet. Each load is a route to the resistor array
* placed beside the core on its axis, to substrate only, at the kit's
* figures for a wire over field: metal 1 0.3 um wide 0.089 fF/um, metal 2
* 0.3 um wide 0.081 fF/um, metal 3 0.4 um wide 0.087 fF/um.

* inputs, 60 um of metal 3 from the macro's pins to Rin
cwip inp  vss 5f
cwin inn  vss 5f

* summing nodes, 120 um of metal 2 from the array to the pair's gate bars
cwsp sump vss 10f
cwsn sumn vss 10f

* Rf midpoints, a 20 um metal 1 link between the two units of one side,
* which a common-centroid array keeps apart
cwfp fp   vss 2f
cwfn fn   vss 2f

* outputs, cross-coupled: 120 um of metal 3 from each stage-2 drain track
* across the axis to the far side's Rf
cwop outp vss 10f
cwon outn vss 10f

.ends feedback
