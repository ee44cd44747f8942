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
 bias: ibias (10 uA) → diode mirrors → nbias, ncasc, pcasc      en → enb, power-down switches
```

The blocks are hand-written SPICE subcircuits, one a file under spice/.

| Block | File | Contents |
|---|---|---|
| bias | spice/bias.sp | reference diode for ibias, wide-swing NMOS reference, cascode bias diodes; the enable inverter, a source switch under each NMOS on ibias, pull-ups on pb0 and pcasc |
| ota | spice/ota.sp | stage 1, two stage-2 halves, CMFB and two trim banks; minimum pfet_01v8 pull-ups on o1p, o1n and cmi gated by en, and an nbias pull-down gated by enb |
| stage1 | spice/stage1.sp | nfet_01v8_lvt pair 40/1 in 8 fingers, 40/2 tail, pfet_01v8_lvt loads 40/1 on 4.9 kOhm res_high_po source resistors, with 20/0.5 cascodes |
| stage2 | spice/stage2.sp | pfet_01v8_lvt 72/1 common source, cascoded 80/2 NMOS sink, 90 uA |
| cmfb | spice/cmfb.sp | res_high_po averaging (ten series segments a side, about 140 kOhm) with MIM bypass, bottom plate on the outputs; split-tail lvt error pair 40/1 at 20 uA a side with degeneration (three segments); 1:1 cascoded mirror, 40/1 on 4.9 kOhm source resistors |
| trim_bank | spice/trim_bank.sp | Rz 1.66 kOhm (res_high_po), C0 of 4 units and 1, 2, 4 switched units of 202 fF (cap_mim_m3_1), lvt transmission gates at o1, and a small shunt that ties an off unit's plate to z through an nfet gated by en |
| feedback | spice/feedback.sp | Rin one 8 kOhm unit, Rf two units in series, res_high_po 1.41 um wide |
| riecomp | spice/riecomp.sp | the top level |

The Miller capacitor starts from the two-pole Q relation of EE 435
Lecture 16 (section "Basic Two-Stage Op Amp"). The units were then set from
50 mV steps, with the stage-1 node capacitance, Rz, the summing nodes and,
since the core is drawn, its extracted wiring in place, so that the typical
part trims to code 4. On the extracted core five fixed units put the typical
part at code 3, so C0 has four (design failure note "Typical part at code 3 on the extracted core").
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
sub-block (layout/stage1.tcl, stage2.tcl, cmfb.tcl, trim_bank.tcl). All five
draw through the rectangles, wires, vias, taps and labels of
layout/geometry.tcl. Every wire is an explicit rectangle of the script; there
is no router. The core is 270.6 x 86.3 um (ota.area_um2 = 23342 in the
`signoff run` of the ota configuration).

![ota layout](doc/plots/ota_layout.png)

The floorplan is mirror-symmetric about the vertical axis. The input pair
sits in the middle as one row of sixteen w = 5 fingers in A B B A B A A B
pairs with a dummy at each end. Below it, the tail row holds M0 and the
CMFB's split tails M13 and M14 as two-finger slots of one device row
(B A C A A C A B) under the same end dummies. A closed p+ tap ring encloses
the pair, the tail row and the CMFB error pair, whose two interdigitated
halves sit beside the input pair, with rdeg under the tail row. The stage-1
loads, the CMFB mirror (M11, M12) and their cascodes are interdigitated in
one n-well above the ring, the loads and mirror as sixteen two-finger units
and the cascodes as eight, with a dummy unit at each end of both rows. The
source resistors of M3, M4, M11 and M12 form one res_high_po_1p41 array with
a dummy at each end above the n-well. The two averaging chains are
interleaved in one array of twenty-two res_high_po_0p35 segments with a
dummy at each end, below the ring, and a bypass MIM sits on each side of
that array with its bottom plate on its output. pcasc, cmo and d10 run in
columns beside the rows, and the inp and inn gate lanes swap heights on the
axis, so that both gate bars sit alike. The stage-2 halves are on either
side, the trim banks are mirror images at the outer edges (each a block of
unit MIM capacitors with Rz and the gates beside the o1 end, and above each
bank pfet a shunt nfet in series with an nfet gated by en, the two fingers
of one cell), and the trim-bit, enable and supply buses run across the
bottom of the core. The o1 pull-ups sit in guard rings as mirror images
beside the inner end of each M5's gate bar, the cmi pull-up beside the east
one, and the nbias pull-down west of the averaging array between the nbias
and vss columns. M5 is drawn at 72/1 in eight fingers; stage2.tcl
reads spice/stage2.sp back and stops if the two differ. Every port of
ota is labelled on metal in the top cell, and so are o1p, o1n and the
averaging node cm. The pair's sixteen fingers stay separate devices in the
extracted netlist (build/extracted/ota.spice from `signoff extract
signoff/ota.toml`, eight on inp and eight on inn), so each finger draws its
own mismatch.

The pairs bench (benches/pairs.py, rows layout_gate_pair and
layout_pairs) reads each matched pair of nets from the netlist that Magic
extracts from the drawn core, in the CI run of commit 0b07b94:

| Pair | p side | n side | Mismatch |
|---|---|---|---|
| o1p, o1n (whole net to every other net) | 110.55 fF | 110.33 fF | 0.21 % |
| outp, outn (whole net) | 34.76 fF | 34.76 fF | 0.00 % |
| inp to o1p, inn to o1n (gate to drain) | 2.757 fF | 2.659 fF | 3.60 % |
| inp to o1n, inn to o1p (cross) | 0.455 fF | 0.500 fF | 9.46 % |
| o1p to outp, o1n to outn | 6.098 fF | 6.098 fF | 0.00 % |

Before the redraw the gate-to-drain couplings were 3.40 and 2.53 fF. The
averaging node cm has 11.66 fF to vss.

`make layout` builds build/layout/ota.gds; `make layout-plot` redraws
doc/plots/ota_layout.png from it with KLayout's Python ($PYTHON_EXE). The GDS
and the extraction are never committed.

### Trim register

The trim code is held by riecomp_trim (rtl/riecomp_trim.sv), a synthesisable
SystemVerilog register that resets to code 7 (the largest Miller capacitor,
the most damped loop) and takes wdata[2:0] on a rising edge of clk while we
is high. Each bit and its complement come from their own flop. Yosys writes
it as 15 sky130_fd_sc_hd cells (rtl/riecomp_trim.spice, generated by
rtl/gates.tcl with `make gates`), and that netlist writes code 4 in the step
bench at every corner, from the stage's own vdd, so the logic that acts in
the run is transistors too. The step bench reads the code back from the
banks' gate ports just before the step (each bit and its complement within
10 % of a rail) and a project row requires the written code. The
self-checking Icarus testbench (tests/logic) compares the register with a
model over every code pair and 4000 random cycles, and a reset test counts
unknown outputs after reset. flow/run.sh takes the register through the
stock OpenROAD flow on sky130hd at the kit's slow (ss, 100 C, 1.60 V) and
fast (ff, -40 C, 1.95 V) Liberty corners with 5 % derates and a 20 ns
clock.

The code is meant to be written once, on the tester, but a write or a
reset while the stage tracks switches bank units whose plates have
followed the output. `make trim-write` measures it at tt on the extracted
core, against runs that hold the final code from the start, while the
outputs track a 1.6 Vpp sine at 100 kHz (characterisation/trim_write.md,
commit 65e7ca0). A write that flips every bit (code 4 to 3) at a full-scale
peak disturbs the differential output at the sampling capacitors by
243 mV, and a reset (code 4 to 7) by 175 mV, and both are back within
0.8 mV in 60 and 82 ns. At a zero crossing the same write moves it by
1.7 mV. The common mode moves by 56 to 95 mV wherever the edge falls and
takes 276 ns after a write and 421 ns after a reset to come back within
0.8 mV. A code should therefore be written between conversions, with no
sample taken for 450 ns after the write or reset edge. Other codes,
corners and a write while the ADC holds have not been run.

### Power-down

An MCU switches the driver off between conversions with en, an active-high
CMOS level on the macro's own vdd (a signal from a lower logic supply must
be level-shifted first, because a pull-up whose gate stops short of vdd is
not fully off). Inside bias an inverter of kit devices makes enb.
With en low every current source is off:

| Node | Held at | By |
|---|---|---|
| ibias path | open, the pin rises to vdd | a source switch under each NMOS on ibias (bias) |
| pb0, pcasc | vdd | pfet_01v8 pull-ups gated by en (bias) |
| nbias | vss | nfet_01v8 pull-down gated by enb (ota) |
| o1p, o1n, cmi | vdd | minimum pfet_01v8 pull-ups gated by en (ota) |
| bank shunts | open | an nfet gated by en in series with each (trim_bank) |

The stage-2 devices and the loads are then off, and the outputs are held
by the feedback network near the input common mode. The o1 pull-ups are of
minimum size because they load the Miller nodes. With them drawn, the
typical part still trims to code 4 (Q 0.5548, trim bench at tt on the
extracted core, commit d75dcdc). The shunts open in power-down because o1
then sits at vdd, where an off unit's lvt switch has no gate drive left,
and through a closed shunt it leaked about 1 uA a side into the output at
ff, 85 C (design failure note "Power-down leakage through the off bank
units at ff, 85 C").

When en rises, bias comes up first and the common-mode loop then starts
with o1 at vdd, as the startup bench covers from a rail. The powerdown
bench (benches/powerdown.sp) runs the stage with 0.2 V held at the input
from a 200 Ohm source, takes en low at 2 us and high again at 7 us through
200 Ohm with 2 ns edges, as an MCU does between conversions, and feeds
ibias from a PMOS mirror at vdd, so that the pin's compliance is real. It
reads the current of the vdd and ibias pins together as its mean from 4.0
to 4.9 us after en falls, and the wake-up from en rising until the
differential output at the sampling capacitors stays within 0.1 % of the
level it held before en fell. It runs code 0 and code 7 and prints the
worse of each figure. On the extracted core, in the CI run of commit
00c97ae:

| Corner | Current -40 C | Current 27 C | Current 85 C | Wake-up -40 C | Wake-up 27 C | Wake-up 85 C |
|---|---|---|---|---|---|---|
| tt | 0.002 uA | 0.045 uA | 0.285 uA | 261 ns | 249 ns | 239 ns |
| ss_cold | 0.002 uA | 0.004 uA | 0.087 uA | 309 ns | 295 ns | 293 ns |
| ff_hot | 0.008 uA | 0.301 uA | 0.152 uA | 220 ns | 199 ns | 220 ns |

The typical figure, 0.045 uA at tt and 27 C, meets the plan's goal of
0.1 uA. At tt, 85 C and ff_hot, 27 C the current at code 0 still falls
through the reading window, as the plates of the off units charge towards
o1, so the figure is that of its stated time. While the stage is off the
outputs stay between 0.815 and 0.991 V. Rows powerdown_current (at most
1 uA) and powerdown_wake (at most 1000 ns) hold both figures at every
corner and temperature. A bench that started in power-down would hide a
missing o1 pull-up, because o1 then floats to vdd on the loads' leakage
anyway. The planted fault missing_o1_pullup leaves xq1p out, and the bench
reads 20.7 to 28.7 uA under it.

### Production trim

The tester bench (benches/tester.py) runs the production sequence at the
tester's conditions (27 C, 1.8 V): a 50 mV differential input step, the
capacitors' difference sampled every 10 ns, the peak read from a cubic
spline through the samples, and a binary search for the smallest code with
Q at or below 0.6. Each reading carries the stage's noise, drawn with a
fixed seed from the .noise density at the sampling capacitors and added to
one noiseless step of each code. The tester averages 32 to at most 1024
repeats, until the decision lies 3 sigma clear of the 0.6 threshold, and
runs the search at every phase of the sample grid from 0 to 9 ns after the
step. Its code must equal the corner sweep's (row trim_agreement). The
three-point parabola of the plan misread the narrow peak and is only
printed beside it (design failure note "Tester parabola misreads the narrow peak at ff_hot").

### Model

riecomp/model.py is the error and noise model. Its parameters come from
block simulations at each corner and temperature, never from a closed-loop
step: the loop gain T0 (1 + s tz) / ((1 + s/p1) (1 + s/p2) (1 + s/pf))
from AC, with the summing nodes' pole pf from the feedback network's own
transfer, and the slew rate and the output's lag behind the Miller
capacitor from a transient of the OTA opened at its input pins
(benches/open_loop.sp). It slews through the input pair's tanh
characteristic into the Miller capacitor, takes the cubic of the closed
stage from a DC sweep and the noise density at the sampling capacitors
from .noise. It predicts the settling of the 0.8 V step and of the 100 mV
step through mid-rail, and the SNDR of a 16384-point record of a 1.6 Vpp
tone near 10 kHz, with the noise folded to half of 1 MS/s (a 12-bit SAR
that tracks for 250 ns in a 1 us period; the specification states no
sample rate). The model bench (benches/model.py) runs the block
simulations and both transistor steps on the extracted ota and prints the
model's settling and overshoot beside the transistors'. Its overshoot is
lower than the transistors' at every point. Where the transistors'
overshoot passes the 0.1 % band and the model's does not, the model
settles at its first entry into the band and the transistors only when
the overshoot decays back into it: the 0.8 V step is 19 to 22 % short at
tt and ss_cold, 85 C and at ff_hot, 27 and 85 C, and the 100 mV step 20 to
25 % short at tt and ss_cold, 27 C and at ff_hot, -40 C (CI run of commit
0b07b94). The other points agree within 14.0 % (0.8 V) and 8.8 % (100 mV).
model_settling (ff_hot), model_settling_range and model_small stay open in
signoff/pending after three recorded attempts each (design failure notes
"Model short on the large step at 27 C" and "Model misses the small step
where its overshoot meets the band"). The document "riecomp error and noise model" (under doc/)
gives its equations, parameters and figures.

## 2. Results

The rows below are the worst figures of the `signoff run` that .ci/run made
on a clean clone of commit 00c97ae (build/signoff/riecomp/spec/table.md and
build/signoff/ota/spec/table.md of that run), over tt, ss_cold and ff_hot
and, where a row names them, -40, 27 and 85 C at each corner, and for thd
1.62, 1.8 and 1.98 V as well. The ota configuration ended SIGNOFF PASS.
The riecomp configuration ended SIGNOFF OPEN: every row is met except
model_settling, model_settling_range and model_small, which
signoff/pending lists with their reason (section 1, Model). Every bench
runs on the netlist that Magic extracts from the drawn ota (with wiring
capacitance and the power-down devices), with bias and feedback as
schematics, which are not drawn; the step bench adds the trim register as
kit cells. The ota configuration labels its cmfb_pm rows "layout". The
riecomp configuration (kind models) labels every analog row "met on the
schematic", although each run's cell netlist (cells.spice in the run's
folder) holds ota as extracted by Magic. That label is signoff's, and
stands as an open 'tool:' item in signoff/pending. The datasheet (under
doc/) gives the least, typical and greatest figure of every row from the
same run. The tables further on that name the CI run of commit 0b07b94
come from before the power-down devices. The run of 00c97ae picks the same
trim codes, with the Q of each code at 27 C within 0.001 of that table.

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| loop_pm | at least 60 deg | 70.46 deg | ff_hot, 85 C | extracted ota |
| trim_q, Q at the trimmed code | 0.5 to 0.6 | 0.5548 to 0.5632 | every corner | extracted ota |
| cmfb_pm, worst code | at least 50 deg | 64.92 deg | ff_hot, 27 C | extracted ota (both configurations) |
| settling, trimmed | at most 250 ns | 89.6 ns | ss_cold, 85 C | extracted ota |
| thd, code 7, 1.6 Vpp measured | at most -66 dB | -71.69 dB | ff_hot, 85 C, 1.62 V | extracted ota |
| noise, worst code | at most 400 uV | 202.7 uV | ss_cold, 85 C | extracted ota (.noise) |
| offset, sigma of 50 samples | at most 3 mV | 1.66 mV | tt | extracted ota |
| supply_current | at most 1.2 mA | 0.321 mA | tt | extracted ota |
| model_settling | at most 15 % | 22.37 %, missed | ff_hot | model against extracted ota |
| trim_agreement | at most 0 codes | 0 | every corner | tester's procedure on the extracted ota |
| function_tt, settling at code 4 | at most 250 ns | 78.1 ns | tt | extracted ota, register cells |
| function_gain | 1.98 to 2.02 | 1.9892 | ff_hot | extracted ota, register cells |
| cmfb_startup | at most 20 mV | 2.96 mV | ff_hot | extracted ota |
| logic_bench, failures | 0 | 0 | | RTL, Icarus |
| logic_reset, unknown outputs | 0 | 0 | | RTL, Icarus |
| flow_violations | 0 | 0 | | routed register |
| flow_setup, slow corner | at least 0 ns | 13.30 ns | ss, 100 C, 1.60 V | routed register |
| flow_hold, fast corner | at least 0 ns | 0.197 ns | ff, -40 C, 1.95 V | routed register |
| thd_stretch | at most -72 dB | -77.21 dB | ss_cold, 85 C | extracted ota |
| sndr_stretch | at least 64 dB | 65.11 dB | ff_hot | model |
| cm_error (project), sigma of 50 samples | at most 12 mV | 8.92 mV | tt | extracted ota |
| thd_vocm_high (project), vocm 0.936 V | at most -70 dB | -73.80 dB | ss_cold, 85 C | extracted ota |
| layout_gate_pair (project) | at most 5 % | 3.60 % | | extracted ota |
| layout_pairs (project) | at most 10 % | 9.46 % | inp-o1n against inn-o1p | extracted ota |
| fullscale_settling (project) | at most 250 ns | 134.0 ns | ss_cold, 85 C | extracted ota |
| fullscale_swing (project) | 1.584 to 1.616 V | 1.5993 V | ff_hot, 85 C | extracted ota |
| cmfb_crossover (project) | at most 0.5 | 0.428 | ff_hot, 85 C | extracted ota |
| settling_small (project) | at most 250 ns | 72.5 ns | ss_cold, 85 C | extracted ota |
| switch_ron (project) | at most 200 Ohm | 137.5 Ohm | ss_cold, 85 C | bench switch only |
| thd_swing (project) | 1.584 to 1.616 V | 1.5994 V | ff_hot, 85 C | extracted ota |
| thd_tracking (project) | at most 1 mV | 0.075 mV | ss_cold, 85 C | extracted ota |
| startup_tracking (project) | at most 1 mV | 0.0003 mV | ss_cold | extracted ota |
| trim_code (project) | 4 | 4 | every corner | extracted ota, register cells |
| miller_span (project) | at least 1.65 | 2.585 | ff_hot | extracted ota |
| miller_step (project) | at most 1.27 | 1.235 | ss_cold | extracted ota |
| miller_monotonic (project) | 0 | 0 | every corner | extracted ota |
| miller_dnl (project) | at most 0.5 LSB | 0.055 LSB | ff_hot | extracted ota |
| model_settling_range (project) | at most 15 % | 22.37 %, missed | ff_hot, 85 C | model against extracted ota |
| model_small (project) | at most 15 % | 25.13 %, missed | tt, 27 C | model against extracted ota |
| model_settle_time (project) | at most 200 ns | 70.3 ns | ss_cold | model |
| model_sndr (project) | at least 64 dB | 65.11 dB | ff_hot | model |
| powerdown_current (project) | at most 1 uA | 0.301 uA | ff_hot, 27 C | extracted ota |
| powerdown_wake (project) | at most 1000 ns | 309 ns | ss_cold, -40 C | extracted ota |

The locked thd row runs every corner at 1.62, 1.8 and 1.98 V. Its worst
point is ff, 1.62 V, 85 C, where the top of the swing has the least
headroom (design review, finding G2). thd_stretch and thd_vocm_high take
the corner's own supply.

The specification asks for thd and noise on the schematic. Once ota has its
layout, signoff simulates every bench on the extracted ota, so these two
rows are taken on the extracted core, which holds the schematic's devices
and adds the wiring. model_settling_range and model_small hold the model
to 15 % at every temperature on the 0.8 V and the 100 mV step, where the
specification's row takes the 0.8 V step at each corner's own
temperature. model_settle_time holds the model's predicted settling to
the plan's design target at the slowest corner (200 ns, riecomp
architecture, section 6). model_sndr holds the model's SNDR to the
stretch row's 64 dB as a judged row. The tester's smallest decision
margins are 0.158 mV at tt, 0.430 mV at ss_cold and 0.103 mV at ff_hot
(108 repeats there), against a reading noise of about 0.3 mV. Every open
item left in signoff/pending is listed in section 4.

### Trim

Q of each code at the tester's conditions (27 C, 1.8 V), from the 50 mV
step sweep that the trim, tester and model benches share, in the CI run of
commit 0b07b94. A Q of 0 is printed for a code whose step has no
resolvable overshoot (Q at or below 0.5).

| Corner | code 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | Trimmed |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.941 | 0.785 | 0.679 | 0.612 | 0.555 | 0 | 0 | 0 | 4 |
| ss_cold | 0.869 | 0.723 | 0.623 | 0.560 | 0 | 0 | 0 | 0 | 3 |
| ff_hot | 1.022 | 0.855 | 0.740 | 0.669 | 0.608 | 0.563 | 0.526 | 0 | 5 |

Large-signal overshoot of the 0.8 V step at the trimmed code
(trim.overshoot_pct, at the sampling capacitors), on the bootstrapped
switch, from the same run:

| Corner | -40 C | 27 C | 85 C |
|---|---|---|---|
| tt | 0.041 % | 0.136 % | 0.179 % |
| ss_cold | 0.036 % | 0.149 % | 0.231 % |
| ff_hot | 0.100 % | 0.187 % | 0.201 % |

The 2.8 % seen at ss, 1.62 V, -40 C with the first cut's transmission gate
is gone: that switch cut one capacitor off near mid-rail.

A SAR ADC's successive samples can sit a full scale apart. The trim bench
also steps the outputs from -0.8 V to +0.8 V differential, with the
sampling capacitors starting at -0.8 V, and reads the settling to 0.8 mV
(0.1 % of the 0.8 V output step) at the trimmed code (row
fullscale_settling, at most 250 ns; the measured step is held to 1.6 V
within 1 % by fullscale_swing). From the same run:

| Corner | -40 C | 27 C | 85 C |
|---|---|---|---|
| tt | 112.4 ns | 122.1 ns | 128.9 ns |
| ss_cold | 115.9 ns | 126.8 ns | 133.7 ns |
| ff_hot | 108.2 ns | 117.3 ns | 124.3 ns |

Two changes brought the step there from 403.8 ns at ss_cold, 85 C (trim
bench on the schematic, at the commit that added the row; design review,
finding D6). M5 went from 36/0.7 to 72/1, so it
keeps its headroom with the rising output near 1.33 V. Each trim unit that
is switched off now has its plate tied to z by a small nfet: left
floating, the plate followed the output below vss and leaked through the
off switch at 85 C (design failure note "Full-scale step tail from
floating bank plates at 85 C").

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

The offset bench prints each sample's output common-mode error as well.
Over 300 samples at tt (`signoff sim signoff/riecomp.toml offset --corner
tt --samples 300`, summarised by benches/offset_summary.py, run on commit
1b8464e with the extracted ota) the error has a mean of 1.2 mV, a sigma of
10.46 mV and a worst sample of 31.7 mV (sample 283), and the offset a
sigma of 1.77 mV. Row cm_error holds the sigma of the first 50 of these
samples to 12 mV at tt; in the CI run of commit 00c97ae they read
8.92 mV, with a worst sample of 22.6 mV, low against the 300. A sigma of
50 samples carries about 10 % standard error, and no row holds the error
at any corner but tt. `make cm-sigma` runs the same bench over 50 samples
at ss_cold (ss, 1.62 V, -40 C): at commit e2bfc18, before the power-down
devices, it read a mean of 2.2 mV, a sigma of 11.52 mV and a worst sample
of 26.0 mV (sample 12). Before this design the review (finding D1)
recorded a sigma of 24.2 mV at tt and 29.4 mV at ss, -40 C, with a worst
sample of -90.9 mV.

The error is the current-ratio mismatch among the stage-1 tail, the split
tails, the CMFB mirror and the loads, divided by the common-mode loop's
transconductance into o1. About two thirds of it came from the 20/1
reference of a 1:4 mirror. The mirror is now 1:1 (M11, M12 40/1, the
loads' size), every PMOS of the mirror and the loads stands on a matched
4.9 kOhm res_high_po source resistor, and the error pair runs at 20 uA a
side with its degeneration halved, so that the common-mode crossover
stays where it was (row cmfb_crossover, 0.428 at worst).

Row thd_vocm_high runs the thd bench at ss_cold, 85 C (1.62 V, where the
top of the swing has the least headroom) with vocm 36 mV high (0.936 V,
three sigmas of the 12 mV limit) and the outputs at a measured 1.6 Vpp:
-73.79 dB (output_vpp 1.5993 V), against -70 dB, in the same run. At
vocm = 0.9 V the same corner reads -77.19 dB. The worst of the 300
samples at tt (31.7 mV) lies inside the 36 mV of the row.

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
failed run, on the extracted ota. That run predates the 1:1 CMFB mirror,
the 72/1 M5, the trim bank's shunts and the redrawn core, and the
crossings have not been run again since. The tightest figures are below; the whole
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
| ibias | in | 10 uA into the pin from a reference at vdd; the path opens with en low |
| en | in | enable, active high, a CMOS level on vdd; low switches every current off (section 1, Power-down) |
| t0 t0b, t1 t1b, t2 t2b | in | trim bits and their complements from the trim register, code 0 to 7 |

The leaf blocks have these ports. trim_bank adds vdd and vss to the plan's
list for the bodies of its gates, and en for its shunts.

| Block | Ports |
|---|---|
| bias | vdd vss ibias en nbias ncasc pcasc enb |
| ota | vdd vss inp inn outp outn vocm cmo cmi nbias ncasc pcasc t0 t0b t1 t1b t2 t2b en enb |
| feedback | inp inn sump sumn outp outn vss |
| trim_bank | vdd vss o1 out t0 t0b t1 t1b t2 t2b en |

cmo and cmi are joined in riecomp.sp, and only the benches keep them apart.
In the drawn ota every port above is a metal label in the top cell.

## 4. Sign-off and tests

`signoff` is the project's sign-off command and a tool the project needs. It
is installed on the machine image and judges every configuration in
signoff/ against the specification's limits (signoff/riecomp.limits.toml
and signoff/ota.limits.toml, unedited copies of the locked files). Only a
last line of SIGNOFF PASS is signed off. While a row is missed and listed
in signoff/pending, the last line is SIGNOFF OPEN. The ota configuration
ends SIGNOFF PASS. The riecomp configuration ends SIGNOFF OPEN, because the
model misses model_settling at ff_hot, model_settling_range and
model_small (section 1, Model), all listed in signoff/pending. signoff/pending also
holds items of the project's own, which signoff does not judge: the
benches' step size (the step, trim and model benches drive the source for
a 0.777 V and a 97.1 mV output step, not 0.8 V and 100 mV), the
tester-conditions sweep that the trim, tester and model benches share, the
parts of the plan not built yet (the headroom at the fast corner on the
low supply, the model's nonlinear second stage, and the drawn bias,
feedback and top level), and the 'tool:' item on signoff's netlist label
(section 2).

- signoff/ota.toml judges the drawn core: DRC (the kit's KLayout deck and
  Magic's full rules), LVS (Magic and netgen), extraction, and cmfb_pm on
  the extracted core.
- signoff/riecomp.toml judges the whole stage, with the extracted ota,
  against every row at tt, ss_cold and ff_hot, and the trim register's
  logic and flow rows and the extracted capacitance pairs once. It also checks that the committed gate netlist
  (rtl/riecomp_trim.spice) equals one built afresh.

The main job runs the step bench at typical, prints its figures and writes
doc/plots/step_tt.png:

    make step

The tests run every test under tests/ with pytest, write the gate netlist
under build/ (`make gates-build`), draw the core (`make layout`), then run
`signoff run` on every configuration in signoff/, then print
signoff/pending:

    make test

One bench at one corner runs with `make bench BENCH=trim CORNER=ss_cold`.
.ci/run installs the Debian and Python packages that these use and calls
`make test`. It fails when signoff says FAIL, and passes on OPEN, when
every missed row is listed in signoff/pending. On a clean clone of commit
00c97ae, with an empty HOME and a copy of the lock beside it, it took
20 min 56 s on 8 cores (nproc 8) and 102 min of CPU time, of which the
riecomp configuration's spec check took 668 s and its faults 488 s. At
commit 0b07b94 it had taken 9 min 58 s and 38 min of CPU. Runs of single
benches at tt with `signoff sim` on this machine give the main costs: the
trim bench about 515 s of CPU (511 s before the power-down change and
518 s after it), the model bench 450 s, the tester bench 150 s, the 13 thd
points 315 s and the 3 powerdown points 40 s. The thd row at three
supplies (37 thd points in place of 10), the powerdown bench and its fault
account for about 15 min of the rise. The rest was not traced, and the
CPU time of 0b07b94 was not measured again on this machine. The total is
over the hour of CPU that a 2-core machine would allow, and stands in
signoff/pending (ci_time). The 50 mV sweep at the tester's conditions depends on the
corner alone, so the trim, tester and model benches of one run share it
(simulated once per corner, in tester_sweeps beside the bench folders),
and the model bench computes a corner's own temperature once, since it is
also one of the corner's temperatures.

Other targets: `make logic` and `make flow` run the register's testbench
and flow alone, `make gates` writes rtl/riecomp_trim.spice again,
`make crossings` runs the crossings, and `make datasheet RUNS=... RUN=...`
draws the datasheet's curves and table from a run's folders.
`make trim-write` runs the trim_write bench of
characterisation/characterisation.toml at tt, outside CI, and writes
characterisation/trim_write.md (add SCHEMATIC=1 to simulate spice/ota.sp in
place of the extracted core). The bench writes a code and resets the
register while the stage tracks a 1.6 Vpp sine, and compares each run with
one that holds the final code from the start.

The tests check the measurement library, which is product code, and the
benches' post scripts against known answers. Garbled, cut or missing
input must raise and never read as a figure. Self-made inputs are in
tests/cases.

- tests/test_measure.py checks riecomp/measure.py with analytic second- and
  third-order steps and steps without overshoot, Q from the overshoot both
  ways, the trim code choice and its read-back from the banks' gates, loops
  with a known inner positive loop, sines with
  known harmonics, the track windows of a known clock, a known resistor and
  current pulse for the switch figures, and the tester's readings, among
  them a noisy 10 ns sampled step of Q = 0.606 that must read above 0.6.
- tests/test_benches.py checks the loop-gain probes on linear networks
  solved by nodal analysis and in ngspice, and the worst picks of the cmfb,
  noise and tester post scripts (worst code, noisiest code, smallest tester
  margin) with the worst case at either end, in between or in both orders.
  A loop of the wrong DC sign or a margin above 180 degrees must raise.
- tests/test_startup.py checks the startup post script on known records of
  both starts, runs the bench's own control section in ngspice on known
  sources, and takes the worst start and side in every order.
- tests/test_powerdown.py checks powerdown.py on records of a known mean
  current (a ringing one among them), wake-up and output range, the worse
  of the two codes with either one worse, and records with en not low
  while the current is read, a held level off its window, or a missing,
  garbled or cut record, which must raise.
- tests/test_thd.py checks thd.py on records of known THD, swing and
  tracking error, a common-mode second harmonic that must not count, the
  1.584 to 1.616 V swing window at and past its edges, and a switch that
  holds in the analysed periods.
- tests/test_trim_write.py checks trim_write.py on records of known glitch,
  recovery and swing, the largest glitch of either sign in either order,
  a reference on another time grid, and records that are missing,
  garbled, cut short or at the wrong code or edges, which must raise.
- tests/test_miller.py checks the Miller bench's capacitance ratios from
  known two-pole loops and their probe files, and the span, largest step,
  monotonicity and DNL of known banks in both orders, an oversized C0 among
  them. An inverted loop or a missing code must raise.
- tests/test_pairs.py checks benches/pairs.py on a known extracted netlist
  (tests/cases/pairs_ota.spice): each pair's capacitance, its mismatch, the
  worst pair with its two sides in both orders, SPICE suffixes, and a missing
  ota, a garbled capacitor, a missing coupling, an unclosed subcircuit or
  two common-mode nets, which must raise.
- tests/test_offset_summary.py checks benches/offset_summary.py on sample
  folders of known figures: the mean, sigma and worst sample, the worst by
  its size with the worst first or second, samples past 9 in their numeric
  order, and a sample with a figure missing, garbled or given twice, or a
  run with no samples, which must fail.
- tests/test_characteristics.py checks the datasheet table's netlist labels:
  the model rows as the model, trim_agreement as the tester's procedure and
  the transistor rows as the extracted ota.

- tests/test_model.py checks riecomp/model.py: the loop-gain fit recovers
  known poles and zeros of either sign with the summing nodes' pole held,
  past 180 degrees of phase, and raises on a negated loop, a resonance no
  such fit follows and garbled records. The feedback fit recovers a known
  pole and refuses two poles or a transfer that is no divider. The model's
  step is checked against scipy's linear closed-loop response G T / (1 + T)
  for both step sizes, from the step's own start, and the open-loop fit
  recovers a known slew rate and release and raises when the release lies
  outside its bracket. Known cubics, sine records and noise densities give
  the distortion and SNDR.

The planted faults are patches applied to a copy by signoff, each a slip a
designer could make:

| Fault | Patch | Must fail |
|---|---|---|
| single_rf_unit | each feedback resistor one unit instead of two (spice/feedback.sp) | function_gain, step bench |
| oversized_c0 | C0's units drawn with twice the side, in the layout script and the schematic alike; the core is redrawn (make layout) | miller_span, Miller bench on the extracted core |
| bit_bus_short | the t1b bus given the t1 bus's height in the layout script; the core is redrawn | lvs of the ota configuration |
| reversed_complement | the complement bits written in reversed order in the register's RTL | logic_bench, Icarus testbench |
| reversed_complement_gates | the same patch, with the gate netlist written again (make gates) | trim_code, step bench |
| quarter_bias_reference | the nbias reference device given the tail's size (spice/bias.sp), so every NMOS current source runs at a quarter of its current | model_sndr, model bench |
| missing_o1_pullup | the o1p pull-up left out, in the layout script and the schematic alike; the core is redrawn, and LVS still matches | powerdown_current, powerdown bench |

## 5. Files

| Folder | Contents |
|---|---|
| spice/ | the blocks |
| layout/ | Magic scripts of the ota core, and the script of its picture |
| benches/ | ngspice decks, the fixture and ADC load, their post scripts, the trim, tester and model commands, the datasheet's plot and table scripts |
| riecomp/ | measurement library and the error and noise model |
| rtl/ | trim register (SystemVerilog), its gate netlist and the netlist's generator |
| flow/ | OpenROAD flow script, settings and constraints of the trim register |
| crossings/ | configuration, script and recorded results of the crossings run |
| characterisation/ | configuration of the benches run outside sign-off, and their generated results |
| tests/ | pytest tests, the register's testbench (tests/logic), planted faults (tests/faults), self-made inputs (tests/cases) |
| signoff/ | configurations, locked limits copies, open items |
| doc/ | datasheet, model description, design review, design failures (doc/failures), plots |

## 6. Packages

The scripts, measurements and tests use numpy, scipy, pytest and, for the
plots, matplotlib, all from PyPI. Every package the specification names is
served, so none was replaced. ngspice, Magic, netgen, KLayout, Icarus
Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts, signoff and the SKY130
kit under PDK_ROOT come with the machine image.
