riecomp startup: power-up with the outputs at either rail, code 4
* ----------------------------------------------------------------------------
* startup.sp : output common mode after power-up from either rail
* ----------------------------------------------------------------------------
* The stage powers up twice from the same ramp. The first run starts with
* every node at 0 V. The second holds the outputs and sampling capacitors at
* the supply through the ramp and releases them once the bias is up. The
* ADC switches hold through the ramp and track from 100 ns after it.
* Each run writes its outputs, capacitors and vocm to a file of its own,
* and startup.py reads the figures from 4.5 to 5 us.

.include ../spice/riecomp.sp
.include fixture.sp

.param vdd=1.8
.param code=4 powerup=1 tramp=1u ttrack=1.1u
.param trelease=2u gforce=10m force=0

xdut  vdd vss inp inn outp outn vocm ibias en t0 t0b t1 t1b t2 t2b riecomp

* forcing conductance, set by force and opened after the ramp
vforce force 0 pwl(0 {force} {trelease} {force} {trelease+10n} 0)
bfop  outp  vdd i={gforce}*v(force)*(v(outp)-v(vdd))
bfon  outn  vdd i={gforce}*v(force)*(v(outn)-v(vdd))
bfhp  holdp vdd i={gforce}*v(force)*(v(holdp)-v(vdd))
bfhn  holdn vdd i={gforce}*v(force)*(v(holdn)-v(vdd))

.control
set num_threads=1

* 17 significant digits give back each double exactly, so startup.py
* forms the differences from the simulator's own values.
set numdgt=16
save vocm outp outn holdp holdn

* from 0 V
tran 5n 5u uic
wrdata startup_low.txt v(outp) v(outn) v(holdp) v(holdn) v(vocm)

* from the supply
alterparam force = 1
reset
tran 5n 5u uic
wrdata startup_high.txt v(outp) v(outn) v(holdp) v(holdn) v(vocm)
.endc
.end
