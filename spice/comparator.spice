* comparator
* ============================================================================
* comparator.spice  StrongARM comparator with NOR set-reset latch
* ============================================================================

.subckt comparator VDD VSS INP INN CLK OUT

* ----------------------------------------------------------------------------
* Strobe inverter
* ----------------------------------------------------------------------------
* The slow fall of clkb makes the pair integrate for some 100 ps or more.
* With a sharp edge the integration lasted about 50 ps at fast_cold, and the
* decision then followed the simulator's time step by several millivolts.
Xm20 clkb  CLK   VSS  VSS sky130_fd_pr__nfet_01v8 l=1    w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak on purpose, turns the tail on over about 1 ns
Xm21 clkb  CLK   VDD  VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ reset only needs to finish within the 25 ns low phase

* ----------------------------------------------------------------------------
* Tail and input pair
* ----------------------------------------------------------------------------
Xm0  tail  clkb  VDD  VDD sky130_fd_pr__pfet_01v8 l=0.15 w=24  nf=4  ad=3.48 as=5.22 pd=25.16 ps=37.74  $ wide switch, little Vsg lost at CM 1.0 V
Xm1  xp    INP   tail VDD sky130_fd_pr__pfet_01v8 l=0.15 w=160 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22  $ 5.86 mV um sqrt(2/WL) = 1.7 mV at WL 24, 3 mV in all
Xm2  xn    INN   tail VDD sky130_fd_pr__pfet_01v8 l=0.15 w=160 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22  $ L 0.15 for low Vth at CM near VDD - 0.7 V

* ----------------------------------------------------------------------------
* Regeneration
* ----------------------------------------------------------------------------
* set rises when INP > INN because xm2 then carries the larger current
Xm3  clear set   xp   VDD sky130_fd_pr__pfet_01v8 l=0.15 w=16  nf=4  ad=2.32 as=3.48 pd=17.16 ps=25.74  $ 5.3 mV sigma, divided by the pair gain, which is lowest at CM 0.3 V
Xm4  set   clear xn   VDD sky130_fd_pr__pfet_01v8 l=0.15 w=16  nf=4  ad=2.32 as=3.48 pd=17.16 ps=25.74  $ matches xm3
Xm5  clear set   VSS  VSS sky130_fd_pr__nfet_01v8 l=0.5  w=4   nf=1  ad=1.16 as=1.16 pd=8.58  ps=8.58   $ 2.4 mV sigma, acts only after the pair has decided
Xm6  set   clear VSS  VSS sky130_fd_pr__nfet_01v8 l=0.5  w=4   nf=1  ad=1.16 as=1.16 pd=8.58  ps=8.58   $ matches xm5

* ----------------------------------------------------------------------------
* Reset to ground while CLK is low
* ----------------------------------------------------------------------------
Xm7  xp    clkb  VSS  VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1  nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ small, clears under 100 fF well within 20 ns
Xm8  xn    clkb  VSS  VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1  nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
Xm9  clear clkb  VSS  VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1  nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
Xm10 set   clkb  VSS  VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1  nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* NOR set-reset latch
* ----------------------------------------------------------------------------
* Both StrongARM outputs sit low in reset, which a NOR latch reads as hold.
Xm11 qm    clear VDD  VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2  nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ series pair, twice the nfet
Xm12 q     qb    qm   VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2  nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
Xm13 q     clear VSS  VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1  nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ minimum, light load on clear
Xm14 q     qb    VSS  VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1  nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
Xm15 qbm   set   VDD  VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2  nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ mirror of xm11
Xm16 qb    q     qbm  VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2  nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
Xm17 qb    set   VSS  VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1  nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ minimum, light load on set
Xm18 qb    q     VSS  VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1  nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Output buffer
* ----------------------------------------------------------------------------
Xm19 OUT   qb    VSS  VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1  nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ isolates the latch from the flip-flop load
Xm22 OUT   qb    VDD  VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2  nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58

.ends
