* ----------------------------------------------------------------------------
* bias.sp : cascode bias lines from the reference current
* ----------------------------------------------------------------------------
* Every branch is fed from the plain diodes xmn0 and xmp0, so no branch waits
* on a cascode bias that it helps to make and the block needs no start-up.
* Unit current 10 uA. The NMOS current-source unit is nfet_01v8 10/2,
* the PMOS unit pfet_01v8_lvt 5/1.
*
* With en low the three NMOS devices on ibias lose their source switches, so
* the reference's own current stops with the pin at vdd, and pb0 and pcasc
* are pulled to vdd. ota pulls nbias to vss and its o1 and cmi nodes to vdd.

.subckt bias vdd vss ibias en nbias ncasc pcasc enb

* enable inverter
xie1  enb   en    vss   vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xie2  enb   en    vdd   vdd  sky130_fd_pr__pfet_01v8     w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference diode, takes ibias
* Every device on ibias stands on an equal source switch, so the switches'
* few millivolts leave the mirror ratios as they are. A switch in series
* with the pin would need more than the 0.7 V of gate drive that is left
* over the diode at ss, 1.62 V, -40 C.
xmn0  ibias ibias s0    vss  sky130_fd_pr__nfet_01v8     w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xme0  s0    en    vss   vss  sky130_fd_pr__nfet_01v8     w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* PMOS diode from the reference
xmn5  pb0   ibias s5    vss  sky130_fd_pr__nfet_01v8     w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xme5  s5    en    vss   vss  sky130_fd_pr__nfet_01v8     w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp0  pb0   pb0   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmq0  pb0   en    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ncasc: weak diode, one unit current
* sized in simulation for 0.2 to 0.3 V across the units below
xmp5  ncasc pb0   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn2  ncasc ncasc vss   vss  sky130_fd_pr__nfet_01v8     w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nbias: wide-swing reference, its unit held at the cascode's Vds
xmp6  nbias pb0   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn1c nbias ncasc nx1   vss  sky130_fd_pr__nfet_01v8     w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn1  nx1   nbias vss   vss  sky130_fd_pr__nfet_01v8     w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2

* pcasc: weak PMOS diode, 0.2 to 0.3 V across the PMOS units
xmn6  pcasc ibias s6    vss  sky130_fd_pr__nfet_01v8     w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xme6  s6    en    vss   vss  sky130_fd_pr__nfet_01v8     w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp2  pcasc pcasc vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq2  pcasc en    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire loads
cw1 nbias vss 10f
cw2 ncasc vss 10f
cw3 pcasc vss 10f
cw4 en    vss 5f
cw5 enb   vss 10f

.ends bias
