riecomp step: 0.4 V differential input step at code 4
* ----------------------------------------------------------------------------
* step.sp : 0.8 V output step into the ADC load, code 4
* ----------------------------------------------------------------------------
* The ADC switches hold for the first 10 ns while the boost capacitors
* charge, track the previous output, hold it for 18 ns and close again with
* the input step, so the sampling capacitors start at the previous sample.
* step.py reads the record.

.include ../spice/riecomp.sp
.include ../rtl/riecomp_trim.spice
.include fixture.sp

.param vdd=1.8
.param code=4 vin_start=-0.2 vin_end=0.2 tstep=50n
.param ttrack=10n tsample=30n tresume=50n
.param register=1 twrite=4n

xdut  vdd vss inp inn outp outn vocm ibias en t0 t0b t1 t1b t2 t2b riecomp

* ----------------------------------------------------------------------------
* Trim register
* ----------------------------------------------------------------------------
* The register's standard cells run from the stage's own vdd. It starts in
* reset (code 7), leaves reset at 2 ns and takes the code on one clock edge
* from twrite, so the stage has settled at the new code well before the
* step.

xtrim wclk wrst wen wd0 wd1 wd2 t0 t1 t2 t0b t1b t2b vdd vss riecomp_trim

vwrst  wrsts  0 pwl(0 0 {1n} 0 {1n+tedge} {vdd})
vwclk  wclks  0 pwl(0 0 {twrite} 0 {twrite+tedge} {vdd} {twrite+6n} {vdd} {twrite+6n+tedge} 0)
vwen   wens   0 pwl(0 {vdd} {twrite+8n} {vdd} {twrite+8n+tedge} 0)
vwd0   wd0s   0 {b0*vdd}
vwd1   wd1s   0 {b1*vdd}
vwd2   wd2s   0 {b2*vdd}
rwrst  wrsts  wrst 200
rwclk  wclks  wclk 200
rwen   wens   wen  200
rwd0   wd0s   wd0  200
rwd1   wd1s   wd1  200
rwd2   wd2s   wd2  200

* estimated wire loads from the register to the core
cwt0   t0     vss  10f
cwt0b  t0b    vss  10f
cwt1   t1     vss  10f
cwt1b  t1b    vss  10f
cwt2   t2     vss  10f
cwt2b  t2b    vss  10f

.control
set num_threads=1
set numdgt=12
save inp inn outp outn holdp holdn vdd t0 t0b t1 t1b t2 t2b
tran 0.05n 450n
wrdata step.txt v(inp) v(inn) v(outp) v(outn) v(holdp) v(holdn)
wrdata code.txt v(vdd) v(t0) v(t0b) v(t1) v(t1b) v(t2) v(t2b)
.endc
.end
