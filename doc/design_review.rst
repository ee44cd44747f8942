.. ---------------------------------------------------------------------------
.. design_review.rst : faults found in the plan, their fixes and tests
.. ---------------------------------------------------------------------------

riecomp design review
=====================

1. Scope
--------

The plan was reviewed against the specification before the first circuit
was written, by working concrete cases through it at the worst corner with
small pole models. A second reading of the plan added cases C1 and C2.
Faults F1 to F5 were found while the first cut was built and simulated.
Each fault below gives its failing case, its severity, the fix or the
reason for none, and the run or test that covers it. Every figure quoted
as covered comes from the schematic.

2. Faults in the plan
---------------------

The table lists the faults found in the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 150 uA second stage puts p2 so high that Q is 0.24 to 0.41 at
       every code, and sizing Cc for Q = 0.55 instead pushes fu to 23 to
       29 MHz, where the summing-node pole costs enough phase that no code
       reaches the window.
     - fatal
     - gm5 sized from 2 pi fu CL / Q^2 (about 0.7 mS at 80 uA), fu near
       11 MHz, Rin and Rf 8k and 16k with a 200 Ohm source, C0 and Cu set
       from simulated 50 mV steps so the typical part trims to code 4.
     - trim bench, rows trim_q, loop_pm and settling at every corner and
       temperature
   * - R2
     - With the outputs starting at 0 V at ss_cold, a fixed share of the
       load current from pbias holds the stage-1 outputs at vdd, so the
       second stage never turns on.
     - fatal
     - The CMFB mirror sets the whole load current. pbias drives no device
       of the OTA.
     - startup bench from 0 V and from vdd at every corner, row
       cmfb_startup
   * - R3
     - With a third pole near 8 fu, Q read from phase margin and Q read
       from overshoot differ by about one code.
     - serious
     - The trim sweep reads Q from the overshoot of a 50 mV step at every
       code. Phase margin only confirms stability.
     - trim bench (sweep); tests of measure.q_from_overshoot with a
       three-pole step; row trim_agreement once the tester procedure exists
   * - R4
     - The common-mode loop shares Cc, so at code 0 its crossover is about
       twice that at the trimmed code, and its phase margin falls to 33 to
       48 degrees.
     - serious
     - Degenerated error pair (see C2), which puts the common-mode
       crossover at code 0 at 0.33 to 0.37 of the differential crossover
       at the trimmed code (trim bench at tt).
     - cmfb bench, worst of eight codes, row cmfb_pm; project row
       cmfb_crossover (at most 0.5)
   * - R5
     - Kind models judges the extracted-core rows on the schematic, so
       they would pass with no layout.
     - serious
     - signoff/pending carries the key ota until the core is drawn and has
       its own analog configuration.
     - signoff/pending, printed by CI
   * - R6
     - At ss, 1.62 V, -40 C standard-threshold transmission gates barely
       conduct at the stage-1 output, and the Rz pole moves in to about 9 fu.
     - moderate
     - lvt gates scaled with their capacitors. A 10/0.15 and 10/0.35 pair
       measures 1.3 kOhm there (operating point in a development deck), so
       the 20/0.15 and 20/0.35 gate of the four-unit branch is about
       630 Ohm, above the plan's 0.2/gm5 of about 290 Ohm. The trimmed
       loop still has 86 degrees at ss_cold and -40 C (trim bench), so the
       gates were not widened, which would add to the stage-1 output's
       capacitance.
     - trim bench at ss_cold and -40 C (rows loop_pm, settling)
   * - R7
     - A sampled record folds the whole closed-loop noise band, and with
       -72 dB THD the SNDR misses 64 dB.
     - moderate
     - Noise budget of 300 uV over the sampled band, THD target -74 dB,
       and the model folds noise to half its sample rate.
     - noise and thd benches; the model's SNDR once the model exists
   * - C1
     - An overdamped bank (C0 drawn too large) shows no overshoot at any
       code. If no overshoot read as Q = 0.5, the sweep would take code 0
       and pass trim_q with no trim range left.
     - serious
     - measure.q_from_overshoot returns 0 where the overshoot is below
       2e-5 of the step. The sweep still counts such a code as meeting
       Q at or below 0.6, but trim_q (at least 0.5) fails.
     - tests of measure with an overdamped step; planted fault
       oversized_c0, which must fail trim_q
   * - C2
     - A plain error pair that sets the whole load current gives a
       common-mode transconductance of gm/ID times 10 uA per side, about
       200 uS, while the crossover rule needs about 30 uS.
     - serious
     - The error pair's tail is split in two with a 60 kOhm res_high_po
       between the sources, and the pair runs at the input pair's current
       density so its tails match the stage-1 tail.
     - project row cmfb_crossover; rows cmfb_pm and cmfb_startup

3. Second round: the revised plan
---------------------------------

The revised plan (real ADC switch, one bench fixture, trim register in the
step bench, drawn core) was read against the first cut's netlists and
figures. The table lists the faults found and where each is covered.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Once ota is simulated from its extracted layout, a planted fault in
       spice/trim_bank.sp changes nothing that is simulated, so the
       oversized C0 would no longer fail trim_q. The same holds for any
       circuit fault planted inside ota.
     - fatal for CI
     - Circuit faults go into bias or feedback, which stay schematic, or
       into the layout script with a build step that redraws the core. The
       oversized C0 is now a patch to the bank's layout script and its
       schematic together, rebuilt by make layout.
     - fault entries oversized_c0 (build make layout) and single_rf_unit
       of the riecomp configuration
   * - S2
     - A swapped trim bit or complement moves the stage to code 0 or 7,
       and the 0.8 V step still settles well inside 250 ns, so a trim
       register in the step bench could fail nothing.
     - serious
     - The step bench reads the code back from the bank's gate ports and a
       project row requires the written code.
     - row trim_code (the code read back at the banks' gate ports must be
       the written 4, at every corner); faults reversed_complement (logic
       bench) and reversed_complement_gates (gate netlist redrawn, step
       bench)
   * - S3
     - Q one code below the trimmed code lies just above 0.6, so the
       tester's decision margin is about 140 uV of overshoot, below the
       reading's noise and its 10 ns sample grid.
     - serious
     - The sweep stays the reference. The tester fits a parabola through
       the samples around the peak, averages to 3 sigma at the smallest
       margin and prints that margin.
     - tester bench, row trim_agreement at every corner, with the
       decision margin printed. The peak is read from a cubic spline, not
       a parabola (F16)
   * - S4
     - The 2.8 % large-step overshoot seen at ss, 1.62 V, -40 C came with
       the first cut's switch, which cut one capacitor off near mid-rail.
       A slew model with an ideal current limit also leaves out the Miller
       current's drop across Rz.
     - moderate
     - The large step is measured again on the bootstrapped switch at
       every corner and temperature and printed (trim.overshoot_pct). The
       model, still to come, slews through the pair's tanh into Cc with
       the drop across Rz.
     - trim bench (overshoot_pct) at every corner and temperature; model
       bench, rows model_settling and model_settling_range (every corner
       and temperature). The fitted slewing offset is a lag (F19)
   * - S5
     - A bootstrapped switch holds its gate above vdd only after a hold
       phase has charged its boost capacitor. A transient that tracks from
       t = 0 runs with the sampling capacitor cut off.
     - moderate
     - The fixture starts every transient in hold. Operating-point, AC and
       noise decks give the switch its track-phase state explicitly. The
       thd and startup benches print the tracking error.
     - project rows thd_tracking and startup_tracking (at most 1 mV) at
       every corner; switch bench (row switch_ron)
   * - L1
     - With ota drawn, thd, noise and offset run on the extracted core and
       must be labelled so.
     - note
     - Every bench of the riecomp configuration runs on the extracted ota.
     - README results table (netlist column)
   * - L2
     - Input-pair fingers merged into one device with m share one mismatch
       draw, which would raise the pair's offset sigma from about 1.2 mV to
       about 3.4 mV.
     - note
     - The pair is drawn as separate devices, which stay separate in the
       extracted netlist.
     - offset run on the extracted ota (row offset)
   * - L3
     - The eight-code sweep at the tester's conditions recurs in the trim,
       tester and model benches, which may push CI past its budget.
     - note
     - CI time is measured after the first extracted run: 19 min 42 s on
       8 cores for .ci/run on a clean clone with the drawn core, and
       48 min 32 s once the tester, the model, the register and their
       faults are in. The trim bench now runs its point's four checks side
       by side, which cut the spec check from 1417 s to 1082 s.
     - open: CI time in the README and in signoff/pending (over the
       30 minutes that CI aims at)

4. Faults found while building
------------------------------

The table lists the faults that the first simulations showed. Each has a
note under doc/failures.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - pfet_01v8 needs over 1.2 V of VSG at ss_cold, so loads and second
       stage of that device leave the stage-1 outputs near 0.4 V.
     - fatal
     - pfet_01v8_lvt for the loads, the second stage and the CMFB mirror.
     - step and trim benches at ss_cold
   * - F2
     - First cut: output common mode 64 mV above vocm at typical, from the
       error pair's tails running at another VDS than the stage-1 tail.
     - serious
     - Equal current density in both pairs, one L = 2 unit for every NMOS
       current source.
     - startup bench, row cmfb_startup (20 mV)
   * - F3
     - At ff_hot the load cascode ran in triode and the stage-1 gain fell
       from 73 to 13.
     - serious
     - Loads at 0.5 uA per um, second stage 36/0.7 for more VSG.
     - step bench, row function_gain at ff_hot; thd bench
   * - F4
     - The common-mode loop opened between cmo and cmi still contains a
       positive path through the feedback resistors and the tail's output
       conductance, so it has one right-half-plane pole and a loop gain
       near -180 degrees.
     - moderate
     - The margin is taken with that pole counted (Nyquist), the tail is
       2 um long.
     - cmfb bench; test of measure.phase_margin with unstable_poles = 1
   * - F5
     - The ADC's sampling switch, a transmission gate of nfet_01v8 and
       pfet_01v8 as the plan draws it, barely conducts near mid-rail at
       ss_cold (about 44 kOhm at 0.9 V and -40 C), so THD at the sampling
       capacitors is -35 dB there while the driver's outputs read -82 dB.
     - serious (for the ADC)
     - The bench's switch is now a bootstrapped NMOS switch
       (benches/adc_load.sp), as a SAR ADC on this supply uses. THD and
       noise are judged at the driver's outputs under that load, and the
       benches print both at the capacitors too.
     - switch bench (project row switch_ron, at most 200 Ohm over 0.5 to
       1.3 V); thd and noise benches (thd_hold_db, vn_hold_uvrms)
   * - F6
     - The first switch bench read the on-resistance while the sampling
       capacitor recharged after each input step, where the boost
       network's own currents flow, and printed 4 Ohm against about 90.
     - moderate
     - The ratio is read from 10 ns after the clock edge to the end of the
       track phase, when only the test current flows.
     - switch bench; doc/failures/switch-ron-read-during-recharge.md
   * - F7
     - The startup bench kept its first power-up's figures as vectors,
       which ngspice drops when the second transient starts a new plot.
     - moderate
     - The first run's figures are kept in control variables.
     - startup bench at every corner
   * - F8
     - The first trim bank GDS, written after Magic's full DRC style was
       selected, lost the resistor implant, metal 4 and the MIM layer, so
       Rz read as plain poly.
     - serious
     - The GDS is written right after drawing, before the DRC style
       changes.
     - lvs of the ota configuration
   * - F9
     - The CMFB layout script reused the variables of the cell's edge for
       the ends of the degeneration resistor, and drew outn over the cm
       line. Magic's DRC could not see the short.
     - serious
     - The resistor chains' ends have names of their own.
     - lvs of the ota configuration
   * - F10
     - The input pair's dummy fingers read as a third lvt device on the
       tail, with their gates on vss.
     - moderate
     - Each dummy's gate is tied to its own outer stripe, so the match
       drops it as a shorted dummy; the pair's sixteen fingers stay
       separate devices.
     - lvs of the ota configuration; offset run on the extracted ota
   * - F11
     - The first core had one tap strip at each edge, and the stage-1
       cascodes and stage-2 sink cascodes lay over 15 um from a tap (LU.2,
       LU.3).
     - serious
     - An n-tap strip between the stage-1 cascodes and loads, a p-tap
       strip under each sink cascode.
     - drc of the ota configuration (Magic's full rules)
   * - F12
     - Each trim bank's supply was dropped to its bus as an m3 rectangle
       over the whole pin, which shorted the trim bits t0 to t2 to vss and
       their complements to vdd.
     - fatal
     - Each supply drops as a 0.8 um strap in the widest gap between the
       gate drops; the script stops when no gap of 1 um is left.
     - lvs of the ota configuration; planted fault bit_bus_short (two bit
       buses on one track) fails lvs
   * - F13
     - On the extracted core, five fixed units of C0 put the typical part
       at code 3 (Q 0.563), because the wiring adds to C1 and CL.
     - moderate
     - Four fixed units in the schematic and the layout script; tt trims
       to code 4 with Q 0.564.
     - trim bench at tt (row trim_q, printed code)
   * - F14
     - Under mismatch the output common mode leaves vocm by 24.2 mV sigma
       (mean -4.8 mV, worst sample -77.3 mV of 50 at tt), from the
       current-ratio errors between the stage-1 tail, the split tails and
       the load mirror across the degenerated error pair. At a measured
       1.6 Vpp (thd bench at ss_cold, commit 8b11f5c, extracted ota), THD
       with vocm moved down by 77.3 mV is -79.27 dB at worst; moved up by
       the same amount it is -65.45 dB at 85 C, past the -66 dB limit. The
       first statement of this case (-66.6 dB, within the limit) came from
       the thd bench's 1.553 Vpp swing (H1).
     - serious
     - Not mended yet: the margin upward is the stage-2 PMOS's VSD at
       1.62 V, and the error is the common-mode accuracy of D1.
     - open (signoff/pending, cm_accuracy); offset run with 50 samples
       (benches/offset_summary.py); thd bench at ss_cold with vocm at
       0.8227 V and 0.9773 V
   * - F15
     - The loop gain shows no left-half-plane zero from Rz. With its gate,
       Rz (about 1.7 kOhm) nearly equals 1/gm5 (about 1.4 kOhm), and the
       poles above p2 add phase. The model's fit puts an effective
       right-half-plane zero at 117 to 265 MHz at every corner.
     - note
     - No change: the loop phase margin is 70 deg or more at every corner
       and temperature. The model's zero term is signed.
     - model bench (zero_mhz); row loop_pm
   * - F16
     - The tester's three-point parabola through the 10 ns samples misread
       the narrow overshoot peak (about 39 ns after the step) by -0.22 to
       +0.62 mV, a bias that averaging can't remove, and picked code 4 in
       place of 5 at ff_hot with one grid phase.
     - serious
     - The peak is read from a cubic spline through the samples; the
       parabola's result is still printed.
     - tester bench (code_error, parabola_code_error)
   * - F17
     - An .if in the fixture, to leave the trim sources out of the step
       bench, stopped every deck before the operating point.
     - moderate
     - Series resistors of 1 Ohm or 1 TOhm by parameter; the trim sweep
       has its own step deck without the register.
     - every bench that includes the fixture
   * - F18
     - The first gate netlist from Yosys left every cell's supply pins
       unconnected.
     - serious
     - The generator ties VPWR and VPB to vdd and VGND and VNB to vss
       and writes the cells in the kit's port order.
     - step bench (row trim_code); rebuilt check of the committed netlist
   * - F19
     - The first step model, without a release term, settled 17 % faster
       than the transistors at tt and 27 C. The transistors hold the
       output 36 to 46 mV a side behind the Miller capacitor's voltage
       while slewing, not ahead of it by the Rz drop.
     - serious
     - A release term, fitted with the slew rate to the transistors'
       mid-step slope and overshoot.
     - model bench, rows model_settling and model_settling_range
   * - F20
     - The closed-stage DC sweep was printed with six digits, which left
       the cubic resolved to about 1 %.
     - moderate
     - Printed with twelve digits; a cut or missing point raises.
     - tests of riecomp/model.py

5. Third round: the built design
--------------------------------

The design as signed off at commit bcaa1f2 was read again with its run
folders, and the revised plan (output common-mode accuracy, full-scale
headroom, power-down) with it. H1 to H5 and D5 are faults in figures that
were signed off, P1 a fault in the revised plan's model. D1 to D4, D6 and
P2 are built and covered by the rows and runs named in their rows, with
figures from the CI run of commit 0b07b94 on the extracted core. P3 and
P5 are built with the power-down mode and covered by the powerdown bench,
with figures from signoff sim on the extracted core at commit d94d22a. P4
belongs to blocks not drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The thd bench drove a fixed 0.4 V differential peak at the source.
       The gain from the source is about 1.94, so the outputs swung 1.553
       to 1.558 Vpp, not 1.6 Vpp. At 1.6046 Vpp, ss, 1.62 V, 85 C read
       -73.22 dB against the -74.34 dB reported, and with vocm 77 mV high
       -65.40 dB, past the limit, where F14 said -66.6 dB.
     - serious
     - The deck measures the gain at 100 kHz and sets the source for
       1.6 Vpp at the outputs. thd.py prints the swing and fails outside
       1.584 to 1.616 V. Every THD figure is restated.
     - thd bench (output_vpp) at every corner and temperature; tests of
       thd.py
   * - H2
     - The model's slew rate and release were fitted to the very 0.8 V
       step whose settling they were then compared with, so model_settling
       compared the step with itself. With the same parameters the 100 mV
       step was 21.7 % off at ss, -40 C and 23.8 % at tt, -40 C.
     - serious
     - Every model parameter comes from a block simulation that is not a
       closed-loop step. The model is compared on the 0.8 V step and on the
       100 mV step through mid-rail.
     - model bench, rows model_settling, model_settling_range and
       model_small at every corner and temperature. In the CI run of
       commit 0b07b94 both steps miss 15 % where the transistors' overshoot
       passes the 0.1 % band and the model's does not (0.8 V step 19.3 to
       22.3 % at four points, 100 mV step 20.0 to 25.4 % at three), so
       model_settling at ff_hot, model_settling_range and model_small stay
       open in signoff/pending with three recorded attempts each
   * - H3
     - The release term was held at its bound where no release reached the
       overshoot. Under quarter_bias_reference at ff_hot the model read
       181 ns against the transistors' 369 ns, and model_settle_time
       passed.
     - serious
     - A fit or solve that leaves its range raises. The fault is caught by
       the model's SNDR (28 to 32 dB against 64 dB), which the thd bench
       bears out: under the fault the stage can't reach 1.6 Vpp. Its
       settling prediction falls 21 to 48 % short of the transistors under
       the fault, so model_settle_time no longer names it.
     - fault quarter_bias_reference (row model_sndr); tests of
       riecomp/model.py
   * - H4
     - No test reached the code between the simulator and a figure. Taking
       the best CMFB code for the worst, keeping the tester's best grid
       phase, halving the probe's unit current in loopgain.py (about 15 deg
       of loop_pm) or moving the model's settling band all passed pytest.
       A negated common-mode loop gain read 249 deg and passed cmfb_pm.
       No THD test held a second harmonic.
     - serious
     - Tests with a known answer and unequal values in both orders. A loop
       gain whose DC sign is not the loop's raises. The noise bench's
       worst-code pick moved from the deck's control block into Python.
     - tests/test_benches.py, tests/test_measure.py, tests/test_model.py
   * - H5
     - The datasheet's table labelled the model's rows and trim_agreement
       as extracted transistor figures, and the model description named no
       run.
     - moderate
     - Model rows are labelled model, trim_agreement the tester's
       procedure, and the model description names its runs.
     - tests of benches/characteristics.py
   * - D5
     - feedback.sp carried estimated wire load on the summing nodes only,
       none on the cross-coupled output routes or the midpoints of Rf.
     - moderate
     - Estimated loads on every net of the block while it stays schematic.
     - every bench (feedback is simulated as schematic)
   * - P1
     - The plan's slewing term had the output lead the Miller capacitor by
       the Miller current times Rz (+33 mV a side) and slew at I_tail/Cc.
       The transistors lag by 36 to 46 mV a side, because o1 must move
       about 60 mV for the stage-2 device to carry the load and Miller
       current, and slew at about 19.1 V/us.
     - fatal (for the model)
     - The slew rate and the release come from a transient of the OTA
       opened at its input pins with the feedback network and ADC load in
       place. The lag is then the loop gain's linear terms, SR/p2 - tz SR,
       plus the release measured at the end of that transient: 29 to
       54 mV a side, of which the release is 4 to 8 mV. No DC sweep of a
       stage-2 half was built, because the open-loop record holds the lag
       in the stage's own conditions. The model's overshoot is printed
       beside the transistors'.
     - model bench (both steps' overshoots and errors, lag_mv)
   * - D1
     - Under mismatch the output common mode leaves vocm with a sigma of
       24.2 mV at tt and 29.4 mV at ss, -40 C (worst -90.9 mV of 50).
       About two thirds of the variance is the 20 um^2 reference of the
       1:4 CMFB mirror.
     - serious
     - 1:1 mirror (M11, M12 40/1), matched 4.9 kOhm res_high_po source
       resistors under the loads and the mirror, the error pair at 20 uA
       a side with its degeneration halved. Sigma 10.46 mV at tt over
       300 samples (commit 1b8464e), worst sample 31.7 mV; 11.52 mV at
       ss, -40 C over 50 (commit e2bfc18).
     - row cm_error (sigma of 50 samples at most 12 mV, at tt);
       `make cm-sigma` at ss_cold (run at commit e2bfc18); row
       thd_vocm_high
   * - D2
     - The CMFB mirror's reference is drawn 39 to 46 um from the loads it
       must match, and the split tails far from the stage-1 tail. A 1 mV
       threshold gradient between the CMFB cell and the core moves the
       output common mode by 10 to 13 mV.
     - serious
     - M11 and M12 are fingers of the load row under its dummies, M13 and
       M14 two-finger slots of the tail row beside M0.
     - the drawn core (signoff/ota.toml, LVS); the mismatch run draws each
       device on its own, so no row measures a gradient
   * - D3
     - The averaging resistors sit 48.7 um apart with no dummies, each
       bypass MIM over its resistor with its bottom plate on cm.
     - moderate
     - One interleaved array of twenty-two segments with a dummy at each
       end; a MIM on each side of it with its bottom plate on its output.
       cm has 11.66 fF to vss.
     - the drawn core (signoff/ota.toml, LVS); pairs bench (outp against
       outn 34.76 fF each)
   * - D4
     - The input pair has no closed guard ring, pcasc runs over the pair,
       and the gate bars are placed unlike (inp to o1p 3.40 fF, inn to o1n
       2.53 fF).
     - moderate
     - Closed p+ ring round the pair, its tail and the error pair; pcasc in
       a column beside the rows; the gate lanes swap heights on the axis.
       inp to o1p 2.757 fF, inn to o1n 2.659 fF (3.60 %).
     - rows layout_gate_pair (at most 5 %) and layout_pairs (every pair at
       most 10 %, 9.46 % at worst), pairs bench on the extracted core
   * - D6
     - At ss, 1.62 V, 85 C an output near 1.3 V leaves the stage-2 PMOS
       close to triode. A -0.8 V to +0.8 V differential output step takes
       215 ns to 0.1 % of the step and over 300 ns to within 0.8 mV.
     - serious
     - M5 widened to 72/1; each off trim unit's plate tied to z by a small
       nfet, since the floating plate went below vss and leaked through
       the off switch at 85 C. The step settles in 133.7 ns at ss_cold,
       85 C, and THD with vocm 36 mV high reads -73.79 dB there.
     - rows fullscale_settling (at most 250 ns) and fullscale_swing, trim
       bench at every corner and temperature; row thd_vocm_high
   * - P2
     - The plan's first common-mode target of 8 mV can't be reached: the
       mismatch run draws each device on its own, so placement does not
       move its sigma.
     - serious
     - The target is set from the THD need: sigma at most 12 mV at tt.
     - row cm_error, as D1
   * - P3
     - ota was to take only enb, the wrong polarity for PMOS pull-ups to
       vdd, and an NMOS pull-up stops a threshold below vdd.
     - serious
     - ota takes en and enb. The o1p, o1n and cmi pull-ups (in ota) and
       the pcasc and pb0 pull-ups (in bias) are minimum pfet_01v8 gated by
       en, nbias is pulled to vss by an nfet gated by enb, and the
       reference path opens. Each bank shunt got an en-gated nfet in
       series, because with o1 at vdd an off unit's lvt switch leaked
       about 1 uA a side at ff, 85 C through its closed shunt.
     - rows powerdown_current (at most 1 uA, worst 0.301 uA at ff_hot,
       27 C) and powerdown_wake (at most 1000 ns, worst 309 ns at
       ss_cold, -40 C), powerdown bench at every corner and temperature;
       trim bench at tt (typical part still at code 4)
   * - P4
     - Once bias and feedback are drawn, faults patched into their
       schematics are no longer simulated.
     - serious
     - Each such fault patches its cell's layout script with the schematic
       and redraws.
     - open: bias and feedback are not drawn yet
   * - P5
     - A power-down bench that starts with en low hides a missing o1
       pull-up, since o1 then floats to vdd on the loads' leakage.
     - serious
     - en high, low, then high, with the current read at a stated time
       after en falls.
     - powerdown bench (en falls at 2 us, current read 4.0 to 4.9 us
       after); fault missing_o1_pullup, which reads 20.7 to 28.7 uA
       and fails powerdown_current at every point
