jeltia step response
* ============================================================================
* step.sp  20 uA photocurrent step into INP
* ============================================================================

.include $ROOT/spice/jeltia.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/midcode.inc

vdd  VDD 0   {vdd}
iph  VDD INP pwl(0 0 5n 0 5.05n 20u)
xdut VDD 0 INP INN OUTP OUTN D0 D1 D2 D3 D4 D5 DONE STB DECISION jeltia_core

.save v(OUTP) v(OUTN) v(INP) v(INN)

.control
tran 5p 60n
let out = v(OUTP) - v(OUTN)
let in = v(INP) - v(INN)
let common = (v(INP) + v(INN)) / 2
linearize out in common
wrdata step.txt out in common
.endc

.end
