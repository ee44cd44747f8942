riecomp trim step: differential input step, code from the fixture
* ----------------------------------------------------------------------------
* trim_step.sp : output step into the ADC load for the trim sweep
* ----------------------------------------------------------------------------
* The step bench's timing, with the code set by the fixture's sources rather
* than written through the trim register, so that trim.py can sweep it with
* alterparam. trim.py sets the step and the code and reads the record with
* step.py.

.include ../spice/riecomp.sp
.include fixture.sp

.param vdd=1.8
.param code=4 vin_start=-0.2 vin_end=0.2 tstep=50n
.param ttrack=10n tsample=30n tresume=50n

xdut  vdd vss inp inn outp outn vocm ibias en t0 t0b t1 t1b t2 t2b riecomp

.control
set num_threads=1
set numdgt=12
save inp inn outp outn holdp holdn
tran 0.05n 450n
wrdata step.txt v(inp) v(inn) v(outp) v(outn) v(holdp) v(holdn)
.endc
.end
