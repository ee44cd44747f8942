* ----------------------------------------------------------------------------
* cmfb.sp : resistive-averaging common-mode feedback
* ----------------------------------------------------------------------------
* The error pair's tail is split in two with rdeg between the sources. That
* lowers the common-mode transconductance to about 50 uS, so the CM loop,
* which shares the Miller capacitors, crosses over well below the
* differential loop even at code 0. A plain pair cannot get that low at
* 0.9 V on its gates.
*
* The output common mode under mismatch is set by current errors among the
* tail, the split tails, the mirror and the loads, divided by the CM loop's
* transconductance into o1. The mirror is 1:1 and every PMOS of it and of
* the loads has a matched source resistor, which cut their share most.

.subckt cmfb vdd vss outp outn vocm cmo nbias pcasc

* averaging network, bypassed for the error pair's input pole
* each 120 um resistor is drawn as ten 12 um segments in series, each with
* its own end resistance, so the segments are listed as drawn
xra1a outp   ra1_1  vss sky130_fd_pr__res_high_po_0p35 l=12
xra1b ra1_1  ra1_2  vss sky130_fd_pr__res_high_po_0p35 l=12
xra1c ra1_2  ra1_3  vss sky130_fd_pr__res_high_po_0p35 l=12
xra1d ra1_3  ra1_4  vss sky130_fd_pr__res_high_po_0p35 l=12
xra1e ra1_4  ra1_5  vss sky130_fd_pr__res_high_po_0p35 l=12
xra1f ra1_5  ra1_6  vss sky130_fd_pr__res_high_po_0p35 l=12
xra1g ra1_6  ra1_7  vss sky130_fd_pr__res_high_po_0p35 l=12
xra1h ra1_7  ra1_8  vss sky130_fd_pr__res_high_po_0p35 l=12
xra1i ra1_8  ra1_9  vss sky130_fd_pr__res_high_po_0p35 l=12
xra1j ra1_9  cm     vss sky130_fd_pr__res_high_po_0p35 l=12
xra2a outn   ra2_1  vss sky130_fd_pr__res_high_po_0p35 l=12
xra2b ra2_1  ra2_2  vss sky130_fd_pr__res_high_po_0p35 l=12
xra2c ra2_2  ra2_3  vss sky130_fd_pr__res_high_po_0p35 l=12
xra2d ra2_3  ra2_4  vss sky130_fd_pr__res_high_po_0p35 l=12
xra2e ra2_4  ra2_5  vss sky130_fd_pr__res_high_po_0p35 l=12
xra2f ra2_5  ra2_6  vss sky130_fd_pr__res_high_po_0p35 l=12
xra2g ra2_6  ra2_7  vss sky130_fd_pr__res_high_po_0p35 l=12
xra2h ra2_7  ra2_8  vss sky130_fd_pr__res_high_po_0p35 l=12
xra2i ra2_8  ra2_9  vss sky130_fd_pr__res_high_po_0p35 l=12
xra2j ra2_9  cm     vss sky130_fd_pr__res_high_po_0p35 l=12
* bottom plate (m3) on the outputs, so its parasitic to the substrate
* loads a driven node rather than cm
xca1  cm   outp     sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xca2  cm   outn     sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* error pair, 20 uA each, one per load at 1:1
* same current density as the input pair, so its sources sit at the tail's
* voltage and the split tail matches the stage-1 tail without a trim
xm9   cmo  cm   s9   vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9
xm10  d10  vocm s10  vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9

* split tail and degeneration
* l=2 as the nbias reference, so the tails track the stage-1 tail; rdeg is
* half its old value, because the pair runs at twice the current into a
* mirror of half the gain
xm13  s9   nbias vss vss sky130_fd_pr__nfet_01v8     w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
xm14  s10  nbias vss vss sky130_fd_pr__nfet_01v8     w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
* drawn as three 10 um segments in series
xrdega s9     rdeg_1 vss sky130_fd_pr__res_high_po_0p35 l=10
xrdegb rdeg_1 rdeg_2 vss sky130_fd_pr__res_high_po_0p35 l=10
xrdegc rdeg_2 s10    vss sky130_fd_pr__res_high_po_0p35 l=10

* mirror input for the stage-1 loads, each device the size of a load
* a cascoded diode on each side keeps the pair's drains equal
xm11  a11  cmo  s11  vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9
xm11c cmo  pcasc a11 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
xm12  a12  d10  s12  vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9
xm12c d10  pcasc a12 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7

* source resistors as under the loads
xrs11 vdd  s11  vss  sky130_fd_pr__res_high_po_1p41 l=20
xrs12 vdd  s12  vss  sky130_fd_pr__res_high_po_1p41 l=20

.ends cmfb
