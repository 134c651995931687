* postamp
* ============================================================================
* postamp.spice  Resistor-loaded differential post-amplifier
* ============================================================================

.subckt postamp VDD VSS INP INN OUTP OUTN VBN

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
* 350 uA each, L = 0.15 keeps Cgs off OUTP1. Regular threshold, because a
* low-threshold pair raised the output offset sigma from 27 to 40 mV at tt;
* w = 24 lowers VGS instead, so the tail keeps 100 mV at slow_hot
xinp OUTN INP tail VSS sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=8 ad=3.48 as=4.35 pd=30.96 ps=38.7
xinn OUTP INN tail VSS sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=8 ad=3.48 as=4.35 pd=30.96 ps=38.7

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* gm RL of about 2.7 with the pair above
xrlp VDD OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
xrln VDD OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=3.2

* ----------------------------------------------------------------------------
* Tail
* ----------------------------------------------------------------------------
* 35 units of the reference, 0.7 mA; 4 um fingers for a vdsat near 0.18 V at
* the hot low-passive crossing
xtail tail VBN VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=140 nf=35 ad=20.3 as=20.9 pd=176 ps=181
xref VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6

.ends postamp
