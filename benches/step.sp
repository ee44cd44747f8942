riecomp step: 0.4 V differential input step at code 4
* ----------------------------------------------------------------------------
* step.sp : 0.8 V output step into the ADC load, code 4
* ----------------------------------------------------------------------------
* The ADC switch tracks the previous output, holds it for 18 ns and closes
* again with the input step, so the sampling capacitors start at the
* previous sample. step.py reads the record.

.include ../spice/riecomp.sp
.include adc_load.sp

.param vdd=1.8 vicm=0.9 vocm=0.9
.param code=4 vstep=0.4 tstep=50n tedge=2n
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)}

* supply, reference current and common mode
vdd   vdd  0 {vdd}
vss   vss  0 0
iref  vdd  ibias 10u
vocm  vocm 0 {vocm}

* input step through the source impedance
vsp   sp   0 pwl(0 {vicm-vstep/4} {tstep} {vicm-vstep/4} {tstep+tedge} {vicm+vstep/4})
vsn   sn   0 pwl(0 {vicm+vstep/4} {tstep} {vicm+vstep/4} {tstep+tedge} {vicm-vstep/4})
rsp   sp   inp 200
rsn   sn   inn 200

* trim code
vt0   t0   0 {b0*vdd}
vt0b  t0b  0 {vdd-b0*vdd}
vt1   t1   0 {b1*vdd}
vt1b  t1b  0 {vdd-b1*vdd}
vt2   t2   0 {b2*vdd}
vt2b  t2b  0 {vdd-b2*vdd}

* ADC switch: previous sample, hold, then track from the step
vclk  clk  0 pwl(0 {vdd} {tstep-20n} {vdd} {tstep-20n+tedge} 0 {tstep} 0 {tstep+tedge} {vdd})
vclkb clkb 0 pwl(0 0 {tstep-20n} 0 {tstep-20n+tedge} {vdd} {tstep} {vdd} {tstep+tedge} 0)

xdut  vdd vss inp inn outp outn vocm ibias t0 t0b t1 t1b t2 t2b riecomp
xadp  outp holdp clk clkb vdd vss adc_load
xadn  outn holdn clk clkb vdd vss adc_load

.control
set num_threads=1
set numdgt=12
tran 0.05n 450n
wrdata step.txt v(inp) v(inn) v(outp) v(outn) v(holdp) v(holdn)
.endc
.end
