* search
* ============================================================================
* search.inc  Successive approximation by the comparator, as the SAR runs it
* ============================================================================
* Included once by trim.inc, and again by a deck that searches a second time
* with the sources of trim.inc back at their power-up values.

.control
* Every deck that includes this file names its supply source vdd. Its value
* is read without an operating point, which would cost as much as a trial's.
let level = @vdd[dc]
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
* from the operating point, still reports OUTP above OUTN. The latch is
* read 2 ns after the strobe falls, as it holds the decision. Each trial
* runs on the 50 ps step of the comparator bench, which moves the threshold
* by some 0.2 uV against a 20 ps step at two thirds of the cost. Control
* variables carry the code across the plots that each run makes.
set code = 0
set weight = 32
foreach source vd5 vd4 vd3 vd2 vd1 vd0
  alter $source dc = $supply
  tran 50p 14n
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
