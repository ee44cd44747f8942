* ----------------------------------------------------------------------------
* fixture.sp : sources and ADC load around the stage
* ----------------------------------------------------------------------------
* A deck instantiates the stage between inp, inn and outp, outn, and sets
* its own values of the parameters below after including this file. vdd
* comes from the deck or the corner.

.include adc_load.sp

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
* vin_start and vin_end are differential (inp - inn), vsine a differential
* peak and vac a differential AC magnitude.

.param vicm=0.9 vocm=0.9
.param code=4
.param vin_start=0     vin_end=0       tstep=1        tedge=2n
.param vsine=0         fsine=100k      vac=0
.param ttrack=10n      tsample=1       tresume=2      tracking=0
.param powerup=0       tramp=1n
.param register=0
.param tdisable=1      tenable=2       iref=10u

.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)}
.param at_start={1-powerup}

* ----------------------------------------------------------------------------
* Supply, reference current and common mode
* ----------------------------------------------------------------------------
* With powerup = 1 these ramp from 0 over tramp, otherwise they are flat.

vdd   vdd   0 pwl(0 {at_start*vdd} {tramp} {vdd})
vss   vss   0 0
iref  vdd   ibias pwl(0 {at_start*iref} {tramp} {iref})
vocm  vocm  0 pwl(0 {at_start*vocm} {tramp} {vocm})

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
* en follows vdd, falls at tdisable and rises again at tenable, driven
* through 200 Ohm as from the MCU's logic on the same supply.

ven   ens   0 pwl(0 {at_start*vdd} {tramp} {vdd} {tdisable} {vdd} {tdisable+tedge} 0
+     {tenable} 0 {tenable+tedge} {vdd})
ren   ens   en    200

* ----------------------------------------------------------------------------
* Inputs through the source impedance
* ----------------------------------------------------------------------------

vsp   stepp 0 pwl(0 {at_start*(vicm+vin_start/2)} {tramp} {vicm+vin_start/2}
+     {tstep} {vicm+vin_start/2} {tstep+tedge} {vicm+vin_end/2}) ac {vac/2}
vsn   stepn 0 pwl(0 {at_start*(vicm-vin_start/2)} {tramp} {vicm-vin_start/2}
+     {tstep} {vicm-vin_start/2} {tstep+tedge} {vicm-vin_end/2}) ac {-vac/2}
vwp   sp    stepp sin(0 {vsine/2} {fsine})
vwn   sn    stepn sin(0 {-vsine/2} {fsine})
rsp   sp    inp 200
rsn   sn    inn 200

* ----------------------------------------------------------------------------
* Trim code
* ----------------------------------------------------------------------------

* A deck that writes the code through the trim register sets register = 1.
* Each source's series resistor then rises from 1 Ohm to 1 TOhm, so the
* register alone drives the bank. ngspice's .if can't leave the sources out,
* because any .if stops the kit's model parameters from evaluating.

.param rcode={1+register*1e12}

vt0   t0s   0 pwl(0 {at_start*b0*vdd} {tramp} {b0*vdd})
vt0b  t0bs  0 pwl(0 {at_start*(1-b0)*vdd} {tramp} {(1-b0)*vdd})
vt1   t1s   0 pwl(0 {at_start*b1*vdd} {tramp} {b1*vdd})
vt1b  t1bs  0 pwl(0 {at_start*(1-b1)*vdd} {tramp} {(1-b1)*vdd})
vt2   t2s   0 pwl(0 {at_start*b2*vdd} {tramp} {b2*vdd})
vt2b  t2bs  0 pwl(0 {at_start*(1-b2)*vdd} {tramp} {(1-b2)*vdd})
rt0   t0s   t0   {rcode}
rt0b  t0bs  t0b  {rcode}
rt1   t1s   t1   {rcode}
rt1b  t1bs  t1b  {rcode}
rt2   t2s   t2   {rcode}
rt2b  t2bs  t2b  {rcode}

* ----------------------------------------------------------------------------
* ADC clock and load
* ----------------------------------------------------------------------------
* High is track. The clock holds until ttrack, so that the boost capacitors
* are charged before the switches close, tracks, holds the sample from
* tsample and tracks again from tresume. tracking = 1 starts it in track,
* for DC and AC analyses only.

vclk  clk   0 pwl(0 {tracking*vdd} {ttrack} {tracking*vdd} {ttrack+tedge} {vdd}
+     {tsample} {vdd} {tsample+tedge} 0 {tresume} 0 {tresume+tedge} {vdd})

xadp  outp  holdp clk vdd vss topp bottomp adc_load
xadn  outn  holdn clk vdd vss topn bottomn adc_load

* The switches are open at the start of a transient, so the capacitors start
* at the outputs' expected level, as if sampled earlier.
.ic v(holdp)={at_start*(vocm+vin_start)} v(holdn)={at_start*(vocm-vin_start)}
