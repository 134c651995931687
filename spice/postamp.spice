* postamp
* ============================================================================
* postamp.spice  Resistor-loaded differential post-amplifier
* ============================================================================

.subckt postamp VDD VSS INP INN OUTP OUTN VBN

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
* 350 uA each at gm/ID about 9; L = 0.15 keeps Cgs off OUTP1
xinp OUTN INP tail VSS sky130_fd_pr__nfet_01v8 l=0.15 w=12 nf=4 ad=0.87 as=1.31 pd=14 ps=21
xinn OUTP INN tail VSS sky130_fd_pr__nfet_01v8 l=0.15 w=12 nf=4 ad=0.87 as=1.31 pd=14 ps=21

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* gm RL of about 2.7 with the pair above
xrlp VDD OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
xrln VDD OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=3.2

* ----------------------------------------------------------------------------
* Tail
* ----------------------------------------------------------------------------
* 35 units of the reference, 0.7 mA
xtail tail VBN VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=70 nf=35 ad=10.2 as=10.4 pd=106 ps=108
xref VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6

.ends postamp
