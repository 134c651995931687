jeltia step response
* ============================================================================
* step.sp  20 uA photocurrent step into INP
* ============================================================================

.include $ROOT/spice/jeltia.spice
.include $ROOT/benches/fixture.inc

vdd  VDD 0   {vdd}
* photodiode dark during the trim, then a 20 uA step at 5 ns
vlight  light  0 pwl(0 0 5n 0 5.05n 1)
venable enable 0 dc 0
bph     VDD    INP i = 20u * v(light) * v(enable)
xdut VDD 0 INP INN OUTP OUTN D0 D1 D2 D3 D4 D5 DONE STB DECISION RSSI jeltia_core

.include $ROOT/benches/trim.inc

.control
save v(OUTP) v(OUTN) v(INP) v(INN)
alter venable dc = 1
tran 5p 60n
let out = v(OUTP) - v(OUTN)
let in = v(INP) - v(INN)
let common = (v(INP) + v(INN)) / 2
linearize out in common
wrdata step.txt out in common
.endc

.end
