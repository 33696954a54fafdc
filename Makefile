# trace-pi: set-up, the sample CI characterises and signs off, merged libraries, tests, benchmark.
# `make sample` and `make test` each do all set-up on a fresh machine (a virtual environment in .venv
# with the package and its test runner from PyPI).
PYTHON ?= python3
BUILD ?= build
JOBS ?= $(shell nproc)
VENV := .venv
PY := $(VENV)/bin/python
TRACEPI := $(VENV)/bin/tracepi

.PHONY: setup sample mapping-sample chain-sample paths rc lib sweep ffss test bench signoff

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e '.[test]'
	touch $@

setup: $(VENV)/.installed

# The main job on its embedded default: CI's fixed sample (architecture, section 10), then the merged
# libraries. Five of the six study cells (cells/ci_study.txt: all but FAx1) in flavour R at TT 0.70 V; BUFx4 also at 0.45 V; BUFx4 in L and in SL
# at nominal and one step below, at FF and at SS nominal, and with 40-80 slew thresholds at nominal and
# one step below. signoff/tracepi.toml says why the sample is cut this far: CI on two cores.
SWEEP = $(TRACEPI) sweep --jobs $(JOBS) --build $(BUILD)
sample: $(VENV)/.installed
	$(SWEEP) --flavour R --corner TT --cells cells/ci_study.txt --vdd-step 50m --vdd-min 0.70
	$(SWEEP) --flavour R --corner TT --cells cells/ci_one.txt --vdd-step 250m --vdd-min 0.45
	$(SWEEP) --flavour L,SL --corner TT --cells cells/ci_one.txt --vdd-step 50m --vdd-min 0.65
	$(SWEEP) --flavour R --corner FF --cells cells/ci_one.txt --vdd-step 50m --vdd-min 0.77
	$(SWEEP) --flavour R --corner SS --cells cells/ci_one.txt --vdd-step 50m --vdd-min 0.63
	$(SWEEP) --flavour R --corner TT --cells cells/ci_one.txt --vdd-step 50m --vdd-min 0.65 --thresholds 40-80
	$(MAKE) lib
	$(MAKE) mapping-sample

# The mapping cells at 0.70 V and 0.55 V in a build folder of their own, so that their merged libraries
# hold just them (a signoff configuration judges every cell of its libraries), sharing the cache of the
# sample; the adder mapped, placed and timed at both steps; OpenSTA reads every library written. The
# worst paths' ngspice rebuild and its gate are left out here (--no-ngspice): they cost about an hour of
# ngspice and the gate does not pass yet (signoff/pending, plan:paths).
MAPPING = $(BUILD)/mapping
mapping-sample: $(VENV)/.installed
	mkdir -p $(MAPPING) $(BUILD)/cache
	ln -sfn ../cache $(MAPPING)/cache
	$(SWEEP) --build $(MAPPING) --flavour R --corner TT --cells cells/mapping.txt --vdd-step 150m --vdd-min 0.55
	$(TRACEPI) merge --build $(MAPPING)
	$(TRACEPI) paths --design tests/cases/ks8.v --vdd-drop 150m --vdd-step 150m --build $(MAPPING) --no-ngspice
	$(PY) -m tracepi.paths.readcheck $(BUILD)/readcheck $(BUILD)/lib/*.lib $(MAPPING)/lib/*.lib $(MAPPING)/lib/mapping/*.lib

# The chain experiment, short: NAND3xp33, 3 stages, the kit's and 40-80 thresholds, both driver models,
# at 0.70 V and 0.45 V, in a build folder of its own; the command fails if a figure is not produced.
chain-sample: $(VENV)/.installed
	$(TRACEPI) chain --cell NAND3xp33 --stages 3 --thresholds kit,40-80 --driver ramp,inverter --vdd-step 250m \
	  --vdd-min 0.45 --jobs $(JOBS) --build $(BUILD)/chain --report $(BUILD)/chain.md
	test -s $(BUILD)/chain.md

# The adder at every 50 mV step from 0.70 V to 0.55 V, its worst paths rebuilt in ngspice and held to
# OpenSTA, and its committed report.
paths: $(VENV)/.installed
	mkdir -p $(MAPPING) $(BUILD)/cache
	ln -sfn ../cache $(MAPPING)/cache
	$(SWEEP) --build $(MAPPING) --flavour R --corner TT --cells cells/mapping.txt --vdd-step 50m --vdd-min 0.55
	$(TRACEPI) merge --build $(MAPPING)
	$(TRACEPI) paths --design tests/cases/ks8.v --vdd-drop 150m --build $(MAPPING) --jobs $(JOBS) --report reports/paths.md

# The wire RC checked three ways on the adder's nets and the resistive tree, and its report. CI runs it
# with RC_REPORT=build/rc.md as an accuracy gate on trace-pi's figures against ngspice; OpenSTA's stand
# in the report beside them (signoff/pending, plan:rc:opensta).
RC_REPORT ?= reports/rc.md
rc: $(VENV)/.installed
	$(PY) -m tracepi.rc.check --build $(MAPPING) --source trace-pi --report $(RC_REPORT)

lib: $(VENV)/.installed
	$(TRACEPI) merge --build $(BUILD)

# The whole sweep of the study cells, nominal down in 50 mV steps.
sweep: $(VENV)/.installed
	$(TRACEPI) sweep --flavour R,L,SL --corner TT --cells cells/scaling.txt --vdd-step 50m --jobs $(JOBS) --build $(BUILD)
	$(MAKE) lib

# The six study cells in R, L and SL at FF and SS nominal, for signoff/study_ffss.toml (not in CI).
ffss: $(VENV)/.installed
	$(SWEEP) --flavour R,L,SL --corner FF --cells cells/scaling.txt --vdd-step 50m --vdd-min 0.77
	$(SWEEP) --flavour R,L,SL --corner SS --cells cells/scaling.txt --vdd-step 50m --vdd-min 0.63
	$(MAKE) lib

test: $(VENV)/.installed
	$(PY) -m pytest -q

bench: $(VENV)/.installed
	$(PY) -m tracepi.bench --build $(BUILD)

SIGNOFF_CONFIGS = signoff/tracepi.toml signoff/tracepi_0p45.toml signoff/tracepi_lsl.toml signoff/tracepi_ffss.toml signoff/tracepi_t4080.toml signoff/tracepi_mapping.toml
signoff:
	@rc=0; for c in $(SIGNOFF_CONFIGS); do signoff run $$c || rc=1; done; exit $$rc
