# Model and tester rows labelled as the extracted core

The datasheet's table of characteristics (benches/characteristics.py)
names the netlist of each row by the bench that prints its figure, and
gave every bench other than switch, step, logic and flow the label
"extracted ota, schematic bias and feedback". The model's rows
(model_settling, model_settling_range, model_settle_time, sndr_stretch)
therefore read as transistor figures, although they are figures of the
model, and trim_agreement read as a simulation of the core, although it is
the tester's procedure run on the core's steps.

Fix: the model bench's rows, and any later row on a model figure, are
labelled "model, parameters from simulations of the extracted ota", and
the tester bench's row "tester's procedure on the extracted ota". A test
(tests/test_characteristics.py) checks these labels against the rows of
the configuration. doc/characteristics.rst is written again from the next
sign-off run's values.
