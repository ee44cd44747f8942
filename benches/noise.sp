riecomp noise: differential output noise, all eight codes
* ----------------------------------------------------------------------------
* noise.sp : integrated output noise at all eight codes
* ----------------------------------------------------------------------------
* The figure is the driver's, at its outputs under the ADC load. The noise
* at the sampling capacitors is written too, for information. noise.py
* takes the worst code of each.

.include ../spice/riecomp.sp
.include fixture.sp

* The ADC switches are held in track for the operating point, with their
* boost capacitors charged to vdd.
.include track_state.sp

.param vdd=1.8
.param code=0

* .noise refuses an input source without an AC value
.param vac=1

xdut  vdd vss inp inn outp outn vocm ibias en t0 t0b t1 t1b t2 t2b riecomp

* solver
* Sparse is selected explicitly, because ngspice refuses .noise under KLU.
.options sparse

.control
set num_threads=1
set numdgt=12

* totals at the outputs and at the capacitors, one file a code
foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  reset
  noise v(outp,outn) vsp dec 20 1k 10meg
  echo "code $code onoise_total $&onoise_total"
  wrdata total{$code}.txt onoise_total

  * output density for the datasheet, from the spectrum plot before the totals
  setplot previous
  wrdata noise{$code}.txt onoise_spectrum
  setplot next

  noise v(holdp,holdn) vsp dec 20 1k 10meg
  echo "code $code at the capacitors onoise_total $&onoise_total"
  wrdata total_hold{$code}.txt onoise_total
end
.endc
.end
