jeltia DAC output step
* ============================================================================
* dac_step.sp  Differential output at mid-code and eight codes above
* ============================================================================

.include $ROOT/spice/jeltia.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/midcode.inc

vdd  VDD 0   {vdd}
iph  VDD INP dc 0
xdut VDD 0 INP INN OUTP OUTN D0 D1 D2 D3 D4 D5 DONE STB DECISION jeltia_core

.save v(OUTP) v(OUTN)

.control
op
let mid = (v(OUTP) - v(OUTN)) * 1000
echo "mid_code_mv = $&mid"

* code 40 sets D3 beside D5
alter vd3 dc = 1.6
op
let above = (v(OUTP) - v(OUTN)) * 1000
echo "code_40_mv = $&above"
.endc

.end
