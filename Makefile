# trace-pi: the sample CI characterises and signs off, the merged libraries, the tests, the benchmark.
PYTHON ?= python3
BUILD ?= build
JOBS ?= $(shell nproc)

.PHONY: sample lib sweep test bench signoff

# CI's fixed sample: the first three study cells, flavour R, TT, at 0.70 V and 0.45 V (kit thresholds).
sample:
	tracepi sweep --flavour R --corner TT --cells cells/first.txt --vdd-step 250m --vdd-min 0.45 --jobs $(JOBS) --build $(BUILD)
	$(MAKE) lib

lib:
	tracepi merge --build $(BUILD)

# The whole sweep of the study cells, nominal down in 50 mV steps (issue: the whole voltage sweep).
sweep:
	tracepi sweep --flavour R,L,SL --corner TT --cells cells/scaling.txt --vdd-step 50m --jobs $(JOBS) --build $(BUILD)
	$(MAKE) lib

test:
	$(PYTHON) -m pytest -q

bench:
	$(PYTHON) -m tracepi.bench --build $(BUILD)

signoff:
	signoff run signoff/tracepi.toml
