* dcloop
* ============================================================================
* dcloop.spice  DC cancellation loop, RSSI and input clamps
* ============================================================================

.subckt dcloop VDD VSS OUTP OUTN INP INN DONE RSSI VBN VBCG

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* VBN is the postamp's reference line (19.5 uA in a w = 4, l = 0.5 diode)
xnb      nbp      VBN      VSS      VSS  sky130_fd_pr__nfet_01v8  l=0.5   w=0.42  nf=1   ad=0.12  as=0.12  pd=1.42  ps=1.42   $ 2 uA into the PMOS diode
xpb      nbp      nbp      VDD      VDD  sky130_fd_pr__pfet_01v8  l=2     w=2     nf=1   ad=0.58  as=0.58  pd=4.58  ps=4.58   $ PMOS reference of the loop
xpt      tsrc     nbp      VDD      VDD  sky130_fd_pr__pfet_01v8  l=5     w=0.42  nf=1   ad=0.12  as=0.12  pd=1.42  ps=1.42   $ integrator tail, about 0.16 uA
xte      tail     doneb    tsrc     VDD  sky130_fd_pr__pfet_01v8  l=0.15  w=0.42  nf=1   ad=0.12  as=0.12  pd=1.42  ps=1.42   $ integrator off while DONE is low
xpr      cross    nbp      VDD      VDD  sky130_fd_pr__pfet_01v8  l=1.7   w=0.42  nf=1   ad=0.12  as=0.12  pd=1.42  ps=1.42   $ 0.5 uA crossover reference

* ----------------------------------------------------------------------------
* Integrator
* ----------------------------------------------------------------------------
* A low-threshold PMOS pair in weak inversion suits the output common mode of 0.4 to
* 0.9 V. Its drain on the OUTN side is the integrator node, so vint rises
* while OUTP sits above OUTN.
xia      mirror   OUTP     tail     VDD  sky130_fd_pr__pfet_01v8_lvt  l=4     w=10    nf=2   ad=1.45  as=1.45  pd=11.16 ps=11.16  $ WL 40 for 1.3 mV sigma
xib      vint     OUTN     tail     VDD  sky130_fd_pr__pfet_01v8_lvt  l=4     w=10    nf=2   ad=1.45  as=1.45  pd=11.16 ps=11.16
xla      mirror   mirror   VSS      VSS  sky130_fd_pr__nfet_01v8  l=4     w=1     nf=1   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ near strong inversion, half the pair gm; mirror pole above 2 MHz
xlb      vint     mirror   VSS      VSS  sky130_fd_pr__nfet_01v8  l=4     w=1     nf=1   ad=0.29  as=0.29  pd=2.58  ps=2.58

* 10 pF on VSS sets the low corner near 0.5 MHz at 600 uA
xci0     vint     VSS      sky130_fd_pr__cap_mim_m3_1       w=35 l=35
xci1     vint     VSS      sky130_fd_pr__cap_mim_m3_1       w=35 l=35
xci2     vint     VSS      sky130_fd_pr__cap_mim_m3_1       w=35 l=35
xci3     vint     VSS      sky130_fd_pr__cap_mim_m3_1       w=35 l=35

* ----------------------------------------------------------------------------
* Hold while DONE is low
* ----------------------------------------------------------------------------
* While DONE is low, xhp charges vint until xc takes nearly all of the
* 0.5 uA reference and the crossover node falls to the threshold of xhn.
* The INP sink then copies about 0.5 uA and the INN sink almost nothing,
* the search trims that state, and the loop is released from it. The
* integrator is off meanwhile, so the search sees no loop. The 10 pF
* needs some 20 uA to get there before the first trial bit; a plain diode
* on the reference took 7 us.
xhn      hgate    cross    VSS      VSS  sky130_fd_pr__nfet_01v8_lvt  l=0.5   w=1     nf=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
xhl      hgate    nbp      VDD      VDD  sky130_fd_pr__pfet_01v8  l=2     w=0.42  nf=1   ad=0.12  as=0.12  pd=1.42  ps=1.42   $ 0.4 uA load
xhe      hsrc     DONE     VDD      VDD  sky130_fd_pr__pfet_01v8  l=0.15  w=4     nf=1   ad=1.16  as=1.16  pd=8.58  ps=8.58   $ off once DONE rises
xhp      vint     hgate    hsrc     VDD  sky130_fd_pr__pfet_01v8  l=0.5   w=2     nf=1   ad=0.58  as=0.58  pd=4.58  ps=4.58   $ tens of uA while hgate is low
xhd      vint     VBN      hdis     VSS  sky130_fd_pr__nfet_01v8  l=8     w=0.42  nf=1   ad=0.12  as=0.12  pd=1.42  ps=1.42   $ 0.13 uA against which xhp regulates
xhde     hdis     doneb    VSS      VSS  sky130_fd_pr__nfet_01v8  l=0.15  w=0.42  nf=1   ad=0.12  as=0.12  pd=1.42  ps=1.42
xhip     doneb    DONE     VDD      VDD  sky130_fd_pr__pfet_01v8  l=0.15  w=0.84  nf=1   ad=0.24  as=0.24  pd=2.26  ps=2.26
xhin     doneb    DONE     VSS      VSS  sky130_fd_pr__nfet_01v8  l=0.15  w=0.42  nf=1   ad=0.12  as=0.12  pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* INP sink and RSSI
* ----------------------------------------------------------------------------
* 5 um fingers keep vdsat near 0.17 V at 800 uA and -40 C, where INP sits at 0.40 V
xsp      INP      vint     VSS      VSS  sky130_fd_pr__nfet_01v8  l=0.5   w=80    nf=16  ad=11.6  as=12.3  pd=92.6  ps=98.4
xsnd     INN      VSS      VSS      VSS  sky130_fd_pr__nfet_01v8  l=0.5   w=80    nf=16  ad=11.6  as=12.3  pd=92.6  ps=98.4   $ held off, matches the capacitance of xsp

* a tenth of xsp at the same length, mirrored out by a wide PMOS pair
xrs      rssim    vint     VSS      VSS  sky130_fd_pr__nfet_01v8  l=0.5   w=8     nf=2   ad=1.16  as=1.16  pd=9.16  ps=9.16
xrd      rssim    rssim    VDD      VDD  sky130_fd_pr__pfet_01v8  l=1     w=20    nf=4   ad=2.9   as=3.6   pd=23.2  ps=28.8   $ 1 % current mismatch at 60 uA
xro      RSSI     rssim    VDD      VDD  sky130_fd_pr__pfet_01v8  l=1     w=20    nf=4   ad=2.9   as=3.6   pd=23.2  ps=28.8

* ----------------------------------------------------------------------------
* INN sink
* ----------------------------------------------------------------------------
* xc is a twin of xsp on the 0.5 uA reference. Below the crossover, where
* xsp carries under 0.5 uA, the rest of the reference flows in the diode
* xdn and about 200 times that leaves INN. Above it xc starves the diode.
xc       cross    vint     VSS      VSS  sky130_fd_pr__nfet_01v8  l=0.5   w=80    nf=16  ad=11.6  as=12.3  pd=92.6  ps=98.4
xdn      cross    cross    VSS      VSS  sky130_fd_pr__nfet_01v8  l=2     w=0.42  nf=1   ad=0.12  as=0.12  pd=1.42  ps=1.42
xsn      INN      cross    VSS      VSS  sky130_fd_pr__nfet_01v8  l=0.5   w=21    nf=5   ad=3.05  as=3.65  pd=25.2  ps=30.2   $ up to 100 uA
xspd     INP      VSS      VSS      VSS  sky130_fd_pr__nfet_01v8  l=0.5   w=21    nf=5   ad=3.05  as=3.65  pd=25.2  ps=30.2   $ held off, matches xsn

* ----------------------------------------------------------------------------
* Input clamps
* ----------------------------------------------------------------------------
* vf copies INP at a lower current density through an lvt follower of the
* CG gate line, about 0.1 V above INP at every corner. xcr sets the gate
* of the passive clamps one PMOS VSG below it. They take the excess of the
* ones in an overload, where the CG device turns off, and leak under 1 uA
* at the normal INP.
xcf      VDD      VBCG     vf       VSS  sky130_fd_pr__nfet_01v8_lvt  l=0.15  w=0.42  nf=1   ad=0.12  as=0.12  pd=1.42  ps=1.42
xcr      vcl      vcl      vf       vf   sky130_fd_pr__pfet_01v8_lvt  l=0.35  w=18    nf=3   ad=2.61  as=3.36  pd=20.9  ps=26.7   $ a third of the clamp density
xcs      vcl      VBN      VSS      VSS  sky130_fd_pr__nfet_01v8  l=4     w=0.42  nf=1   ad=0.12  as=0.12  pd=1.42  ps=1.42   $ about 0.25 uA
xclp     VSS      vcl      INP      INP  sky130_fd_pr__pfet_01v8_lvt  l=0.35  w=60    nf=12  ad=8.7   as=9.4   pd=69.5  ps=75.3   $ 3 decades from leakage to overload at 85 C
xcln     VSS      vcl      INN      INN  sky130_fd_pr__pfet_01v8_lvt  l=0.35  w=60    nf=12  ad=8.7   as=9.4   pd=69.5  ps=75.3

* While DONE is low an amplifier holds INP at vf with its own NMOS, so the
* whole ones current of the brightest light finds a path before the loop
* runs. Once DONE rises the amplifier is off and its NMOS gate sits at VSS.
xqt      qtail    nbp      qon      VDD  sky130_fd_pr__pfet_01v8  l=2     w=2     nf=1   ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 2 uA
xqe      qon      DONE     VDD      VDD  sky130_fd_pr__pfet_01v8  l=0.15  w=1     nf=1   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ tail enable
xq1      qmir     INP      qtail    VDD  sky130_fd_pr__pfet_01v8  l=0.5   w=4     nf=1   ad=1.16  as=1.16  pd=8.58  ps=8.58
xq2      qgate    vf       qtail    VDD  sky130_fd_pr__pfet_01v8  l=0.5   w=4     nf=1   ad=1.16  as=1.16  pd=8.58  ps=8.58
xq3      qmir     qmir     VSS      VSS  sky130_fd_pr__nfet_01v8  l=0.5   w=1     nf=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
xq4      qgate    qmir     VSS      VSS  sky130_fd_pr__nfet_01v8  l=0.5   w=1     nf=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
xqoff    qgate    DONE     VSS      VSS  sky130_fd_pr__nfet_01v8  l=0.15  w=0.42  nf=1   ad=0.12  as=0.12  pd=1.42  ps=1.42
xqc      INP      qgate    VSS      VSS  sky130_fd_pr__nfet_01v8  l=0.15  w=20    nf=4   ad=2.9   as=3.6   pd=23.2  ps=28.8   $ 1.1 mA at 0.3 V of VDS
xqcd     INN      VSS      VSS      VSS  sky130_fd_pr__nfet_01v8  l=0.15  w=20    nf=4   ad=2.9   as=3.6   pd=23.2  ps=28.8   $ held off, matches xqc

.ends dcloop
