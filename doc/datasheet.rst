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
   bias: ibias (10 uA) → diode mirrors → nbias, ncasc, pcasc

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
     - 10 uA into the pin from a reference at vdd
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
figures come from the signoff run that .ci/run made on a clean clone of commit 976c289, and the curves below from the same run's folders
(benches/plots.py). The OTA core is simulated as the netlist that Magic
extracts from its layout, with wiring capacitance; bias and feedback are
schematics. signoff's own table labels these rows "met on the schematic"
although the core is extracted.
Every row is met except model_settling (19.28 % at tt) and
model_settling_range (22.51 % at ff_hot, 27 C), both against 15 %, which
stay open in signoff/pending. Section 8 gives the reason.

.. include:: characteristics.rst

Under mismatch the output common mode moves as well. In 50 fixed-seed
samples at tt (`signoff sim signoff/riecomp.toml offset --corner tt
--samples 50` at commit 70e5388, extracted ota) its error from vocm has a
mean of -4.8 mV, a sigma of 24.2 mV and a worst sample of -77.3 mV.

The thd bench was run at ss_cold with vocm at 0.9 V and moved by the worst
error either way (`signoff sim signoff/riecomp.toml thd --corner ss_cold
--at vocm=0.8227`, and 0.9773 V likewise, on a clone of commit 6614d7a with
the extracted ota). Every point drives the outputs to a measured 1.6 Vpp,
which thd.py prints as output_vpp. The 0.9 V row is the same command
without --at.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 30

   * - vocm
     - THD -40 C
     - 27 C
     - 85 C
     - output_vpp
   * - 0.9 V
     - -81.45 dB
     - -76.96 dB
     - -73.30 dB
     - 1.5993 to 1.5997 V
   * - 0.8227 V (worst sample)
     - -85.98 dB
     - -82.45 dB
     - -79.27 dB
     - 1.5997 to 1.5998 V
   * - 0.9773 V (the same error upward)
     - -74.33 dB
     - -69.21 dB
     - -65.45 dB
     - 1.5982 to 1.5993 V

With the worst sample's error, 1.6 Vpp still fits at 1.62 V and THD is
-79.27 dB at worst. An error of the same size upward misses the -66 dB
limit at 85 C by 0.55 dB, and the -72 dB stretch row at 27 and 85 C. The
margin upward is the stage-2 PMOS's source-drain voltage. No row of the
sign-off runs this case, and it stays open under cm_accuracy in
signoff/pending (design review, finding F14).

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

The distortion at the worst point (ss_cold, 85 C, code 7) is mostly third
harmonic.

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

The flow's figures, from the signoff run that .ci/run made on a clean clone of commit 976c289, are below.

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

7. Layout
=========

The OTA core (stage 1, both stage-2 halves, the CMFB and both trim banks) is
drawn by a Magic Tcl script (layout/ota.tcl and one file a sub-block) from
the kit's device generators, with every wire an explicit rectangle of the
script. It measures 236.8 x 82.9 um. The floorplan is mirror-symmetric about
the vertical axis. The input pair is one row of sixteen w = 5 um fingers in
A B B A A B B A pairs with a dummy at each end, over its tail, and the
stage-1 loads and cascodes are interdigitated in one n-well above it. The
stage-2 halves sit on either side, and the trim banks are mirror images at
the outer edges, each a block of unit MIM capacitors with Rz and the gates
beside the o1 end. The CMFB cell sits on the axis below the trim-bit and
supply buses. Every port is a metal label in the top cell. bias and feedback
are not drawn.

.. image:: plots/ota_layout.png

The core is clean in the kit's KLayout DRC deck and in Magic's full rules
(antenna rules are not run), and matches its schematic in netgen, in the
signoff run of the ota configuration named in section 4.

8. Model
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

The settling of both steps is therefore a prediction. The 100 mV step
through mid-rail agrees within 1.4 to 6.5 % at every corner and
temperature. The 0.8 V step misses the 15 % of model_settling and
model_settling_range at 27 C at every corner (19.3 to 22.5 %), because the
model overshoots by 0.06 to 0.10 % where the transistors overshoot by 0.19
to 0.23 % and settle only when that peak decays into the 0.1 % band. These
rows stay open in signoff/pending. The document "riecomp error and noise
model" gives the parameters of every point.

.. image:: plots/model.png

The model's predictions at every corner and temperature, from `signoff sim
signoff/riecomp.toml model --corner C` at commit 14d2e5e on the extracted
ota, are below. The CI run of commit 976c289 printed the same figures. The lag a side is the output's distance behind the Miller
capacitor while the pair slews.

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
     - 22.59 V/us
     - 31.9 mV
     - 60.2 ns
     - 64.8 ns
     - 7.6 %
     - 41.1 ns
     - 42.6 ns
     - 3.7 %
     - 67.05 dB
   * - tt
     - 27 C
     - 4
     - 22.60 V/us
     - 43.2 mV
     - 81.0 ns
     - 65.4 ns
     - 19.3 %
     - 63.8 ns
     - 61.3 ns
     - 4.0 %
     - 65.97 dB
   * - tt
     - 85 C
     - 4
     - 22.73 V/us
     - 51.3 mV
     - 88.2 ns
     - 80.0 ns
     - 9.3 %
     - 71.9 ns
     - 70.1 ns
     - 2.5 %
     - 65.18 dB
   * - ss_cold
     - -40 C
     - 3
     - 21.62 V/us
     - 28.8 mV
     - 63.1 ns
     - 68.2 ns
     - 8.2 %
     - 42.8 ns
     - 45.6 ns
     - 6.5 %
     - 66.94 dB
   * - ss_cold
     - 27 C
     - 3
     - 21.79 V/us
     - 41.4 mV
     - 85.1 ns
     - 67.5 ns
     - 20.7 %
     - 67.6 ns
     - 63.8 ns
     - 5.5 %
     - 65.78 dB
   * - ss_cold
     - 85 C
     - 3
     - 22.00 V/us
     - 50.5 mV
     - 92.8 ns
     - 85.0 ns
     - 8.4 %
     - 75.8 ns
     - 73.2 ns
     - 3.5 %
     - 64.88 dB
   * - ff_hot
     - -40 C
     - 5
     - 24.03 V/us
     - 36.2 mV
     - 67.2 ns
     - 58.4 ns
     - 13.1 %
     - 50.5 ns
     - 48.0 ns
     - 4.9 %
     - 67.03 dB
   * - ff_hot
     - 27 C
     - 5
     - 23.84 V/us
     - 46.8 mV
     - 77.7 ns
     - 60.2 ns
     - 22.5 %
     - 60.9 ns
     - 59.8 ns
     - 1.7 %
     - 65.92 dB
   * - ff_hot
     - 85 C
     - 5
     - 23.82 V/us
     - 54.3 mV
     - 84.8 ns
     - 79.7 ns
     - 6.0 %
     - 68.4 ns
     - 67.4 ns
     - 1.4 %
     - 65.04 dB

The SNDR is set by noise. The sampled noise is 252 to 313 uV rms, and the
DC cubic puts the third harmonic 78 to 92 dB below the tone.
