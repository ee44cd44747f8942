# Feedback wire loads on the summing nodes only

The feedback block is simulated as a schematic until it is drawn, with an
estimate of its wiring in its place. That estimate held a load on each
summing node only. The cross-coupled routes from each output to the far
side's Rf, the Rf midpoints and the input routes carried none, although
each is a route to the resistor array beside the core. Every figure that
the feedback network touches (loop gain, settling, Q, noise, THD) was
therefore taken on a network lighter than the one that will be drawn.

Fix: every net of the block carries an estimated load at the kit's
figures for a wire over field (spice/feedback.sp): 5 fF on each input,
10 fF on each summing node, 2 fF on each Rf midpoint and 10 fF on each
cross-coupled output route. The sign-off figures in the README come from a run with
these loads. How far each figure moved through the loads alone was not
measured separately, because the loads landed together with other
changes.
