* tia_input
* ============================================================================
* tia_input.spice  Capacitor cross-coupled common-gate input stage
* ============================================================================

.subckt tia_input VDD VSS INP INN OUTP1 OUTN1 VBN VBCG

* ----------------------------------------------------------------------------
* Common-gate pair
* ----------------------------------------------------------------------------
* 320 uA each at gm/ID about 10, L = 0.15 for fT; bulk on VSS so the common
* mode does not ring. Low threshold, because with the body effect a regular
* device needs VBCG within 0.17 V of VDD at slow_hot, where the PMOS source
* feeding VBCG leaves saturation.
xcgp OUTP1 gatep INP VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=16 nf=4 ad=1.16 as=1.74 pd=18.3 ps=27.5
xcgn OUTN1 gaten INN VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=16 nf=4 ad=1.16 as=1.74 pd=18.3 ps=27.5

* ----------------------------------------------------------------------------
* Cross-coupling
* ----------------------------------------------------------------------------
* 0.5 pF against about 25 fF of Cgs gives A above 0.9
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

* ----------------------------------------------------------------------------
* Degenerated sinks
* ----------------------------------------------------------------------------
* 16 units of the reference, 4 um fingers for a vdsat near 0.16 V at
* slow_hot; 600 Ohm drops 0.19 V and sets the sink noise near 4kT/Rdeg
xsnp INP VBN srcp VSS sky130_fd_pr__nfet_01v8 l=0.5 w=64 nf=16 ad=9.3 as=9.9 pd=74 ps=78
xsnn INN VBN srcn VSS sky130_fd_pr__nfet_01v8 l=0.5 w=64 nf=16 ad=9.3 as=9.9 pd=74 ps=78
xrsp srcp VSS VSS sky130_fd_pr__res_high_po w=2.85 l=4.2
xrsn srcn VSS VSS sky130_fd_pr__res_high_po w=2.85 l=4.2

* sink reference, fed by its bias line
xsref VBN VBN srcr VSS sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
xrsr srcr VSS VSS sky130_fd_pr__res_high_po w=0.35 l=9.3

* ----------------------------------------------------------------------------
* Gate-bias replica
* ----------------------------------------------------------------------------
* one sixteenth of a CG device; the resistor places its source, and so INP,
* where the sinks keep 100 mV and the VBCG source 100 mV at slow_hot
xrep VBCG VBCG srep VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
xrrep srep VSS VSS sky130_fd_pr__res_high_po w=0.35 l=19.5

.ends tia_input
