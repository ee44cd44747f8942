=====================================================
riecomp: fully differential gain-of-two ADC driver
=====================================================

1. Description
==============

riecomp drives the 2 pF sampling capacitor on each side of a SAR ADC on
SKY130. It is a closed-loop stage with a differential gain of two, which
settles a 0.8 V differential output step to 0.1 % within 250 ns from a
1.62 to 1.98 V supply over -40 to 85 C, and holds its output common mode at
vocm. The amplifier is a two-stage Miller OTA with an nfet_01v8_lvt input
pair, cascoded pfet_01v8_lvt loads, and a pfet_01v8_lvt common-source second
stage on each side. Resistive feedback (res_high_po, Rin = 8 kOhm,
Rf = 16 kOhm) sets beta = 1/3. The Miller capacitor is a 3-bit bank that is
set once on the production tester so that the closed-loop pole Q lies
between 0.5 and 0.6 at every process corner. Common-mode feedback averages
the outputs through two resistors and compares the average with vocm in a
degenerated lvt pair whose mirror sets the stage-1 load current. A cascode
bias network is fed from a 10 uA reference current.

The block diagram shows one side and the shared blocks.

::

   inp ─ Rin ─┬─ sump ──┐                 ┌─ Rz ─ C0 + code·Cu (t2..t0) ─┐
              └─ Rf ─ outn                │                               │
                        ┌─────────────────┴──┐                            │
                        │ stage 1            ├─ o1p ── stage 2 (PMOS CS) ─┴─ outp ── ADC switch ── 2 pF
                        │ lvt pair, cascoded │
                        │ lvt PMOS loads     ├─ o1n ── stage 2 (PMOS CS) ─┬─ outn ── ADC switch ── 2 pF
                        └──────┬──────▲──────┘                            │
   inn ─ Rin ─┬─ sumn ─────────┘      │ cmi = cmo          (mirror image) ┘
              └─ Rf ─ outp            │
                   CMFB: 2 x 140 kOhm averaging ─ degenerated lvt error pair ─ vocm
   bias: ibias (10 uA) → diode mirrors → nbias, ncasc, pcasc      en → enb, power-down switches

The stage is inverting on each side and cross-coupled, so the gain from
(inp - inn) to (outp - outn) is +2.

2. Ports
========

The macro's ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - inp, inn
     - input
     - differential input, common mode 0.9 V, 8 kOhm to the summing nodes
   * - outp, outn
     - output
     - differential output, 1.6 Vpp, into the ADC switch and 2 pF per side
   * - vocm
     - input
     - output common-mode reference, a gate (no DC current)
   * - ibias
     - input
     - 10 uA into the pin from a reference at vdd; the path opens with en
       low
   * - en
     - input
     - enable, active high, a CMOS level on vdd (section 7)
   * - t0 t0b, t1 t1b, t2 t2b
     - input
     - trim bits and their complements, code 0 to 7, from the trim register

3. Operating conditions
=======================

The characteristics in section 4 hold under the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Range
     - Corners simulated
   * - Supply vdd
     - 1.62 to 1.98 V
     - 1.8 V (tt), 1.62 V (ss_cold), 1.98 V (ff_hot)
   * - Junction temperature
     - -40 to 85 C
     - -40, 27 and 85 C at each corner
   * - Process
     - tt, ss, ff with passives at their matching extremes
     - tt, ss with high res and cap, ff with low res and cap
   * - Input common mode
     - 0.9 V
     - 0.9 V
   * - vocm
     - 0.9 V
     - 0.9 V
   * - Reference current ibias
     - 10 uA
     - 10 uA
   * - Source impedance
     - 200 Ohm per side
     - 200 Ohm, 2 ns edges
   * - Load
     - bootstrapped ADC switch and 2 pF per side
     - bench's switch (benches/adc_load.sp)
   * - Trim conditions (tester)
     - 27 C, 1.8 V
     - 27 C, 1.8 V at each corner's process

The gain is set by the ratio of Rf to the whole resistance in series with
each input, so the source resistance counts. With a source resistance Rs
per side, the differential gain from the source is about
2 x 8 kOhm / (8 kOhm + Rs) times the loop's factor T/(1 + T), which is
0.995 at tt (the step bench's gain of 1.9896 from the pins, over 2). From
the 200 Ohm source of the benches the gain at 100 kHz is 1.9416 at tt and
27 C, and 1.9322 to 1.9481 over the three corners and temperatures, because
the resistor corner moves Rin. Each further 100 Ohm per side lowers the
gain by 1.2 % (1.9182 at 300 Ohm, tt, 27 C). The 200 Ohm figures come from
the AC analysis at the start of the thd bench (signoff sim at tt, ss_cold
and ff_hot, commit 8b11f5c, extracted ota), the 300 Ohm figure from the
same deck at tt and 27 C with 300 Ohm sources, run once outside the
sign-off, and the gain from the pins from the step bench at tt, commit
e5b1fb4.

4. Electrical characteristics
=============================

The table gives every row of the specification and of the project, with
its limit and the least, typical (tt, 27 C) and greatest figure over tt,
ss_cold and ff_hot and, where a row names them, -40, 27 and 85 C. The
figures come from the signoff run that .ci/run made on a clean clone of commit 00c97ae, and the curves below from the same run's folders
(benches/plots.py). The OTA core is simulated as the netlist that Magic
extracts from its layout, with wiring capacitance; bias and feedback are
schematics. signoff's own table labels these rows "met on the schematic"
although the core is extracted.
Every row is met except model_settling (22.37 % at ff_hot),
model_settling_range (22.37 % at ff_hot, 85 C) and model_small (25.13 % at
tt, 27 C), all against 15 %, which stay open in signoff/pending. Section 9
gives the reason.

The thd row runs every corner at 1.62, 1.8 and 1.98 V, and its worst
point is ff, 1.62 V, 85 C, where the top of the swing has the least
headroom. The power-down rows are described in section 7.

.. include:: characteristics.rst

Under mismatch the output common mode moves as well. Over 300 fixed-seed
samples at tt (the offset bench, `signoff sim signoff/riecomp.toml offset
--corner tt --samples 300` on commit 1b8464e with the extracted ota,
summarised by benches/offset_summary.py) its error from vocm has a mean of
1.2 mV, a sigma of 10.46 mV and a worst sample of 31.7 mV. Row cm_error
holds the sigma of the first 50 of those samples to 12 mV at tt; in the
table above they read 8.92 mV, low against the 300. At ss, 1.62 V, -40 C
(`make cm-sigma`, 50 samples, at commit e2bfc18, before the power-down
devices) the sigma was 11.52 mV and the worst sample 26.0 mV. With vocm
36 mV high (three sigmas of the limit) at ss, 1.62 V, 85 C, THD at a
measured 1.6 Vpp is -73.80 dB (row thd_vocm_high, at most -70 dB),
against -77.21 dB at vocm = 0.9 V. The top of the swing has less headroom
still at ff, 1.62 V, 85 C (section 4, thd row). There the design review
read -69.24 dB with vocm 36 mV high (finding G2), which sign-off does not
run yet and signoff/pending lists (headroom).

A SAR ADC's successive samples can sit a full scale apart. A step of the
outputs from -0.8 V to +0.8 V differential, with the sampling capacitors
starting at -0.8 V, settles to 0.8 mV (0.1 % of the 0.8 V output step) in
109 to 134 ns at the trimmed code over every corner and temperature
(row fullscale_settling, at most 250 ns; worst at ss_cold, 85 C).

The 0.8 V step settles without ringing at typical and at the slowest corner
of the step bench.

.. image:: plots/step_corners.png

The differential loop gain at the trimmed code is shown at every corner and
temperature. The Nyquist plot stays clear of -1 by the phase margin that the
Q window implies (about 70 degrees at Q = 0.56).

.. image:: plots/loop_bode.png

.. image:: plots/loop_nyquist.png

The common-mode loop shares the Miller capacitors, so its crossover is
highest at code 0.

.. image:: plots/cm_loop.png

Q falls as the code rises, and each corner trims to a code whose Q lies in
the window.

.. image:: plots/q_code.png

The distortion at ss_cold, 85 C and 1.62 V (code 7), the worst point of
the stretch row, is mostly third harmonic.

.. image:: plots/thd_spectrum.png

The output noise density is flat to the loop's bandwidth and falls above it.

.. image:: plots/noise_density.png

5. Trim procedure
=================

The code is chosen once, on the production tester, at 27 C and 1.8 V. The
tester applies a 50 mV differential input step, samples the difference of
the two sampling capacitors every 10 ns, and reads the overshoot of the
100 mV output step. A binary search over the codes (Q falls as the code
rises) finds the smallest code whose Q is 0.6 or less, Q being taken from
the overshoot by the second-order relation. No overshoot reads as Q at or
below 0.5.

The decision margin is small, because Q one code below the chosen code lies
just above 0.6. At Q = 0.606 the overshoot is 1.02 mV against 0.88 mV at
Q = 0.6. Each reading therefore takes the peak from a cubic spline through
the samples after the step, and is averaged over repeats. The tester starts
with 32 repeats and adds repeats, up to 1024, until the averaged overshoot
lies 3 sigma clear of the 0.6 threshold. The peak is narrow (about 39 ns
after the step at typical), so the parabola through the largest sample and
its neighbours is biased by up to 0.6 mV and is not used (it picked code 4
in place of 5 at ff_hot with one grid phase).

The tester bench (benches/tester.py) runs this search on the stage's
noiseless 50 mV steps with the stage's own output noise added, drawn with a
fixed seed from the .noise density at the sampling capacitors, at every
phase of the 10 ns grid from 0 to 9 ns after the step. Its code is compared
with the corner sweep, which reads every code from the simulator's own time
points. The table gives the figures of the run named in section 4.

.. list-table::
   :header-rows: 1
   :widths: 14 12 10 12 16 12 12 12

   * - Corner
     - Sweep code
     - Tester code
     - Code error
     - Smallest margin
     - Repeats there
     - Reading noise
     - Grid phase
   * - tt
     - 4
     - 4
     - 0
     - 0.261 mV (code 3)
     - 32
     - 0.283 mV
     - 4 ns
   * - ss_cold
     - 3
     - 3
     - 0
     - 0.434 mV (code 3)
     - 32
     - 0.364 mV
     - 9 ns
   * - ff_hot
     - 5
     - 5
     - 0
     - 0.090 mV (code 4)
     - 128
     - 0.301 mV
     - 3 ns

The reading noise is the sigma of one reading. The three-point parabola
picks the sweep's code at every grid phase and corner of this run
(parabola_misses 0).

6. Trim register
================

riecomp_trim (rtl/riecomp_trim.sv) holds the code. Each bit and its
complement come from their own flop, so the two gates of a bank switch
change together.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - write clock, 20 ns period in the timing constraints
   * - rst_n
     - input
     - asynchronous reset, active low, to code 7
   * - we
     - input
     - write enable, sampled on the rising edge of clk
   * - wdata[2:0]
     - input
     - code to write
   * - trim[2:0]
     - output
     - t2 t1 t0 of the trim banks
   * - trim_b[2:0]
     - output
     - t2b t1b t0b of the trim banks

After reset the code is 7, the largest Miller capacitor and the most damped
loop. A code is written by holding we high across one rising edge of clk
with the code on wdata. The register is synthesised to 15 sky130_fd_sc_hd
cells. The gate netlist (rtl/riecomp_trim.spice, written by Yosys from
rtl/gates.tcl) writes code 4 in the step bench at every corner, from the
stage's own vdd, and the step bench reads the code back from the banks'
gate ports just before the step (row trim_code).

flow/run.sh takes the register through the stock OpenROAD flow on sky130hd,
with 5 % early and late derates, at the slow (ss, 100 C, 1.60 V) and fast
(ff, -40 C, 1.95 V) Liberty corners of the kit. The kit gives no 1.98 V
Liberty file.

The flow's figures, from the signoff run that .ci/run made on a clean clone of commit 00c97ae, are below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Limit
     - Result
   * - Router, antenna, DRC and electrical violations
     - 0
     - 0
   * - Worst setup slack, slow corner, 5 % derate
     - at least 0 ns
     - 13.30 ns
   * - Worst hold slack, fast corner, 5 % derate
     - at least 0 ns
     - 0.197 ns
   * - Self-checking testbench, failures of 4862 checks
     - 0
     - 0
   * - Unknown outputs after reset
     - 0
     - 0

A write or a reset while the stage tracks a signal switches bank units
whose plates have followed the output. The table gives what a write of
code 3 over code 4 (every bit flips) and a reset from code 4 do to the
output at the sampling capacitors while it tracks a 1.6 Vpp, 100 kHz sine,
each against a run that holds the final code from the start. The figures
come from `make trim-write` at tt (1.8 V, 27 C) on the extracted core at
commit 65e7ca0 (characterisation/trim_write.md). Recovery is timed from
the edge at the register's pin until the difference stays within 0.8 mV.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 15 14 15

   * - Case
     - Differential glitch
     - Differential recovery
     - Common-mode glitch
     - Common-mode recovery
     - Difference already at the edge
   * - write 4 to 3, positive peak
     - 243.1 mV
     - 60.3 ns
     - 94.6 mV
     - 262.5 ns
     - 0.010 mV
   * - write 4 to 3, zero crossing
     - 1.7 mV
     - 18.0 ns
     - 81.1 mV
     - 276.2 ns
     - 0.848 mV
   * - reset 4 to 7, positive peak
     - 174.9 mV
     - 81.7 ns
     - 63.3 mV
     - 420.5 ns
     - 0.042 mV
   * - reset 4 to 7, zero crossing
     - 3.6 mV
     - 31.0 ns
     - 56.3 mV
     - 417.0 ns
     - 2.423 mV

At the peak a unit that is switched on moves its plate from the output to
its o1, and the two sides move by different amounts in opposite
directions, so the differential output takes most of the step. At a zero
crossing both sides move alike and mostly the common mode is disturbed.
The difference that was already there at the edge is the tracking error
of the two codes, which differ at 100 kHz. The code should be written, and
the register reset, between conversions, with no sample taken within
450 ns after the edge. Other code changes, the other corners and a write
while the ADC holds have not been run.

7. Power-down
=============

en switches the driver off between conversions. It is an active-high CMOS
level on the macro's own vdd. A signal from a lower logic supply must be
level-shifted first, because a pull-up whose gate stops short of vdd is not
fully off. With en low the reference path opens (the ibias pin rises to
vdd and its current stops), nbias is pulled to vss, and pcasc, cmi, o1p and
o1n are pulled to vdd, so every current source, the loads and both stage-2
devices are off. The outputs are then held by the feedback network near
the input common mode, and the ADC must not sample them.

The sequence below is the one the powerdown bench runs, with 0.2 V
differential held at the input from a 200 Ohm source and en driven through
200 Ohm with 2 ns edges.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Time
     - Event
   * - 0 to 2 us
     - en high, the stage tracks the held input
   * - 2 us
     - en falls
   * - 6.0 to 6.9 us
     - supply current read (vdd and ibias pins, mean over the window)
   * - 7 us
     - en rises; wake-up is timed from here to the last time the
       differential output at the sampling capacitors lies outside 0.1 %
       of its level before en fell

The figures below come from the powerdown bench in the signoff run named
in section 4 (extracted core), the worse of codes 0 and 7 at each
point. The ibias reference is a PMOS mirror at vdd in the bench, so that
the pin's compliance is real.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Limit
     - Least
     - Typical
     - Greatest
   * - Supply current, en low, 4.0 to 4.9 us after en falls
     - at most 1 uA
     - 0.002 uA
     - 0.045 uA
     - 0.301 uA (ff_hot, 27 C)
   * - Wake-up to 0.1 % of the held output
     - at most 1000 ns
     - 199 ns
     - 249 ns
     - 309 ns (ss_cold, -40 C)
   * - Outputs while off
     -
     - 0.815 V
     -
     - 0.991 V

The typical current (tt, 27 C) meets the design goal of 0.1 uA. In an
operating point with en low at ff_hot, 85 C (schematic), 0.13 uA of the
0.148 uA is the leakage of the two stage-2 devices with their gates at
vdd. At tt, 85 C and ff_hot, 27 C the current at code 0 still
falls through the reading window while the plates of the off trim units
charge towards o1, so it is the figure at the stated time. Both figures
are held by project rows (powerdown_current and powerdown_wake) at every
corner and temperature in sign-off.

8. Layout
=========

The OTA core (stage 1, both stage-2 halves, the CMFB and both trim banks) is
drawn by a Magic Tcl script (layout/ota.tcl and one file a sub-block, with
the geometry primitives shared in layout/geometry.tcl) from the kit's
device generators, with every wire an explicit rectangle of the script. It
measures 270.6 x 86.3 um with its power-down devices (commit d75dcdc). The floorplan is mirror-symmetric about the
vertical axis. The input pair is one row of sixteen w = 5 um fingers in
A B B A B A A B pairs with a dummy at each end, and the stage-1 tail and
the CMFB's split tails share the tail row below it. A closed p+ ring
encloses the pair, the tail row and the CMFB error pair beside it. The
stage-1 loads and the CMFB mirror are interdigitated in one n-well above
the ring with their cascodes, their source resistors form one array with
dummies, and the two averaging chains are interleaved in one array with
dummies, a bypass MIM on each side with its bottom plate on its output.
The stage-2 halves sit on either side, and the trim banks are mirror
images at the outer edges, each a block of unit MIM capacitors with Rz,
the gates and the off units' shunts beside the o1 end. Every port is a
metal label in the top cell. bias and feedback are not drawn.

Extracted capacitance of the matched net pairs (pairs bench, same run):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Pair
     - p side
     - n side
     - Mismatch
   * - o1p, o1n (whole net)
     - 110.55 fF
     - 110.33 fF
     - 0.21 %
   * - outp, outn (whole net)
     - 34.76 fF
     - 34.76 fF
     - 0.00 %
   * - inp to o1p, inn to o1n
     - 2.757 fF
     - 2.659 fF
     - 3.60 %
   * - inp to o1n, inn to o1p
     - 0.455 fF
     - 0.500 fF
     - 9.46 %
   * - o1p to outp, o1n to outn
     - 6.098 fF
     - 6.098 fF
     - 0.00 %

.. image:: plots/ota_layout.png

The core is clean in the kit's KLayout DRC deck and in Magic's full rules
(antenna rules are not run), and matches its schematic in netgen, in the
signoff run of the ota configuration named in section 4. With the power-down
devices drawn (commit d75dcdc), `signoff run` of the ota configuration
ended SIGNOFF PASS again (102 devices and 20 ports matched), and at tt the
trim bench still trims the typical part to code 4 with Q 0.5548, cmfb_pm
reads 67.75 deg at worst and the pairs bench 3.60 and 9.46 %. The o1
pull-ups sit in guard rings beside the inner end of each M5 gate bar as
mirror images, the cmi pull-up beside the east one, and the nbias
pull-down west of the averaging array.

9. Model
========

The error and noise model (riecomp/model.py) describes the closed stage by
its differential output. The summing nodes filter the difference between
the source and the output with their own pole, the input pair steers its
tail current into the Miller capacitor through a tanh characteristic, and
the second stage follows with one pole:

::

   e      = G x(t) - vo                  G = a1 (1 + T0) / T0
   dep/dt = pf (e - ep)                  error at the input pins
   u      = wT ep / SR                   wT = T0 p1
   dvc/dt = SR tanh(u) - p1 vc
   w      = vc + tz dvc/dt + vr h(u)     h(u) = tanh(u) (1 - sech(u))
   dvo/dt = p2 (w - vo)

At rest this is the loop gain T(s) = T0 (1 + s tz) / ((1 + s/p1)
(1 + s/p2) (1 + s/pf)). Every parameter comes from a block simulation at
the point, none from a closed-loop step. beta0 and pf come from the
feedback network's AC transfer, T0, p1, p2 and tz from the loop gain with
pf held, SR and vr from a transient of the OTA opened at its input pins
with the feedback network and ADC load in place, the cubic from a DC sweep
of the closed stage, and the noise from .noise at the sampling capacitors,
folded to half of the stated 1 MS/s sample rate (a 12-bit SAR converter
that tracks for 250 ns in a 1 us period). The SNDR record has 16384 points
and a 1.6 Vpp tone on the coherent bin nearest 10 kHz (9.95 kHz).

The settling of both steps is therefore a prediction. The model's
overshoot is lower than the transistors' at every point. Where the
transistors' overshoot passes the 0.1 % band and the model's does not,
the transistors settle only when the overshoot decays back into the band:
the 0.8 V step misses the 15 % of model_settling (ff_hot) and
model_settling_range at four points (19.3 to 22.3 %), and the 100 mV step
misses model_small at three (20.0 to 25.4 %). The other points agree
within 14.0 % and 8.8 %. These rows stay open in signoff/pending. The
document "riecomp error and noise model" gives the parameters of every
point.

.. image:: plots/model.png

The model's predictions at every corner and temperature, from the model
bench of the CI run of commit 0b07b94 on the extracted ota, are below. The
lag a side is the output's distance behind the Miller capacitor while the
pair slews.

.. list-table::
   :header-rows: 1
   :widths: 9 6 5 8 7 9 8 6 9 8 6 8

   * - Corner
     - Temp
     - Code
     - SR
     - Lag a side
     - 0.8 V, transistors
     - 0.8 V, model
     - Error
     - 100 mV, transistors
     - 100 mV, model
     - Error
     - SNDR
   * - tt
     - -40 C
     - 4
     - 22.85 V/us
     - 31.0 mV
     - 60.7 ns
     - 66.2 ns
     - 8.9 %
     - 43.5 ns
     - 45.8 ns
     - 5.4 %
     - 67.07 dB
   * - tt
     - 27 C
     - 4
     - 22.87 V/us
     - 41.9 mV
     - 77.5 ns
     - 66.7 ns
     - 14.0 %
     - 59.6 ns
     - 44.5 ns
     - 25.4 %
     - 66.01 dB
   * - tt
     - 85 C
     - 4
     - 22.99 V/us
     - 49.6 mV
     - 85.2 ns
     - 68.8 ns
     - 19.3 %
     - 68.5 ns
     - 65.2 ns
     - 4.7 %
     - 65.26 dB
   * - ss_cold
     - -40 C
     - 3
     - 21.86 V/us
     - 27.6 mV
     - 64.0 ns
     - 70.3 ns
     - 9.8 %
     - 46.1 ns
     - 50.1 ns
     - 8.8 %
     - 67.00 dB
   * - ss_cold
     - 27 C
     - 3
     - 22.03 V/us
     - 40.2 mV
     - 81.0 ns
     - 69.9 ns
     - 13.7 %
     - 62.9 ns
     - 47.5 ns
     - 24.6 %
     - 65.91 dB
   * - ss_cold
     - 85 C
     - 3
     - 22.25 V/us
     - 48.9 mV
     - 89.5 ns
     - 70.6 ns
     - 21.1 %
     - 72.4 ns
     - 67.4 ns
     - 6.8 %
     - 65.11 dB
   * - ff_hot
     - -40 C
     - 5
     - 24.29 V/us
     - 35.5 mV
     - 55.1 ns
     - 58.9 ns
     - 6.9 %
     - 46.8 ns
     - 37.4 ns
     - 20.0 %
     - 67.05 dB
   * - ff_hot
     - 27 C
     - 5
     - 24.11 V/us
     - 45.6 mV
     - 75.8 ns
     - 60.8 ns
     - 19.8 %
     - 58.8 ns
     - 57.4 ns
     - 2.5 %
     - 65.97 dB
   * - ff_hot
     - 85 C
     - 5
     - 24.07 V/us
     - 52.2 mV
     - 82.3 ns
     - 64.0 ns
     - 22.3 %
     - 66.0 ns
     - 64.9 ns
     - 1.8 %
     - 65.10 dB

The SNDR is set by noise. The sampled noise is 252 to 310 uV rms, and the
DC cubic puts the third harmonic 80 to 93 dB below the tone.
