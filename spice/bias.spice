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
* DAC off it, and the pair at L = 1.5, keep the loop time constant short.

* NMOS pair, K = 16 unit devices
xmn1     nref     nref     VSS      VSS  sky130_fd_pr__nfet_01v8  l=1.5     w=7.5     nf=2       ad=1.63   as=1.63   pd=12.12  ps=12.12  $ L = 1.5 cuts the nref gate area to a sixteenth of L = 6
xmn2_0   vbpl     nref     nres     VSS  sky130_fd_pr__nfet_01v8  l=1.5     w=7.5     nf=2       ad=1.63   as=1.63   pd=12.12  ps=12.12  $ matches xmn1
xmn2_1   vbpl     nref     nres     VSS  sky130_fd_pr__nfet_01v8  l=1.5     w=7.5     nf=2       ad=1.63   as=1.63   pd=12.12  ps=12.12
xmn2_2   vbpl     nref     nres     VSS  sky130_fd_pr__nfet_01v8  l=1.5     w=7.5     nf=2       ad=1.63   as=1.63   pd=12.12  ps=12.12
xmn2_3   vbpl     nref     nres     VSS  sky130_fd_pr__nfet_01v8  l=1.5     w=7.5     nf=2       ad=1.63   as=1.63   pd=12.12  ps=12.12
xmn2_4   vbpl     nref     nres     VSS  sky130_fd_pr__nfet_01v8  l=1.5     w=7.5     nf=2       ad=1.63   as=1.63   pd=12.12  ps=12.12
xmn2_5   vbpl     nref     nres     VSS  sky130_fd_pr__nfet_01v8  l=1.5     w=7.5     nf=2       ad=1.63   as=1.63   pd=12.12  ps=12.12
xmn2_6   vbpl     nref     nres     VSS  sky130_fd_pr__nfet_01v8  l=1.5     w=7.5     nf=2       ad=1.63   as=1.63   pd=12.12  ps=12.12
xmn2_7   vbpl     nref     nres     VSS  sky130_fd_pr__nfet_01v8  l=1.5     w=7.5     nf=2       ad=1.63   as=1.63   pd=12.12  ps=12.12
xmn2_8   vbpl     nref     nres     VSS  sky130_fd_pr__nfet_01v8  l=1.5     w=7.5     nf=2       ad=1.63   as=1.63   pd=12.12  ps=12.12
xmn2_9   vbpl     nref     nres     VSS  sky130_fd_pr__nfet_01v8  l=1.5     w=7.5     nf=2       ad=1.63   as=1.63   pd=12.12  ps=12.12
xmn2_10  vbpl     nref     nres     VSS  sky130_fd_pr__nfet_01v8  l=1.5     w=7.5     nf=2       ad=1.63   as=1.63   pd=12.12  ps=12.12
xmn2_11  vbpl     nref     nres     VSS  sky130_fd_pr__nfet_01v8  l=1.5     w=7.5     nf=2       ad=1.63   as=1.63   pd=12.12  ps=12.12
xmn2_12  vbpl     nref     nres     VSS  sky130_fd_pr__nfet_01v8  l=1.5     w=7.5     nf=2       ad=1.63   as=1.63   pd=12.12  ps=12.12
xmn2_13  vbpl     nref     nres     VSS  sky130_fd_pr__nfet_01v8  l=1.5     w=7.5     nf=2       ad=1.63   as=1.63   pd=12.12  ps=12.12
xmn2_14  vbpl     nref     nres     VSS  sky130_fd_pr__nfet_01v8  l=1.5     w=7.5     nf=2       ad=1.63   as=1.63   pd=12.12  ps=12.12
xmn2_15  vbpl     nref     nres     VSS  sky130_fd_pr__nfet_01v8  l=1.5     w=7.5     nf=2       ad=1.63   as=1.63   pd=12.12  ps=12.12

* degeneration, about 6.3 kOhm
xr       nres     VSS      VSS      sky130_fd_pr__res_high_po_0p35   l=5.41  $ sets 19.4 uA in the loop at tt

* The drain of xmn2 follows VDD, and its DIBL raises the current with the
* supply. About 1.9 uA from VDD into nres takes back the same amount, and
* tracks xr because both are the same poly.
xrcomp   VDD      nres     VSS      sky130_fd_pr__res_high_po_0p35   l=800   $ about 0.9 MOhm, sets supply sensitivity near -1 %/V

* PMOS mirror, diode on the resistor branch
xmpd     vbpl     vbpl     VDD      VDD  sky130_fd_pr__pfet_01v8  l=3       w=60      nf=6       ad=8.70   as=11.60  pd=61.74  ps=82.32  $ same as xmp1, keeps the xmn2 drain headroom at ss -40 C
xmp2     nref     vbpl     VDD      VDD  sky130_fd_pr__pfet_01v8  l=3       w=60      nf=6       ad=8.70   as=11.60  pd=61.74  ps=82.32  $ matches xmpd

* ----------------------------------------------------------------------------
* Output sources
* ----------------------------------------------------------------------------

* xmn3 copies the loop current into the diode xmp1, which sets VBP for the
* output sources and the DAC.
xmn3     VBP      nref     VSS      VSS  sky130_fd_pr__nfet_01v8  l=6       w=21.6    nf=3       ad=4.18   as=4.18   pd=29.96  ps=29.96  $ L = 6 for low DIBL at the VBP drain, W trimmed for 19.5 uA
xmp1     VBP      VBP      VDD      VDD  sky130_fd_pr__pfet_01v8  l=3       w=60      nf=6       ad=8.70   as=11.60  pd=61.74  ps=82.32  $ gm/ID 10.6, same geometry as the output sources

* Each is a copy of xmp1 and keeps 1.4 % from 0.3 V to VDD - 0.35 V at 1.62 V.
xmp3     VBN_TIA  VBP      VDD      VDD  sky130_fd_pr__pfet_01v8  l=3       w=54      nf=6       ad=7.83   as=10.44  pd=55.74  ps=74.32  $ TIA, 0.9 of the others: 290 uA in each sink
xmp4     VBCG     VBP      VDD      VDD  sky130_fd_pr__pfet_01v8  l=3       w=60      nf=6       ad=8.70   as=11.60  pd=61.74  ps=82.32  $ common gate
xmp5     VBN_PA   VBP      VDD      VDD  sky130_fd_pr__pfet_01v8  l=3       w=60      nf=6       ad=8.70   as=11.60  pd=61.74  ps=82.32  $ post amplifier
xmp6     VBN_BUF  VBP      VDD      VDD  sky130_fd_pr__pfet_01v8  l=3       w=60      nf=6       ad=8.70   as=11.60  pd=61.74  ps=82.32  $ output buffer

* DAC diode feed, long like xmn3 so that it tracks the output lines and
* its drain on the DAC gate line adds little supply dependence
xmidac   IDAC     nref     VSS      VSS  sky130_fd_pr__nfet_01v8  l=6       w=13.1    nf=2       ad=2.85   as=2.85   pd=20.52  ps=20.52  $ 11.8 uA into 32 DAC half cells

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

* VBP and the DAC gate line start at VDD, and xmn3 and xmidac alone slew
* them down in about 250 ns at slow_cold. Pulling both lines low while kick
* is high lets their diodes settle them from below, which is fast.
xmns3    VBP      kick     VSS      VSS  sky130_fd_pr__nfet_01v8  l=0.5     w=1       nf=1      ad=0.29   as=0.29   pd=2.58   ps=2.58  $ VBP slews in 20 ns
xmns4    IDAC     kick     VSS      VSS  sky130_fd_pr__nfet_01v8  l=0.5     w=0.42    nf=1      ad=0.12   as=0.12   pd=1.42   ps=1.42  $ DAC gate line, about 1.3 pF

.ends bias
