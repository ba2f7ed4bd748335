# pitcap
SHELL := bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3

.PHONY: sim test signoff crossings plots clean

# Simulate the oscillator at 10 pF, typical corner, and print its period
sim:
	signoff sim signoff/pitcap.toml osc --corner typical --samples 0 | grep -E '^row (period|power)'

# Run the unit tests of the project's own measurements
test:
	$(PYTHON) -m pytest -q tests

# Run the whole sign-off, as CI does
signoff:
	signoff run signoff/pitcap.toml
	signoff run signoff/ccii.toml

# Run the block benches at the crossings of the ranges, outside the sign-off
crossings:
	bash sweeps/crossings.sh

# Plot the period curves of the last whole sign-off run into doc/
plots:
	$(PYTHON) doc/plot_period.py

clean:
	rm -rf build
