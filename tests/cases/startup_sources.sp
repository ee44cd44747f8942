known outputs and sampling capacitors for the startup bench's control section
* ----------------------------------------------------------------------------
* startup_sources.sp : known waveforms in place of the stage
* ----------------------------------------------------------------------------
* test_startup.py appends the control section of benches/startup.sp, so
* force selects the start as it does there. Each side's tracking error is
* out - hold, the negative of its series source.

.param force=0

* figures of each start, in V
.param common = {2.6m - 3.7m*force}
.param differential = {1.5m - 2.2m*force}
.param error_p = {0.2m - 0.1m*force}
.param error_n = {-0.35m + 0.4m*force}
.param bump = 20m

.param level_p = {0.9 + common + differential/2}
.param level_n = {0.9 + common - differential/2}

vvocm  vocm  0      0.9

* outputs, with a common-mode bump inside the window
vop    outp  0      pwl(0 0 1u {level_p} 4.75u {level_p} 4.8u {level_p + bump} 4.85u {level_p} 5u {level_p})
von    outn  0      pwl(0 0 1u {level_n} 4.75u {level_n} 4.8u {level_n + bump} 4.85u {level_n} 5u {level_n})

* capacitors, with a larger error just before the window
vhp    holdp outp   pwl(0 0 4.4u 0 4.45u 50m 4.49u 0 4.65u 0 4.7u {-error_p} 4.75u 0 5u 0)
vhn    holdn outn   pwl(0 0 4.4u 0 4.45u -50m 4.49u 0 4.6u 0 4.65u {-error_n} 4.7u 0 5u 0)
