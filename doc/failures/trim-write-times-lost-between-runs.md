# Trim write runs after the first one lost their times

The first trim_write deck set the edge times and run lengths as vectors
(`let stop_zero = tzero + tail`) after the AC analysis and passed them to
alterparam and tran as `$&stop_zero`. The first transient ran. Every later
alterparam and tran stopped with "no such variable" and "TSTOP is invalid",
because a vector belongs to the plot that was current when it was made,
and each transient makes a new current plot. Each later wrdata then wrote
the first run's data again, so all six records held the write at the
peak. `signoff sim` voids a run on such an ngspice error (a stand-in
deck whose tran had no stop time exited 1 with it).

Fix: the deck turns each time into a variable (`set stop_zero =
$&stop_zero`) right after computing it, and later commands use
`$stop_zero`. trim_write.py also reads the clock and reset edges, the
position of the edge on the sine and the trim code of every record, so a
record that repeats another run fails the post script.
