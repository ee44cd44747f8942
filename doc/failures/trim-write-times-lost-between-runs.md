# Trim write runs after the first one lost their times

The first trim_write deck set the edge times and run lengths as vectors
(`let stop_zero = tzero + tail`) after the AC analysis and passed them to
alterparam and tran as `$&stop_zero`. The first transient ran. Every later
alterparam and tran stopped with "no such variable" and "TSTOP is invalid",
because a vector belongs to the plot that was current when it was made,
and each transient makes a new current plot. Each later wrdata then wrote
the first run's data again, so all six records held the write at the
peak. ngspice went on to the end of the control block, and `signoff sim`
printed the AC figures and reported no failure (the deck had no post
script yet).

Fix: the deck turns each time into a variable (`set stop_zero =
$&stop_zero`) right after computing it, and later commands use
`$stop_zero`. trim_write.py reads the clock and reset edges and the trim
code of every record, so a record that repeats another run has the wrong
edges or the wrong code and fails the post script.
