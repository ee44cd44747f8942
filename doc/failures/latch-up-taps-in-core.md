# Latch-up distance in the first core layout

The first core had one n-tap strip along the top and one p-tap strip along
the bottom. Magic's full rules then reported LU.3 on the stage-1 cascodes,
whose p-diffusion lay just over 15 um below the n-tap strip, and LU.2 on
the stage-2 sink cascodes, whose n-diffusion lay about 16 um above the
p-tap strip.

Fix: an n-tap strip runs between the cascodes and the loads inside the
stage-1 well, and a p-tap strip runs under each sink cascode, tied to the
bottom strip by an m1 strap outside the sink.
