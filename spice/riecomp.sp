* ----------------------------------------------------------------------------
* riecomp.sp : gain-of-two fully differential ADC driver
* ----------------------------------------------------------------------------

.include bias.sp
.include ota.sp
.include feedback.sp

.subckt riecomp vdd vss inp inn outp outn vocm ibias en t0 t0b t1 t1b t2 t2b

xbias vdd vss ibias en nbias ncasc pcasc enb bias
xota  vdd vss sump sumn outp outn vocm cm cm nbias ncasc pcasc
+     t0 t0b t1 t1b t2 t2b en enb ota
xfb   inp inn sump sumn outp outn vss feedback

.ends riecomp
