# Common-mode loop opened at cmo reads as positive feedback

The first cmfb bench opened the loop between cmo and cmi and found a loop
gain of -31 at 1 kHz, a phase near -180 degrees. The closed stage was
stable in every transient. The cause is a second common-mode path that
stays closed at that break: output, Rf, summing nodes, the stage-1 tail's
output conductance, stage 1 and stage 2 back to the output. It is positive,
and with cascoded loads its gain is well above one, so the stage with cmo
and cmi apart has one real right-half-plane pole. The loop gain seen at the
break is then the CMFB path divided by one minus that path's gain.

An attempt to open the loop at the OTA outputs instead cut only the second
path, because the averaging resistors sit inside the OTA, on the driving
side of that break.

Fix: the bench keeps the cmo to cmi break and counts the open-loop
right-half-plane pole. The count is the circuit's, stated in the bench and
never read from the gain (design failure note "CMFB margin accepted a
negated loop gain"). By the Nyquist criterion the locus must then circle
-1 once counter-clockwise, which it does while it crosses the unit circle
between -180 and 0 degrees, so the margin is again 180 plus the phase at
the crossover. measure.phase_margin takes unstable_poles = 1 for this, and
its test checks the margin against a winding count of a loop with a known
inner positive loop. The tail's L was doubled to 2 um, which halves the
second path's gain but cannot bring it below one.
