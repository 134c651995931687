jeltia DAC output step
* ============================================================================
* dac_step.sp  Differential output at mid-code, eight codes above, and ends
* ============================================================================

.include $ROOT/spice/jeltia.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/midcode.inc

vdd  VDD 0   {vdd}
iph  VDD INP dc 0
xdut VDD 0 INP INN OUTP OUTN D0 D1 D2 D3 D4 D5 DONE STB DECISION RSSI jeltia_core

.save v(OUTP) v(OUTN) v(VDD)

* Each op starts a new plot, so results are kept in variables.
.control
op
let out = (v(OUTP) - v(OUTN)) * 1000
set mid = $&out
set high = $&v(VDD)
echo "mid_code_mv = $mid"

* code 40 sets D3 beside D5
alter vd3 dc = $high
op
let out = (v(OUTP) - v(OUTN)) * 1000
set above = $&out
echo "code_40_mv = $above"
let step = ($mid - $above) / 8
echo "code_step_mv = $&step"

* code 0
alter vd3 dc = 0
alter vd5 dc = 0
op
let out = (v(OUTP) - v(OUTN)) * 1000
set bottom = $&out
echo "code_0_mv = $bottom"

* code 63
alter vd0 dc = $high
alter vd1 dc = $high
alter vd2 dc = $high
alter vd3 dc = $high
alter vd4 dc = $high
alter vd5 dc = $high
op
let out = (v(OUTP) - v(OUTN)) * 1000
set top = $&out
echo "code_63_mv = $top"

* range each side of the mid-code output
let up = $bottom - $mid
let down = $mid - $top
let range = up
if down < up
  let range = down
end
echo "range_mv = $&range"
.endc

.end
