* jeltia
* ============================================================================
* jeltia.spice  Top level of the jeltia front end
* ============================================================================

* ----------------------------------------------------------------------------
* Routes between blocks
* ----------------------------------------------------------------------------
* Estimated wire loads of the routes that no drawn block holds
.subckt routes VSS INP INN OUTP1 OUTN1 PAP PAN OUTP OUTN IDAC VBN_TIA VBCG VBN_PA VBN_BUF
cw_inp    INP   VSS 15f
cw_inn    INN   VSS 15f
cw_outp1  OUTP1 VSS 10f
cw_outn1  OUTN1 VSS 10f
cw_pap    PAP   VSS 8f
cw_pan    PAN   VSS 8f
cw_outp   OUTP  VSS 10f
cw_outn   OUTN  VSS 10f
cw_idac   IDAC  VSS 50f
cw_vbntia VBN_TIA VSS 20f
cw_vbcg   VBCG  VSS 20f
cw_vbnpa  VBN_PA VSS 20f
cw_vbnbuf VBN_BUF VSS 20f
.ends routes

* ----------------------------------------------------------------------------
* Analog core
* ----------------------------------------------------------------------------
.subckt jeltia_core VDD VSS INP INN OUTP OUTN D0 D1 D2 D3 D4 D5 DONE STROBE DECISION RSSI

xbias VDD VSS VBN_TIA VBCG VBN_PA VBN_BUF IDAC bias
xtia  VDD VSS INP INN OUTP1 OUTN1 VBN_TIA VBCG HL tia_input
xpa   VDD VSS OUTP1 OUTN1 PAP PAN VBN_PA postamp
xbuf  VDD VSS PAP PAN OUTP OUTN VBN_BUF buffer
xdac  VDD VSS D0 D1 D2 D3 D4 D5 DONE INP INN IDAC dac
xcmp  VDD VSS OUTP OUTN STROBE DECISION comparator
xdc   VDD VSS OUTP OUTN INP INN DONE RSSI VBN_PA VBCG VBN_TIA HL dcloop

xroutes VSS INP INN OUTP1 OUTN1 PAP PAN OUTP OUTN IDAC VBN_TIA VBCG VBN_PA VBN_BUF routes

.ends jeltia_core

* ----------------------------------------------------------------------------
* Core with calibration logic
* ----------------------------------------------------------------------------
.subckt jeltia VDD VSS INP INN OUTP OUTN CLK RST_N DONE RSSI

xcore  VDD VSS INP INN OUTP OUTN D0 D1 D2 D3 D4 D5 DONE STROBE DECISION RSSI jeltia_core
xlogic VDD VSS CLK RST_N DECISION D0 D1 D2 D3 D4 D5 STROBE DONE cal_logic

.ends jeltia
