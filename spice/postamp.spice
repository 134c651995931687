* postamp
* ============================================================================
* postamp.spice  Resistor-loaded differential post-amplifier
* ============================================================================

.subckt postamp VDD VSS INP INN OUTP OUTN VBN

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
* 350 uA each at gm/ID about 9; L = 0.15 keeps Cgs off OUTP1; low threshold
* leaves the tail 0.3 V at slow_hot
xinp OUTN INP tail VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12 nf=4 ad=0.87 as=1.31 pd=14 ps=21
xinn OUTP INN tail VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12 nf=4 ad=0.87 as=1.31 pd=14 ps=21

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* gm RL of about 2.7 with the pair above
xrlp VDD OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
xrln VDD OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=3.2

* ----------------------------------------------------------------------------
* Tail
* ----------------------------------------------------------------------------
* 35 units of the reference, 0.7 mA; 3 um fingers for a vdsat near 0.2 V at
* the hot low-passive crossing
xtail tail VBN VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=105 nf=35 ad=15.2 as=15.7 pd=141 ps=145
xref VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=3 nf=1 ad=0.87 as=0.87 pd=6.6 ps=6.6

.ends postamp
