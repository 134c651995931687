comparator testbench
* ============================================================================
* comparator.sp  Decisions, offset and supply current of the comparator
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vdd  vdd  0 {vdd}
vdrv vdrv 0 {vdd}
vss  vss  0 0

* ----------------------------------------------------------------------------
* Strobe, 20 ns high every 40 ns
* ----------------------------------------------------------------------------
* The source is inverted because the kit inverter restores the polarity.
vstrobe strobe_n 0 PULSE({vdd} 0 10n 100p 100p 19.9n 40n)
rstrobe strobe_n strobe_in 1k
xdrive  strobe_in 0 0 vdrv vdrv clk sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* Six fixed cycles of +-2 mV at CM 0.7, 0.42 and 1.0 V, then a ramp at
* CM 0.7 V of 0.25 mV per strobe from -12 mV at the strobe of 250 ns.
* Inputs change 5 ns after each strobe falls, so every read also checks
* that the latch holds through a new input.
.param dv=2m
.param ramp_low=-12m
.param ramp_step=0.25m
.param ramp_start={ramp_low - ramp_step * (250n - 236n) / 40n}
.param ramp_end={ramp_low + ramp_step * (4135n - 250n) / 40n}
vinp inp_src 0 PWL(
+ 0     {0.70 + dv/2}  35n  {0.70 + dv/2}
+ 36n   {0.70 - dv/2}  75n  {0.70 - dv/2}
+ 76n   {0.42 + dv/2}  115n {0.42 + dv/2}
+ 116n  {0.42 - dv/2}  155n {0.42 - dv/2}
+ 156n  {1.00 + dv/2}  195n {1.00 + dv/2}
+ 196n  {1.00 - dv/2}  235n {1.00 - dv/2}
+ 236n  {0.70 + ramp_start/2}
+ 4135n {0.70 + ramp_end/2})
vinn inn_src 0 PWL(
+ 0     {0.70 - dv/2}  35n  {0.70 - dv/2}
+ 36n   {0.70 + dv/2}  75n  {0.70 + dv/2}
+ 76n   {0.42 - dv/2}  115n {0.42 - dv/2}
+ 116n  {0.42 + dv/2}  155n {0.42 + dv/2}
+ 156n  {1.00 - dv/2}  195n {1.00 - dv/2}
+ 196n  {1.00 + dv/2}  235n {1.00 + dv/2}
+ 236n  {0.70 - ramp_start/2}
+ 4135n {0.70 - ramp_end/2})

* buffer output resistance and its 100 fF load
rinp inp_src inp 1k
rinn inn_src inn 1k
cinp inp 0 100f
cinn inn 0 100f

* ----------------------------------------------------------------------------
* Comparator and load
* ----------------------------------------------------------------------------
xcmp vdd vss inp inn clk out comparator
cout out 0 5f

.control
save v(out) v(vdd) i(vdd)
tran 100p 4135n
let charge = integ(i(vdd))
linearize v(out) v(vdd) charge

* decisions, read 20 ns after each strobe falls
* The uniform grid has 0.1 ns steps, so index 501 is at 50.1 ns.
let half = 0.5 * v(vdd)[0]
let dec_pos_2mv       = v(out)[501]  gt half
let dec_neg_2mv       = v(out)[901]  gt half
let dec_pos_2mv_cm042 = v(out)[1301] gt half
let dec_neg_2mv_cm042 = v(out)[1701] gt half
let dec_pos_2mv_cm100 = v(out)[2101] gt half
let dec_neg_2mv_cm100 = v(out)[2501] gt half

* offset from the ramp, ramp_low and ramp_step as above
* Every strobe from the trip point on decides high, so counting the high
* decisions locates the trip without a crossing measure that could fail.
let ones = 0
let index = 0
while index lt 97
  let ones = ones + (v(out)[2901 + 400 * index] gt half)
  let index = index + 1
end
let offset_signed_mv = -12 + 0.25 * (97 - ones - 0.5)
let offset_mv = abs(offset_signed_mv)

* supply current over the ramp
let idd_avg_ua = -1e6 * (charge[41301] - charge[2501]) / 3880e-9

echo "dec_pos_2mv = $&dec_pos_2mv"
echo "dec_neg_2mv = $&dec_neg_2mv"
echo "dec_pos_2mv_cm042 = $&dec_pos_2mv_cm042"
echo "dec_neg_2mv_cm042 = $&dec_neg_2mv_cm042"
echo "dec_pos_2mv_cm100 = $&dec_pos_2mv_cm100"
echo "dec_neg_2mv_cm100 = $&dec_neg_2mv_cm100"
echo "offset_signed_mv = $&offset_signed_mv"
echo "offset_mv = $&offset_mv"
echo "idd_avg_ua = $&idd_avg_ua"
.endc

.end
