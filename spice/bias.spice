* bias
* ============================================================================
* bias.spice  Constant-gm bias reference and 20 uA sources
* ============================================================================

* The PMOS diode xmp1 (VBP) is W/L = 60/3 in six 10 um fingers and carries
* 19.5 uA at tt. The offset DAC has its own diode, fed by the NMOS sink IDAC.

.subckt bias VDD VSS VBN_TIA VBCG VBN_PA VBN_BUF IDAC

* ----------------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------------

* The loop runs on its own gate line vbpl. Keeping the output mirrors and the
* DAC off it cuts the loop time constant from 107 ns to about 39 ns at tt.

* NMOS pair, K = 16 unit devices
xmn1     nref     nref     VSS      VSS  sky130_fd_pr__nfet_01v8  l=3       w=15      nf=3       ad=2.90   as=2.90   pd=21.16  ps=21.16  $ L = 3 quarters the nref gate area against L = 6
xmn2_0   vbpl     nref     nres     VSS  sky130_fd_pr__nfet_01v8  l=3       w=15      nf=3       ad=2.90   as=2.90   pd=21.16  ps=21.16  $ matches xmn1
xmn2_1   vbpl     nref     nres     VSS  sky130_fd_pr__nfet_01v8  l=3       w=15      nf=3       ad=2.90   as=2.90   pd=21.16  ps=21.16
xmn2_2   vbpl     nref     nres     VSS  sky130_fd_pr__nfet_01v8  l=3       w=15      nf=3       ad=2.90   as=2.90   pd=21.16  ps=21.16
xmn2_3   vbpl     nref     nres     VSS  sky130_fd_pr__nfet_01v8  l=3       w=15      nf=3       ad=2.90   as=2.90   pd=21.16  ps=21.16
xmn2_4   vbpl     nref     nres     VSS  sky130_fd_pr__nfet_01v8  l=3       w=15      nf=3       ad=2.90   as=2.90   pd=21.16  ps=21.16
xmn2_5   vbpl     nref     nres     VSS  sky130_fd_pr__nfet_01v8  l=3       w=15      nf=3       ad=2.90   as=2.90   pd=21.16  ps=21.16
xmn2_6   vbpl     nref     nres     VSS  sky130_fd_pr__nfet_01v8  l=3       w=15      nf=3       ad=2.90   as=2.90   pd=21.16  ps=21.16
xmn2_7   vbpl     nref     nres     VSS  sky130_fd_pr__nfet_01v8  l=3       w=15      nf=3       ad=2.90   as=2.90   pd=21.16  ps=21.16
xmn2_8   vbpl     nref     nres     VSS  sky130_fd_pr__nfet_01v8  l=3       w=15      nf=3       ad=2.90   as=2.90   pd=21.16  ps=21.16
xmn2_9   vbpl     nref     nres     VSS  sky130_fd_pr__nfet_01v8  l=3       w=15      nf=3       ad=2.90   as=2.90   pd=21.16  ps=21.16
xmn2_10  vbpl     nref     nres     VSS  sky130_fd_pr__nfet_01v8  l=3       w=15      nf=3       ad=2.90   as=2.90   pd=21.16  ps=21.16
xmn2_11  vbpl     nref     nres     VSS  sky130_fd_pr__nfet_01v8  l=3       w=15      nf=3       ad=2.90   as=2.90   pd=21.16  ps=21.16
xmn2_12  vbpl     nref     nres     VSS  sky130_fd_pr__nfet_01v8  l=3       w=15      nf=3       ad=2.90   as=2.90   pd=21.16  ps=21.16
xmn2_13  vbpl     nref     nres     VSS  sky130_fd_pr__nfet_01v8  l=3       w=15      nf=3       ad=2.90   as=2.90   pd=21.16  ps=21.16
xmn2_14  vbpl     nref     nres     VSS  sky130_fd_pr__nfet_01v8  l=3       w=15      nf=3       ad=2.90   as=2.90   pd=21.16  ps=21.16
xmn2_15  vbpl     nref     nres     VSS  sky130_fd_pr__nfet_01v8  l=3       w=15      nf=3       ad=2.90   as=2.90   pd=21.16  ps=21.16

* degeneration, about 6.3 kOhm
xr       nres     VSS      VSS      sky130_fd_pr__res_high_po_0p35   l=5.45  $ sets 19.5 uA at the outputs at tt

* The drain of xmn2 follows VDD, and its DIBL raises the current by about
* 6 %/V. About 1.3 uA from VDD into nres takes back the same amount, and
* tracks xr because both are the same poly.
xrcomp   VDD      nres     VSS      sky130_fd_pr__res_high_po_0p35   l=1100  $ about 1.2 MOhm, sets supply sensitivity near 0

* PMOS mirror, diode on the resistor branch
xmpd     vbpl     vbpl     VDD      VDD  sky130_fd_pr__pfet_01v8  l=3       w=60      nf=6       ad=8.70   as=11.60  pd=61.74  ps=82.32  $ same as xmp1, keeps the xmn2 drain headroom at ss -40 C
xmp2     nref     vbpl     VDD      VDD  sky130_fd_pr__pfet_01v8  l=3       w=60      nf=6       ad=8.70   as=11.60  pd=61.74  ps=82.32  $ matches xmpd

* ----------------------------------------------------------------------------
* Output sources
* ----------------------------------------------------------------------------

* xmn3 copies the loop current into the diode xmp1, which sets VBP for the
* output sources and the DAC.
xmn3     VBP      nref     VSS      VSS  sky130_fd_pr__nfet_01v8  l=6       w=26      nf=3       ad=5.03   as=5.03   pd=35.83  ps=35.83  $ L = 6 for low DIBL at the VBP drain, W trimmed for 19.5 uA
xmp1     VBP      VBP      VDD      VDD  sky130_fd_pr__pfet_01v8  l=3       w=60      nf=6       ad=8.70   as=11.60  pd=61.74  ps=82.32  $ gm/ID 10.6, geometry fixed by the DAC ratio

* Each is a copy of xmp1 and keeps 1.4 % from 0.3 V to VDD - 0.35 V at 1.62 V.
xmp3     VBN_TIA  VBP      VDD      VDD  sky130_fd_pr__pfet_01v8  l=3       w=60      nf=6       ad=8.70   as=11.60  pd=61.74  ps=82.32  $ TIA
xmp4     VBCG     VBP      VDD      VDD  sky130_fd_pr__pfet_01v8  l=3       w=60      nf=6       ad=8.70   as=11.60  pd=61.74  ps=82.32  $ common gate
xmp5     VBN_PA   VBP      VDD      VDD  sky130_fd_pr__pfet_01v8  l=3       w=60      nf=6       ad=8.70   as=11.60  pd=61.74  ps=82.32  $ post amplifier
xmp6     VBN_BUF  VBP      VDD      VDD  sky130_fd_pr__pfet_01v8  l=3       w=60      nf=6       ad=8.70   as=11.60  pd=61.74  ps=82.32  $ output buffer

* DAC diode feed, a copy of xmn1 at 0.3 of its width
xmidac   IDAC     nref     VSS      VSS  sky130_fd_pr__nfet_01v8  l=3       w=4.5     nf=1       ad=1.31   as=1.31   pd=9.58   ps=9.58  $ 5.8 uA into 16 DAC half cells

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------

* The MIM capacitor lifts kick with a fast supply edge, which the weak
* pull-up alone cannot do because its channel charge drags kick below VSS.
* Once nref rises, xmns2 holds kick at VSS and only the 0.5 uA of xmps flows.
xmps     kick     VSS      VDD      VDD  sky130_fd_pr__pfet_01v8  l=20      w=0.42    nf=1      ad=0.12   as=0.12   pd=1.42   ps=1.42  $ weak pull-up, 0.3 to 1 uA
xmns2    kick     nref     VSS      VSS  sky130_fd_pr__nfet_01v8  l=0.5     w=5       nf=1      ad=1.45   as=1.45   pd=10.58  ps=10.58  $ sinks 10x the pull-up
xmns1    vbpl     kick     VSS      VSS  sky130_fd_pr__nfet_01v8  l=0.5     w=1       nf=1      ad=0.29   as=0.29   pd=2.58   ps=2.58  $ pulls vbpl low until the loop runs
xck      VDD      kick     sky130_fd_pr__cap_mim_m3_1       w=10 l=10  $ 200 fF, discharged by xmns2 in 30 ns

.ends bias
