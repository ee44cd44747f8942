# Tester parabola misreads the narrow peak at ff_hot

The tester bench searches the codes with 50 mV steps read on a 10 ns sample
grid, and runs the search at every grid delay from 0 to 9 ns after the
step. Its first cut took the peak from the parabola through the largest
sample and its two neighbours, as the plan asks. At ff_hot that search
picked code 4 with the grid 4 ns after the step, against code 5 from the
sweep (`signoff sim signoff/riecomp.toml tester --corner ff_hot`, commit
b3ef20f, trim_agreement 1). Code 4 has Q = 0.608 in the sweep, an overshoot
of 1.075 mV against 0.877 mV at Q = 0.6, so 198 uV of margin. The parabola
read it 217 uV low (Q 0.599). The decision stayed unresolved at the bound
of 1024 repeats, with an averaged margin of 18 uV. The other nine delays
picked code 5. tt (four delays, the first cut) and ss_cold (ten delays)
picked the sweep's code at every delay.

The stage's first peak is narrower than the plan assumes. At tt, code 3
peaks 39 ns after the step (the plan says near 47 ns) and lies above its
final level only from about 32 to 67 ns, after a steep rise. Three samples
10 ns apart span most of that hump, and its asymmetry moves the parabola's
vertex. On the noiseless sweep records the parabola's error on the
overshoot at the code below the sweep's is as follows.

| Corner | Code | Q (sweep) | Parabola error | Largest sample alone | Spline error |
|---|---|---|---|---|---|
| tt | 3 | 0.614 | -218 to +624 uV | -280 to 0 uV | -58 to +46 uV |
| ss_cold | 2 | 0.628 | -277 to +623 uV | -367 to -1 uV | -56 to +65 uV |
| ff_hot | 4 | 0.608 | -217 to +601 uV | -254 to -3 uV | -73 to +58 uV |

The error is a bias of the fit, so averaging can't remove it.

## Attempts

| Attempt | Peak read from | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 1 | parabola through the largest sample and its neighbours | 0 | 0 | 1 (grid 4 ns after the step) |
| 2 | not-a-knot cubic spline through every sample after the step | 0 | 0 | 0 |

Fix (attempt 2): riecomp/measure.py reads the peak from the cubic spline
through the samples (spline_peak), between the largest sample's neighbours.
The bench still prints the parabola's worst code error beside it
(parabola_code_error, 1 at ff_hot with one of ten delays missing). The
smallest decision margins of attempt 2 are 0.211 mV at tt, 0.456 mV at
ss_cold and 0.106 mV at ff_hot (commit 5cc5b92).
