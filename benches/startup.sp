riecomp startup: power-up with the outputs at either rail, code 4
* ----------------------------------------------------------------------------
* startup.sp : output common mode after power-up from either rail
* ----------------------------------------------------------------------------
* Two copies power up from the same ramp. The low copy starts with every
* node at 0 V. The high copy has its outputs and sampling capacitors held
* at the supply through the ramp, and released once the bias is up.

.include ../spice/riecomp.sp
.include adc_load.sp

.param vdd=1.8 vicm=0.9 vocm=0.9
.param code=4 tramp=1u trelease=2u tedge=10n gforce=10m
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)}

* supply, reference current and common mode, ramped together
vdd   vdd  0 pwl(0 0 {tramp} {vdd})
vss   vss  0 0
ilow  vdd  ibias_low  pwl(0 0 {tramp} 10u)
ihigh vdd  ibias_high pwl(0 0 {tramp} 10u)
vocm  vocm 0 pwl(0 0 {tramp} {vocm})

* inputs at the common mode through the source impedance
vsp   sp   0 pwl(0 0 {tramp} {vicm})
vsn   sn   0 pwl(0 0 {tramp} {vicm})
rsp1  sp   inp_low  200
rsn1  sn   inn_low  200
rsp2  sp   inp_high 200
rsn2  sn   inn_high 200

* trim code
vt0   t0   0 pwl(0 0 {tramp} {b0*vdd})
vt0b  t0b  0 pwl(0 0 {tramp} {vdd-b0*vdd})
vt1   t1   0 pwl(0 0 {tramp} {b1*vdd})
vt1b  t1b  0 pwl(0 0 {tramp} {vdd-b1*vdd})
vt2   t2   0 pwl(0 0 {tramp} {b2*vdd})
vt2b  t2b  0 pwl(0 0 {tramp} {vdd-b2*vdd})

* ADC switch closed, from the supply
vclkb clkb 0 0

* start from 0 V
xlow  vdd vss inp_low inn_low outp_low outn_low vocm ibias_low
+     t0 t0b t1 t1b t2 t2b riecomp
xadpl outp_low holdp_low vdd clkb vdd vss adc_load
xadnl outn_low holdn_low vdd clkb vdd vss adc_load

* start from the supply
xhigh vdd vss inp_high inn_high outp_high outn_high vocm ibias_high
+     t0 t0b t1 t1b t2 t2b riecomp
xadph outp_high holdp_high vdd clkb vdd vss adc_load
xadnh outn_high holdn_high vdd clkb vdd vss adc_load

* forcing conductance, opened after the ramp
vforce force 0 pwl(0 1 {trelease} 1 {trelease+tedge} 0)
bfop  outp_high  vdd i={gforce}*v(force)*(v(outp_high)-v(vdd))
bfon  outn_high  vdd i={gforce}*v(force)*(v(outn_high)-v(vdd))
bfhp  holdp_high vdd i={gforce}*v(force)*(v(holdp_high)-v(vdd))
bfhn  holdn_high vdd i={gforce}*v(force)*(v(holdn_high)-v(vdd))

.control
set num_threads=1
set numdgt=8
save vocm outp_low outn_low outp_high outn_high
tran 5n 5u uic

* common-mode error and differential output at the last point
let last = length(time) - 1
let error_low = abs((v(outp_low) + v(outn_low))/2 - v(vocm))
let error_high = abs((v(outp_high) + v(outn_high))/2 - v(vocm))
let vocm_error_mv = 1000*error_low[last]
if error_high[last] > error_low[last]
  let vocm_error_mv = 1000*error_high[last]
end
let vdiff_low_mv = 1000*(v(outp_low)[last] - v(outn_low)[last])
let vdiff_high_mv = 1000*(v(outp_high)[last] - v(outn_high)[last])
print vocm_error_mv vdiff_low_mv vdiff_high_mv
.endc
.end
