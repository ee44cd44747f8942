riecomp closed: DC transfer and noise density at one code
* ----------------------------------------------------------------------------
* closed.sp : DC transfer and noise density of the closed stage
* ----------------------------------------------------------------------------
* model.py runs this deck at the trimmed code. The source sweeps 0.8 V
* differential either way, for 1.6 Vpp at the outputs. The noise density is
* taken at the sampling capacitors up to 10 GHz, far enough to hold the
* whole kT/C of the closed ADC switch.

.include ../spice/riecomp.sp
.include fixture.sp

* The ADC switches are held in track for the operating point, with their
* boost capacitors charged to vdd.
.include track_state.sp

.param vdd=1.8
.param code=4

* .noise refuses an input source without an AC value
.param vac=1

xdut  vdd vss inp inn outp outn vocm ibias en t0 t0b t1 t1b t2 t2b riecomp

* solver
* Sparse is selected explicitly, because ngspice refuses .noise under KLU.
.options sparse

.control
set num_threads=1
set numdgt=12

* noise density at the capacitors, at rest
* Run first, so that its plots are noise1 and noise2.
noise v(holdp,holdn) vsp dec 20 10 10g
setplot noise1
wrdata density.txt onoise_spectrum

* DC transfer, source and output differential
foreach level -0.4 -0.35 -0.3 -0.25 -0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4
  alterparam vin_start = $level
  reset
  op
  let source = v(sp) - v(sn)
  let output = v(outp) - v(outn)
  echo "transfer"
  print source output
end
.endc
.end
