jeltia input-referred noise
* ============================================================================
* noise.sp  Output noise over the 100 MHz transimpedance
* ============================================================================

* KLU breaks .noise in this ngspice, so the sparse solver is asked for
.options sparse

.include $ROOT/spice/jeltia.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/midcode.inc

vdd  VDD 0   {vdd}
* DC light in uA, with the loop released
.param light_ua = 0
iph  VDD INP dc {light_ua * 1u} ac 1
xdut VDD 0 INP INN OUTP OUTN D0 D1 D2 D3 D4 D5 DONE STB DECISION RSSI jeltia_core

.control
ac dec 40 1e6 1e9
let zt = mag(v(OUTP) - v(OUTN))
wrdata zt.txt zt

noise v(OUTP,OUTN) iph dec 40 1e6 1e9
setplot noise1
wrdata noise.txt onoise_spectrum
.endc

.end
