riecomp open loop: slewing of the OTA with its input pins held
* ----------------------------------------------------------------------------
* open_loop.sp : OTA slewing with its loop opened at the input pins
* ----------------------------------------------------------------------------
* The feedback network and the ADC load stay on the outputs. The input pins
* follow the summing nodes through 1 MOhm onto 1 F, so the operating point
* is the closed stage's, and in the transient they hold it while a source in
* series with each pin steers the pair. The drive first slews the outputs
* to about -0.4 V differential and lets them rest, then slews them up for
* tslew and releases the pair. model.py reads the slope while slewing and
* the output's jump at the release.

.include ../spice/riecomp.sp
.include fixture.sp

* ADC switches in track from the start, as in the loop-gain deck
.include track_state.sp

.param vdd=1.8
.param code=4
.param vdrive=0.25
.param tdown=20n    tdownwidth=22n
.param tup=100n     tslew=44n

xbias vdd vss ibias en nbias ncasc pcasc enb bias
xota  vdd vss pinp pinn outp outn vocm cm cm nbias ncasc pcasc
+     t0 t0b t1 t1b t2 t2b en enb ota
xfb   inp inn sump sumn outp outn vss feedback

* pins held at the operating point
rhp   sump  heldp 1meg
chp   heldp 0     1
rhn   sumn  heldn 1meg
chn   heldn 0     1

* differential drive in series with the pins
vdp   pinp  heldp pwl(0 0 {tdown} 0 {tdown+tedge} {-vdrive/2}
+     {tdown+tdownwidth} {-vdrive/2} {tdown+tdownwidth+tedge} 0
+     {tup} 0 {tup+tedge} {vdrive/2} {tup+tslew} {vdrive/2} {tup+tslew+tedge} 0)
vdn   pinn  heldn pwl(0 0 {tdown} 0 {tdown+tedge} {vdrive/2}
+     {tdown+tdownwidth} {vdrive/2} {tdown+tdownwidth+tedge} 0
+     {tup} 0 {tup+tedge} {-vdrive/2} {tup+tslew} {-vdrive/2} {tup+tslew+tedge} 0)

.control
set num_threads=1
set numdgt=12
save pinp pinn outp outn
tran 0.05n 260n
wrdata open_loop.txt v(pinp) v(pinn) v(outp) v(outn)
.endc
.end
