* ----------------------------------------------------------------------------
* ota.sp : two-stage Miller OTA core with CMFB and trim
* ----------------------------------------------------------------------------
* cmo and cmi are joined one level up, so that a bench can open the common-
* mode loop between them.

.include stage1.sp
.include stage2.sp
.include cmfb.sp
.include trim_bank.sp

.subckt ota vdd vss inp inn outp outn vocm cmo cmi nbias ncasc pcasc
+ t0 t0b t1 t1b t2 t2b

xs1  vdd vss inp inn o1p o1n cmi pcasc nbias stage1
xs2p vdd vss o1p outp nbias ncasc stage2
xs2n vdd vss o1n outn nbias ncasc stage2
xcm  vdd vss outp outn vocm cmo nbias pcasc cmfb

* one bank per side, Miller path from each output back to its o1
xtp  vdd vss o1p outp t0 t0b t1 t1b t2 t2b trim_bank
xtn  vdd vss o1n outn t0 t0b t1 t1b t2 t2b trim_bank

.ends ota
