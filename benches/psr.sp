jeltia supply rejection at the calibrated code
* ============================================================================
* psr.sp  Trim by the comparator, then supply gain and held code
* ============================================================================

.include $ROOT/spice/jeltia.spice
.include $ROOT/benches/fixture.inc

* ----------------------------------------------------------------------------
* Supply, code and strobe
* ----------------------------------------------------------------------------

vdd    VDD  0    dc {vdd} ac 1
iph    VDD  INP  dc 0

vd5    D5   0    0
vd4    D4   0    0
vd3    D3   0    0
vd2    D2   0    0
vd1    D1   0    0
vd0    D0   0    0
vdone  DONE 0    0

* one strobe from 2 ns to 12 ns, driven as the logic drives it
vstrobe strobe_n  0         pulse({vdd} 0 2n 100p 100p 10n 100n)
rstrobe strobe_n  strobe_in 1k
xstrobe strobe_in 0 0 VDD VDD STB sky130_fd_sc_hd__inv_4

xdut VDD 0 INP INN OUTP OUTN D0 D1 D2 D3 D4 D5 DONE STB DECISION jeltia_core

.control
op
let level = v(VDD)
set supply = "$&level"

* offset before calibration, mid-code with DONE low as the logic holds it
alter vd5 dc = $supply
op
let precal = 1000 * (v(OUTP) - v(OUTN))
echo "offset_precal_signed_mv = $&precal"
alter vd5 dc = 0

* ----------------------------------------------------------------------------
* Successive approximation
* ----------------------------------------------------------------------------
* The bit under trial is set and kept while the comparator, strobed once
* from the operating point, still reports OUTP above OUTN. Control
* variables carry the code across the plots that each run makes.
set code = 0
set weight = 32
foreach source vd5 vd4 vd3 vd2 vd1 vd0
  alter $source dc = $supply
  tran 20p 20n
  let decision = v(DECISION)[length(v(DECISION)) - 1]
  if decision > $supply / 2
    let next = $code + $weight
    set code = "$&next"
  else
    alter $source dc = 0
  end
  let half = $weight / 2
  set weight = "$&half"
  destroy
end
echo "code = $code"

* ----------------------------------------------------------------------------
* Calibrated part
* ----------------------------------------------------------------------------
alter vdone dc = $supply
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
