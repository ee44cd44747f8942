* ----------------------------------------------------------------------------
* stage2.sp : PMOS common source with cascoded NMOS sink
* ----------------------------------------------------------------------------

.subckt stage2 vdd vss o1 out nbias ncasc

* common source, 80 uA
* gm5 near 0.7 mS puts p2 at about 3 fu for a Q of 0.55 into 2.3 pF
* lvt, because pfet_01v8 needs over 1.2 V of VSG at ss_cold
* 72/1 keeps VDSAT at 0.25 V for the 110 uA of an output at 1.34 V (ss,
* 85 C), where 36/0.7 sat in triode. The longer channel's threshold holds
* VSG at ff_hot, so the stage-1 load cascodes keep 0.21 V.
xm5   out  o1   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=1 nf=8 ad=10.4 as=13 pd=74.3 ps=92.9

* sink, eight units
xm7   a7   nbias vss vss sky130_fd_pr__nfet_01v8     w=80 l=2 nf=8 ad=11.6 as=14.5 pd=81.2 ps=101
xm7c  out  ncasc a7  vss sky130_fd_pr__nfet_01v8     w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9

.ends stage2
