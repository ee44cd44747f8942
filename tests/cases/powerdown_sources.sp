known pins and outputs for the powerdown bench's control section
* ----------------------------------------------------------------------------
* powerdown_sources.sp : known waveforms in place of the stage
* ----------------------------------------------------------------------------
* test_powerdown.py appends the control section of benches/powerdown.sp, so
* code selects the figures as it does there. With en low the supply pin
* draws (1 + code) x 0.1 uA and the reference pin 0.02 uA. The output
* returns from -0.2 V to 0.4 V with a time constant of (30 + 10 code) ns.

.param code=0
.param idle={(1+code)*0.1u}

vvdd   vdd    0      1.8
ven    en     0      pwl(0 1.8 1.999u 1.8 2.001u 0 6.999u 0 7.001u 1.8)
vsp    sp     0      1.0
vsn    sn     0      0.8

* differential output, first order
vdrive drive  0      pwl(0 0.4 1.999u 0.4 2.001u -0.2 6.999u -0.2 7.001u 0.4)
rout   drive  diff   {30k + 10k*code}
cout   diff   0      1p
vmid   mid    0      0.9
eop    outp   mid    diff 0 0.5
eon    outn   mid    diff 0 -0.5
vhp    holdp  outp   0
vhn    holdn  outn   0

* supply and reference pins
vim    vdd    supply 0
isup   supply 0      pwl(0 300u 1.999u 300u 2.001u {idle} 6.999u {idle} 7.001u 300u)
vib    vdd    ibias  0
iref   ibias  0      pwl(0 10u 1.999u 10u 2.001u 0.02u 6.999u 0.02u 7.001u 10u)
