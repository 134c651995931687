jeltia high-light mode on light steps and after DONE
* ============================================================================
* hl.sp  Light steps across the HL thresholds, acquisition under light
* ============================================================================

.include $ROOT/spice/jeltia.spice
.include $ROOT/benches/fixture.inc

* ----------------------------------------------------------------------------
* Light
* ----------------------------------------------------------------------------
* Dark for the search. The steps are given to the source only after it,
* because the search's trials would start from the waveform's first value.
vdd    VDD    0   {vdd}
vlight light  0   dc 0
bph    VDD    INP i = v(light)
xdut VDD 0 INP INN OUTP OUTN D0 D1 D2 D3 D4 D5 DONE STB DECISION RSSI jeltia_core

.include $ROOT/benches/trim.inc

* ----------------------------------------------------------------------------
* Steps
* ----------------------------------------------------------------------------
* 100 to 400 uA at 0.2 us and back at 10.2 us, with 10 ns edges. The
* loop's time constant is near a microsecond, so a 5 ns step is fine
* enough. The search below still needs v(VDD) and v(DECISION).
.control
alter @vlight[pwl] = [ 0 100u 200n 100u 210n 400u 10.2u 400u 10.21u 100u ]
save v(OUTP) v(OUTN) v(INP) v(xdut.hl) v(VDD) v(DECISION)
tran 5n 20.2u 0 5n
let out = v(OUTP) - v(OUTN)
let input = v(INP)
let mode = v(xdut.hl)
wrdata hl_step out input mode
destroy

* back to power-up for a search with 600 uA of light
alter vdone dc = 0
alter varmed dc = 1
alter vd5 dc = 0
alter vd4 dc = 0
alter vd3 dc = 0
alter vd2 dc = 0
alter vd1 dc = 0
alter vd0 dc = 0
alter vlight dc = 600u
alter @vlight[pwl] = [ 0 600u 1 600u ]
.endc

.include $ROOT/benches/search.inc

* ----------------------------------------------------------------------------
* Acquisition
* ----------------------------------------------------------------------------
* The search leaves DONE high. The run starts from the held state and
* raises DONE at 50 ns, as the logic does at the end of the search.
.control
alter vdone dc = 0
alter @vdone[pwl] = [ 0 0 50n 0 51n $supply ]
tran 5n 12.05u 0 5n
let out = v(OUTP) - v(OUTN)
let input = v(INP)
let mode = v(xdut.hl)
wrdata hl_acquire out input mode
.endc

.end
