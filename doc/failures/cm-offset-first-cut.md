# Output common mode 64 mV high in the first cut

The first operating point at typical put the output common mode 64 mV above
vocm. The degenerated error pair has only about 30 uS of common-mode
transconductance per side, so every microampere of mismatch between the
stage-1 tail and the load current that the CMFB mirror sets costs 30 mV.
The error pair ran at twice the input pair's current density, so its split
tails sat at a different VDS from the stage-1 tail and delivered a different
current per unit.

Fix: the error pair has the input pair's current density (20/1 at 10 uA),
so its sources sit at the stage-1 tail's voltage. All NMOS current sources
use the same L = 2 unit. The error fell to about 2 mV at typical. It is
12.8 mV at ff_hot (startup bench), inside the 20 mV limit.
