riecomp startup: power-up with the outputs at either rail, code 4
* ----------------------------------------------------------------------------
* startup.sp : output common mode after power-up from either rail
* ----------------------------------------------------------------------------
* The stage powers up twice from the same ramp. The first run starts with
* every node at 0 V. The second holds the outputs and sampling capacitors at
* the supply through the ramp and releases them once the bias is up. The
* ADC switches hold through the ramp and track from 100 ns after it.

.include ../spice/riecomp.sp
.include fixture.sp

.param vdd=1.8
.param code=4 powerup=1 tramp=1u ttrack=1.1u
.param trelease=2u gforce=10m force=0

xdut  vdd vss inp inn outp outn vocm ibias t0 t0b t1 t1b t2 t2b riecomp

* forcing conductance, set by force and opened after the ramp
vforce force 0 pwl(0 {force} {trelease} {force} {trelease+10n} 0)
bfop  outp  vdd i={gforce}*v(force)*(v(outp)-v(vdd))
bfon  outn  vdd i={gforce}*v(force)*(v(outn)-v(vdd))
bfhp  holdp vdd i={gforce}*v(force)*(v(holdp)-v(vdd))
bfhn  holdn vdd i={gforce}*v(force)*(v(holdn)-v(vdd))

.control
set num_threads=1
set numdgt=8
save vocm outp outn holdp holdn

* from 0 V
tran 5n 5u uic
let last = length(time) - 1
let error = abs((v(outp)[last] + v(outn)[last])/2 - v(vocm)[last])
let track = abs(v(outp) - v(holdp))
meas tran track_p max track from=4.5u to=5u
let track = abs(v(outn) - v(holdn))
meas tran track_n max track from=4.5u to=5u
let vdiff_low_mv = 1000*(v(outp)[last] - v(outn)[last])
set error_low = $&error
set track_low = $&track_p
if track_n > track_p
  set track_low = $&track_n
end
print vdiff_low_mv

* from the supply
alterparam force = 1
reset
tran 5n 5u uic
let last = length(time) - 1
let error = abs((v(outp)[last] + v(outn)[last])/2 - v(vocm)[last])
let track = abs(v(outp) - v(holdp))
meas tran track_p max track from=4.5u to=5u
let track = abs(v(outn) - v(holdn))
meas tran track_n max track from=4.5u to=5u
let vdiff_high_mv = 1000*(v(outp)[last] - v(outn)[last])
print vdiff_high_mv

* worst of the two starts
let vocm_error_mv = 1000*error
if $error_low > error
  let vocm_error_mv = 1000*$error_low
end
let track_error_mv = 1000*track_p
if track_n > track_p
  let track_error_mv = 1000*track_n
end
if $track_low > track_error_mv/1000
  let track_error_mv = 1000*$track_low
end
print vocm_error_mv track_error_mv
.endc
.end
