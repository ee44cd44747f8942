# Startup figures lost across the second run

The startup bench powers the stage up twice, from 0 V and with the
outputs held at the supply, and takes the worst common-mode and tracking
errors of the two runs. The first version kept the first run's figures
as vectors. ngspice starts a new plot with the second transient, so those
vectors were gone when the worst was formed, and the run stopped with
"RHS ... invalid". The same run also used max() on two scalars, which
ngspice's control language does not have.

Fix: the first run's figures are copied into control variables with
set and $&, and the worst is formed with if. Because any ngspice error
voids a signoff run, the fault could not pass unseen.
