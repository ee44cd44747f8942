* ----------------------------------------------------------------------------
* cmfb.sp : resistive-averaging common-mode feedback
* ----------------------------------------------------------------------------
* The error pair's tail is split in two with rdeg between the sources. That
* lowers the common-mode transconductance to about 30 uS, so the CM loop,
* which shares the Miller capacitors, crosses over well below the
* differential loop even at code 0. A plain pair cannot get that low at
* 0.9 V on its gates.

.subckt cmfb vdd vss outp outn vocm cmo nbias pcasc

* averaging network, bypassed for the error pair's input pole
xra1  outp cm   vss sky130_fd_pr__res_high_po_0p35 l=120
xra2  outn cm   vss sky130_fd_pr__res_high_po_0p35 l=120
xca1  outp cm       sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xca2  outn cm       sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* error pair, 10 uA each
* same current density as the input pair, so its sources sit at the tail's
* voltage and the split tail matches the stage-1 tail without a trim
xm9   cmo  cm   s9   vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
xm10  d10  vocm s10  vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7

* split tail and degeneration
xm13  s9   nbias vss vss sky130_fd_pr__nfet_01v8     w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xm14  s10  nbias vss vss sky130_fd_pr__nfet_01v8     w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xrdeg s9   s10  vss sky130_fd_pr__res_high_po_0p35 l=60

* mirror input for the stage-1 loads, half their width
* a cascoded diode on each side keeps the pair's drains equal
xm11  a11  cmo  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
xm11c cmo  pcasc a11 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xm12  a12  d10  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
xm12c d10  pcasc a12 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2

.ends cmfb
