linear common-mode loop opened at cmo and cmi
* ----------------------------------------------------------------------------
* bench_probe_common.sp : known loop with the cmfb bench's probe
* ----------------------------------------------------------------------------
* The network of common_admittance in test_benches.py. The stage output o
* holds a negative conductance above its load, the positive inner loop,
* and the stage's transconductance has a pole at 3e8 rad/s (aux).

* load side, cmi
ry   cmi  0    1meg
cy   cmi  0    0.02p

* stage
gaux 0    aux  cmi 0  1
raux aux  0    1
caux aux  0    3.333333333333e-9
ro   o    0    1meg
co   o    0    2p
gneg o    0    o   0  -3e-6
g1   o    0    aux 0  1e-4

* error amplifier, driver side cmo
rx   cmo  0    111111.111111
cx   cmo  0    0.08p
g2   cmo  0    o   0  -7e-6

* probe, as in cmfb.sp
vpr  cmi  cmo  dc 0 ac 1
ipr  0    cmo  dc 0 ac 0

.control
set num_threads=1
set numdgt=12
ac dec 40 100 1g
wrdata cmfb_voltage0.txt v(cmo) v(cmi)
alter vpr ac = 0
alter ipr ac = 1
ac dec 40 100 1g
wrdata cmfb_current0.txt i(vpr)
.endc
.end
