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
xpr      cross    nbp      VDD      VDD  sky130_fd_pr__pfet_01v8  l=6.8   w=0.84  nf=1   ad=0.24  as=0.24  pd=2.26  ps=2.26   $ 0.25 uA crossover reference, long so that it barely follows VDD

* ----------------------------------------------------------------------------
* Integrator
* ----------------------------------------------------------------------------
* A low-threshold PMOS pair in weak inversion suits the output common mode of 0.4 to
* 0.9 V. Its drain on the OUTN side is the integrator node, so vint rises
* while OUTP sits above OUTN.
xia      mirror   OUTP     tail     VDD  sky130_fd_pr__pfet_01v8_lvt  l=4     w=20    nf=4   ad=2.9   as=3.6   pd=23.2  ps=28.8   $ WL 80 for under 1 mV sigma
xib      vint     OUTN     tail     VDD  sky130_fd_pr__pfet_01v8_lvt  l=4     w=20    nf=4   ad=2.9   as=3.6   pd=23.2  ps=28.8
xla      mirror   mirror   VSS      VSS  sky130_fd_pr__nfet_01v8  l=8     w=1     nf=1   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ near strong inversion, under the pair's gm; mirror pole near 2 MHz
xlb      vint     mirror   VSS      VSS  sky130_fd_pr__nfet_01v8  l=8     w=1     nf=1   ad=0.29  as=0.29  pd=2.58  ps=2.58

* 10 pF on VSS sets the low corner near 0.5 MHz at 600 uA
xci0     vint     VSS      sky130_fd_pr__cap_mim_m3_1       w=35 l=35
xci1     vint     VSS      sky130_fd_pr__cap_mim_m3_1       w=35 l=35
xci2     vint     VSS      sky130_fd_pr__cap_mim_m3_1       w=35 l=35
xci3     vint     VSS      sky130_fd_pr__cap_mim_m3_1       w=35 l=35

* ----------------------------------------------------------------------------
* Hold while DONE is low
* ----------------------------------------------------------------------------
* While DONE is low, xhp charges vint until xht, 0.6 of the INP sink,
* carries the 0.3 uA of xhs. The INP sink then carries about 0.5 uA, and
* the twin xc twice its 0.25 uA reference, so the INN sink is off. The search
* trims that state, and the loop is released from it. The integrator is
* off meanwhile, so the search sees no loop. The 10 pF needs some 40 uA to
* get there before the first trial bit; a plain diode on the reference took
* 7 us, an unlimited charge overshot by 0.6 V at fast_cold, and against a
* 1 uA discharge a 150 mV overshoot outlasted the search.
xht      hsense   vint     VSS      VSS  sky130_fd_pr__nfet_01v8_lvt  l=0.5   w=48    nf=12  ad=6.96  as=7.54  pd=55.7  ps=61.2
xhs      hsense   nbp      VDD      VDD  sky130_fd_pr__pfet_01v8  l=2.7   w=0.42  nf=1   ad=0.12  as=0.12  pd=1.42  ps=1.42   $ 0.3 uA
xhn      hgate    hsense   VSS      VSS  sky130_fd_pr__nfet_01v8  l=0.5   w=1     nf=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
xhl      hgate    nbp      VDD      VDD  sky130_fd_pr__pfet_01v8  l=2     w=2     nf=1   ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 2 uA load turns xhp off within a few ns
xhi      hlim     nbp      VDD      VDD  sky130_fd_pr__pfet_01v8  l=2     w=80    nf=16  ad=11.6  as=12.3  pd=92.6  ps=98.4   $ 80 uA at most, for slow_cold
xhe      hsrc     DONE     hlim     VDD  sky130_fd_pr__pfet_01v8  l=0.15  w=4     nf=1   ad=1.16  as=1.16  pd=8.58  ps=8.58   $ off once DONE rises
xhp      vint     hgate    hsrc     VDD  sky130_fd_pr__pfet_01v8  l=0.5   w=2     nf=1   ad=0.58  as=0.58  pd=4.58  ps=4.58
xhd      vint     VBN      hdis     VSS  sky130_fd_pr__nfet_01v8  l=0.5   w=1     nf=1   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ 5 uA against which xhp regulates, which takes back an overshoot in tens of ns
xhde     hdis     doneb    VSS      VSS  sky130_fd_pr__nfet_01v8  l=0.15  w=0.42  nf=1   ad=0.12  as=0.12  pd=1.42  ps=1.42
xhip     doneb    DONE     VDD      VDD  sky130_fd_pr__pfet_01v8  l=0.15  w=0.84  nf=1   ad=0.24  as=0.24  pd=2.26  ps=2.26
xhin     doneb    DONE     VSS      VSS  sky130_fd_pr__nfet_01v8  l=0.15  w=0.42  nf=1   ad=0.12  as=0.12  pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* INP sink and RSSI
* ----------------------------------------------------------------------------
* 5 um fingers keep vdsat near 0.17 V at 800 uA and -40 C, where INP sits at
* 0.40 V. Low threshold, because a regular device needed vint within 30 mV
* of the integrator's top at 600 uA and slow_hot.
xsp      INP      vint     spd      VSS  sky130_fd_pr__nfet_01v8_lvt  l=0.5   w=80    nf=16  ad=11.6  as=12.3  pd=92.6  ps=98.4
xspr     spd      VSS      VSS      sky130_fd_pr__res_high_po_5p73   l=1.76  $ 100 Ohm, 60 mV at 600 uA, takes a third off the sink's gm there
xsnd     INN      VSS      VSS      VSS  sky130_fd_pr__nfet_01v8_lvt  l=0.5   w=80    nf=16  ad=11.6  as=12.3  pd=92.6  ps=98.4   $ held off, matches the capacitance of xsp

* a tenth of xsp at the same length, on ten of its resistors in series,
* mirrored out by a wide PMOS pair
xrs      rssim    vint     rsd0     VSS  sky130_fd_pr__nfet_01v8_lvt  l=0.5   w=8     nf=2   ad=1.16  as=1.16  pd=9.16  ps=9.16
xrsr0    rsd0     rsd1     VSS      sky130_fd_pr__res_high_po_5p73   l=1.76
xrsr1    rsd1     rsd2     VSS      sky130_fd_pr__res_high_po_5p73   l=1.76
xrsr2    rsd2     rsd3     VSS      sky130_fd_pr__res_high_po_5p73   l=1.76
xrsr3    rsd3     rsd4     VSS      sky130_fd_pr__res_high_po_5p73   l=1.76
xrsr4    rsd4     rsd5     VSS      sky130_fd_pr__res_high_po_5p73   l=1.76
xrsr5    rsd5     rsd6     VSS      sky130_fd_pr__res_high_po_5p73   l=1.76
xrsr6    rsd6     rsd7     VSS      sky130_fd_pr__res_high_po_5p73   l=1.76
xrsr7    rsd7     rsd8     VSS      sky130_fd_pr__res_high_po_5p73   l=1.76
xrsr8    rsd8     rsd9     VSS      sky130_fd_pr__res_high_po_5p73   l=1.76
xrsr9    rsd9     VSS     VSS      sky130_fd_pr__res_high_po_5p73   l=1.76
xrd      rssim    rssim    VDD      VDD  sky130_fd_pr__pfet_01v8  l=1     w=40    nf=8   ad=5.8   as=6.5   pd=46.4  ps=52.2   $ 1 % current mismatch at 60 uA, and room for xrs
xro      RSSI     rssim    VDD      VDD  sky130_fd_pr__pfet_01v8  l=1     w=40    nf=8   ad=5.8   as=6.5   pd=46.4  ps=52.2

* ----------------------------------------------------------------------------
* INN sink
* ----------------------------------------------------------------------------
* xc is a twin of xsp on the 0.25 uA reference. Below the crossover, where
* xsp carries under 0.25 uA, the rest of the reference flows in the diode
* xdn and about 400 times that leaves INN. Above it xc starves the diode.
* The INN sink's ripple is the reference's relative ripple times its whole
* range, so the reference is a long device.
xc       cross    vint     cd       VSS  sky130_fd_pr__nfet_01v8_lvt  l=0.5   w=80    nf=16  ad=11.6  as=12.3  pd=92.6  ps=98.4
xcdr     cd       VSS      VSS      sky130_fd_pr__res_high_po_5p73   l=1.76
xdn      cross    cross    VSS      VSS  sky130_fd_pr__nfet_01v8  l=8     w=0.42  nf=1   ad=0.12  as=0.12  pd=1.42  ps=1.42
xsn      INN      cross    VSS      VSS  sky130_fd_pr__nfet_01v8  l=0.5   w=21    nf=5   ad=3.05  as=3.65  pd=25.2  ps=30.2   $ up to 150 uA
xspd     INP      VSS      VSS      VSS  sky130_fd_pr__nfet_01v8  l=0.5   w=21    nf=5   ad=3.05  as=3.65  pd=25.2  ps=30.2   $ held off, matches xsn

* ----------------------------------------------------------------------------
* Input clamps
* ----------------------------------------------------------------------------
* vf copies INP at a lower current density through an lvt follower of the
* CG gate line, about 0.1 V above INP at every corner. xcr sets the gate
* of the passive clamps one PMOS VSG below it, at a third of the clamp
* density. The clamps then start near vf, leak about 1 uA at the normal
* INP, and take the excess of the ones in an overload, where the CG device
* turns off. 2 pF holds their gate line through a run of ones, which it
* otherwise followed up through their gate capacitance.
xcf      VDD      VBCG     vf       VSS  sky130_fd_pr__nfet_01v8_lvt  l=0.15  w=0.42  nf=1   ad=0.12  as=0.12  pd=1.42  ps=1.42
xcr      vcl      vcl      vf       vf   sky130_fd_pr__pfet_01v8_lvt  l=0.35  w=36    nf=6   ad=5.22  as=5.97  pd=41.8  ps=47.6
xcs      vcl      vcsn     VSS      VSS  sky130_fd_pr__nfet_01v8  l=2     w=4     nf=1   ad=1.16  as=1.16  pd=8.58  ps=8.58   $ weak inversion, so it keeps 100 mV at vcl of 0.13 V
xcsd     vcsn     vcsn     VSS      VSS  sky130_fd_pr__nfet_01v8  l=2     w=4     nf=1   ad=1.16  as=1.16  pd=8.58  ps=8.58
xcsp     vcsn     nbp      VDD      VDD  sky130_fd_pr__pfet_01v8  l=4     w=0.42  nf=1   ad=0.12  as=0.12  pd=1.42  ps=1.42   $ about 0.25 uA
xccl     vcl      VSS      sky130_fd_pr__cap_mim_m3_1       w=32 l=32
xclp     VSS      vcl      INP      INP  sky130_fd_pr__pfet_01v8_lvt  l=0.35  w=120   nf=24  ad=17.4  as=18.1  pd=139   ps=145
xcln     VSS      vcl      INN      INN  sky130_fd_pr__pfet_01v8_lvt  l=0.35  w=120   nf=24  ad=17.4  as=18.1  pd=139   ps=145

* While DONE is low an amplifier holds INP some 45 mV above vf with its own
* NMOS, so the whole ones current of the brightest light finds a path
* before the loop runs. At fast_cold vf sits at the normal INP, and a
* comparison at vf itself had the amplifier sink current during the search
* and let it go when DONE rose (offset up to 200 mV in the link bench).
* Once DONE rises the amplifier is off and its NMOS gate sits at VSS.
xqt      qtail    nbp      qon      VDD  sky130_fd_pr__pfet_01v8  l=2     w=2     nf=1   ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 2 uA
xqe      qon      DONE     VDD      VDD  sky130_fd_pr__pfet_01v8  l=0.15  w=1     nf=1   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ tail enable
xq1      qmir     INP      qtail    VDD  sky130_fd_pr__pfet_01v8  l=0.5   w=4     nf=1   ad=1.16  as=1.16  pd=8.58  ps=8.58   $ four times xq2, so it trips some 45 mV above vf
xq2      qgate    vf       qtail    VDD  sky130_fd_pr__pfet_01v8  l=0.5   w=1     nf=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
xq3      qmir     qmir     VSS      VSS  sky130_fd_pr__nfet_01v8  l=0.5   w=1     nf=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
xq4      qgate    qmir     VSS      VSS  sky130_fd_pr__nfet_01v8  l=0.5   w=1     nf=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
xqoff    qgate    DONE     VSS      VSS  sky130_fd_pr__nfet_01v8  l=0.15  w=0.42  nf=1   ad=0.12  as=0.12  pd=1.42  ps=1.42
xqc      INP      qgate    VSS      VSS  sky130_fd_pr__nfet_01v8  l=0.15  w=20    nf=4   ad=2.9   as=3.6   pd=23.2  ps=28.8   $ 1.1 mA at 0.3 V of VDS
xqcd     INN      VSS      VSS      VSS  sky130_fd_pr__nfet_01v8  l=0.15  w=20    nf=4   ad=2.9   as=3.6   pd=23.2  ps=28.8   $ held off, matches xqc

.ends dcloop
