# Well gap between the east pull-ups

The first draw of the power-down devices had one Magic DRC error, nwell.2a
(n-well spacing under 1.27 um), between the cmi pull-up and the o1n
pull-up. Each of these generator cells brings its own n-well, which
reaches 1.13 um below the ring's centre and so about 1 um below the core's
well at the foot of M5. There the two wells stood 0.49 um apart. The o1p
pull-up on the west side has no neighbour and was clean.

Fix: one n-well rectangle spans both east pull-ups over the height of
their own wells, so that they stand in one well.
