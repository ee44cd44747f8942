riecomp idd: idle supply current at code 4
* ----------------------------------------------------------------------------
* idd.sp : idle supply current, reference included
* ----------------------------------------------------------------------------

.include ../spice/riecomp.sp
.include adc_load.sp

.param vdd=1.8 vicm=0.9 vocm=0.9
.param code=4
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)}

* supply, reference current and common mode
vdd   vdd  0 {vdd}
vss   vss  0 0
iref  vdd  ibias 10u
vocm  vocm 0 {vocm}

* inputs at the common mode through the source impedance
vsp   sp   0 {vicm}
vsn   sn   0 {vicm}
rsp   sp   inp 200
rsn   sn   inn 200

* trim code
vt0   t0   0 {b0*vdd}
vt0b  t0b  0 {vdd-b0*vdd}
vt1   t1   0 {b1*vdd}
vt1b  t1b  0 {vdd-b1*vdd}
vt2   t2   0 {b2*vdd}
vt2b  t2b  0 {vdd-b2*vdd}

* ADC switch closed
vclk  clk  0 {vdd}
vclkb clkb 0 0

xdut  vdd vss inp inn outp outn vocm ibias t0 t0b t1 t1b t2 t2b riecomp
xadp  outp holdp clk clkb vdd vss adc_load
xadn  outn holdn clk clkb vdd vss adc_load

.control
set num_threads=1
set numdgt=8
save vdd#branch outp outn
tran 10n 4u

* mean over the last two microseconds
* A .meas card would make batch ngspice run the transient a second time,
* and its param measure fails on that pass, so the measure is made here.
meas tran ivdd avg i(vdd) from=2u to=4u
let idd_ma = -1000*ivdd
print idd_ma
.endc
.end
