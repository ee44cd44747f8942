riecomp offset: output offset at code 4 with device mismatch
* ----------------------------------------------------------------------------
* offset.sp : mismatch offset of the stage, code 4
* ----------------------------------------------------------------------------
* Each sample prints the differential output offset over the gain of two.

.include ../spice/riecomp.sp
.include adc_load.sp

.param vdd=1.8 vicm=0.9 vocm=0.9
.param code=4
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)}

* request the kit's mismatch models
.param mc_mm_switch=1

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
op
let vos_mv = 1000*(v(outp)-v(outn))/2
print vos_mv
.endc
.end
