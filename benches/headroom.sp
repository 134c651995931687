jeltia saturation margins
* ============================================================================
* headroom.sp  Operating point of every biased device of the core
* ============================================================================

.include $ROOT/spice/jeltia.spice
.include $ROOT/benches/fixture.inc

vdd  VDD 0   {vdd}
iph  VDD INP dc 0
xdut VDD 0 INP INN OUTP OUTN D0 D1 D2 D3 D4 D5 DONE STB DECISION RSSI jeltia_core

.include $ROOT/benches/trim.inc

.control
op
let cm_out = (v(OUTP) + v(OUTN)) / 2
let cm_in = (v(INP) + v(INN)) / 2
let cm_first = (v(xdut.OUTP1) + v(xdut.OUTN1)) / 2
let offset = 1000 * (v(OUTP) - v(OUTN))
echo "out_cm_v = $&cm_out"
echo "in_cm_v = $&cm_in"
echo "first_cm_v = $&cm_first"
echo "offset_signed_mv = $&offset"
let offset_first = 1000 * (v(xdut.OUTP1) - v(xdut.OUTN1))
let offset_postamp = 1000 * (v(xdut.PAP) - v(xdut.PAN))
echo "offset_first_signed_mv = $&offset_first"
echo "offset_postamp_signed_mv = $&offset_postamp"

* Device names are cut to 21 characters, which still names the block.
set width=100000
show m : vds vdsat id l w > headroom.txt
.endc

.end
