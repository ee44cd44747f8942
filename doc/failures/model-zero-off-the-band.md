# Compensation zero not seen in the loop gain

The first loop-gain fit held the compensation zero in the left half plane,
T(s) = T0 (1 + s/wz) / ((1 + s/p1) (1 + s/p2)) with wz > 0, as Rz is meant
to place it. On the extracted core at tt (loop gain of the trim bench's
loop.sp run at code 4, 27 C) the fit drove wz past 10^12 Hz at every
fitted band, from |T| = 1 down to |T| = 0.1. The loop gain shows no
left-half-plane zero: Rz (about 1.7 kOhm with its gate) and 1/gm5 (about
1.4 kOhm) nearly cancel, and the poles above p2 (o1 through Rz, the summing
nodes, the ADC switch) add phase that a left-half-plane zero can only make
worse.

Fix: the zero's time constant tz is signed in the fit. It comes out
negative at every corner and temperature (an effective right-half-plane
zero at 117 to 265 MHz), which lumps the feedthrough and the higher poles'
excess phase into one term. Fitted from the lowest frequency down to
|T| = 0.3, the model's crossover lies within 0.1 MHz and its phase margin
within 0.2 deg of the measured loop gain at tt.
