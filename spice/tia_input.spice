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

* Twins in HL. In LL the switch drain and the twin hang on OUTP1, where
* every fF costs about 5 MHz of stage bandwidth, so the switch is the
* smallest that with the twin drops at the HL current what RD drops in LL.
xswp twinp HLB VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16   $ about 0.38 kOhm on
xswn twinn HLB VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xrtp twinp OUTP1 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6                                        $ 0.2 kOhm, fits beside RD
xrtn twinn OUTN1 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6

* ----------------------------------------------------------------------------
* Degenerated sinks
* ----------------------------------------------------------------------------
* 16 units of the reference, 4 um fingers for a vdsat near 0.16 V at
* slow_hot; 600 Ohm drops 0.19 V and sets the sink noise near 4kT/Rdeg
xsnp INP VBN srcp VSS sky130_fd_pr__nfet_01v8 l=0.5 w=64 nf=16 ad=9.3 as=9.9 pd=74 ps=78
xsnn INN VBN srcn VSS sky130_fd_pr__nfet_01v8 l=0.5 w=64 nf=16 ad=9.3 as=9.9 pd=74 ps=78
xrsp srcp VSS VSS sky130_fd_pr__res_high_po w=2.85 l=4.2
xrsn srcn VSS VSS sky130_fd_pr__res_high_po w=2.85 l=4.2

* HL sinks, gates switched and no device in series. Their drains stay on
* INP in LL, so the current is drawn from the least width: L = 0.15 and a
* short degeneration, two units of two fingers each side on shared drains.
xshp   INP   gatehl srchp VSS sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=3.3 as=6.2 pd=21.32 ps=42.48   $ 0.589 mA per CG device at slow_cold
xshn   INN   gatehl srchn VSS sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=3.3 as=6.2 pd=21.32 ps=42.48   $ matched to xshp
xrshp0 srchp VSS    VSS       sky130_fd_pr__res_high_po w=2.85 l=1.4                                      $ a third of the l = 4.2 unit
xrshp1 srchp VSS    VSS       sky130_fd_pr__res_high_po w=2.85 l=1.4                                      $ in parallel, p n n p
xrshn0 srchn VSS    VSS       sky130_fd_pr__res_high_po w=2.85 l=1.4
xrshn1 srchn VSS    VSS       sky130_fd_pr__res_high_po w=2.85 l=1.4

* sink reference, fed by its bias line
xsref VBN VBN srcr VSS sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
xrsr srcr VSS VSS sky130_fd_pr__res_high_po w=0.35 l=9.3

* ----------------------------------------------------------------------------
* Gate-bias replica
* ----------------------------------------------------------------------------
* an eighth of a CG device at a sixteenth of its current in LL, wide enough
* that its mismatch moves INP by less than 10 mV; the resistor places its
* source, and so INP, where the sinks and the VBCG source both keep 100 mV
* at every corner over the samples. Split one to three in 2 um fingers,
* because 1 um fingers raise VBCG at ss. The larger part is off in HL, and
* the fourfold density follows a CG current up 3.2 times, so INP holds.
xrep  VBCG VBCG  srep VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrepl VBCG gatell srep VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=6 nf=3 ad=1.16 as=1.74 pd=9.16 ps=13.74
xrrep srep VSS VSS sky130_fd_pr__res_high_po w=1.41 l=107                                          $ VBCG in LL as with the 4 um replica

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
