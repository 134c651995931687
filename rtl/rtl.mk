# ============================================================================
# rtl.mk  Icarus build of the calibration logic for co-simulation
# ============================================================================

IVERILOG ?= iverilog

CAL_SAR_SOURCES := rtl/cal_sar.sv rtl/cal_sar_cosim.sv

build/rtl/cal_sar.vvp: $(CAL_SAR_SOURCES)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s cal_sar_cosim -o $@ $(CAL_SAR_SOURCES)

# ----------------------------------------------------------------------------
# Logic benches
# ----------------------------------------------------------------------------

.PHONY: logic-bench reset-test

logic-bench:
	sh rtl/tb/run.sh logic

reset-test:
	sh rtl/tb/run.sh reset
