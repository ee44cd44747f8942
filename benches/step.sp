riecomp step: 0.4 V differential input step at code 4
* ----------------------------------------------------------------------------
* step.sp : 0.8 V output step into the ADC load, code 4
* ----------------------------------------------------------------------------
* The ADC switches hold for the first 10 ns while the boost capacitors
* charge, track the previous output, hold it for 18 ns and close again with
* the input step, so the sampling capacitors start at the previous sample.
* step.py reads the record.

.include ../spice/riecomp.sp
.include fixture.sp

.param vdd=1.8
.param code=4 vin_start=-0.2 vin_end=0.2 tstep=50n
.param ttrack=10n tsample=30n tresume=50n

xdut  vdd vss inp inn outp outn vocm ibias t0 t0b t1 t1b t2 t2b riecomp

.control
set num_threads=1
set numdgt=12
save inp inn outp outn holdp holdn
tran 0.05n 450n
wrdata step.txt v(inp) v(inn) v(outp) v(outn) v(holdp) v(holdn)
.endc
.end
