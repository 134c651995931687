jeltia offset of a held code across temperature
* ============================================================================
* drift_sweep.sp  Trim at the corner's temperature, hold over -40 to 85 C
* ============================================================================

.include $ROOT/spice/jeltia.spice
.include $ROOT/benches/fixture.inc

vdd    VDD  0    {vdd}
iph    VDD  INP  dc 0
xdut VDD 0 INP INN OUTP OUTN D0 D1 D2 D3 D4 D5 DONE STB DECISION RSSI jeltia_core

.include $ROOT/benches/trim.inc

.control
save v(OUTP) v(OUTN)
op
let offset = 1000 * (v(OUTP) - v(OUTN))
echo "offset_signed_mv = $&offset"

* the code and the sample's mismatch stay while the temperature moves
option temp = -40
op
let held = 1000 * (v(OUTP) - v(OUTN))
echo "held_m40_signed_mv = $&held"

option temp = -20
op
let held = 1000 * (v(OUTP) - v(OUTN))
echo "held_m20_signed_mv = $&held"

option temp = 0
op
let held = 1000 * (v(OUTP) - v(OUTN))
echo "held_0_signed_mv = $&held"

option temp = 27
op
let held = 1000 * (v(OUTP) - v(OUTN))
echo "held_27_signed_mv = $&held"

option temp = 50
op
let held = 1000 * (v(OUTP) - v(OUTN))
echo "held_50_signed_mv = $&held"

option temp = 85
op
let held = 1000 * (v(OUTP) - v(OUTN))
echo "held_85_signed_mv = $&held"
.endc

.end
