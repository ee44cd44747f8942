* ----------------------------------------------------------------------------
* ota.sp : two-stage Miller OTA core with CMFB and trim
* ----------------------------------------------------------------------------
* cmo and cmi are joined one level up, so that a bench can open the common-
* mode loop between them.
*
* With en low every current source of the core is off and o1p, o1n and cmi
* sit at vdd, so stage 2 and the loads are off as well.

.include stage1.sp
.include stage2.sp
.include cmfb.sp
.include trim_bank.sp

.subckt ota vdd vss inp inn outp outn vocm cmo cmi nbias ncasc pcasc
+ t0 t0b t1 t1b t2 t2b en enb

xs1  vdd vss inp inn o1p o1n cmi pcasc nbias stage1
xs2p vdd vss o1p outp nbias ncasc stage2
xs2n vdd vss o1n outn nbias ncasc stage2
xcm  vdd vss outp outn vocm cmo nbias pcasc cmfb

* one bank per side, Miller path from each output back to its o1
xtp  vdd vss o1p outp t0 t0b t1 t1b t2 t2b en trim_bank
xtn  vdd vss o1n outn t0 t0b t1 t1b t2 t2b en trim_bank

* power-down
* The o1 pull-ups are minimum size, because they load the Miller nodes.
* Without one, o1 would hold at vdd - VSG5 on its Miller capacitor, and that
* side's stage 2 would drive about 40 uA into the feedback network.
xq1p  o1p  en   vdd  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq1n  o1n  en   vdd  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqcm  cmi  en   vdd  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqnb  nbias enb vss  vss sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ota
