riecomp cmfb: common-mode loop gain at all eight codes
* ----------------------------------------------------------------------------
* cmfb.sp : common-mode loop gain by Tian's method, codes 0 to 7
* ----------------------------------------------------------------------------
* The loop is opened between cmo, the error amplifier's output, and cmi,
* the stage-1 load gates, which only the benches keep apart. Run 1 drives
* the series probe vpr, run 2 injects current through ipr. cmfb.py forms
* the loop gain and takes the worst phase margin.

.include ../spice/riecomp.sp
.include adc_load.sp

.param vdd=1.8 vicm=0.9 vocm=0.9
.csparam supply={vdd}

* supply, reference current and common mode
vdd   vdd  0 {vdd}
vss   vss  0 0
iref  vdd  ibias 10u
vocm  vocm 0 {vocm}

* quiet inputs through the source impedance
vsp   sp   0 {vicm}
vsn   sn   0 {vicm}
rsp   sp   inp 200
rsn   sn   inn 200

* trim code, set in the loop below
vt0   t0   0 0
vt0b  t0b  0 {vdd}
vt1   t1   0 0
vt1b  t1b  0 {vdd}
vt2   t2   0 0
vt2b  t2b  0 {vdd}

* ADC switch tracking
vclk  clk  0 {vdd}
vclkb clkb 0 0

* the stage as riecomp wires it, with the common-mode loop opened
xbias vdd vss ibias nbias ncasc pcasc bias
xota  vdd vss sump sumn outp outn vocm cmo cmi nbias ncasc pcasc
+     t0 t0b t1 t1b t2 t2b ota
xfb   inp inn sump sumn outp outn vss feedback
vpr   cmi  cmo dc 0 ac 1
ipr   0    cmo dc 0 ac 0

xadp  outp holdp clk clkb vdd vss adc_load
xadn  outn holdn clk clkb vdd vss adc_load

.control
set num_threads=1
set numdgt=12
let code = 0
while code < 8
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4)
  alter vt0  dc = bit0*supply
  alter vt0b dc = supply - bit0*supply
  alter vt1  dc = bit1*supply
  alter vt1b dc = supply - bit1*supply
  alter vt2  dc = bit2*supply
  alter vt2b dc = supply - bit2*supply

  alter vpr ac = 1
  alter ipr ac = 0
  ac dec 40 100 1g
  wrdata cmfb_voltage{$&code}.txt v(cmo) v(cmi)
  alter vpr ac = 0
  alter ipr ac = 1
  ac dec 40 100 1g
  wrdata cmfb_current{$&code}.txt i(vpr)
  let code = code + 1
end
.endc
.end
