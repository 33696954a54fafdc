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

# The main job on its embedded default: CI's fixed sample (architecture, section 10), then the merged
# libraries. The six study cells in flavour R at TT 0.70 V and one step below; the first three also at
# 0.45 V; BUFx4 in L and in SL one step below nominal, at FF and at SS nominal, and with
# 40-80 slew thresholds one step below nominal.
SWEEP = $(TRACEPI) sweep --jobs $(JOBS) --build $(BUILD)
sample: $(VENV)/.installed
	$(SWEEP) --flavour R --corner TT --cells cells/scaling.txt --vdd-step 50m --vdd-min 0.65
	$(SWEEP) --flavour R --corner TT --cells cells/first.txt --vdd-step 250m --vdd-min 0.45
	$(SWEEP) --flavour L,SL --corner TT --cells cells/ci_one.txt --vdd-step 50m --vdd-min 0.65
	$(SWEEP) --flavour R --corner FF --cells cells/ci_one.txt --vdd-step 50m --vdd-min 0.77
	$(SWEEP) --flavour R --corner SS --cells cells/ci_one.txt --vdd-step 50m --vdd-min 0.63
	$(SWEEP) --flavour R --corner TT --cells cells/ci_one.txt --vdd-step 50m --vdd-min 0.65 --thresholds 40-80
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

SIGNOFF_CONFIGS = signoff/tracepi.toml signoff/tracepi_0p45.toml signoff/tracepi_lsl.toml signoff/tracepi_ffss.toml signoff/tracepi_t4080.toml
signoff:
	@rc=0; for c in $(SIGNOFF_CONFIGS); do signoff run $$c || rc=1; done; exit $$rc
