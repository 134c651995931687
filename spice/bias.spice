* bias
*******************************************************************************
* bias.spice  Constant-gm bias reference and 20 uA sources
*******************************************************************************

* The PMOS diode xmp1 (VBP) is W/L = 60/3 in six 10 um fingers and carries
* 19.5 uA at tt. DAC unit sources are ratioed to it at the same L.

.subckt bias VDD VSS VBP VBN_TIA VBCG VBN_PA VBN_BUF

*------------------------------------------------------------------------------
* Beta multiplier
*------------------------------------------------------------------------------

* NMOS pair, K = 16 unit devices
xmn1     nref     nref     VSS      VSS  sky130_fd_pr__nfet_01v8  l=6       w=30      nf=3      ad=5.80   as=5.80   pd=41.16  ps=41.16  $ long L keeps VGS low at ss -40 C, gm/ID 11
xmn2_0   VBP      nref     nres     VSS  sky130_fd_pr__nfet_01v8  l=6       w=30      nf=3      ad=5.80   as=5.80   pd=41.16  ps=41.16  $ L = 6 halves DIBL, sets supply sensitivity
xmn2_1   VBP      nref     nres     VSS  sky130_fd_pr__nfet_01v8  l=6       w=30      nf=3      ad=5.80   as=5.80   pd=41.16  ps=41.16
xmn2_2   VBP      nref     nres     VSS  sky130_fd_pr__nfet_01v8  l=6       w=30      nf=3      ad=5.80   as=5.80   pd=41.16  ps=41.16
xmn2_3   VBP      nref     nres     VSS  sky130_fd_pr__nfet_01v8  l=6       w=30      nf=3      ad=5.80   as=5.80   pd=41.16  ps=41.16
xmn2_4   VBP      nref     nres     VSS  sky130_fd_pr__nfet_01v8  l=6       w=30      nf=3      ad=5.80   as=5.80   pd=41.16  ps=41.16
xmn2_5   VBP      nref     nres     VSS  sky130_fd_pr__nfet_01v8  l=6       w=30      nf=3      ad=5.80   as=5.80   pd=41.16  ps=41.16
xmn2_6   VBP      nref     nres     VSS  sky130_fd_pr__nfet_01v8  l=6       w=30      nf=3      ad=5.80   as=5.80   pd=41.16  ps=41.16
xmn2_7   VBP      nref     nres     VSS  sky130_fd_pr__nfet_01v8  l=6       w=30      nf=3      ad=5.80   as=5.80   pd=41.16  ps=41.16
xmn2_8   VBP      nref     nres     VSS  sky130_fd_pr__nfet_01v8  l=6       w=30      nf=3      ad=5.80   as=5.80   pd=41.16  ps=41.16
xmn2_9   VBP      nref     nres     VSS  sky130_fd_pr__nfet_01v8  l=6       w=30      nf=3      ad=5.80   as=5.80   pd=41.16  ps=41.16
xmn2_10  VBP      nref     nres     VSS  sky130_fd_pr__nfet_01v8  l=6       w=30      nf=3      ad=5.80   as=5.80   pd=41.16  ps=41.16
xmn2_11  VBP      nref     nres     VSS  sky130_fd_pr__nfet_01v8  l=6       w=30      nf=3      ad=5.80   as=5.80   pd=41.16  ps=41.16
xmn2_12  VBP      nref     nres     VSS  sky130_fd_pr__nfet_01v8  l=6       w=30      nf=3      ad=5.80   as=5.80   pd=41.16  ps=41.16
xmn2_13  VBP      nref     nres     VSS  sky130_fd_pr__nfet_01v8  l=6       w=30      nf=3      ad=5.80   as=5.80   pd=41.16  ps=41.16
xmn2_14  VBP      nref     nres     VSS  sky130_fd_pr__nfet_01v8  l=6       w=30      nf=3      ad=5.80   as=5.80   pd=41.16  ps=41.16
xmn2_15  VBP      nref     nres     VSS  sky130_fd_pr__nfet_01v8  l=6       w=30      nf=3      ad=5.80   as=5.80   pd=41.16  ps=41.16

* degeneration, about 7 kOhm
xr       nres     VSS      VSS      sky130_fd_pr__res_high_po_0p35   l=6.0  $ sets 19.5 uA at tt

* PMOS mirror, diode on the resistor branch
xmp1     VBP      VBP      VDD      VDD  sky130_fd_pr__pfet_01v8  l=3       w=60      nf=6      ad=8.70   as=11.60  pd=61.74  ps=82.32  $ gm/ID 10.6, L = 3 balances rout and settling
xmp2     nref     VBP      VDD      VDD  sky130_fd_pr__pfet_01v8  l=3       w=60      nf=6      ad=8.70   as=11.60  pd=61.74  ps=82.32  $ matches xmp1

*------------------------------------------------------------------------------
* Output sources
*------------------------------------------------------------------------------

* Each is a copy of xmp1 and keeps 1.4 % from 0.3 V to VDD - 0.35 V at 1.62 V.
xmp3     VBN_TIA  VBP      VDD      VDD  sky130_fd_pr__pfet_01v8  l=3       w=60      nf=6      ad=8.70   as=11.60  pd=61.74  ps=82.32  $ TIA
xmp4     VBCG     VBP      VDD      VDD  sky130_fd_pr__pfet_01v8  l=3       w=60      nf=6      ad=8.70   as=11.60  pd=61.74  ps=82.32  $ common gate
xmp5     VBN_PA   VBP      VDD      VDD  sky130_fd_pr__pfet_01v8  l=3       w=60      nf=6      ad=8.70   as=11.60  pd=61.74  ps=82.32  $ post amplifier
xmp6     VBN_BUF  VBP      VDD      VDD  sky130_fd_pr__pfet_01v8  l=3       w=60      nf=6      ad=8.70   as=11.60  pd=61.74  ps=82.32  $ output buffer

*------------------------------------------------------------------------------
* Start-up
*------------------------------------------------------------------------------

* The MIM capacitor lifts kick with a fast supply edge, which the weak
* pull-up alone cannot do because its channel charge drags kick below VSS.
* Once nref rises, xmns2 holds kick at VSS and only the 0.5 uA of xmps flows.
xmps     kick     VSS      VDD      VDD  sky130_fd_pr__pfet_01v8  l=20      w=0.42    nf=1      ad=0.12   as=0.12   pd=1.42   ps=1.42  $ weak pull-up, 0.3 to 1 uA
xmns2    kick     nref     VSS      VSS  sky130_fd_pr__nfet_01v8  l=0.5     w=5       nf=1      ad=1.45   as=1.45   pd=10.58  ps=10.58  $ sinks 10x the pull-up
xmns1    VBP      kick     VSS      VSS  sky130_fd_pr__nfet_01v8  l=0.5     w=1       nf=1      ad=0.29   as=0.29   pd=2.58   ps=2.58  $ pulls VBP low until the loop runs
xck      VDD      kick     sky130_fd_pr__cap_mim_m3_1       w=10 l=10  $ 200 fF, discharged by xmns2 in 30 ns

.ends bias
