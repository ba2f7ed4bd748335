# pitcap
SHELL := bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3

.PHONY: sim test signoff supply-yield crossings detector-trips powerup-slow-ramp comparator-offsets model-inl model-temperature model-mismatch jitter-sources plots table layout layout-plot clean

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

# Run the supply testbench on 40 fixed-seed mismatch dies at typical and 20 at slow, outside the sign-off
supply-yield: layout
	signoff sim signoff/pitcap.toml supply --corner typical --samples 40 -j 6 --out build/supply-yield-typical | tee build/supply-yield.log
	signoff sim signoff/pitcap.toml supply --corner slow --samples 20 -j 6 --out build/supply-yield-slow | tee -a build/supply-yield.log
	$(PYTHON) benches/yield_summary.py build/supply-yield-typical/spec/supply build/supply-yield-slow/spec/supply | tee -a build/supply-yield.log

# Run the block benches at the crossings of the ranges, outside the sign-off
crossings:
	bash sweeps/crossings.sh

# Sweep the supply detector alone up and down at the corners and the passive crossings
detector-trips:
	signoff sim signoff/pitcap.toml detector --corner typical,slow,fast,fast_rc_high --samples 0 --out build/detector-trips | tee build/detector-trips.log
	signoff sim sweeps/crossings.toml detector --corner slow_rc_low,typical_rc_low,typical_rc_high --samples 0 --out build/detector-trips-crossings | tee -a build/detector-trips.log

# Run the power-up bench with a 1 ms supply ramp at typical, outside the sign-off
powerup-slow-ramp: layout
	signoff sim signoff/pitcap.toml powerup --corner typical --at ramp=1m --samples 0 --out build/powerup-slow-ramp | tee build/powerup-slow-ramp.log

# Run the comparator testbench on 20 fixed-seed mismatch samples at typical, outside the sign-off
comparator-offsets:
	mkdir -p build
	signoff sim signoff/pitcap.toml comparator --corner typical --samples 20 -j 2 --out build/comparator-offsets | tee build/comparator-offsets.log

# Run the period model over 2 to 20 pF in 1 pF steps at typical, from one model bench run
model-inl: layout
	signoff sim signoff/pitcap.toml model --corner typical --samples 0 --out build/model-typical | tee build/model-typical.log
	$(PYTHON) model/sweep.py build/model-typical/spec/model/typical build/model-inl | tee build/model-inl.log

# Run the model bench from 0 to 70 C at typical, each against the oscillator
model-temperature: layout
	signoff sim signoff/pitcap.toml model --corner typical --at temp=0,35,70 --samples 0 --out build/model-temperature | tee build/model-temperature.log

# Run the model bench on 10 mismatch samples at typical, each against the oscillator
model-mismatch: layout
	signoff sim sweeps/model.toml model --corner typical --samples 10 --out build/model-mismatch | tee build/model-mismatch.log

# Split the period jitter at 10 pF by noise source at typical, unchopped and chopped
jitter-sources: layout
	signoff sim signoff/pitcap.toml jitter_sources --corner typical --samples 0 --out build/jitter-sources | tee build/jitter-sources.log
	$(PYTHON) benches/jitter_sources.py --table build/jitter-sources/spec/jitter_sources/typical | tee -a build/jitter-sources.log

# Redraw the datasheet plots and results table from a whole sign-off run
# RUN names that run in every title, for example RUN="CI run of commit 1234567".
SPEC ?= build/signoff/pitcap/spec
plots:
	$(if $(RUN),,$(error name the run that made $(SPEC) with RUN="..."))
	$(PYTHON) doc/plot_datasheet.py $(SPEC) --run "$(RUN)"

table:
	$(if $(RUN),,$(error name the run that made $(SPEC) with RUN="..."))
	$(PYTHON) doc/results_table.py $(SPEC) --run "$(RUN)"
	$(PYTHON) doc/results_table.py $(SPEC) --run "$(RUN)" --into README.md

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
