jeltia supply rejection at the calibrated code
* ============================================================================
* psr.sp  Trim by the comparator, then supply gain and held code
* ============================================================================

.include $ROOT/spice/jeltia.spice
.include $ROOT/benches/fixture.inc

vdd    VDD  0    dc {vdd} ac 1
iph    VDD  INP  dc 0
xdut VDD 0 INP INN OUTP OUTN D0 D1 D2 D3 D4 D5 DONE STB DECISION jeltia_core

.include $ROOT/benches/trim.inc

.control
* ----------------------------------------------------------------------------
* Calibrated part
* ----------------------------------------------------------------------------
op
let offset = 1000 * (v(OUTP) - v(OUTN))
let offset_abs = abs(offset)
echo "offset_signed_mv = $&offset"
echo "offset_mv = $&offset_abs"
ac dec 40 1e6 2e8
let gain = mag(v(OUTP) - v(OUTN))
wrdata psr.txt gain

* ----------------------------------------------------------------------------
* Code held at the other end of the temperature range
* ----------------------------------------------------------------------------
if $temp > 27
  option temp = -40
else
  option temp = 85
end
op
let held = 1000 * (v(OUTP) - v(OUTN))
let held_abs = abs(held)
echo "held_offset_signed_mv = $&held"
echo "held_offset_mv = $&held_abs"
ac dec 40 1e6 2e8
let held_gain = mag(v(OUTP) - v(OUTN))
wrdata held.txt held_gain
.endc

.end
