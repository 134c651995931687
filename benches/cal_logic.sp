Calibration logic bench: co-simulated SAR against a stand-in comparator
* ============================================================================
* cal_logic.sp  Calibration SAR against a stand-in comparator
* ============================================================================

.include $ROOT/spice/cal_logic.spice

* ----------------------------------------------------------------------------
* Conditions
* ----------------------------------------------------------------------------

.param period    = 20n
.param t_release = 200n
.param offset    = 13m
.param lsb       = 2m

* ----------------------------------------------------------------------------
* Supply, clock and reset
* ----------------------------------------------------------------------------

vvdd   vdd          0 pwl(0 0 50n {vdd})
vclk   clk_source   0 pulse(0 {vdd} 10n 100p 100p {period/2 - 100p} {period})
rclk   clk_source   clk   1k
vreset reset_source 0 pwl(0 0 {t_release} 0 {t_release + 100p} {vdd})
rreset reset_source rst_n 1k

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

xdut vdd 0 clk rst_n decision d0 d1 d2 d3 d4 d5 strobe done cal_logic

* ----------------------------------------------------------------------------
* Stand-in front end and comparator
* ----------------------------------------------------------------------------

* Linear offset DAC, zero correction at mid-scale
bdac output 0 v = {offset} - {lsb}*((v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3)
+ + 16*v(d4) + 32*v(d5))/{vdd} - 32)

* Track while the strobe is high, hold after
bcompare compare 0 v = {vdd}*(0.5 + 0.5*tanh(v(output)/100u))
strack   compare decision strobe 0 track_switch
chold    decision 0 100f
.model track_switch sw vt={vdd/2} vh=0 ron=1k roff=1e12

* ----------------------------------------------------------------------------
* Analysis and figures
* ----------------------------------------------------------------------------

.save v(rst_n) v(done) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
.tran 50p 1.2u

.meas tran t_release when v(rst_n)={vdd/2} rise=1
.meas tran t_done    when v(done)={vdd/2}  rise=1

.meas tran d0_final find v(d0) at=1190n
.meas tran d1_final find v(d1) at=1190n
.meas tran d2_final find v(d2) at=1190n
.meas tran d3_final find v(d3) at=1190n
.meas tran d4_final find v(d4) at=1190n
.meas tran d5_final find v(d5) at=1190n

.meas tran cal_cycles    param='ceil((t_done - t_release)/period)'
.meas tran code_final    param='floor(d0_final/vdd + 0.5) + 2*floor(d1_final/vdd + 0.5)
+ + 4*floor(d2_final/vdd + 0.5) + 8*floor(d3_final/vdd + 0.5)
+ + 16*floor(d4_final/vdd + 0.5) + 32*floor(d5_final/vdd + 0.5)'
.meas tran code_expected param='min(max(floor(32 + offset/lsb), 0), 63)'
.meas tran code_error    param='abs(code_final - code_expected)'

.end
