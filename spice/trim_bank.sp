* ----------------------------------------------------------------------------
* trim_bank.sp : Miller nulling resistor and switched capacitor bank
* ----------------------------------------------------------------------------
* Cc = (4 + code) Cu. The switches sit at o1, the quietest node of the
* bank, and use lvt devices because o1 is near 0.8 V at ss_cold, where
* standard-threshold gates barely conduct. Each gate is scaled with its
* capacitor, so every branch has the same time constant.
*
* An off unit's plate is tied to z by a small shunt, so that both plates
* move together. Left floating, it followed the output below vss on a
* full-scale step and leaked through the off switch at 85 C, which left a
* 120 ns tail. The shunt is standard threshold to keep its leakage low
* while the unit is on, and it needs no PMOS: above its reach the plates
* float and the unit's own capacitance holds them together.
*
* Each shunt returns to z through a second nfet gated by en. In power-down
* o1 is pulled to vdd, where the off unit's lvt pfet has no gate drive left
* to hold it off, and through a closed shunt it leaked about 1 uA a side
* into the output at ff, 85 C.
*
* Starting value from the two-pole Q relation at beta = 1/3
*   Cc = (CL beta / Q^2) gm5 gm1 / (gm5 - beta gm1)^2
* with CL = 2.3 pF, Q = 0.55, gm1 = 0.43 mS, gm5 = 0.70 mS (typical
* operating point) gives 2.5 pF. The relation leaves out C1, the lead of
* Rz and the summing-node pole. The 50 mV steps of the trim sweep put the
* typical part at Q = 0.56 with 9 units, so Cu = 202 fF and Cc(4) = 1.8 pF.
* On the extracted core, five fixed units put the typical part at code 3
* (Q 0.563, code 4 at 0.525): the drawn wiring adds to C1 and CL. Four
* fixed units give Cc(4) = 8 Cu = 1.6 pF and put it back at code 4.

.subckt trim_bank vdd vss o1 out t0 t0b t1 t1b t2 t2b en

* nulling resistor, about 1.2/gm5
xrz   out  z    vss sky130_fd_pr__res_high_po_1p41 l=6

* fixed part, four units
* top plate first, bottom plate on z to keep its substrate load off o1
xc0a  o1   z    sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xc0b  o1   z    sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xc0c  o1   z    sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xc0d  o1   z    sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9

* bit 0, one unit
xc1a  b0   z    sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xn0   b0   t0   o1  vss  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xp0   b0   t0b  o1  vdd  sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xs0   b0   t0b  h0  vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe0   h0   en   z   vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 1, two units
xc2a  b1   z    sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xc2b  b1   z    sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xn1   b1   t1   o1  vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xp1   b1   t1b  o1  vdd  sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xs1   b1   t1b  h1  vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1   h1   en   z   vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 2, four units
xc4a  b2   z    sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xc4b  b2   z    sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xc4c  b2   z    sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xc4d  b2   z    sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xn2   b2   t2   o1  vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
xp2   b2   t2b  o1  vdd  sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
xs2   b2   t2b  h2  vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe2   h2   en   z   vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends trim_bank
