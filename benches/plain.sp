jeltia plain common-gate input for comparison
* ============================================================================
* plain.sp  Input stage without cross-coupling, gain noise and supply
* ============================================================================

* KLU breaks .noise in this ngspice, so the sparse solver is asked for
.options sparse

.include $ROOT/spice/jeltia.spice
.include $ROOT/benches/fixture.inc

* ----------------------------------------------------------------------------
* Plain input stage
* ----------------------------------------------------------------------------
* tia_input with both Cc and both RG removed and each gate on the VBCG line
* itself, so the gates are AC-grounded by the replica; every other device
* and size is the same
.subckt tia_plain VDD VSS INP INN OUTP1 OUTN1 VBN VBCG HL
xcgp OUTP1 VBCG INP VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=32 nf=8 ad=4.64 as=5.8 pd=41.16 ps=51.45
xcgn OUTN1 VBCG INN VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=32 nf=8 ad=4.64 as=5.8 pd=41.16 ps=51.45
xrdp VDD OUTP1 VSS sky130_fd_pr__res_high_po w=1.41 l=4.5
xrdn VDD OUTN1 VSS sky130_fd_pr__res_high_po w=1.41 l=4.5
xswp twinp HLB VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xswn twinn HLB VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xrtp twinp OUTP1 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
xrtn twinn OUTN1 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
xsnp INP VBN srcp VSS sky130_fd_pr__nfet_01v8 l=0.5 w=64 nf=16 ad=9.3 as=9.9 pd=74 ps=78
xsnn INN VBN srcn VSS sky130_fd_pr__nfet_01v8 l=0.5 w=64 nf=16 ad=9.3 as=9.9 pd=74 ps=78
xrsp srcp VSS VSS sky130_fd_pr__res_high_po w=2.85 l=4.2
xrsn srcn VSS VSS sky130_fd_pr__res_high_po w=2.85 l=4.2
xshp INP gatehl srchp VSS sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=3.3 as=6.2 pd=21.32 ps=42.48
xshn INN gatehl srchn VSS sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=3.3 as=6.2 pd=21.32 ps=42.48
xrshp0 srchp VSS VSS sky130_fd_pr__res_high_po w=2.85 l=1.4
xrshp1 srchp VSS VSS sky130_fd_pr__res_high_po w=2.85 l=1.4
xrshn0 srchn VSS VSS sky130_fd_pr__res_high_po w=2.85 l=1.4
xrshn1 srchn VSS VSS sky130_fd_pr__res_high_po w=2.85 l=1.4
xsref VBN VBN srcr VSS sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
xrsr srcr VSS VSS sky130_fd_pr__res_high_po w=0.35 l=9.3
xrep VBCG VBCG srep VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrepl VBCG gatell srep VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=6 nf=3 ad=1.16 as=1.74 pd=9.16 ps=13.74
xrrep srep VSS VSS sky130_fd_pr__res_high_po w=1.41 l=107
xinvn HLB HL VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvp HLB HL VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xghn gatehl HL VBN VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xghp gatehl HLB VBN VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xghd gatehl HLB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgln gatell HLB VBCG VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xglp gatell HL VBCG VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgld gatell HL VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tia_plain

.subckt plain_core VDD VSS INP INN OUTP OUTN D0 D1 D2 D3 D4 D5 DONE STROBE DECISION RSSI
xbias VDD VSS VBN_TIA VBCG VBN_PA VBN_BUF IDAC bias
xtia  VDD VSS INP INN OUTP1 OUTN1 VBN_TIA VBCG HL tia_plain
xpa   VDD VSS OUTP1 OUTN1 PAP PAN VBN_PA postamp
xbuf  VDD VSS PAP PAN OUTP OUTN VBN_BUF buffer
xdac  VDD VSS D0 D1 D2 D3 D4 D5 DONE INP INN IDAC dac
xcmp  VDD VSS OUTP OUTN STROBE DECISION comparator
xdc   VDD VSS OUTP OUTN INP INN DONE RSSI VBN_PA VBCG VBN_TIA HL dcloop
xroutes VSS INP INN OUTP1 OUTN1 PAP PAN OUTP OUTN IDAC VBN_TIA VBCG VBN_PA VBN_BUF routes
.ends plain_core

* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------

vdd  VDD 0   dc {vdd} ac 0
iph  VDD INP dc 0 ac 1
xdut VDD 0 INP INN OUTP OUTN D0 D1 D2 D3 D4 D5 DONE STB DECISION RSSI plain_core

.include $ROOT/benches/trim.inc

.control
ac dec 40 1e6 1e10
let zt = mag(v(OUTP) - v(OUTN))
wrdata zt.txt zt

* noise leaves its integral as the current plot and the spectrum before it
noise v(OUTP,OUTN) iph dec 40 1e6 1e9
setplot previous
wrdata noise.txt onoise_spectrum

alter iph ac = 0
alter vdd ac = 1
ac dec 40 1e6 2e8
let gain = mag(v(OUTP) - v(OUTN))
wrdata psr.txt gain
.endc

.end
