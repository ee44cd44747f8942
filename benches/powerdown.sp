riecomp powerdown: power-down current and wake-up with a held input, codes 0 and 7
* ----------------------------------------------------------------------------
* powerdown.sp : power-down current and wake-up, codes 0 and 7
* ----------------------------------------------------------------------------
* The stage runs from the start with 0.2 V differential at the source, so
* a missing o1 pull-up is not hidden by a start in power-down. en falls at
* 2 us and rises at 7 us. powerdown.py reads the current of the vdd and
* ibias pins as its mean from 4.0 to 4.9 us after en falls, and the
* wake-up from en rising. Code 0 leaves every bank unit off, with its lvt
* switch facing o1 at vdd, and the code sets the wake-up's damping, so both
* ends of the bank run.

.include ../spice/riecomp.sp
.include fixture.sp

.param vdd=1.8
.param code=0 vin_start=0.2 vin_end=0.2
.param tdisable=2u tenable=7u iref=0

xdut  vddm vss inp inn outp outn vocm ibias en t0 t0b t1 t1b t2 t2b riecomp

* supply pin
vim   vdd    vddm   0

* ----------------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------------
* A PMOS mirror from vdd feeds ibias in place of the fixture's ideal source,
* so the pin has a real compliance and its current stops when the macro
* opens the path. The mirror's diode is not the macro's.

imr   pref   0      10u
xmr0  pref   pref   vdd  vdd  sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmr1  mirror pref   vdd  vdd  sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
vib   mirror ibias  0

.control
set num_threads=1
set numdgt=16
save vdd en sp sn outp outn holdp holdn vim#branch vib#branch

* The supply current rings point to point by up to 1 uA under trapezoidal
* integration, so powerdown.py takes its mean over the simulator's own
* points. At ff_hot, -40 C that mean was within 0.3 % of a gear run's.

* code 0
tran 5n 10u
wrdata powerdown_code0.txt v(vdd) v(en) v(sp)-v(sn) v(outp) v(outn) v(holdp) v(holdn) i(vim) i(vib)

* code 7
alterparam code = 7
reset
tran 5n 10u
wrdata powerdown_code7.txt v(vdd) v(en) v(sp)-v(sn) v(outp) v(outn) v(holdp) v(holdn) i(vim) i(vib)
.endc
.end
