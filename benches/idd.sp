riecomp idd: idle supply current at code 4
* ----------------------------------------------------------------------------
* idd.sp : idle supply current, reference included
* ----------------------------------------------------------------------------
* The ADC switches hold for the first 10 ns and then track. The supply also
* feeds their clock buffers, which draw nothing while the clock is still.

.include ../spice/riecomp.sp
.include fixture.sp

.param vdd=1.8
.param code=4

xdut  vdd vss inp inn outp outn vocm ibias en t0 t0b t1 t1b t2 t2b riecomp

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
