* ----------------------------------------------------------------------------
* adc_load.sp : SAR ADC bootstrapped sampling switch and capacitor
* ----------------------------------------------------------------------------
* clk high is track. top and bottom are the boost capacitor's plates, brought
* out so that a DC analysis can be given their track-phase charge.

.subckt adc_load in hold clk vdd vss top bottom

* clock buffers
* clkd lags clkb, so that on entering track the gate pull-down and the
* bottom plate's ground are released before the top plate reaches the gate.
xib1  clkb clk  vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib2  clkb clk  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xid1  clkd clkb vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xid2  clkd clkb vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* boost capacitor, charged to vdd in hold
* The pfets whose drain or source rises above vdd have their n-well on top.
xcb   top  bottom    sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xmc   top  gate vdd  top sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb   bottom clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* top plate onto the gate in track
xmt   gate pgate top top sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xmu   pgate clkd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmk   pgate clkd bottom vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmf   pgate gate bottom vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bottom plate to the input in track
xmi   in   gate bottom vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate pulled down in hold, through a cascode held at vdd
xmg   gate vdd  casc vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd   casc clkb vss  vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sampling switch and capacitor
xms   in   gate hold vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xcs   hold vss       sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

.ends adc_load
