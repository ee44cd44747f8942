linear differential loop opened at the outputs
* ----------------------------------------------------------------------------
* bench_probe_differential.sp : known loop with the loop deck's probes
* ----------------------------------------------------------------------------
* The network of differential_admittance in test_benches.py. Each output
* takes ga from its own load through a pole at 60 MHz (ap, an) and -gb
* from the other load.

* outputs, driver side
rxp  xp   0    1meg
cxp  xp   0    0.3p
rxn  xn   0    1meg
cxn  xn   0    0.3p

* loads
rlp  outp 0    250k
clp  outp 0    2p
rln  outn 0    250k
cln  outn 0    2p
cb   outp outn 1p

* transconductances
gap  0    ap   outp 0  1
rap  ap   0    1
cap  ap   0    2.652582384865e-09
gan  0    an   outn 0  1
ran  an   0    1
can  an   0    2.652582384865e-09
gxp  xp   0    ap   0  4e-4
gxpb xp   0    outn 0  -2e-4
gxn  xn   0    an   0  4e-4
gxnb xn   0    outp 0  -2e-4

* probes, as in loop.sp
vprp outp xp   dc 0 ac 1
vprn outn xn   dc 0 ac -1
iprp 0    xp   dc 0 ac 0
iprn 0    xn   dc 0 ac 0

.control
set num_threads=1
set numdgt=12
ac dec 40 100 1g
wrdata loop_voltage.txt v(xp) v(xn) v(outp) v(outn)
alter vprp ac = 0
alter vprn ac = 0
alter iprp ac = 1
alter iprn ac = -1
ac dec 40 100 1g
wrdata loop_current.txt i(vprp) i(vprn)
.endc
.end
