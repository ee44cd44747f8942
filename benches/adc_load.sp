* ----------------------------------------------------------------------------
* adc_load.sp : SAR ADC sampling switch and capacitor, one side
* ----------------------------------------------------------------------------
* Transmission gate of standard devices, as in the ADC, into a 2 pF MIM
* capacitor (31.47 um square plus the kit's edge growth).

.subckt adc_load in hold clk clkb vdd vss
xsn  in  clk  hold vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
xsp  in  clkb hold vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9
xcs  hold vss      sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
cw1  hold vss 20f
.ends adc_load
