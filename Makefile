# trace-pi: set-up, the sample CI characterises and signs off, merged libraries, tests, benchmark.
# `make sample` and `make test` each do all set-up on a fresh machine (a virtual environment in .venv
# with the package and its test runner from PyPI).
PYTHON ?= python3
BUILD ?= build
JOBS ?= $(shell nproc)
VENV := .venv
PY := $(VENV)/bin/python
TRACEPI := $(VENV)/bin/tracepi

.PHONY: setup sample lib sweep test bench signoff

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e '.[test]'
	touch $@

setup: $(VENV)/.installed

# The main job on its embedded default: CI's fixed sample, the first three study cells in flavour R at
# TT, 0.70 V and 0.45 V, kit thresholds; then the merged libraries.
sample: $(VENV)/.installed
	$(TRACEPI) sweep --flavour R --corner TT --cells cells/first.txt --vdd-step 250m --vdd-min 0.45 --jobs $(JOBS) --build $(BUILD)
	$(MAKE) lib

lib: $(VENV)/.installed
	$(TRACEPI) merge --build $(BUILD)

# The whole sweep of the study cells, nominal down in 50 mV steps.
sweep: $(VENV)/.installed
	$(TRACEPI) sweep --flavour R,L,SL --corner TT --cells cells/scaling.txt --vdd-step 50m --jobs $(JOBS) --build $(BUILD)
	$(MAKE) lib

test: $(VENV)/.installed
	$(PY) -m pytest -q

bench: $(VENV)/.installed
	$(PY) -m tracepi.bench --build $(BUILD)

signoff:
	signoff run signoff/tracepi.toml
