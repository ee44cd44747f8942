# ----------------------------------------------------------------------------
# Makefile : riecomp benches, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: step test pytest signoff bench cm-sigma crossings trim-write layout layout-plot datasheet gates gates-build logic flow clean

# ----------------------------------------------------------------------------
# Main job: the step bench at typical, with its plot
# ----------------------------------------------------------------------------

step:
	$(SIGNOFF) sim signoff/riecomp.toml step --corner tt
	$(PYTHON) benches/step.py --start 50e-9 \
	    --record build/signoff/riecomp.sim.step/spec/step/tt/step.txt \
	    --plot doc/plots/step_tt.png

# one bench at one corner, e.g. make bench BENCH=trim CORNER=ss_cold
BENCH  ?= step
CORNER ?= tt
bench:
	$(SIGNOFF) sim signoff/riecomp.toml $(BENCH) --corner $(CORNER)

# output common-mode sigma at ss_cold, -40 C, outside CI (the cm_error row
# holds it at tt); prints the mean, sigma and worst of the 50 samples
cm-sigma:
	rm -rf build/cm_sigma
	$(SIGNOFF) sim signoff/riecomp.toml offset --corner ss_cold --out build/cm_sigma
	$(PYTHON) benches/offset_summary.py build/cm_sigma/spec/offset

# ----------------------------------------------------------------------------
# Layout of the ota core, Magic in batch
# ----------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/ota.tcl < /dev/null
	test -s build/layout/ota.gds

# the layout's picture for the README, from the built GDS (KLayout's Python)
PYTHON_EXE ?= python3
layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/ota.gds doc/plots/ota_layout.png --width 1400 --height 700

# ----------------------------------------------------------------------------
# Trim register: gate netlist, testbench, OpenROAD flow
# ----------------------------------------------------------------------------
# gates-build writes the netlist under build/ only, where the sign-off run
# compares it with the committed rtl/riecomp_trim.spice.

gates-build:
	yosys -q -c rtl/gates.tcl > /dev/null
	test -s build/gates/riecomp_trim.spice

gates: gates-build
	cp build/gates/riecomp_trim.spice rtl/riecomp_trim.spice

logic:
	$(PYTHON) benches/logic.py

flow:
	flow/run.sh

# ----------------------------------------------------------------------------
# Tests: measurement library, then every sign-off configuration
# ----------------------------------------------------------------------------

test: pytest layout gates-build signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; \
	for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

# ----------------------------------------------------------------------------
# Crossings of the ranges, outside CI; writes crossings/results.md
# ----------------------------------------------------------------------------

crossings:
	crossings/run.sh

# ----------------------------------------------------------------------------
# Trim writes while tracking, outside CI; writes characterisation/trim_write.md
# ----------------------------------------------------------------------------
# Runs on the extracted core, drawn afresh, or with SCHEMATIC=1 on
# spice/ota.sp, e.g. make trim-write SCHEMATIC=1

TRIM_WRITE_RUN := build/signoff/characterisation.sim.trim_write/spec/trim_write/tt
trim-write:
	$(if $(SCHEMATIC),,$(MAKE) layout)
	$(SIGNOFF) sim characterisation/characterisation.toml trim_write --corner tt $(if $(SCHEMATIC),--schematic)
	$(PYTHON) benches/trim_write.py --frequency 100e3 --folder $(TRIM_WRITE_RUN) \
	    --table characterisation/trim_write.md --commit $$(git rev-parse --short HEAD) \
	    --netlist $(if $(SCHEMATIC),schematic,extracted)

# ----------------------------------------------------------------------------
# Datasheet curves and table, from the run folders of a signoff run
# ----------------------------------------------------------------------------
# e.g. make datasheet RUNS=/tmp/clone/build/signoff/riecomp/spec RUN="..."

RUNS ?= build/signoff/riecomp/spec
RUN  ?= signoff run signoff/riecomp.toml
datasheet: layout-plot
	$(PYTHON) benches/plots.py --runs $(RUNS)
	$(PYTHON) benches/characteristics.py --values $(RUNS)/values.csv --run "$(RUN)"

clean:
	rm -rf build spec
