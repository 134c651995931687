jeltia tia_input stage transimpedance
* ============================================================================
* tia_input_block.sp  Input stage between photodiode and postamp
* ============================================================================

.include $ROOT/spice/bias.spice
.include $ROOT/spice/postamp.spice
.include $ROOT/spice/buffer.spice
.include $ROOT/spice/dac.spice
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/dcloop.spice
.include $ROOT/benches/fixture.inc

* ----------------------------------------------------------------------------
* Chain
* ----------------------------------------------------------------------------
* Every bias output feeds its own block, the comparator loads the buffer,
* and the DAC sits at the code that the sample's own trim picks.

vdd   VDD 0   {vdd}
iph   VDD INP dc 0 ac 1
xbias VDD 0 VBN_TIA VBCG VBN_PA VBN_BUF IDAC bias
xdut  VDD 0 INP INN OUTP1 OUTN1 VBN_TIA VBCG HL tia_input
xpa   VDD 0 OUTP1 OUTN1 PAP PAN VBN_PA postamp
xbuf  VDD 0 PAP PAN OUTP OUTN VBN_BUF buffer
xdac  VDD 0 D0 D1 D2 D3 D4 D5 DONE INP INN IDAC dac
xcmp  VDD 0 OUTP OUTN STB DECISION comparator
xdc   VDD 0 OUTP OUTN INP INN DONE RSSI VBN_PA VBCG VBN_TIA HL_DETECTOR dcloop

* ----------------------------------------------------------------------------
* Mode
* ----------------------------------------------------------------------------
* LL unless run with hl = 1. HL comes through two logic gates, as from the
* detector. The detector's own output is left open.
.param hl = 0
vhl   hl_set 0     {hl * vdd}
rhl   hl_set hl_in 1k
xhl1  hl_in  0 0 VDD VDD hl_n sky130_fd_sc_hd__inv_1
xhl2  hl_n   0 0 VDD VDD HL   sky130_fd_sc_hd__inv_1

.include $ROOT/benches/trim.inc


.control
save v(OUTP1) v(OUTN1)
ac dec 40 1e6 1e10
let zt = mag(v(OUTP1) - v(OUTN1))
wrdata ac.txt zt
.endc

.end
