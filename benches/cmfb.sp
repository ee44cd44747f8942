riecomp cmfb: common-mode loop gain at all eight codes
* ----------------------------------------------------------------------------
* cmfb.sp : common-mode loop gain by Tian's method, codes 0 to 7
* ----------------------------------------------------------------------------
* The loop is opened between cmo, the error amplifier's output, and cmi,
* the stage-1 load gates, which only the benches keep apart. Run 1 drives
* the series probe vpr, run 2 injects current through ipr. cmfb.py forms
* the loop gain and takes the worst phase margin.

.include ../spice/riecomp.sp
.include fixture.sp

* The ADC switches are held in track for the operating point, with their
* boost capacitors charged to vdd.
.include track_state.sp

.param vdd=1.8
.param code=0

* the stage as riecomp wires it, with the common-mode loop opened
xbias vdd vss ibias en nbias ncasc pcasc enb bias
xota  vdd vss sump sumn outp outn vocm cmo cmi nbias ncasc pcasc
+     t0 t0b t1 t1b t2 t2b en enb ota
xfb   inp inn sump sumn outp outn vss feedback
vpr   cmi  cmo dc 0 ac 1
ipr   0    cmo dc 0 ac 0

.control
set num_threads=1
set numdgt=12
foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  reset
  alter vpr ac = 1
  alter ipr ac = 0
  ac dec 40 100 1g
  wrdata cmfb_voltage{$code}.txt v(cmo) v(cmi)
  alter vpr ac = 0
  alter ipr ac = 1
  ac dec 40 100 1g
  wrdata cmfb_current{$code}.txt i(vpr)
end
.endc
.end
