# Trim sources left out with .if

The step bench writes the code through the trim register, so the fixture's
six trim sources had to leave the bank's gates in that deck. The first cut
wrapped them in `.if (register == 0)`. Every deck that includes the fixture
then stopped with a fatal error before the operating point, after about
forty "Undefined parameter" messages from the kit's capacitor and resistor
model files (cp1f, rrdl and others). A condition with no parameter at all,
`.if (1 == 1)`, fails the same way, so the parameter was not the cause.
ngspice evaluates the parameters when it meets a `.if`, before the kit's
model files have defined what their own parameters use.

Fix: the fixture keeps its sources and drives each gate through a series
resistor of `1 + register * 1e12` Ohm. With register = 1 the register alone
drives the bank, and every other deck keeps a 1 Ohm source. The register
itself can't be switched off by a parameter, so the trim sweep no longer
uses the step deck and has its own, benches/trim_step.sp, with the code
from the fixture's sources.
