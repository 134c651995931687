* tia_input
* ============================================================================
* tia_input.spice  Capacitor cross-coupled common-gate input stage
* ============================================================================

.subckt tia_input VDD VSS INP INN OUTP1 OUTN1 VBN VBCG HL

* ----------------------------------------------------------------------------
* Common-gate pair
* ----------------------------------------------------------------------------
* 320 uA each, L = 0.15 for fT; bulk on VSS so the common mode does not
* ring. Low threshold and w = 32 keep VGS small: with the body effect a
* regular device needs VBCG within 0.17 V of VDD at slow_hot, where the PMOS
* source feeding VBCG leaves saturation.
xcgp OUTP1 gatep INP VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=32 nf=8 ad=4.64 as=5.8 pd=41.16 ps=51.45
xcgn OUTN1 gaten INN VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=32 nf=8 ad=4.64 as=5.8 pd=41.16 ps=51.45

* ----------------------------------------------------------------------------
* Cross-coupling
* ----------------------------------------------------------------------------
* 0.5 pF against about 50 fF of Cgs gives A near 0.9
xccp gatep INN sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xccn gaten INP sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* 40 kOhm puts the RG Cc corner near 8 MHz
xrgp VBCG gatep VSS sky130_fd_pr__res_high_po w=0.35 l=40
xrgn VBCG gaten VSS sky130_fd_pr__res_high_po w=0.35 l=40

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* 1.3 kOhm sets the stage transimpedance; 1.41 um wide for matching
xrdp VDD OUTP1 VSS sky130_fd_pr__res_high_po w=1.41 l=4.5
xrdn VDD OUTN1 VSS sky130_fd_pr__res_high_po w=1.41 l=4.5

* Twins in HL. In LL the switch drain reaches OUTP1 through the twin, so the
* switch is kept to 8 um (about 5 fF) and its on-resistance, some 0.5 kOhm,
* is most of the twin. RD and twin in parallel drop at the HL current what
* RD drops in LL, which makes the gain step about -9 dB.
xswp twinp HLB VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xswn twinn HLB VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xrtp twinp OUTP1 VSS sky130_fd_pr__res_high_po w=5.73 l=0.6
xrtn twinn OUTN1 VSS sky130_fd_pr__res_high_po w=5.73 l=0.6

* ----------------------------------------------------------------------------
* Degenerated sinks
* ----------------------------------------------------------------------------
* 16 units of the reference, 4 um fingers for a vdsat near 0.16 V at
* slow_hot; 600 Ohm drops 0.19 V and sets the sink noise near 4kT/Rdeg
xsnp INP VBN srcp VSS sky130_fd_pr__nfet_01v8 l=0.5 w=64 nf=16 ad=9.3 as=9.9 pd=74 ps=78
xsnn INN VBN srcn VSS sky130_fd_pr__nfet_01v8 l=0.5 w=64 nf=16 ad=9.3 as=9.9 pd=74 ps=78
xrsp srcp VSS VSS sky130_fd_pr__res_high_po w=2.85 l=4.2
xrsn srcn VSS VSS sky130_fd_pr__res_high_po w=2.85 l=4.2

* HL sinks, gates switched and no device in series. L = 0.25 gives about
* 1.8 times the sink current on 80 um, a little over half the drain and
* overlap capacitance of the same current at L = 0.5, which stays on INP in
* LL. Each CG device carries 0.596 mA at slow_cold in HL.
xshp INP gatehl srchp VSS sky130_fd_pr__nfet_01v8 l=0.25 w=80 nf=16 ad=11.6 as=12.3 pd=89 ps=94
xshn INN gatehl srchn VSS sky130_fd_pr__nfet_01v8 l=0.25 w=80 nf=16 ad=11.6 as=12.3 pd=89 ps=94
xrshp0 srchp VSS VSS sky130_fd_pr__res_high_po w=2.85 l=4.2
xrshp1 srchp VSS VSS sky130_fd_pr__res_high_po w=2.85 l=4.2
xrshn0 srchn VSS VSS sky130_fd_pr__res_high_po w=2.85 l=4.2
xrshn1 srchn VSS VSS sky130_fd_pr__res_high_po w=2.85 l=4.2

* sink reference, fed by its bias line
xsref VBN VBN srcr VSS sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
xrsr srcr VSS VSS sky130_fd_pr__res_high_po w=0.35 l=9.3

* ----------------------------------------------------------------------------
* Gate-bias replica
* ----------------------------------------------------------------------------
* an eighth of a CG device at a sixteenth of its current, wide enough that
* its mismatch moves INP by less than 10 mV; the resistor places its source,
* and so INP, where in LL the sinks and the VBCG source both keep 100 mV at every
* corner over the samples. It is split one to three. In HL the larger part
* is off and the replica density rises fourfold against a CG current up 3.2
* times, because the denser CG device has the steeper VGS. INP then moves
* by 15 mV at most between the modes.
xrep  VBCG VBCG  srep VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrepl VBCG gatell srep VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=3 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74
xrrep srep VSS VSS sky130_fd_pr__res_high_po w=1.41 l=100

* ----------------------------------------------------------------------------
* Mode switches
* ----------------------------------------------------------------------------
xinvn HLB HL VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvp HLB HL VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* HL sink gates, on VBN in HL and on VSS in LL
xghn gatehl HL  VBN VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xghp gatehl HLB VBN VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xghd gatehl HLB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica part, on VBCG in LL and on VSS in HL
xgln gatell HLB VBCG VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xglp gatell HL  VBCG VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgld gatell HL  VSS  VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends tia_input
