# riecomp

riecomp is a fully differential gain-of-two ADC-driver macro for SKY130. It
settles a 0.8 V differential output step to 0.1 % into the 2 pF sampling
capacitor on each side of a SAR ADC, from a 1.62 to 1.98 V supply over
-40 to 85 C, with its output common mode held at vocm (0.9 V). The core is a
two-stage Miller OTA in a resistive feedback loop (beta = 1/3). Its Miller
capacitor is sized for a closed-loop pole Q between 0.5 and 0.6, and a 3-bit
capacitor bank, set once on the production tester, holds Q in that window
across process.

## 1. Design

The stage is inverting on each side and cross-coupled, so the differential
gain from the input pins is +2.

```
 inp ─ Rin ─┬─ sump ──┐                 ┌─ Rz ─ C0 + code·Cu (t2..t0) ─┐
            └─ Rf ─ outn                │                               │
                      ┌─────────────────┴──┐                            │
                      │ stage 1            ├─ o1p ── stage 2 (PMOS CS) ─┴─ outp ── ADC switch ── 2 pF
                      │ lvt pair, cascoded │
                      │ lvt PMOS loads     ├─ o1n ── stage 2 (PMOS CS) ─┬─ outn ── ADC switch ── 2 pF
                      └──────┬──────▲──────┘                            │
 inn ─ Rin ─┬─ sumn ─────────┘      │ cmi = cmo          (mirror image) ┘
            └─ Rf ─ outp            │
                 CMFB: 2 x 120 kOhm averaging ─ degenerated lvt error pair ─ vocm
 bias: ibias (10 uA) → diode mirrors → nbias, ncasc, pbias, pcasc
```

The blocks are hand-written SPICE subcircuits, one a file under spice/.

| Block | File | Contents |
|---|---|---|
| bias | spice/bias.sp | reference diode for ibias, wide-swing NMOS and PMOS references, cascode bias diodes |
| ota | spice/ota.sp | stage 1, two stage-2 halves, CMFB and two trim banks |
| stage1 | spice/stage1.sp | nfet_01v8_lvt pair 40/1 in 8 fingers, 40/2 tail, pfet_01v8_lvt loads 40/1 with 20/0.5 cascodes |
| stage2 | spice/stage2.sp | pfet_01v8_lvt 36/0.7 common source, cascoded 80/2 NMOS sink, 90 uA |
| cmfb | spice/cmfb.sp | res_high_po averaging with MIM bypass, split-tail lvt error pair with 60 kOhm degeneration, cascoded mirror input |
| trim_bank | spice/trim_bank.sp | Rz 1.66 kOhm (res_high_po), C0 of 5 units and 1, 2, 4 switched units of 202 fF (cap_mim_m3_1), lvt transmission gates at o1 |
| feedback | spice/feedback.sp | Rin one 8 kOhm unit, Rf two units in series, res_high_po 1.41 um wide |
| riecomp | spice/riecomp.sp | the top level |

The Miller capacitor starts from the two-pole Q relation of EE 435
Lecture 16 (section "Basic Two-Stage Op Amp"). The units were then set from
50 mV steps, with the stage-1 node capacitance, Rz and the summing nodes in
place, so that the typical part trims to code 4. The common-mode loop shares
the Miller capacitors. Its error pair is degenerated so that its crossover
at code 0 stays below half of the differential crossover at the trimmed
code.

## 2. Results

Every figure below comes from the schematic (kind models, with estimated
wire loads). They are the worst values of the `signoff run` that .ci/run
made on a clean clone of commit dc73a41, over tt, ss_cold and ff_hot and the
temperatures that each row names (build/signoff/riecomp/spec/table.md of
that run). No row has been judged on an extracted layout yet, because the
core is not drawn (open item ota). The run ended SIGNOFF OPEN, with 12 of
19 rows met and the other 7 open for benches not built yet.

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| function_tt, settling at code 4 | at most 250 ns | 81.9 ns | tt | schematic |
| function_gain | 1.98 to 2.02 | 1.9855 | ff_hot | schematic |
| trim_q, Q at the trimmed code | 0.5 to 0.6 | 0.5614 to 0.5691 | every corner | schematic |
| loop_pm | at least 60 deg | 70.6 deg | ff_hot, 85 C | schematic |
| settling, trimmed | at most 250 ns | 108.8 ns | ss_cold, -40 C | schematic |
| cmfb_pm, worst code | at least 50 deg | 71.4 deg | ff_hot, 85 C | schematic |
| cmfb_startup | at most 20 mV | 12.8 mV | ff_hot | schematic |
| thd, code 7 | at most -66 dB | -74.0 dB | ss_cold, 85 C | schematic |
| noise, worst code | at most 400 uV | 204 uV | ss_cold, 85 C | schematic (.noise) |
| offset, sigma of 50 samples | at most 3 mV | 2.40 mV | tt | schematic |
| supply_current | at most 1.2 mA | 0.310 mA | tt | schematic |
| cmfb_crossover (project row) | at most 0.5 | 0.437 | ff_hot, 85 C | schematic |
| thd_stretch | at most -72 dB | -74.0 dB | ss_cold, 85 C | schematic |

The trimmed codes are 4 at tt, 3 at ss_cold and 5 at ff_hot. The rows
model_settling, trim_agreement, the logic and flow rows and sndr_stretch
have no bench yet and stand in signoff/pending.

THD and noise are the driver's, taken at its outputs with the ADC switch and
capacitor attached. The benches also print both at the sampling capacitors
(thd_hold_db, vn_hold_uvrms), which no row judges. At ss_cold and -40 C the
ADC's standard-threshold switch barely conducts near mid-rail (about
44 kOhm at 0.9 V in a DC sweep of a development deck), and the same run
reads -35.3 dB of THD at the capacitors against -82.2 dB at the outputs.
That switch belongs to the ADC, which will need a bootstrapped or
low-threshold sampling switch at that corner.

## 3. Ports

The top level, `riecomp`, has the ports below.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | in | differential input, common mode 0.9 V, through 8 kOhm to the summing nodes |
| outp, outn | out | differential output, 1.6 Vpp, into the ADC switch and 2 pF per side |
| vocm | in | output common-mode reference, a gate (no DC current) |
| ibias | in | 10 uA into the pin from a reference at vdd |
| t0 t0b, t1 t1b, t2 t2b | in | trim bits and their complements from the trim register, code 0 to 7 |

The leaf blocks have these ports. trim_bank adds vdd and vss to the plan's
list for the bodies of its gates.

| Block | Ports |
|---|---|
| bias | vdd vss ibias nbias ncasc pbias pcasc |
| ota | vdd vss inp inn outp outn vocm cmo cmi nbias ncasc pbias pcasc t0 t0b t1 t1b t2 t2b |
| feedback | inp inn sump sumn outp outn vss |
| trim_bank | vdd vss o1 out t0 t0b t1 t1b t2 t2b |

cmo and cmi are joined in riecomp.sp, and only the benches keep them apart.
pbias is carried on the bias bus, but no device of the OTA uses it.

## 4. Sign-off and tests

`signoff` is the project's sign-off command and a tool the project needs. It
is installed on the machine image and judges every configuration in
signoff/ against the specification's limits (signoff/riecomp.limits.toml, an
unedited copy of the locked file). Only a last line of SIGNOFF PASS is
signed off. While signoff/pending holds open items, the last line is
SIGNOFF OPEN.

The main job runs the step bench at typical, prints its figures and writes
doc/plots/step_tt.png:

    make step

The tests run the measurement library's tests with pytest, then
`signoff run` on every configuration in signoff/, then print
signoff/pending:

    make test

One bench at one corner runs with `make bench BENCH=trim CORNER=ss_cold`.
.ci/run installs the Debian and Python packages that these use and calls
`make test`. It fails when signoff says FAIL.

The measurements (riecomp/measure.py) are product code. Their tests use an
analytic second-order step, a three-pole step, a step with no overshoot, a
loop with a known inner positive loop, a sine with known harmonics, and
garbled or missing inputs, which must raise.

The planted faults are patches applied to a copy by signoff. The step bench
must catch a feedback resistor built of one unit instead of two
(function_gain), and the trim bench an oversized C0 that leaves every code
overdamped (trim_q).

## 5. Files

| Folder | Contents |
|---|---|
| spice/ | the blocks |
| benches/ | ngspice decks, their post scripts and the trim command |
| riecomp/ | measurement library |
| tests/ | pytest tests, planted faults (tests/faults), self-made inputs (tests/cases) |
| signoff/ | configuration, locked limits copy, open items |
| doc/ | design review, design failures (doc/failures), plots |

## 6. Packages

The scripts, measurements and tests use numpy, scipy, pytest and, for the
plots, matplotlib, all from PyPI. Every package the specification names is
served, so none was replaced. ngspice, signoff and the SKY130 kit under
PDK_ROOT come with the machine image.
