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

* estimated wire loads
cw1 sump vss 10f
cw2 sumn vss 10f

.ends feedback
