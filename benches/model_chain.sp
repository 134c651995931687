jeltia model parameters of the calibrated chain
* ============================================================================
* model_chain.sp  Block responses, DAC levels and comparator offset
* ============================================================================

.include $ROOT/spice/jeltia.spice
.include $ROOT/benches/fixture.inc

vdd  VDD 0   dc {vdd} ac 0
iph  VDD INP dc 0 ac 1
xdut VDD 0 INP INN OUTP OUTN D0 D1 D2 D3 D4 D5 DONE STB DECISION RSSI jeltia_core

* The model covers the dark mode as the search leaves it, so the DC loop
* is frozen at its hold state once the search ends, and DONE moves only the
* half unit. rfreeze is open until then.
rfreeze xdut.xdc.vint freeze 1e15
vfreeze freeze 0 dc 0

.include $ROOT/benches/trim.inc

* ----------------------------------------------------------------------------
* Comparator at the core's output common mode
* ----------------------------------------------------------------------------
* The same circuit as the comparator bench: 1 kOhm and 100 fF stand for the
* buffer's output, and the strobe is high for 20 ns in every 45 ns.

vcmp    VCMP     0        {vdd}
vclk    CMP_VCLK 0        {vdd}
vcmpclk CMP_STROBE_N 0 pulse({vdd} 0 0.5n 100p 100p 19.9n 45n)
xclk    CMP_STROBE_N 0 0 CMP_VCLK CMP_VCLK CMP_CLK sky130_fd_sc_hd__inv_4

vcm     CM       0        0.7
vdiff   DIFF_P   CM       0
ehalf_p SRC_P    CM       DIFF_P CM 0.5
ehalf_n SRC_N    CM       DIFF_P CM -0.5
rsrc_p  SRC_P    CMP_P    1k
rsrc_n  SRC_N    CMP_N    1k
cld_p   CMP_P    0        100f
cld_n   CMP_N    0        100f
xcmp    VCMP 0 CMP_P CMP_N CMP_CLK CMP_OUT comparator
ccmp    CMP_OUT  0        5f

.nodeset v(xcmp.q)=0 v(xcmp.qb)={vdd}

.csparam supply = {vdd}

.control
* ----------------------------------------------------------------------------
* Loop frozen at its hold state
* ----------------------------------------------------------------------------
alter vdone dc = 0
op
let held = v(xdut.xdc.vint)
alter vfreeze dc = $&held
alter rfreeze = 1
alter vdone dc = $supply

* ----------------------------------------------------------------------------
* Operating point at the calibrated code
* ----------------------------------------------------------------------------
op
let cm = 0.5 * (v(OUTP) + v(OUTN))
let offset = v(OUTP) - v(OUTN)
echo "out_cm_v = $&cm"
echo "offset_cal_v = $&offset"
alter vcm dc = cm

* ----------------------------------------------------------------------------
* Block responses to the photocurrent
* ----------------------------------------------------------------------------
save v(INP) v(INN) v(xdut.OUTP1) v(xdut.OUTN1) v(xdut.PAP) v(xdut.PAN) v(OUTP) v(OUTN) v(xdut.xtia.gatep) v(xdut.xtia.gaten)
ac dec 40 1e6 2e10
let node  = v(INP) - v(INN)
let first = v(xdut.OUTP1) - v(xdut.OUTN1)
let post  = v(xdut.PAP) - v(xdut.PAN)
let chain = v(OUTP) - v(OUTN)
let gates = v(xdut.xtia.gatep) - v(xdut.xtia.gaten)
let node_re  = real(node)
let node_im  = imag(node)
let first_re = real(first)
let first_im = imag(first)
let post_re  = real(post)
let post_im  = imag(post)
let chain_re = real(chain)
let chain_im = imag(chain)
let gates_re = real(gates)
let gates_im = imag(gates)
wrdata chain_ac.txt node_re node_im first_re first_im post_re post_im chain_re chain_im gates_re gates_im

* ----------------------------------------------------------------------------
* Supply coupling
* ----------------------------------------------------------------------------
alter @iph[acmag] = 0
alter @vdd[acmag] = 1
ac dec 40 1e6 2e8
let supply_re = real(v(OUTP) - v(OUTN))
let supply_im = imag(v(OUTP) - v(OUTN))
let input_cm_re = real(0.5 * (v(INP) + v(INN)))
let input_cm_im = imag(0.5 * (v(INP) + v(INN)))
wrdata supply_ac.txt supply_re supply_im input_cm_re input_cm_im
alter @vdd[acmag] = 0

* ----------------------------------------------------------------------------
* DAC levels
* ----------------------------------------------------------------------------
* Every code, with DONE low as during the search and high as after it
save v(OUTP) v(OUTN)
echo "trimmed_code = $code"
foreach state 0 1
  setplot const
  let done_level = $state * $supply
  alter vdone dc = done_level
  let index = 0
  while index < 64
    let bit5 = floor(index / 32)
    let bit4 = floor(index / 16) - 2 * bit5
    let bit3 = floor(index / 8) - 2 * floor(index / 16)
    let bit2 = floor(index / 4) - 2 * floor(index / 8)
    let bit1 = floor(index / 2) - 2 * floor(index / 4)
    let bit0 = index - 2 * floor(index / 2)
    let drive5 = bit5 * $supply
    let drive4 = bit4 * $supply
    let drive3 = bit3 * $supply
    let drive2 = bit2 * $supply
    let drive1 = bit1 * $supply
    let drive0 = bit0 * $supply
    alter vd5 dc = drive5
    alter vd4 dc = drive4
    alter vd3 dc = drive3
    alter vd2 dc = drive2
    alter vd1 dc = drive1
    alter vd0 dc = drive0
    op
    let level = v(OUTP) - v(OUTN)
    set level_now = "$&level"
    setplot const
    echo "dac_level $state $&index $level_now"
    let index = index + 1
    destroy all
  end
end

* ----------------------------------------------------------------------------
* Comparator offset
* ----------------------------------------------------------------------------
* Each trial is one strobe, read 4.5 ns after it rises. The DAC is at
* mid-code so that the core sits still.
alter vd5 dc = $supply
alter vd4 dc = 0
alter vd3 dc = 0
alter vd2 dc = 0
alter vd1 dc = 0
alter vd0 dc = 0
save v(CMP_OUT) v(xcmp.set) v(xcmp.clear) v(xcmp.xp) v(xcmp.xn) v(CMP_CLK)
set low = -24e-3
set high = 24e-3
repeat 9
  let mid = 0.5 * ($low + $high)
  set mid = "$&mid"
  alter vdiff dc = $mid
  tran 50p 5n
  let last = length(time) - 1
  if v(CMP_OUT)[last] gt $supply / 2
    set high = $mid
  else
    set low = $mid
  end
  destroy all
end
let cmp_offset = 0.5 * ($low + $high)
echo "comparator_offset_v = $&cmp_offset"

* integration time at the offset: the strobe edge to the pair's drains
* reaching 0.4 V, where the cross-coupled pfets start to conduct
alter vdiff dc = cmp_offset
tran 10p 3n
let half_supply = $supply / 2
set half_supply = "$&half_supply"
meas tran clk_edge when v(CMP_CLK)=$half_supply rise=1
meas tran drains_up when v(xcmp.xp)=0.4 rise=1
let integration = drains_up - clk_edge
echo "comparator_integration_s = $&integration"
.endc

.end
