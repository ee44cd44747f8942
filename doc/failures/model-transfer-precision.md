# DC transfer printed with six digits

The closed-stage deck first printed each point of the DC sweep with
ngspice's echo, which writes six significant digits. The cubic of the
closed stage moves the 0.78 V output by about 0.1 mV at the ends of the
sweep, so six digits left it resolved to about 1 % and its third harmonic
to about 0.1 dB, with nothing to show the loss.

Fix: each point is printed with print under numdgt = 12, and
riecomp/model.py reads the source and output lines after each "transfer"
heading and refuses a log with a point missing, cut or unparsable.
