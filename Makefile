# ============================================================================
# Makefile  Build, demo and tests of the jeltia front end
# ============================================================================

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/jeltia.toml

.PHONY: all gmid rtl demo test pytest prbs7 psr-dummy clean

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

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

demo: all
	$(SIGNOFF) sim $(CONFIG) link --corner tt --samples 0

# recorded run: supply rejection with the dummy 10 % above the photodiode
psr-dummy:
	$(SIGNOFF) sim $(CONFIG) psr --corner slow_hot --at dummy_ff=220

pytest:
	$(PYTHON) -m pytest -q tests

test: all pytest
	PYTHONPATH=. $(PYTHON) scripts/prbs7_pwl.py | cmp - benches/prbs7.inc

clean:
	rm -rf build
