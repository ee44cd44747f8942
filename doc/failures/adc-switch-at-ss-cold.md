# THD at the sampling capacitors at ss_cold

The first thd bench took THD at the sampling capacitors and read -35.3 dB
at ss_cold and -40 C, and -56.1 dB at ss_cold and 27 C, against the
-66 dB limit. The driver's own outputs read -82.2 dB and -77.7 dB in the
same runs. The cause is the ADC's switch in the bench, a transmission gate
of standard-threshold devices. With 1.62 V of gate drive at ss and -40 C
neither device conducts well near mid-rail: a DC sweep in a development
deck gave 99 Ohm at 0.5 V, 5.9 kOhm at 0.8 V and 44 kOhm at 0.9 V. The
switch's resistance then varies with the signal and distorts it.

Fix: the thd and noise rows judge the driver, at its outputs with the ADC
switch and capacitor attached, and the benches print both figures at the
capacitors as well (thd_hold_db, vn_hold_uvrms). The switch belongs to the
ADC, which needs a bootstrapped or low-threshold switch at that corner.
The settling and the trim's overshoot are still read at the capacitors,
where the ADC samples them.

The bench's switch was then replaced by a bootstrapped NMOS switch
(benches/adc_load.sp), whose gate sits about one supply above its input in
track. Its on-resistance reads 88 to 100 Ohm over 0.5 to 1.3 V at ss_cold
and at most 107 Ohm at every corner (switch bench), and the thd bench at
ss_cold and -40 C reads -82.2 dB at the outputs and -82.2 dB at the
capacitors, with the capacitors within 0.06 mV of the outputs.
