jeltia transimpedance and bandwidth
* ============================================================================
* ac.sp  Differential transimpedance, photodiode on INP
* ============================================================================

.include $ROOT/spice/jeltia.spice
.include $ROOT/benches/fixture.inc

vdd  VDD 0   {vdd}
iph  VDD INP dc 0 ac 1
xdut VDD 0 INP INN OUTP OUTN D0 D1 D2 D3 D4 D5 DONE STB DECISION RSSI jeltia_core

.include $ROOT/benches/trim.inc

.control
save v(OUTP) v(OUTN)
ac dec 40 1e6 1e10
let zt = mag(v(OUTP) - v(OUTN))
wrdata ac.txt zt
.endc

.end
