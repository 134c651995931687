* comparator
* ============================================================================
* comparator.spice  StrongARM comparator with NOR set-reset latch
* ============================================================================

.subckt comparator VDD VSS INP INN CLK OUT

* ----------------------------------------------------------------------------
* Strobe inverter
* ----------------------------------------------------------------------------
Xm20 clkb  CLK   VSS  VSS sky130_fd_pr__nfet_01v8 l=0.15 w=3  nf=1 ad=0.87 as=0.87 pd=6.58  ps=6.58   $ drives about 35 fF of tail and reset gates
Xm21 clkb  CLK   VDD  VDD sky130_fd_pr__pfet_01v8 l=0.15 w=6  nf=2 ad=0.87 as=1.74 pd=6.58  ps=13.16  $ twice the nfet for mobility

* ----------------------------------------------------------------------------
* Tail and input pair
* ----------------------------------------------------------------------------
Xm0  tail  clkb  VDD  VDD sky130_fd_pr__pfet_01v8 l=0.15 w=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74  $ wide switch, little Vsg lost at CM 1.0 V
Xm1  xp    INP   tail VDD sky130_fd_pr__pfet_01v8 l=0.15 w=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9  $ 3 mV sigma: 5.86 mV um sqrt(2/WL) = 2.4 mV at WL 12
Xm2  xn    INN   tail VDD sky130_fd_pr__pfet_01v8 l=0.15 w=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9  $ L 0.15 for low Vth, gm/ID 5 at CM 0.7 V, 13 at 1.0 V

* ----------------------------------------------------------------------------
* Regeneration
* ----------------------------------------------------------------------------
* set rises when INP > INN because xm2 then carries the larger current
Xm3  clear set   xp   VDD sky130_fd_pr__pfet_01v8 l=0.15 w=8  nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16  $ low Vth so it turns on early, 5.3 mV sigma over pair gain
Xm4  set   clear xn   VDD sky130_fd_pr__pfet_01v8 l=0.15 w=8  nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16  $ matches xm3
Xm5  clear set   VSS  VSS sky130_fd_pr__nfet_01v8 l=0.5  w=2  nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ 3.4 mV sigma, acts only after the pair has decided
Xm6  set   clear VSS  VSS sky130_fd_pr__nfet_01v8 l=0.5  w=2  nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ matches xm5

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
