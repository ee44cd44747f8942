riecomp noise: differential output noise, all eight codes
* ----------------------------------------------------------------------------
* noise.sp : integrated output noise, worst of eight codes
* ----------------------------------------------------------------------------
* The figure is the driver's, at its outputs under the ADC load. The noise
* at the sampling capacitors is printed too, for information: there the
* ADC switch's resistance filters the band, most at ss_cold, where the
* standard-threshold switch barely conducts near mid-rail.

.include ../spice/riecomp.sp
.include adc_load.sp

.param vdd=1.8 vicm=0.9 vocm=0.9
.param code=0
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)}

* supply, reference current and common mode
vdd   vdd  0 {vdd}
vss   vss  0 0
iref  vdd  ibias 10u
vocm  vocm 0 {vocm}

* inputs at common mode through the source impedance
* .noise refuses an input source without an AC value
vsp   sp   0 dc {vicm} ac 0.5
vsn   sn   0 dc {vicm} ac -0.5
rsp   sp   inp 200
rsn   sn   inn 200

* trim code
vt0   t0   0 {b0*vdd}
vt0b  t0b  0 {vdd-b0*vdd}
vt1   t1   0 {b1*vdd}
vt1b  t1b  0 {vdd-b1*vdd}
vt2   t2   0 {b2*vdd}
vt2b  t2b  0 {vdd-b2*vdd}

* ADC switch closed
vclk  clk  0 {vdd}
vclkb clkb 0 0

xdut  vdd vss inp inn outp outn vocm ibias t0 t0b t1 t1b t2 t2b riecomp
xadp  outp holdp clk clkb vdd vss adc_load
xadn  outn holdn clk clkb vdd vss adc_load

* solver
* Sparse is selected explicitly, because ngspice refuses .noise under KLU.
.options sparse

.control
set num_threads=1
set numdgt=12

* worst total over the codes, at the outputs and at the capacitors
set worst = 0
set worst_hold = 0
foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  reset
  noise v(outp,outn) vsp dec 20 1k 10meg
  echo "code $code onoise_total $&onoise_total"
  if onoise_total > $worst
    set worst = $&onoise_total
  end
  noise v(holdp,holdn) vsp dec 20 1k 10meg
  echo "code $code at the capacitors onoise_total $&onoise_total"
  if onoise_total > $worst_hold
    set worst_hold = $&onoise_total
  end
end
if $worst > 0
  let vn_uvrms = $worst * 1e6
  print vn_uvrms
else
  echo "no integrated noise, vn_uvrms not printed"
end
if $worst_hold > 0
  let vn_hold_uvrms = $worst_hold * 1e6
  print vn_hold_uvrms
else
  echo "no integrated noise at the capacitors, vn_hold_uvrms not printed"
end
.endc
.end
