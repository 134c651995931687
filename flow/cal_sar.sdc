# ============================================================================
# cal_sar.sdc  Timing constraints of the calibration SAR
# ============================================================================

current_design cal_sar

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

set clock_period 20.0

create_clock -name clk -period $clock_period [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

# decision settles within 12 ns of the edge that raises the strobe, which
# leaves the latch most of a cycle for the near-zero inputs of the last trials.
# The latch holds its result past the edge that ends the strobe, so decision
# changes no earlier than 0.5 ns after clk.
set_input_delay  -max 12.0 -clock clk [get_ports decision]
set_input_delay  -min  0.5 -clock clk [get_ports decision]
set_input_transition   0.3 [get_ports {decision rst_n}]

# rst_n is released without relation to clk. The first edge after release
# changes only wait_count[0], so a flop that leaves reset one cycle late
# costs one wait cycle and no recovery check is needed.
set_false_path -from [get_ports rst_n]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

# The DAC switches and the comparator strobe inverter must see settled levels
# within half a cycle; the switches have no hold requirement. The load is the
# switch gates and the wire into the analog blocks.
set_output_delay -max 10.0 -clock clk [get_ports {code[*] strobe done}]
set_output_delay -min  0.0 -clock clk [get_ports {code[*] strobe done}]
set_load             0.010 [get_ports {code[*] strobe done}]
