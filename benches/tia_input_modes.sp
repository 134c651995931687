jeltia tia_input operating point in either mode
* ============================================================================
* tia_input_modes.sp  Input stage operating point in LL or HL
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
* The stage has its own supply source. Its only DC path from VDD is RD and
* the twin into the CG drains, so half of that current is the mean CG
* current, on the extracted netlist as on the schematic.

vdd   VDD  0   {vdd}
vtia  VDDT 0   {vdd}
iph   VDD INP dc 0
xbias VDD 0 VBN_TIA VBCG VBN_PA VBN_BUF IDAC bias
xdut  VDDT 0 INP INN OUTP1 OUTN1 VBN_TIA VBCG HL tia_input
xpa   VDD 0 OUTP1 OUTN1 PAP PAN VBN_PA postamp
xbuf  VDD 0 PAP PAN OUTP OUTN VBN_BUF buffer
xdac  VDD 0 D0 D1 D2 D3 D4 D5 DONE INP INN IDAC dac
xcmp  VDD 0 OUTP OUTN STB DECISION comparator
xdc   VDD 0 OUTP OUTN INP INN DONE RSSI VBN_PA VBCG VBN_TIA HL_DETECTOR dcloop

* ----------------------------------------------------------------------------
* Mode
* ----------------------------------------------------------------------------
* HL from the bench; the detector's own output is left open.
.param hl = 0
vhl   hl_set 0     {hl * vdd}
rhl   hl_set hl_in 1k
xhl1  hl_in  0 0 VDD VDD hl_n sky130_fd_sc_hd__inv_1
xhl2  hl_n   0 0 VDD VDD HL   sky130_fd_sc_hd__inv_1

.include $ROOT/benches/trim.inc

.control
op
let icg = -1e6 * i(vtia) / 2
let inp = 1e3 * v(INP)
let outp1 = 1e3 * v(OUTP1)
let vbcg = 1e3 * v(VBCG)
echo "icg_ua = $&icg"
echo "inp_mv = $&inp"
echo "outp1_mv = $&outp1"
echo "vbcg_mv = $&vbcg"
.endc

.end
