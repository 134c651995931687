jeltia comparator at the core's output common mode
* ============================================================================
* comparator.sp  Comparator offset and decisions at the buffer's common mode
* ============================================================================

.include $ROOT/spice/jeltia.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/midcode.inc

* ----------------------------------------------------------------------------
* Core at mid-code
* ----------------------------------------------------------------------------

vdd   VDD  0 {vdd}
xcore VDD 0 INP INN OUTP OUTN D0 D1 D2 D3 D4 D5 DONE STB DECISION RSSI jeltia_core

* ----------------------------------------------------------------------------
* Strobe
* ----------------------------------------------------------------------------
* High for 20 ns, as the SAR drives it, and every 45 ns so that the decision
* can be read a full cycle after the strobe falls. The source is inverted
* because the kit inverter restores the polarity.

vclk  VCLK  0 {vdd}
vstrobe STROBE_N 0 pulse({vdd} 0 0.5n 100p 100p 19.9n 45n)
xstrobe STROBE_N 0 0 VCLK VCLK CLK sky130_fd_sc_hd__inv_4

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* VCM takes the core's output common mode after the operating point, VDIFF
* the trial difference. VSTEP adds 4 mV for the second strobe only, after the
* search transients have ended. A positive cm_force (--at cm_force=0.8)
* replaces the core's common mode when the range is checked.

.param cm_force = 0
.csparam cm_force = {cm_force}
.csparam supply = {vdd}

vcm   CM      0       0.7
vdiff DIFF_P  CM      0
vstep DIFF_S  DIFF_P  pulse(0 4m 25.5n 100p 100p 44.8n 1)
ehalf_p SRC_P CM DIFF_S CM 0.5
ehalf_n SRC_N CM DIFF_S CM -0.5

* buffer output resistance and load
rsrc_p SRC_P CMP_P 1k
rsrc_n SRC_N CMP_N 1k
cld_p  CMP_P 0     100f
cld_n  CMP_N 0     100f

* ----------------------------------------------------------------------------
* Comparator under test
* ----------------------------------------------------------------------------

vcmp  VCMP  0 {vdd}
xdut  VCMP 0 CMP_P CMP_N CLK OUT comparator
cout  OUT   0 5f

* The latch is bistable and the operating point would leave it midway, so it
* starts from a held low decision, as after a read.
.nodeset v(xdut.q)=0 v(xdut.qb)={vdd}

.control
save v(OUTP) v(OUTN) v(OUT) v(xdut.set) v(xdut.clear) i(vcmp)

* output common mode of the core
* Every analysis opens a new plot, so results are carried in variables.
op
let cm = 0.5 * (v(OUTP) + v(OUTN))
if cm_force > 0
  let cm = cm_force
end
alter vcm dc = cm
set cm_v = "$&cm"
let half = 0.5 * supply
set half = "$&half"

* offset search
* Each trial is one strobe, read 4.5 ns after it rises. A trial counts as
* undecided unless the StrongARM outputs have split by half the supply.
* Keep the step at 50 ps or less, because coarser steps move the offset.
set low = -24e-3
set high = 24e-3
set undecided = 0
repeat 9
  let mid = 0.5 * ($low + $high)
  set mid = "$&mid"
  alter vdiff dc = $mid
  tran 50p 5n
  let last = length(time) - 1
  let split = abs(v(xdut.set)[last] - v(xdut.clear)[last])
  if split lt $half
    let count = $undecided + 1
    set undecided = "$&count"
  end
  if v(OUT)[last] gt $half
    set high = $mid
  else
    set low = $mid
  end
end
let offset_mv = 1e3 * 0.5 * ($low + $high)
set offset_mv = "$&offset_mv"

* decisions at 2 mV either side
* Strobes at 0.5, 45.5 and 90.5 ns see the offset minus, plus and minus 2 mV.
* Each read falls 20 ns after its strobe falls, and each must toggle the latch.
let start = 1e-3 * ($offset_mv - 2)
alter vdiff dc = start
tran 50p 130.5n
let charge = integ(i(vcmp))
linearize v(OUT) charge

* reads on the 50 ps grid: index 810 is 40.5 ns
let dec_first   = v(OUT)[810] gt $half
let dec_pos_2mv = v(OUT)[1710] gt $half
let dec_neg_2mv = v(OUT)[2610] gt $half
let decisions_right = (dec_first eq 0) & (dec_pos_2mv eq 1) & (dec_neg_2mv eq 0) & ($undecided eq 0)

* supply current at one strobe in three cycles
let cycle_charge = charge[10] - charge[910]
let energy_fj = 1e15 * 2 * $half * cycle_charge
let idd_ua = 1e6 * cycle_charge / 60n

echo "cm_v = $cm_v"
echo "offset_mv = $offset_mv"
echo "dec_pos_2mv = $&dec_pos_2mv"
echo "dec_neg_2mv = $&dec_neg_2mv"
echo "decisions_right = $&decisions_right"
echo "undecided = $undecided"
echo "energy_fj = $&energy_fj"
echo "idd_ua = $&idd_ua"
.endc

.end
