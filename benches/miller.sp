riecomp miller: differential loop gain at all eight codes
* ----------------------------------------------------------------------------
* miller.sp : Miller capacitance of each trim code
* ----------------------------------------------------------------------------
* The differential loop is opened and probed as in loop.sp, once for each
* code. Below p2 the loop's inverse has Im(1/T) = 2 pi f Cc / (beta gm1),
* and beta and gm1 do not depend on the code, so miller.py reads Cc of
* every code relative to code 0 from it. Only ota's ports are probed.

.include ../spice/riecomp.sp
.include fixture.sp

* The ADC switches are held in track for the operating point, with their
* boost capacitors charged to vdd.
.include track_state.sp

.param vdd=1.8
.param code=0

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
foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  reset
  alter vprp ac = 1
  alter vprn ac = -1
  alter iprp ac = 0
  alter iprn ac = 0
  ac dec 20 10k 100meg
  wrdata miller_voltage{$code}.txt v(xp) v(xn) v(outp) v(outn)
  alter vprp ac = 0
  alter vprn ac = 0
  alter iprp ac = 1
  alter iprn ac = -1
  ac dec 20 10k 100meg
  wrdata miller_current{$code}.txt i(vprp) i(vprn)
end
.endc
.end
