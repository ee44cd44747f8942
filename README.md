# riecomp

riecomp is a fully differential gain-of-two ADC-driver macro for SKY130. It
settles a 0.8 V differential output step to 0.1 % into the 2 pF sampling
capacitor on each side of a SAR ADC, from a 1.62 to 1.98 V supply over
-40 to 85 C, with its output common mode held at vocm (0.9 V). The core is a
two-stage Miller OTA in a resistive feedback loop (beta = 1/3). Its Miller
capacitor is sized for a closed-loop pole Q between 0.5 and 0.6, and a 3-bit
capacitor bank, set once on the production tester, holds Q in that window
across process. The OTA core is drawn in Magic and signed off on its
extracted netlist.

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
                 CMFB: 2 x 140 kOhm averaging ─ degenerated lvt error pair ─ vocm
 bias: ibias (10 uA) → diode mirrors → nbias, ncasc, pcasc
```

The blocks are hand-written SPICE subcircuits, one a file under spice/.

| Block | File | Contents |
|---|---|---|
| bias | spice/bias.sp | reference diode for ibias, wide-swing NMOS reference, cascode bias diodes |
| ota | spice/ota.sp | stage 1, two stage-2 halves, CMFB and two trim banks |
| stage1 | spice/stage1.sp | nfet_01v8_lvt pair 40/1 in 8 fingers, 40/2 tail, pfet_01v8_lvt loads 40/1 with 20/0.5 cascodes |
| stage2 | spice/stage2.sp | pfet_01v8_lvt 36/0.7 common source, cascoded 80/2 NMOS sink, 90 uA |
| cmfb | spice/cmfb.sp | res_high_po averaging (ten series segments a side, about 140 kOhm) with MIM bypass, split-tail lvt error pair with degeneration (six segments), cascoded mirror input |
| trim_bank | spice/trim_bank.sp | Rz 1.66 kOhm (res_high_po), C0 of 4 units and 1, 2, 4 switched units of 202 fF (cap_mim_m3_1), lvt transmission gates at o1 |
| feedback | spice/feedback.sp | Rin one 8 kOhm unit, Rf two units in series, res_high_po 1.41 um wide |
| riecomp | spice/riecomp.sp | the top level |

The Miller capacitor starts from the two-pole Q relation of EE 435
Lecture 16 (section "Basic Two-Stage Op Amp"). The units were then set from
50 mV steps, with the stage-1 node capacitance, Rz, the summing nodes and,
since the core is drawn, its extracted wiring in place, so that the typical
part trims to code 4. On the extracted core five fixed units put the typical
part at code 3, so C0 has four (doc/failures/typical-code-after-extraction.md).
The common-mode loop shares the Miller capacitors. Its error pair is
degenerated so that its crossover at code 0 stays below half of the
differential crossover at the trimmed code.

### The bench's ADC load

Every bench loads each output with the ADC's sampling switch and 2 pF
(benches/adc_load.sp): a bootstrapped nfet_01v8 switch whose boost
capacitor (cap_mim_m3_1, 20 x 20 um) is charged to vdd in hold and put across the gate
and the input in track, as a SAR ADC on this supply uses. Its gate rises
above vdd only after a hold phase, so every transient starts with at least
10 ns of hold. The supply, the reference current, vocm, the sources through
200 Ohm, the trim code and the ADC load are written once, in
benches/fixture.sp, which every deck and the trim command include. The
operating-point, AC and noise decks include benches/track_state.sp as well,
which starts the clock in track and gives each boost capacitor its
track-phase voltage (vdd) through a source and 1 MOhm, since it has no DC
path of its own.

### The drawn core

layout/ota.tcl draws ota in Magic from the kit's device generators
(`magic::gencell_makecell` with the kit's sky130 device procedures), with one file a
sub-block (layout/stage1.tcl, stage2.tcl, cmfb.tcl, trim_bank.tcl). Every
wire is an explicit rectangle of the script; there is no router. The core
is 236.8 x 82.9 um (ota.area_um2 = 19629 in the `signoff run` of the ota
configuration).

![ota layout](doc/plots/ota_layout.png)

Floorplan, mirror-symmetric about the vertical axis: the input pair in the
middle as one row of sixteen w = 5 fingers in A B B A A B B A pairs with a
dummy at each end, over its tail; the stage-1 loads and cascodes
interdigitated in one n-well above it; the two stage-2 halves on either
side; the trim banks as mirror images at the outer edges, each a block of
unit MIM capacitors with Rz and the gates beside the o1 end; the trim-bit
and supply buses across the bottom of the core. The CMFB cell (its error
pair interdigitated, split tails, segmented averaging resistors) sits under
the buses on the axis, where the separately drawn cell (59.4 x 24.6 um)
fits whole, and not beside the input pair as the plan has it; the core
stays mirror-symmetric about the axis. Every port of ota is labelled on metal in the top
cell. The pair's sixteen fingers stay separate devices in the extracted
netlist (build/extracted/ota.spice from `signoff extract signoff/ota.toml`,
eight on inp and eight on inn), so each finger draws its own mismatch.

`make layout` builds build/layout/ota.gds; `make layout-plot` redraws
doc/plots/ota_layout.png from it with KLayout's Python ($PYTHON_EXE). The GDS
and the extraction are never committed.

## 2. Results

The rows below are the worst figures of the `signoff run` that .ci/run made
on a clean clone of commit cb2fca9 (build/signoff/riecomp/spec/table.md and
build/signoff/ota/spec/table.md of that run), over tt, ss_cold and ff_hot
and, where a row names them, -40, 27 and 85 C at each corner. The one-bench
`signoff sim` runs named in the Run column, made while working at commit
70e5388 (the same circuit and layout), gave the same figures. Every bench
runs on the netlist that Magic extracts from the drawn ota (with wiring
capacitance), with bias and feedback as schematics, which are not drawn.
The ota configuration labels its cmfb_pm rows "layout". The riecomp
configuration (kind models) labels every row "met on the schematic",
although each run's cell netlist (cells.spice in the run's folder) holds ota
as extracted by Magic. That label is signoff's, and stands as an open
'tool:' item in signoff/pending.

| Row | Limit | Worst | Where | Netlist | Run |
|---|---|---|---|---|---|
| function_tt, settling at code 4 | at most 250 ns | 80.6 ns | tt | extracted ota | sim step, tt |
| function_gain | 1.98 to 2.02 | 1.9862 | ff_hot | extracted ota | sim step, each corner |
| trim_q, Q at the trimmed code | 0.5 to 0.6 | 0.5636 to 0.5708 | every corner | extracted ota | sim trim, each corner |
| loop_pm | at least 60 deg | 70.09 deg | ff_hot, 85 C | extracted ota | sim trim, each corner |
| settling, trimmed | at most 250 ns | 92.6 ns | ss_cold, 85 C | extracted ota | sim trim, each corner |
| cmfb_pm, worst code | at least 50 deg | 69.35 deg | ff_hot, 85 C | extracted ota | sim cmfb, each corner; also the ota configuration |
| cmfb_startup | at most 20 mV | 11.97 mV | ff_hot | extracted ota | sim startup, each corner |
| thd, code 7 | at most -66 dB | -74.34 dB | ss_cold, 85 C | extracted ota | sim thd, each corner |
| noise, worst code | at most 400 uV | 207.0 uV | ss_cold, 85 C | extracted ota (.noise) | sim noise, each corner |
| offset, sigma of 50 samples | at most 3 mV | 2.26 mV | tt | extracted ota | sim offset, tt, 50 samples |
| supply_current | at most 1.2 mA | 0.300 mA | tt | extracted ota | sim idd, tt |
| thd_stretch | at most -72 dB | -74.34 dB | ss_cold, 85 C | extracted ota | sim thd, each corner |
| cmfb_crossover (project) | at most 0.5 | 0.456 | ff_hot, 85 C | extracted ota | sim trim, each corner |
| settling_small (project) | at most 250 ns | 75.6 ns | ss_cold, 85 C | extracted ota | sim trim, each corner |
| switch_ron (project) | at most 200 Ohm | 137.5 Ohm | ss_cold, 85 C | bench switch only | sim switch, each corner |
| thd_tracking (project) | at most 1 mV | 0.073 mV | ss_cold, 85 C | extracted ota | sim thd, each corner |
| startup_tracking (project) | at most 1 mV | 0.0002 mV | ss_cold | extracted ota | sim startup, each corner |

The specification asks for thd and noise on the schematic. Once ota has its
layout, signoff simulates every bench on the extracted ota, so these two
rows are taken on the extracted core, which includes the schematic's devices
and adds the wiring.

The rows model_settling, trim_agreement, the logic and flow rows and
sndr_stretch have no bench yet and stand in signoff/pending, with the
datasheet, the trim register and its planted fault, and the model's planted
fault.

### Trim

Q of each code at the tester's conditions (27 C, 1.8 V), from the 50 mV
step sweep of the trim command. A Q of 0 is printed for a code whose step
has no resolvable overshoot (Q at or below 0.5).

| Corner | code 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | Trimmed |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.897 | 0.765 | 0.673 | 0.614 | 0.564 | 0.526 | 0 | 0 | 4 |
| ss_cold | 0.839 | 0.714 | 0.628 | 0.571 | 0.523 | 0 | 0 | 0 | 3 |
| ff_hot | 0.963 | 0.823 | 0.725 | 0.662 | 0.608 | 0.568 | 0.535 | 0 | 5 |

Large-signal overshoot of the 0.8 V step at the trimmed code
(trim.overshoot_pct, at the sampling capacitors), on the bootstrapped
switch:

| Corner | -40 C | 27 C | 85 C |
|---|---|---|---|
| tt | 0.064 % | 0.174 % | 0.235 % |
| ss_cold | 0.062 % | 0.207 % | 0.304 % |
| ff_hot | 0.112 % | 0.215 % | 0.258 % |

The 2.8 % seen at ss, 1.62 V, -40 C with the first cut's transmission gate
is gone: that switch cut one capacitor off near mid-rail.

### ADC switch

On-resistance over 0.5 to 1.3 V (switch bench, 100 uA drawn late in each
track phase) and the charge that the driver delivers when the switch closes
on a capacitor already at its level, through 200 Ohm, with the glitch it
sees there:

| Corner | Ron -40 C | Ron 27 C | Ron 85 C | Closing charge | Glitch behind 200 Ohm |
|---|---|---|---|---|---|
| tt | 66 to 73 Ohm | 85 to 93 Ohm | 100 to 108 Ohm | 80 to 86 fC | 171 to 184 mV |
| ss_cold | 88 to 100 Ohm | 107 to 120 Ohm | 123 to 137 Ohm | 68 fC | 126 to 128 mV |
| ff_hot | 53 to 57 Ohm | 73 to 79 Ohm | 101 to 107 Ohm | 93 to 102 fC | 212 to 243 mV |

The closing charge includes the recharge of the pedestal that the previous
opening left on the capacitor. With the driver in place of the 200 Ohm,
the tracking error between each output and its capacitor stays under
0.08 mV in the thd bench and under 0.001 mV after start-up (rows
thd_tracking and startup_tracking).

### Output common mode under mismatch

The offset run (`signoff sim signoff/riecomp.toml offset --corner tt
--samples 50`, summarised by benches/offset_summary.py) prints each
sample's output common-mode error as well. Over the 50 fixed-seed samples
it has a mean of -4.8 mV, a sigma of 24.2 mV and a worst sample of
-77.3 mV (sample 39); the offset itself has a sigma of 2.26 mV. The
degenerated error pair turns current-ratio mismatch between the stage-1
tail, the split tails and the load mirror into this error. The thd bench at
ss_cold with vocm moved by the worst error reads:

| vocm | THD -40 C | 27 C | 85 C |
|---|---|---|---|
| 0.9 V | -82.4 dB | -78.0 dB | -74.3 dB |
| 0.8227 V (worst sample) | -86.8 dB | -83.3 dB | -80.2 dB |
| 0.9773 V (the same error upward) | -75.5 dB | -70.4 dB | -66.6 dB |

So 1.6 Vpp still fits at 1.62 V with the worst sample's error. An error of
the same size upward leaves 0.6 dB to the limit at 85 C, and misses the
stretch row; the margin upward is the stage-2 PMOS's source-drain voltage.
The design review lists this as finding F14.

### Crossings

`make crossings` runs each block's shortest bench (step, startup, cmfb,
trim, switch) once at the crossings of the ranges, outside CI, and records
every result, failures too, in crossings/results.md (generated; the
configuration is crossings/crossings.toml). Rows that name temperatures run
at -40, 27 and 85 C whatever the corner's own temperature.

| Corner | Process | Supply | Passives | Temperature |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.98 V | high | -40 C |
| ff_hot_lv | ff | 1.62 V | low | 85 C |
| ff_cold_lv | ff | 1.62 V | low | -40 C |
| ff_hot_rhigh | ff | 1.98 V | high | 85 C |
| ss_cold_rlow | ss | 1.62 V | low | -40 C |

The run at commit 70e5388 met all 55 rows at every crossing, with no
failed run, on the extracted ota. The tightest figures are below; the whole
table is in crossings/results.md.

| Row | Limit | Tightest at the crossings | Where |
|---|---|---|---|
| cmfb_crossover | at most 0.5 | 0.469 | ff_hot_lv and ff_cold_lv, 85 C |
| cmfb_startup | at most 20 mV | 15.2 mV | ff_hot_rhigh |
| cmfb_pm | at least 50 deg | 69.1 deg | ff_hot_lv and ff_cold_lv, 85 C |
| loop_pm | at least 60 deg | 70.3 deg | ff_hot_lv and ff_cold_lv, 85 C |
| trim_q | 0.5 to 0.6 | 0.5555 to 0.572 | ff_hot_rhigh, ss_cold_rlow |
| settling, trimmed | at most 250 ns | 92.7 ns | ff_hot_rhigh, 85 C |
| function_gain | 1.98 to 2.02 | 1.9844 | ff_hot_lv |
| switch_ron | at most 200 Ohm | 141 Ohm | ss_cold_rlow, 85 C |

No block stopped working or missed a row there, so no crossing was added
to signoff/riecomp.toml.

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
| bias | vdd vss ibias nbias ncasc pcasc |
| ota | vdd vss inp inn outp outn vocm cmo cmi nbias ncasc pcasc t0 t0b t1 t1b t2 t2b |
| feedback | inp inn sump sumn outp outn vss |
| trim_bank | vdd vss o1 out t0 t0b t1 t1b t2 t2b |

cmo and cmi are joined in riecomp.sp, and only the benches keep them apart.
In the drawn ota every port above is a metal label in the top cell.

## 4. Sign-off and tests

`signoff` is the project's sign-off command and a tool the project needs. It
is installed on the machine image and judges every configuration in
signoff/ against the specification's limits (signoff/riecomp.limits.toml
and signoff/ota.limits.toml, unedited copies of the locked files). Only a
last line of SIGNOFF PASS is signed off. While signoff/pending holds open
items, the last line is SIGNOFF OPEN.

- signoff/ota.toml judges the drawn core: DRC (the kit's KLayout deck and
  Magic's full rules), LVS (Magic and netgen), extraction, and cmfb_pm on
  the extracted core.
- signoff/riecomp.toml judges the whole stage, with the extracted ota,
  against every row at tt, ss_cold and ff_hot.

The main job runs the step bench at typical, prints its figures and writes
doc/plots/step_tt.png:

    make step

The tests run the measurement library's tests with pytest, draw the core
(`make layout`), then run `signoff run` on every configuration in signoff/,
then print signoff/pending:

    make test

One bench at one corner runs with `make bench BENCH=trim CORNER=ss_cold`.
.ci/run installs the Debian and Python packages that these use and calls
`make test`. It fails when signoff says FAIL. On a clean clone of commit
cb2fca9 it took 19 min 42 s on 8 cores (93 min of CPU time); both planted
faults of the riecomp configuration took 571 s of it, since each reruns
its bench at every corner.

The measurements (riecomp/measure.py) are product code. Their tests use an
analytic second-order step, a three-pole step, a step with no overshoot, a
loop with a known inner positive loop, a sine with known harmonics, the
track windows of a known clock, a known resistor and current pulse for the
switch figures, and garbled or missing inputs, which must raise.

The planted faults are patches applied to a copy by signoff, each a slip a
designer could make:

| Fault | Patch | Must fail |
|---|---|---|
| single_rf_unit | each feedback resistor one unit instead of two (spice/feedback.sp) | function_gain, step bench |
| oversized_c0 | C0's units drawn with twice the side, in the layout script and the schematic alike; the core is redrawn (make layout) | trim_q, trim bench on the extracted core |
| bit_bus_short | the t1b bus given the t1 bus's height in the layout script; the core is redrawn | lvs of the ota configuration |

## 5. Files

| Folder | Contents |
|---|---|
| spice/ | the blocks |
| layout/ | Magic scripts of the ota core, and the script of its picture |
| benches/ | ngspice decks, the fixture and ADC load, their post scripts and the trim command |
| riecomp/ | measurement library |
| crossings/ | configuration, script and recorded results of the crossings run |
| tests/ | pytest tests, planted faults (tests/faults), self-made inputs (tests/cases) |
| signoff/ | configurations, locked limits copies, open items |
| doc/ | design review, design failures (doc/failures), plots |

## 6. Packages

The scripts, measurements and tests use numpy, scipy, pytest and, for the
plots, matplotlib, all from PyPI. Every package the specification names is
served, so none was replaced. ngspice, Magic, netgen, KLayout, signoff and
the SKY130 kit under PDK_ROOT come with the machine image.
