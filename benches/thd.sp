riecomp thd: 1.6 Vpp differential output at 100 kHz, code 7
* ----------------------------------------------------------------------------
* thd.sp : harmonic distortion at full swing, code 7
* ----------------------------------------------------------------------------
* The ADC switch tracks for the whole run. The first period lets the stage
* and the start of the sine settle, and thd.py takes the last two. The
* figure is the driver's, at its outputs under the ADC load. THD at the
* sampling capacitors is printed too, for information: there the ADC's own
* standard-threshold switch adds distortion of its own, most at ss_cold,
* where it barely conducts near mid-rail.
* The res_high_po model has no voltage coefficient, so this figure leaves
* out the distortion of the input and feedback resistors.

.include ../spice/riecomp.sp
.include adc_load.sp

.param vdd=1.8 vicm=0.9 vocm=0.9
.param code=7 vpeak=0.4 fsig=100k
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)}

* supply, reference current and common mode
vdd   vdd  0 {vdd}
vss   vss  0 0
iref  vdd  ibias 10u
vocm  vocm 0 {vocm}

* antiphase sine through the source impedance
vsp   sp   0 sin({vicm} {vpeak/2}  {fsig})
vsn   sn   0 sin({vicm} {-vpeak/2} {fsig})
rsp   sp   inp 200
rsn   sn   inn 200

* trim code
vt0   t0   0 {b0*vdd}
vt0b  t0b  0 {vdd-b0*vdd}
vt1   t1   0 {b1*vdd}
vt1b  t1b  0 {vdd-b1*vdd}
vt2   t2   0 {b2*vdd}
vt2b  t2b  0 {vdd-b2*vdd}

* ADC switch closed throughout
vclk  clk  0 {vdd}
vclkb clkb 0 0

xdut  vdd vss inp inn outp outn vocm ibias t0 t0b t1 t1b t2 t2b riecomp
xadp  outp holdp clk clkb vdd vss adc_load
xadn  outn holdn clk clkb vdd vss adc_load

* accuracy
* reltol 1e-4 and a 5 ns step limit, 2000 points a period. At reltol 1e-5
* and 1 ns the THD moves by under 0.01 dB, and a 0.04 V input still reads
* -129 dB at 85 C, so the numerical floor lies well below -120 dB.
.options reltol=1e-4

.control
set num_threads=1
set numdgt=12
save outp outn holdp holdn
tran 5n 30u 0 5n
wrdata thd.txt v(outp) v(outn) v(holdp) v(holdn)
.endc
.end
