* ----------------------------------------------------------------------------
* track_state.sp : ADC switches held in track for DC and AC
* ----------------------------------------------------------------------------
* Included after fixture.sp by decks that need an operating point. The
* clock starts high, and each boost capacitor is given its track-phase
* charge (vdd) by a source in series with 1 MOhm across it, because it has
* no DC path of its own. The sampling capacitors then sit at the outputs
* through the closed switches.

.param tracking=1

vbp   boostp bottomp {vdd}
rbp   topp   boostp  1meg
vbn   boostn bottomn {vdd}
rbn   topn   boostn  1meg
