riecomp thd: 1.6 Vpp differential output at 100 kHz, code 7
* ----------------------------------------------------------------------------
* thd.sp : harmonic distortion at full swing, code 7
* ----------------------------------------------------------------------------
* The source amplitude is set from the gain at 100 kHz, measured by an AC
* analysis just before the transient, so that the outputs swing 1.6 Vpp
* differential at every corner. The gain from the source is below 2,
* because the 200 Ohm source adds to Rin, and moves with the resistor
* corner. thd.py prints the swing it reads and fails outside 1.6 Vpp +-1 %.
* The ADC switches hold for the first 10 ns and then track for the rest of
* the run. The first period lets the stage and the start of the sine
* settle, and thd.py takes the last two. The figure is the driver's, at its
* outputs under the ADC load. THD at the sampling capacitors is printed too,
* for information, with the tracking error between each output and its
* capacitor.
* The res_high_po model has no voltage coefficient, so this figure leaves
* out the distortion of the input and feedback resistors.

.include ../spice/riecomp.sp
.include fixture.sp

.param vdd=1.8
.param code=7 fsine=100k

xdut  vdd vss inp inn outp outn vocm ibias en t0 t0b t1 t1b t2 t2b riecomp

* accuracy
* reltol 1e-4 and a 5 ns step limit, 2000 points a period. At reltol 1e-5
* and 1 ns the THD moves by under 0.01 dB, and a 0.04 V input still reads
* -129 dB at 85 C, so the numerical floor lies well below -120 dB.
.options reltol=1e-4

.control
set num_threads=1
set numdgt=12

* gain from the source at 100 kHz (fsine)
* The operating point has the ADC switches in hold, where the AC run leaves
* out the 2 pF. The loop gain at 100 kHz lies near -90 degrees, so the load
* moves the closed-loop gain by far less than the swing's tolerance.
alterparam vac = 1
reset
ac lin 1 100k 100k
let source_gain = mag(v(outp) - v(outn))
print source_gain
let drive_v = 0.8 / source_gain
print drive_v

* full swing
alterparam vac = 0
alterparam vsine = $&drive_v
reset
save outp outn holdp holdn clk
tran 5n 30u 0 5n
wrdata thd.txt v(outp) v(outn) v(holdp) v(holdn) v(clk)
.endc
.end
