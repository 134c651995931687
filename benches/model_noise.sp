jeltia model output noise density at mid-code
* ============================================================================
* model_noise.sp  Whole-band output noise and transimpedance, mid-code
* ============================================================================

* KLU breaks .noise in this ngspice, so the sparse solver is asked for
.options sparse

.include $ROOT/spice/jeltia.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/midcode.inc

vdd  VDD 0   {vdd}
iph  VDD INP dc 0 ac 1
xdut VDD 0 INP INN OUTP OUTN D0 D1 D2 D3 D4 D5 DONE STB DECISION RSSI jeltia_core

.control
ac dec 20 1e6 2e10
let zt = mag(v(OUTP) - v(OUTN))
wrdata midcode_ac.txt zt

noise v(OUTP,OUTN) iph dec 20 1e6 2e10
setplot noise1
wrdata midcode_noise.txt onoise_spectrum
.endc

.end
