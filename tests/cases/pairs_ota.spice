* extracted-style ota with hand-set wiring capacitors, for tests of pairs.py
.subckt bias vdd vss ibias nbias ncasc pcasc
C0 nbias vss 5f
.ends
.subckt ota vdd vss inp inn outp outn vocm cmo cmi nbias ncasc pcasc t0 t0b t1 t1b t2 t2b
X0 o1p inp xs1_tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1
Cw0 o1p vss 60e-15
Cw1 o1n vss 58e-15
Cw2 o1n__1 vss 2e-15
Cw3 inp o1p 3.0f
Cw4 inn o1n 3.3f
Cw5 inp o1n 0.5f
Cw6 inn o1p 0.5f
Cw7 o1p outp 4e-15
Cw8 o1n outn 4e-15
Cw9 outp vss 20f
Cw10 outn vss 20f
Cw11 xcm_cm vss 1.5f
Cw12 o1p o1p__2 7f
.ends ota
