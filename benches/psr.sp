jeltia supply rejection
* ============================================================================
* psr.sp  VDD to differential output gain
* ============================================================================

.include $ROOT/spice/jeltia.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/midcode.inc

vdd  VDD 0   dc {vdd} ac 1
iph  VDD INP dc 0
xdut VDD 0 INP INN OUTP OUTN D0 D1 D2 D3 D4 D5 DONE STB DECISION jeltia_core

.save v(OUTP) v(OUTN)

.control
ac dec 40 1e6 2e8
let gain = mag(v(OUTP) - v(OUTN))
wrdata psr.txt gain
.endc

.end
