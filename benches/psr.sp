jeltia supply rejection, margins and light at the calibrated code
* ============================================================================
* psr.sp  Trim in the dark, then supply gain, margins, light and held code
* ============================================================================

.include $ROOT/spice/jeltia.spice
.include $ROOT/benches/fixture.inc

vdd    VDD  0    dc {vdd} ac 1
iph    VDD  INP  dc 0
xdut VDD 0 INP INN OUTP OUTN D0 D1 D2 D3 D4 D5 DONE STB DECISION RSSI jeltia_core

* ----------------------------------------------------------------------------
* Input held while DONE is low
* ----------------------------------------------------------------------------
* mid-code as the logic holds it before the search, with the ones current
* of 600 uA at an extinction ratio of 9 dB
.control
let level = @vdd[dc]
alter vd5 dc = $&level
alter iph dc = 1.1m
op
let reverse = v(VDD) - v(INP)
echo "reverse_bias_v = $&reverse"
alter iph dc = 0
alter vd5 dc = 0
.endc

.include $ROOT/benches/trim.inc

.control
set width=100000

* ----------------------------------------------------------------------------
* Calibrated part, loop released
* ----------------------------------------------------------------------------
op
let offset = 1000 * (v(OUTP) - v(OUTN))
let offset_abs = abs(offset)
echo "offset_signed_mv = $&offset"
echo "offset_mv = $&offset_abs"
let rssi = v(RSSI) / 10k
set dark_offset = "$&offset"
set dark_rssi = "$&rssi"
show m : vds vdsat id l w > headroom.txt
ac dec 40 1e6 2e8
let gain = mag(v(OUTP) - v(OUTN))
wrdata psr.txt gain

* ----------------------------------------------------------------------------
* DC light
* ----------------------------------------------------------------------------
* The dark point is the calibrated operating point above, so it is not
* solved again.
echo "0 $dark_offset $dark_rssi" >> light.txt
foreach light 6u 11u 20u 50u 150u 300u 600u
  alter iph dc = $light
  op
  let offset = 1000 * (v(OUTP) - v(OUTN))
  let rssi = v(RSSI) / 10k
  echo "$light $&offset $&rssi" >> light.txt
  if $light = 11u
    show m : vds vdsat id l w > margin_11.txt
  end
  if $light = 150u
    show m : vds vdsat id l w > margin_150.txt
  end
  if $light = 600u
    let power = -1000 * v(VDD) * i(vdd)
    echo "power_light_mw = $&power"
    show m : vds vdsat id l w > margin_600.txt
    ac dec 40 1e6 2e8
    let gain = mag(v(OUTP) - v(OUTN))
    wrdata psr600.txt gain
  end
end
alter iph dc = 0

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
