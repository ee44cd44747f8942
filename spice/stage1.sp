* ----------------------------------------------------------------------------
* stage1.sp : lvt input pair with cascoded PMOS loads
* ----------------------------------------------------------------------------
* The loads take their whole current from cmi, so the common-mode loop can
* always pull o1p and o1n down from vdd (a fixed share from pbias could hold
* them at vdd when the pair is starved at power-up).

.subckt stage1 vdd vss inp inn o1p o1n cmi pcasc nbias

* input pair, 20 uA each
* lvt for headroom at 0.9 V input common mode, slow and cold
* WL = 40 um2 for offset, 8 fingers for a common centroid
xm1   o1p  inp  tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9
xm2   o1n  inn  tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9

* tail, 40 uA, four units
* single long device: only about 0.25 V is left across it at ss_cold
* L = 2 keeps the common-mode path through its output conductance weak
xm0   tail nbias vss  vss sky130_fd_pr__nfet_01v8     w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9

* loads, 20 uA each, gate from the common-mode loop
* 0.5 uA/um keeps VDSAT near 0.1 V, so load, source resistor and cascode
* still fit under the 0.52 V of VSG5 left at ff_hot
xm3   a3   cmi  s3   vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9
xm4   a4   cmi  s4   vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9

* source resistors, 4.9 kOhm, about 0.1 V at 20 uA
* They degenerate each load by about 3, which cuts its share of the output
* common-mode error by as much; 1.41 um wide for their own matching.
xrs3  vdd  s3   vss  sky130_fd_pr__res_high_po_1p41 l=20
xrs4  vdd  s4   vss  sky130_fd_pr__res_high_po_1p41 l=20

* load cascodes
xm3c  o1p  pcasc a3  vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
xm4c  o1n  pcasc a4  vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7

.ends stage1
