# Model fitted to the step it predicted

The model's slew rate and release offset were fitted to the mid-step slope
and the overshoot of the transistors' 0.8 V step, and the model's settling
of that same step was then reported as a prediction, 2.9 to 4.6 % off. Its
overshoot equalled the transistors' to four digits, because it had been
fitted to it. With the same parameters the 100 mV step through mid-rail
was 21.7 % off at ss_cold, -40 C and 23.8 % at tt, -40 C. Where no release
within its 0.3 V bracket reached the transistors' overshoot, the fit held
the release at the bound instead of failing: under the planted fault
quarter_bias_reference the model read 181 ns at ff_hot against the
transistors' 369 ns, and model_settle_time passed on a bounded figure.

Fix: no parameter comes from a closed-loop step. The loop gain and the
feedback network's transfer come from the loop-gain deck's AC runs, and the
slew rate and the release from a transient of the OTA with its loop opened
at the input pins (benches/open_loop.sp), matched to its slope while
slewing and its jump when the drive is released. Each solve raises when no
value inside its bracket matches, and the bound is gone. The model is
compared on both the 0.8 V and the 100 mV step, with the model's overshoot
printed beside the transistors'. The large step then misses at 27 C, which
the failure note "Model short on the large step at 27 C" records.
