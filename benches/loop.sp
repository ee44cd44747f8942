riecomp loop: differential loop gain at code 4
* ----------------------------------------------------------------------------
* loop.sp : differential loop gain by Tian's method
* ----------------------------------------------------------------------------
* The loop is opened between the OTA outputs and the feedback and ADC load,
* with a probe in each output driven in antiphase. Run 1 drives the probe
* voltages, run 2 injects the currents. trim.py runs this deck at the
* trimmed code and forms the loop gain with loopgain.paired.

.include ../spice/riecomp.sp
.include fixture.sp

* The ADC switches are held in track for the operating point, with their
* boost capacitors charged to vdd.
.include track_state.sp

.param vdd=1.8
.param code=4

* the stage as riecomp wires it, with the outputs opened
xbias vdd vss ibias en nbias ncasc pcasc enb bias
xota  vdd vss sump sumn xp xn vocm cm cm nbias ncasc pcasc
+     t0 t0b t1 t1b t2 t2b en enb ota
xfb   inp inn sump sumn outp outn vss feedback
vprp  outp xp dc 0 ac 1
vprn  outn xn dc 0 ac -1
iprp  0    xp dc 0 ac 0
iprn  0    xn dc 0 ac 0

.control
set num_threads=1
set numdgt=12
ac dec 40 1k 1g
wrdata loop_voltage.txt v(xp) v(xn) v(outp) v(outn)
alter vprp ac = 0
alter vprn ac = 0
alter iprp ac = 1
alter iprn ac = -1
ac dec 40 1k 1g
wrdata loop_current.txt i(vprp) i(vprn)
.endc
.end
