riecomp switch: on-resistance and closing charge of the ADC sampling switch
* ----------------------------------------------------------------------------
* switch.sp : bootstrapped sampling switch over the output swing
* ----------------------------------------------------------------------------
* The input steps from 0.5 to 1.3 V in 0.1 V steps during hold, each level
* for two clock periods. One copy is driven stiffly and has 100 uA drawn from
* its capacitor late in each track phase. The other is driven through 200 Ohm
* and shows what the driver sees when the switch closes, on the second
* period of each level, when the capacitor already holds that level. Its
* closing charge includes the recharge of the pedestal that the previous
* opening left on the capacitor. switch.py reads the record.

.include adc_load.sp

.param vdd=1.8 tedge=2n period=50n

* supply
vdd   vdd  0 {vdd}
vss   vss  0 0

* ADC clock, 20 ns of hold ahead of every track phase
vclk  clk  0 pulse(0 {vdd} 20n {tedge} {tedge} {period-20n-2*tedge} {period})

* input levels, changed during hold
vsrc  src  0 pwl(0 0.5 105n 0.5 107n 0.6 205n 0.6 207n 0.7 305n 0.7 307n 0.8
+     405n 0.8 407n 0.9 505n 0.9 507n 1.0 605n 1.0 607n 1.1 705n 1.1 707n 1.2
+     805n 1.2 807n 1.3)

* on-resistance copy
vamp  src   ron_in 0
xron  ron_in ron_hold clk vdd vss ron_top ron_bottom adc_load
iron  ron_hold 0 pulse(0 100u 26n {tedge} {tedge} 16n {period})

* closing-charge copy
vinj  inj_src 0 pwl(0 0.5 105n 0.5 107n 0.6 205n 0.6 207n 0.7 305n 0.7 307n 0.8
+     405n 0.8 407n 0.9 505n 0.9 507n 1.0 605n 1.0 607n 1.1 705n 1.1 707n 1.2
+     805n 1.2 807n 1.3)
rinj  inj_src inj_in 200
xinj  inj_in inj_hold clk vdd vss inj_top inj_bottom adc_load

.options reltol=1e-5

.control
set num_threads=1
set numdgt=12
save clk src ron_in ron_hold vamp#branch inj_in inj_hold vinj#branch xron.gate
tran 0.02n 900n 0 0.1n
wrdata switch.txt v(clk) v(src) v(ron_in) v(ron_hold) i(vamp) v(inj_in) i(vinj) v(xron.gate)
.endc
.end
