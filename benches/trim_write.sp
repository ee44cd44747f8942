riecomp trim write: code write and register reset while tracking 1.6 Vpp
* ----------------------------------------------------------------------------
* trim_write.sp : trim register writes during a full-scale sine
* ----------------------------------------------------------------------------
* The stage tracks a 100 kHz sine of 1.6 Vpp differential at its outputs,
* with the source set from the gain at 100 kHz as in thd.sp. The ADC
* switches hold for the first 10 ns and then track for the rest of the run.
* The register writes its first code at twrite, then either writes next on
* a clock edge at tclock or is reset (code 7) at treset, at the positive
* peak (2.5 us) or the falling zero crossing (5 us). Each reference run
* writes the final code at twrite and nothing after it, and runs past the
* negative peak so that the swing can be read. Every run writes its own
* record, and trim_write.py reads them.

.include ../spice/riecomp.sp
.include ../rtl/riecomp_trim.spice
.include fixture.sp

.param vdd=1.8
.param fsine=100k register=1
* An edge at 1 s lies beyond every run.
.param twrite=4n tdata=24n first=4 next=4 tclock=1 treset=1
.param tpeak=2.5u tzero=5u

.param f0={first-2*floor(first/2)} f1={floor(first/2)-2*floor(first/4)} f2={floor(first/4)}
.param n0={next-2*floor(next/2)} n1={floor(next/2)-2*floor(next/4)} n2={floor(next/4)}

xdut  vdd vss inp inn outp outn vocm ibias en t0 t0b t1 t1b t2 t2b riecomp

* accuracy
* reltol 1e-4, as in thd.sp. At reltol 1e-5 with every step limit halved,
* the glitches moved by under 0.04 mV and the recovery times by under
* 0.01 ns (tt, schematic ota).
.options reltol=1e-4

* ----------------------------------------------------------------------------
* Trim register
* ----------------------------------------------------------------------------
* The register runs from the stage's own vdd and leaves reset at 1 ns. The
* data move to next at tdata, long before the second clock edge. we falls
* 8 ns after each rising clock edge and rises again 10 ns before the second.

xtrim wclk wrst wen wd0 wd1 wd2 t0 t1 t2 t0b t1b t2b vdd vss riecomp_trim

vwrst  wrsts  0 pwl(0 0 {1n} 0 {1n+tedge} {vdd} {treset} {vdd} {treset+tedge} 0)
vwclk  wclks  0 pwl(0 0 {twrite} 0 {twrite+tedge} {vdd} {twrite+6n} {vdd} {twrite+6n+tedge} 0
+      {tclock} 0 {tclock+tedge} {vdd} {tclock+6n} {vdd} {tclock+6n+tedge} 0)
vwen   wens   0 pwl(0 {vdd} {twrite+8n} {vdd} {twrite+8n+tedge} 0
+      {tclock-10n} 0 {tclock-10n+tedge} {vdd} {tclock+8n} {vdd} {tclock+8n+tedge} 0)
vwd0   wd0s   0 pwl(0 {f0*vdd} {tdata} {f0*vdd} {tdata+tedge} {n0*vdd})
vwd1   wd1s   0 pwl(0 {f1*vdd} {tdata} {f1*vdd} {tdata+tedge} {n1*vdd})
vwd2   wd2s   0 pwl(0 {f2*vdd} {tdata} {f2*vdd} {tdata+tedge} {n2*vdd})
rwrst  wrsts  wrst 200
rwclk  wclks  wclk 200
rwen   wens   wen  200
rwd0   wd0s   wd0  200
rwd1   wd1s   wd1  200
rwd2   wd2s   wd2  200

* estimated wire loads from the register to the core
cwt0   t0     vss  10f
cwt0b  t0b    vss  10f
cwt1   t1     vss  10f
cwt1b  t1b    vss  10f
cwt2   t2     vss  10f
cwt2b  t2b    vss  10f

* ----------------------------------------------------------------------------
* Time step grids
* ----------------------------------------------------------------------------
* Each pulse corner is a breakpoint, so these sources hold the step to
* 0.1 ns around the register's edges and the glitch, and to 0.5 ns through
* the recovery. Under a 2 ns limit a flop of the register can miss its write.
* Every run carries the grids at both positions, so a case and its
* reference are stepped alike.

vgw    gridw  0 pulse(0 1 0 0.1n 0.1n 0.1n 0.4n 100)
vgpf   gridpf 0 pulse(0 1 {tpeak-15n} 0.1n 0.1n 0.1n 0.4n 200)
vgpm   gridpm 0 pulse(0 1 {tpeak+65n} 0.5n 0.5n 0.5n 2n 250)
vgzf   gridzf 0 pulse(0 1 {tzero-15n} 0.1n 0.1n 0.1n 0.4n 200)
vgzm   gridzm 0 pulse(0 1 {tzero+65n} 0.5n 0.5n 0.5n 2n 250)
rgw    gridw  0 1k
rgpf   gridpf 0 1k
rgpm   gridpm 0 1k
rgzf   gridzf 0 1k
rgzm   gridzm 0 1k

.control
set num_threads=1
set numdgt=12

* gain from the source at 100 kHz (fsine), at code 7 from the reset
alterparam vac = 1
reset
ac lin 1 100k 100k
let source_gain = mag(v(outp) - v(outn))
print source_gain
let drive_v = 0.8 / source_gain
print drive_v
alterparam vac = 0
alterparam vsine = $&drive_v

* positions and run lengths
* The peak and the zero crossing are set here alone and passed to the
* deck's grids.
* Vectors belong to the plot that is current, and each tran makes a new
* one, so the times are kept as variables.
let tpeak = 2.5u
let tzero = 5u
let tail = 800n
let stop_peak = tpeak + tail
let stop_zero = tzero + tail
set tpeak = $&tpeak
set tzero = $&tzero
set stop_peak = $&stop_peak
set stop_zero = $&stop_zero
set stop_full = 8.2u
alterparam tpeak = $tpeak
alterparam tzero = $tzero
save outp outn holdp holdn wclk wrst vdd t0 t0b t1 t1b t2 t2b

* write 4 to 3 at the peak
alterparam first = 4
alterparam next = 3
alterparam tclock = $tpeak
alterparam treset = 1
reset
tran 1n $stop_peak 0 2n
wrdata write_peak.txt v(outp) v(outn) v(holdp) v(holdn) v(wclk) v(wrst) v(vdd) v(t0) v(t0b) v(t1) v(t1b) v(t2) v(t2b)

* write 4 to 3 at the zero crossing
alterparam tclock = $tzero
reset
tran 1n $stop_zero 0 2n
wrdata write_zero.txt v(outp) v(outn) v(holdp) v(holdn) v(wclk) v(wrst) v(vdd) v(t0) v(t0b) v(t1) v(t1b) v(t2) v(t2b)

* reset from 4 at the peak
alterparam next = 4
alterparam tclock = 1
alterparam treset = $tpeak
reset
tran 1n $stop_peak 0 2n
wrdata reset_peak.txt v(outp) v(outn) v(holdp) v(holdn) v(wclk) v(wrst) v(vdd) v(t0) v(t0b) v(t1) v(t1b) v(t2) v(t2b)

* reset from 4 at the zero crossing
alterparam treset = $tzero
reset
tran 1n $stop_zero 0 2n
wrdata reset_zero.txt v(outp) v(outn) v(holdp) v(holdn) v(wclk) v(wrst) v(vdd) v(t0) v(t0b) v(t1) v(t1b) v(t2) v(t2b)

* references at codes 3 and 7
alterparam first = 3
alterparam next = 3
alterparam treset = 1
reset
tran 1n $stop_full 0 2n
wrdata reference_3.txt v(outp) v(outn) v(holdp) v(holdn) v(wclk) v(wrst) v(vdd) v(t0) v(t0b) v(t1) v(t1b) v(t2) v(t2b)

alterparam first = 7
alterparam next = 7
reset
tran 1n $stop_full 0 2n
wrdata reference_7.txt v(outp) v(outn) v(holdp) v(holdn) v(wclk) v(wrst) v(vdd) v(t0) v(t0b) v(t1) v(t1b) v(t2) v(t2b)
.endc
.end
