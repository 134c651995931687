* ============================================================================
* cal_logic.spice  Calibration SAR in co-simulation, kit-driven outputs
* ============================================================================

.subckt cal_logic VDD VSS CLK RST_N DECISION D0 D1 D2 D3 D4 D5 STROBE DONE

* Input bridges
ainputs [%vd(DECISION VSS) %vd(RST_N VSS) %vd(CLK VSS)]
+       [decision_d rst_n_d clk_d] cal_input_bridge

* SAR in Icarus
* The vvp path stays absolute through $ROOT because every run has its own folder.
asar [decision_d rst_n_d clk_d]
+    [done_d strobe_d code5_d code4_d code3_d code2_d code1_d code0_d] cal_sar_model

* Output bridges
* The bridges drive inverted levels, so the kit inverters below restore the polarity.
aoutputs [done_d strobe_d code5_d code4_d code3_d code2_d code1_d code0_d]
+        [done_b strobe_b code5_b code4_b code3_b code2_b code1_b code0_b] cal_output_bridge

* Output drivers
xdone   done_b   VSS VSS VDD VDD DONE   sky130_fd_sc_hd__inv_2
xstrobe strobe_b VSS VSS VDD VDD STROBE sky130_fd_sc_hd__inv_4
xcode5  code5_b  VSS VSS VDD VDD D5     sky130_fd_sc_hd__inv_2
xcode4  code4_b  VSS VSS VDD VDD D4     sky130_fd_sc_hd__inv_2
xcode3  code3_b  VSS VSS VDD VDD D3     sky130_fd_sc_hd__inv_2
xcode2  code2_b  VSS VSS VDD VDD D2     sky130_fd_sc_hd__inv_2
xcode1  code1_b  VSS VSS VDD VDD D1     sky130_fd_sc_hd__inv_2
xcode0  code0_b  VSS VSS VDD VDD D0     sky130_fd_sc_hd__inv_2

* Models
* A single threshold keeps the bridge from passing x, which Verilog would take as a clock edge.
.model cal_input_bridge adc_bridge
+ in_low     = {vdd/2}
+ in_high    = {vdd/2}
+ rise_delay = 100p
+ fall_delay = 100p

.model cal_sar_model d_cosim
+ simulation = "ivlng"
+ sim_args   = ["$ROOT/build/rtl/cal_sar.vvp"]
+ delay      = 100p

.model cal_output_bridge dac_bridge
+ out_low   = {vdd}
+ out_high  = 0
+ out_undef = {vdd/2}
+ t_rise    = 100p
+ t_fall    = 100p

.ends cal_logic
