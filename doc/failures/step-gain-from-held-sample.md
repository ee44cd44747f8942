# Gain read from the held sample

The step bench first read the previous output level from the sampling
capacitors while the ADC switch held them. The charge that the switch
injects when it opens differs between the two sides, because they hold
different voltages, and the gain from the input pins read 2.005, above the
ideal 2 that a finite loop gain can never exceed.

Fix: step.py reads the previous level at the OTA outputs and the final
level at the sampling capacitors, with the switch closed. The gain at
typical is now 1.989.
