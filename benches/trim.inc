* trim
* ============================================================================
* trim.inc  Code, DONE and strobe as the sample's own calibration sets them
* ============================================================================

vd5    D5   0    0
vd4    D4   0    0
vd3    D3   0    0
vd2    D2   0    0
vd1    D1   0    0
vd0    D0   0    0
vdone  DONE 0    0

* one strobe from 2 ns to 12 ns in each trial, driven as the logic drives
* it, and none once the code is frozen
vpulse  pulse     0         pulse(0 1 2n 100p 100p 10n 100n)
varmed  armed     0         dc 1
bstrobe strobe_n  0         v = {vdd} * (1 - v(pulse) * v(armed))
rstrobe strobe_n  strobe_in 1k
xstrobe strobe_in 0 0 VDD VDD STB sky130_fd_sc_hd__inv_4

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

* the part as it runs after calibration
alter vdone dc = $supply
alter varmed dc = 0

.endc
