# pitcap
SHELL := bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3

.PHONY: sim test signoff crossings plots table layout layout-plot clean

# Simulate the oscillator at 10 pF, typical corner, and print its period
sim:
	signoff sim signoff/pitcap.toml osc --corner typical --samples 0 | grep -E '^row (period|power)'

# Run the unit tests of the project's own measurements
test:
	$(PYTHON) -m pytest -q tests

# Run the whole sign-off, as CI does
signoff: layout
	signoff run signoff/pitcap.toml
	signoff run signoff/ccii.toml

# Run the block benches at the crossings of the ranges, outside the sign-off
crossings:
	bash sweeps/crossings.sh

# Redraw the datasheet plots and results table from a whole sign-off run
# RUN names that run in every title, for example RUN="CI run of commit 1234567".
SPEC ?= build/signoff/pitcap/spec
plots:
	$(if $(RUN),,$(error name the run that made $(SPEC) with RUN="..."))
	$(PYTHON) doc/plot_datasheet.py $(SPEC) --run "$(RUN)"

table:
	$(if $(RUN),,$(error name the run that made $(SPEC) with RUN="..."))
	$(PYTHON) doc/results_table.py $(SPEC) --run "$(RUN)"

# Draw the conveyor in Magic into build/layout/ccii.gds
layout:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ccii.tcl > build/layout/magic.log 2>&1 < /dev/null
	grep -E '^(writing|magic drc)' build/layout/magic.log

# Plot the conveyor layout into doc/
layout-plot: layout
	$${PYTHON_EXE:-python3} doc/plot_layout.py build/layout/ccii.gds doc/ccii_layout.png

clean:
	rm -rf build
