riecomp offset: output offset at code 4 with device mismatch
* ----------------------------------------------------------------------------
* offset.sp : mismatch offset of the stage, code 4
* ----------------------------------------------------------------------------
* Each sample prints the differential output offset over the gain of two,
* and the output common mode's error from vocm.

.include ../spice/riecomp.sp
.include fixture.sp

* The ADC switches are held in track for the operating point, with their
* boost capacitors charged to vdd.
.include track_state.sp

.param vdd=1.8
.param code=4

* request the kit's mismatch models
.param mc_mm_switch=1

xdut  vdd vss inp inn outp outn vocm ibias en t0 t0b t1 t1b t2 t2b riecomp

.control
set num_threads=1
set numdgt=8
op
let vos_mv = 1000*(v(outp)-v(outn))/2
let vcm_error_mv = 1000*((v(outp)+v(outn))/2 - v(vocm))
print vos_mv vcm_error_mv
.endc
.end
