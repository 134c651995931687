jeltia light steps across the high-light thresholds and acquisition
* ============================================================================
* hlstep.sp  Steps of 100 to 400 uA and back, acquisition after DONE
* ============================================================================

.include $ROOT/spice/jeltia.spice
.include $ROOT/benches/fixture.inc

vdd    VDD   0   {vdd}
vlight light 0   dc 100u
bph    VDD   INP i = v(light)
xdut VDD 0 INP INN OUTP OUTN D0 D1 D2 D3 D4 D5 DONE STB DECISION RSSI jeltia_core

* search in the dark
.include $ROOT/benches/trim.inc

* ----------------------------------------------------------------------------
* Steps across both thresholds
* ----------------------------------------------------------------------------
* 100 uA lies below the clear threshold at every corner, so the operating
* point can only be in the low-light mode. Each step is followed by 7 us.
.control
save v(OUTP) v(OUTN) v(INP) v(xdut.HL)
alter @vlight[pwl] = [ 0 100u 200n 100u 210n 400u 7.2u 400u 7.21u 100u ]
tran 5n 14.2u 0 5n
let out = v(OUTP) - v(OUTN)
let input = v(INP)
let mode = v(xdut.HL)
wrdata hlstep out input mode
destroy

* ----------------------------------------------------------------------------
* Acquisition
* ----------------------------------------------------------------------------
* Back to power-up with 600 uA present, a second search, and DONE raised
* 200 ns into the run from the held state.
alter @vlight[pwl] = [ 0 600u 1 600u ]
alter vdone dc = 0
alter varmed dc = 1
alter vd5 dc = 0
alter vd4 dc = 0
alter vd3 dc = 0
alter vd2 dc = 0
alter vd1 dc = 0
alter vd0 dc = 0
save all
.endc

.include $ROOT/benches/search.inc

.control
save v(OUTP) v(OUTN) v(INP) v(xdut.HL)
alter vdone dc = 0
alter @vdone[pwl] = [ 0 0 200n 0 201n $supply ]
tran 5n 12.2u 0 5n
let out = v(OUTP) - v(OUTN)
let input = v(INP)
let mode = v(xdut.HL)
wrdata acquire out input mode
.endc

.end
