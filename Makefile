# ============================================================================
# Makefile  Build, demo and tests of the jeltia front end
# ============================================================================

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/jeltia.toml

.PHONY: all gmid rtl demo test pytest prbs7 psr-dummy flow drift-sweep dummy-steps model-records times plots clean

all: gmid rtl layout

include rtl/rtl.mk
include layout/layout.mk

# ----------------------------------------------------------------------------
# Generated inputs
# ----------------------------------------------------------------------------

gmid: build/gmid/summary.txt

build/gmid/summary.txt: scripts/gmid.py
	$(PYTHON) scripts/gmid.py build/gmid --summary doc/gmid_summary.txt > /dev/null

rtl: build/rtl/cal_sar.vvp

prbs7:
	PYTHONPATH=. $(PYTHON) scripts/prbs7_pwl.py > benches/prbs7.inc
	PYTHONPATH=. $(PYTHON) scripts/prbs7_pwl.py --light > benches/prbs7_light.inc

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

demo: all
	$(SIGNOFF) sim $(CONFIG) link --corner tt --samples 0

# recorded run: supply rejection with the dummy 10 % above the photodiode
psr-dummy:
	$(SIGNOFF) sim $(CONFIG) psr --corner slow_hot --at dummy_ff=220

# ----------------------------------------------------------------------------
# Records outside CI
# ----------------------------------------------------------------------------
# Each writes its table into doc/records/ only once every run of it has
# given its figures.

JOBS    ?= 2
RECORDS := build/records
RUN     ?= build/signoff/jeltia

flow:
	sh flow/run.sh
	$(PYTHON_EXE) flow/plot.py

drift-sweep:
	rm -rf $(RECORDS)/drift_*
	mkdir -p $(RECORDS) doc/records
	for corner in tt slow_hot slow_cold fast_cold; do \
		$(SIGNOFF) sim $(CONFIG) drift_sweep --corner $$corner --samples 10 -j $(JOBS) \
			--out $(RECORDS)/drift_$$corner > $(RECORDS)/drift_$$corner.log || exit 1; \
	done
	PYTHONPATH=. $(PYTHON) scripts/records.py drift $(RECORDS) > $(RECORDS)/drift_sweep.rst
	mv $(RECORDS)/drift_sweep.rst doc/records/drift_sweep.rst

# Steps that miss the supply row make signoff exit non-zero, so its status is
# not used; records.py fails on any step that gave no figure.
dummy-steps:
	rm -rf $(RECORDS)/dummy $(RECORDS)/dummy_model
	mkdir -p $(RECORDS) doc/records
	-$(SIGNOFF) sim $(CONFIG) psr --corner slow_hot --samples 0 -j $(JOBS) \
		--at dummy_ff=180,190,195,200,205,210,220 --out $(RECORDS)/dummy > $(RECORDS)/dummy.log
	$(SIGNOFF) sim $(CONFIG) model --corner slow_hot --samples 0 \
		--out $(RECORDS)/dummy_model > $(RECORDS)/dummy_model.log
	PYTHONPATH=. $(PYTHON) scripts/records.py dummy $(RECORDS)/dummy $(RECORDS)/dummy_model \
		> $(RECORDS)/dummy_steps.rst
	mv $(RECORDS)/dummy_steps.rst doc/records/dummy_steps.rst

# model runs of a whole signoff run (RUN=...)
model-records:
	mkdir -p $(RECORDS) doc/records
	PYTHONPATH=. $(PYTHON) scripts/records.py model $(RUN) > $(RECORDS)/model.rst
	mv $(RECORDS)/model.rst doc/records/model.rst

# core-seconds of every bench in whole signoff runs (RUN=... for each)
times:
	PYTHONPATH=. $(PYTHON) scripts/records.py times $(RUN)

# datasheet curves from a whole signoff run (RUN=...), with matplotlib
plots:
	PYTHONPATH=. $(PYTHON) scripts/plots.py $(RUN)

pytest:
	$(PYTHON) -m pytest -q tests

test: all pytest
	PYTHONPATH=. $(PYTHON) scripts/prbs7_pwl.py | cmp - benches/prbs7.inc
	PYTHONPATH=. $(PYTHON) scripts/prbs7_pwl.py --light | cmp - benches/prbs7_light.inc

clean:
	rm -rf build
