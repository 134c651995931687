* dcloop
* ============================================================================
* dcloop.spice  DC cancellation loop, RSSI and high-light detector
* ============================================================================

.subckt dcloop VDD VSS OUTP OUTN INP INN DONE RSSI VBN VBCG VBN_TIA HL

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* VBN is the postamp's reference line (19.5 uA in a w = 4, l = 0.5 diode)
xnb      nbp      VBN      VSS      VSS  sky130_fd_pr__nfet_01v8  l=0.5   w=0.42  nf=1   ad=0.12  as=0.12  pd=1.42  ps=1.42   $ 2 uA into the PMOS diode
xpb      nbp      nbp      VDD      VDD  sky130_fd_pr__pfet_01v8  l=2     w=2     nf=1   ad=0.58  as=0.58  pd=4.58  ps=4.58   $ PMOS reference of the loop
xpt      tsrc     nbp      VDD      VDD  sky130_fd_pr__pfet_01v8  l=5     w=0.42  nf=1   ad=0.12  as=0.12  pd=1.42  ps=1.42   $ integrator tail, about 0.16 uA
xte      tail     doneb    tsrc     VDD  sky130_fd_pr__pfet_01v8  l=0.15  w=0.42  nf=1   ad=0.12  as=0.12  pd=1.42  ps=1.42   $ integrator off while DONE is low
xhpt     tsrch    nbp      VDD      VDD  sky130_fd_pr__pfet_01v8  l=5     w=0.42  nf=1   ad=0.12  as=0.12  pd=1.42  ps=1.42   $ one more unit in HL, against the gain step
xhte     tail     hlb      tsrch    VDD  sky130_fd_pr__pfet_01v8  l=0.15  w=0.42  nf=1   ad=0.12  as=0.12  pd=1.42  ps=1.42
xpr      cross    nbp      VDD      VDD  sky130_fd_pr__pfet_01v8  l=6.8   w=0.84  nf=1   ad=0.24  as=0.24  pd=2.26  ps=2.26   $ 0.25 uA crossover reference, long so that it barely follows VDD

* ----------------------------------------------------------------------------
* Output average
* ----------------------------------------------------------------------------
* The integrator and boost pairs act on the sign of what they see, so the
* 0.5 V swing of a clipped 600 uA pattern is averaged ahead of them. With
* the pairs' gates the pole sits near 5 MHz, well above the low corner. The
* resistors also keep that gate capacitance off OUTP and OUTN.
xavp     OUTP     avgp     VSS      sky130_fd_pr__res_high_po  w=0.35  l=25   $ 25 kOhm; the xhigh_po model's body source overflowed during gmin stepping
xavn     OUTN     avgn     VSS      sky130_fd_pr__res_high_po  w=0.35  l=25
xavcp    avgp     VSS      sky130_fd_pr__cap_mim_m3_1       w=11 l=11   $ 0.25 pF, the pairs' gates add the rest
xavcn    avgn     VSS      sky130_fd_pr__cap_mim_m3_1       w=11 l=11

* ----------------------------------------------------------------------------
* Integrator
* ----------------------------------------------------------------------------
* A low-threshold PMOS pair in weak inversion suits the output common mode of 0.4 to
* 0.9 V. Its drain on the OUTN side is the integrator node, so vint rises
* while OUTP sits above OUTN.
xia      mirror   avgp     tail     VDD  sky130_fd_pr__pfet_01v8_lvt  l=8     w=60    nf=12  ad=8.7   as=9.28  pd=69.6  ps=74.2   $ long against DIBL between its unequal drains; wide for a small VSG, which leaves the tail source its margin
xib      vint     avgn     tail     VDD  sky130_fd_pr__pfet_01v8_lvt  l=8     w=60    nf=12  ad=8.7   as=9.28  pd=69.6  ps=74.2
xla      mirror   mirror   VSS      VSS  sky130_fd_pr__nfet_01v8  l=8     w=1     nf=1   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ near strong inversion, under the pair's gm; mirror pole near 2 MHz
xlb      vint     mirror   VSS      VSS  sky130_fd_pr__nfet_01v8  l=8     w=1     nf=1   ad=0.29  as=0.29  pd=2.58  ps=2.58

* 10 pF on VSS sets the low corner near 0.5 MHz at 600 uA
xci0     vint     VSS      sky130_fd_pr__cap_mim_m3_1       w=35 l=35
xci1     vint     VSS      sky130_fd_pr__cap_mim_m3_1       w=35 l=35
xci2     vint     VSS      sky130_fd_pr__cap_mim_m3_1       w=35 l=35
xci3     vint     VSS      sky130_fd_pr__cap_mim_m3_1       w=35 l=35

* ----------------------------------------------------------------------------
* Slew boost
* ----------------------------------------------------------------------------
* A second pair on the averaged outputs splits four units of nbp. Each
* side's excess over three units flows only once |avgp - avgn| passes
* about 60 mV and is mirrored four times into vint, so inside that band the
* boost adds neither gm nor offset and the low corner stays put. Ratios are
* whole fingers, because a narrow PMOS keeps no W ratio. Names of the boost
* and of the HL detector begin with xh, which the headroom measure relies on.
xhbt     bsrc     nbp      VDD      VDD  sky130_fd_pr__pfet_01v8  l=2     w=4     nf=4   ad=0.58  as=0.87  pd=5.16  ps=7.74   $ four 1 um units, about 4 uA
xhbe     btail    doneb    bsrc     VDD  sky130_fd_pr__pfet_01v8  l=0.15  w=0.84  nf=1   ad=0.24  as=0.24  pd=2.26  ps=2.26   $ off while DONE is low
xhba     bdown    avgp     btail    VDD  sky130_fd_pr__pfet_01v8_lvt  l=0.5   w=20    nf=4   ad=2.9   as=3.6   pd=23.2  ps=28.8   $ weak inversion for a sharp split
xhbb     bup      avgn     btail    VDD  sky130_fd_pr__pfet_01v8_lvt  l=0.5   w=20    nf=4   ad=2.9   as=3.6   pd=23.2  ps=28.8

* up
xhbnu    bup      bup      VSS      VSS  sky130_fd_pr__nfet_01v8  l=1     w=2     nf=1   ad=0.58  as=0.58  pd=4.58  ps=4.58
xhbmu    yup      bup      VSS      VSS  sky130_fd_pr__nfet_01v8  l=1     w=2     nf=1   ad=0.58  as=0.58  pd=4.58  ps=4.58
xhbru    yup      nbp      VDD      VDD  sky130_fd_pr__pfet_01v8  l=2     w=3     nf=3   ad=0.58  as=0.58  pd=4.58  ps=4.58   $ three units, 0.75 of the tail
xhbpu    yup      yup      VDD      VDD  sky130_fd_pr__pfet_01v8  l=1     w=1     nf=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
xhbou    vint     yup      VDD      VDD  sky130_fd_pr__pfet_01v8  l=1     w=4     nf=4   ad=0.58  as=0.87  pd=5.16  ps=7.74   $ four times the excess

* down
xhbnd    bdown    bdown    VSS      VSS  sky130_fd_pr__nfet_01v8  l=1     w=2     nf=1   ad=0.58  as=0.58  pd=4.58  ps=4.58
xhbmd    ydown    bdown    VSS      VSS  sky130_fd_pr__nfet_01v8  l=1     w=2     nf=1   ad=0.58  as=0.58  pd=4.58  ps=4.58
xhbrd    ydown    nbp      VDD      VDD  sky130_fd_pr__pfet_01v8  l=2     w=3     nf=3   ad=0.58  as=0.58  pd=4.58  ps=4.58   $ three units
xhbpd    ydown    ydown    VDD      VDD  sky130_fd_pr__pfet_01v8  l=1     w=1     nf=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
xhbod    bsink    ydown    VDD      VDD  sky130_fd_pr__pfet_01v8  l=1     w=4     nf=4   ad=0.58  as=0.87  pd=5.16  ps=7.74   $ four times the excess
xhbq     bsink    bsink    VSS      VSS  sky130_fd_pr__nfet_01v8  l=1     w=2     nf=1   ad=0.58  as=0.58  pd=4.58  ps=4.58
xhbs     vint     bsink    VSS      VSS  sky130_fd_pr__nfet_01v8  l=1     w=2     nf=1   ad=0.58  as=0.58  pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
* Hold while DONE is low
* ----------------------------------------------------------------------------
* While DONE is low, xhp charges vint until xht, 0.6 of the INP sink,
* carries the current of xhs. The INP sink then carries about 0.5 uA
* (1.2 uA at fast_cold), and its twin xc two to three times the crossover
* reference, so the INN sink is off. The search trims that state, and the
* loop is released from it. The integrator is off meanwhile.
xht      hsense   vint     VSS      VSS  sky130_fd_pr__nfet_01v8_lvt  l=0.5   w=48    nf=12  ad=6.96  as=7.54  pd=55.7  ps=61.2
xhs      hsense   nbp      VDD      VDD  sky130_fd_pr__pfet_01v8  l=2.7   w=0.42  nf=1   ad=0.12  as=0.12  pd=1.42  ps=1.42   $ 0.3 uA at tt, 0.8 uA at fast_cold
xhn      hgate    hsense   VSS      VSS  sky130_fd_pr__nfet_01v8  l=0.5   w=1     nf=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
xhl      hgate    nbp      VDD      VDD  sky130_fd_pr__pfet_01v8  l=2     w=2     nf=1   ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 2 uA load turns xhp off within a few ns
xhi      hlim     nbp      VDD      VDD  sky130_fd_pr__pfet_01v8  l=0.5   w=20    nf=4   ad=2.9   as=3.6   pd=23.2  ps=28.8   $ W/L of 40 on a small gate: an 80 um, l = 2 device held nbp up at power-up
xhe      hsrc     DONE     hlim     VDD  sky130_fd_pr__pfet_01v8  l=0.15  w=4     nf=1   ad=1.16  as=1.16  pd=8.58  ps=8.58   $ off once DONE rises
xhp      vint     hgate    hsrc     VDD  sky130_fd_pr__pfet_01v8  l=0.5   w=2     nf=1   ad=0.58  as=0.58  pd=4.58  ps=4.58
xhd      vint     VBN      hdis     VSS  sky130_fd_pr__nfet_01v8  l=1     w=0.42  nf=1   ad=0.12  as=0.12  pd=1.42  ps=1.42   $ about 1 uA against which xhp regulates; more drags vint down during the search
xhde     hdis     doneb    VSS      VSS  sky130_fd_pr__nfet_01v8  l=0.15  w=0.42  nf=1   ad=0.12  as=0.12  pd=1.42  ps=1.42
xhip     doneb    DONE     VDD      VDD  sky130_fd_pr__pfet_01v8  l=0.15  w=0.84  nf=1   ad=0.24  as=0.24  pd=2.26  ps=2.26
xhin     doneb    DONE     VSS      VSS  sky130_fd_pr__nfet_01v8  l=0.15  w=0.42  nf=1   ad=0.12  as=0.12  pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* INP sink and RSSI
* ----------------------------------------------------------------------------
* Low threshold, because a regular device needed vint within 30 mV of the
* integrator's top at 600 uA and slow_hot. The RSSI copy xrs is two of the
* sink's twenty 4 um fingers on ten of its 100 Ohm resistors in series.
xsp      INP      vint     spd      VSS  sky130_fd_pr__nfet_01v8_lvt  l=0.5   w=80    nf=20  ad=11.6  as=12.76 pd=85.8  ps=94.4   $ vdsat near 0.17 V at 800 uA and -40 C, where INP sits at 0.40 V
xspr     spd      VSS      VSS      sky130_fd_pr__res_high_po_5p73   l=1.76  $ 100 Ohm, 60 mV at 600 uA, takes a third off the sink's gm there
xsnd     INN      VSS      VSS      VSS  sky130_fd_pr__nfet_01v8_lvt  l=0.5   w=80    nf=20  ad=11.6  as=12.76 pd=85.8  ps=94.4   $ held off, matches the capacitance of xsp

xrs      rscopy   vint     rsd0     VSS  sky130_fd_pr__nfet_01v8_lvt  l=0.5   w=8     nf=2   ad=1.16  as=1.16  pd=9.16  ps=9.16
xrsr0    rsd0     rsd1     VSS      sky130_fd_pr__res_high_po_5p73   l=1.76
xrsr1    rsd1     rsd2     VSS      sky130_fd_pr__res_high_po_5p73   l=1.76
xrsr2    rsd2     rsd3     VSS      sky130_fd_pr__res_high_po_5p73   l=1.76
xrsr3    rsd3     rsd4     VSS      sky130_fd_pr__res_high_po_5p73   l=1.76
xrsr4    rsd4     rsd5     VSS      sky130_fd_pr__res_high_po_5p73   l=1.76
xrsr5    rsd5     rsd6     VSS      sky130_fd_pr__res_high_po_5p73   l=1.76
xrsr6    rsd6     rsd7     VSS      sky130_fd_pr__res_high_po_5p73   l=1.76
xrsr7    rsd7     rsd8     VSS      sky130_fd_pr__res_high_po_5p73   l=1.76
xrsr8    rsd8     rsd9     VSS      sky130_fd_pr__res_high_po_5p73   l=1.76
xrsr9    rsd9     VSS      VSS      sky130_fd_pr__res_high_po_5p73   l=1.76
xrc      rssim    rgate    rscopy   VSS  sky130_fd_pr__nfet_01v8_lvt  l=0.5   w=40    nf=8   ad=5.8   as=6.5   pd=46.4  ps=52.2   $ wide, so rgate stays low at 60 uA
xrd      rssim    rssim    VDD      VDD  sky130_fd_pr__pfet_01v8_lvt  l=8     w=160   nf=32  ad=23.2  as=23.9  pd=185   ps=191    $ low threshold leaves the cascode 0.3 V at 60 uA and slow_cold; l = 8 against DIBL in weak inversion, where xro's drain sits 1 V lower
xro      RSSI     rssim    VDD      VDD  sky130_fd_pr__pfet_01v8_lvt  l=8     w=160   nf=32  ad=23.2  as=23.9  pd=185   ps=191

* The amplifier holds the copy's drain at V(INP) through the cascode xrc.
* Its INP gate is small, because a wide PMOS gate on INP couples the
* supply into INP alone. The follower xrf lifts its output by a PMOS VSG to
* the cascode's gate, which sits some 0.4 to 0.65 V above INP.
xrat     ratail   nbp      VDD      VDD  sky130_fd_pr__pfet_01v8  l=2     w=2     nf=1   ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 2 uA
xra1     ramir    INP      ratail   VDD  sky130_fd_pr__pfet_01v8_lvt  l=0.5   w=0.42  nf=1   ad=0.12  as=0.12  pd=1.42  ps=1.42   $ smallest gate on INP; low threshold keeps the tail saturated
xra2     raout    rscopy   ratail   VDD  sky130_fd_pr__pfet_01v8_lvt  l=0.5   w=0.42  nf=1   ad=0.12  as=0.12  pd=1.42  ps=1.42
xra3     ramir    ramir    VSS      VSS  sky130_fd_pr__nfet_01v8  l=1     w=4     nf=1   ad=1.16  as=1.16  pd=8.58  ps=8.58   $ weak inversion, so raout keeps its margin in the dark
xra4     raout    ramir    VSS      VSS  sky130_fd_pr__nfet_01v8  l=1     w=4     nf=1   ad=1.16  as=1.16  pd=8.58  ps=8.58
xrac     raout    VSS      sky130_fd_pr__cap_mim_m3_1       w=22 l=22   $ 1 pF, dominant pole, well below the copy drain's in the dark
xrf      VSS      raout    rgate    rgate  sky130_fd_pr__pfet_01v8_lvt  l=0.5   w=1     nf=1   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ body on its source for a small VSG
xrfs     rgate    nbp      VDD      VDD  sky130_fd_pr__pfet_01v8  l=2     w=2     nf=1   ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 2 uA

* ----------------------------------------------------------------------------
* High-light detector
* ----------------------------------------------------------------------------
* xhmc gives a twentieth of the INP sink current. The references are
* scaled units of the CG sink reference (w and the resistor's length scaled
* together, so VGS is the unit's), so the thresholds track the CG current.
* While HL is low, xhmx adds to xhmr and sets the set point near 13 units
* of the INP sink; HL clears near 8 units.
xhmc     hlsense  rssim    VDD      VDD  sky130_fd_pr__pfet_01v8_lvt  l=8     w=80    nf=16  ad=11.6  as=12.3  pd=92.6  ps=98.4   $ half of xro
xhmr     hlsense  VBN_TIA  hclr     VSS  sky130_fd_pr__nfet_01v8  l=0.5   w=1.64  nf=1   ad=0.48  as=0.48  pd=3.9   ps=3.9    $ 0.41 of a unit
xhmrr    hclr     VSS      VSS      sky130_fd_pr__res_high_po  w=0.35  l=22.7
xhmx     hextra   VBN_TIA  hset     VSS  sky130_fd_pr__nfet_01v8  l=0.5   w=1     nf=1   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ 0.25 of a unit
xhmxr    hset     VSS      VSS      sky130_fd_pr__res_high_po  w=0.35  l=37.2
xhmw     hlsense  hlb      hextra   VSS  sky130_fd_pr__nfet_01v8  l=0.15  w=0.42  nf=1   ad=0.12  as=0.12  pd=1.42  ps=1.42

* logic, HL held low while DONE is low
xhmap    hsb      hlsense  VDD      VDD  sky130_fd_pr__pfet_01v8  l=0.5   w=0.84  nf=1   ad=0.24  as=0.24  pd=2.26  ps=2.26   $ long, to limit the current while hlsense moves slowly
xhman    hsb      hlsense  VSS      VSS  sky130_fd_pr__nfet_01v8  l=0.5   w=0.42  nf=1   ad=0.12  as=0.12  pd=1.42  ps=1.42
xhmbp    hsd      hsb      VDD      VDD  sky130_fd_pr__pfet_01v8  l=0.15  w=0.84  nf=1   ad=0.24  as=0.24  pd=2.26  ps=2.26
xhmbn    hsd      hsb      VSS      VSS  sky130_fd_pr__nfet_01v8  l=0.15  w=0.42  nf=1   ad=0.12  as=0.12  pd=1.42  ps=1.42
xhmgp0   hlb      hsd      VDD      VDD  sky130_fd_pr__pfet_01v8  l=0.15  w=0.84  nf=1   ad=0.24  as=0.24  pd=2.26  ps=2.26
xhmgp1   hlb      DONE     VDD      VDD  sky130_fd_pr__pfet_01v8  l=0.15  w=0.84  nf=1   ad=0.24  as=0.24  pd=2.26  ps=2.26
xhmgn0   hlb      hsd      hnand    VSS  sky130_fd_pr__nfet_01v8  l=0.15  w=0.84  nf=1   ad=0.24  as=0.24  pd=2.26  ps=2.26
xhmgn1   hnand    DONE     VSS      VSS  sky130_fd_pr__nfet_01v8  l=0.15  w=0.84  nf=1   ad=0.24  as=0.24  pd=2.26  ps=2.26
xhmop    HL       hlb      VDD      VDD  sky130_fd_pr__pfet_01v8  l=0.15  w=2     nf=1   ad=0.58  as=0.58  pd=4.58  ps=4.58
xhmon    HL       hlb      VSS      VSS  sky130_fd_pr__nfet_01v8  l=0.15  w=1     nf=1   ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* INN sink
* ----------------------------------------------------------------------------
* xc is a twin of xsp on the 0.25 uA reference. Below the crossover, where
* xsp carries under 0.25 uA, the rest of the reference flows in the diode
* xdn and about 400 times that leaves INN. Above it xc starves the diode.
* The INN sink's ripple is the reference's relative ripple times its whole
* range, so the reference is a long device.
xc       cross    vint     cd       VSS  sky130_fd_pr__nfet_01v8_lvt  l=0.5   w=80    nf=20  ad=11.6  as=12.76 pd=85.8  ps=94.4
xcdr     cd       VSS      VSS      sky130_fd_pr__res_high_po_5p73   l=1.76
xdn      cross    cross    VSS      VSS  sky130_fd_pr__nfet_01v8  l=8     w=0.42  nf=1   ad=0.12  as=0.12  pd=1.42  ps=1.42
xsn      INN      cross    VSS      VSS  sky130_fd_pr__nfet_01v8  l=0.5   w=21    nf=5   ad=3.05  as=3.65  pd=25.2  ps=30.2   $ up to 150 uA
xspd     INP      VSS      VSS      VSS  sky130_fd_pr__nfet_01v8  l=0.5   w=21    nf=5   ad=3.05  as=3.65  pd=25.2  ps=30.2   $ held off, matches xsn

* ----------------------------------------------------------------------------
* Input hold
* ----------------------------------------------------------------------------
* vf copies INP at a lower current density through an lvt follower of the
* CG gate line, about 0.1 V above INP. The amplifier holds INP some 30 mV
* above vf with its own NMOS, and takes the whole ones current of the
* brightest light while DONE is low. It stays on after DONE rises to catch
* the release and fast light steps, so its pair is low-threshold and its
* tail 10 uA: a step of 300 uA in 10 ns leaves it some 10 ns to respond.
* The follower's gate is filtered, because a fast rise of INP lifts the CG
* gate line through the CG devices and vf with it, which delayed the trip.
xcfr     VBCG     vbcgf    VSS      sky130_fd_pr__res_high_po  w=0.35  l=100   $ 100 kOhm, 50 ns with xcfc
xcfc     vbcgf    VSS      sky130_fd_pr__cap_mim_m3_1       w=16 l=16
xcf      VDD      vbcgf    vf       VSS  sky130_fd_pr__nfet_01v8_lvt  l=0.15  w=0.42  nf=1   ad=0.12  as=0.12  pd=1.42  ps=1.42
xcs      vf       vcsn     VSS      VSS  sky130_fd_pr__nfet_01v8  l=2     w=4     nf=1   ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 0.25 uA follower load
xcsd     vcsn     vcsn     VSS      VSS  sky130_fd_pr__nfet_01v8  l=2     w=4     nf=1   ad=1.16  as=1.16  pd=8.58  ps=8.58
xcsp     vcsn     nbp      VDD      VDD  sky130_fd_pr__pfet_01v8  l=4     w=0.42  nf=1   ad=0.12  as=0.12  pd=1.42  ps=1.42   $ about 0.25 uA

xqt      qtail    nbp      VDD      VDD  sky130_fd_pr__pfet_01v8  l=0.5   w=2.5   nf=1   ad=0.73  as=0.73  pd=5.58  ps=5.58   $ about 10 uA, short for the same reason
xq1      qmir     INP      qtail    VDD  sky130_fd_pr__pfet_01v8_lvt  l=0.5   w=2     nf=1   ad=0.58  as=0.58  pd=4.58  ps=4.58   $ twice xq2, so it trips above vf; low threshold keeps the tail saturated when INP runs up
xq2      qgate    vf       qtail    VDD  sky130_fd_pr__pfet_01v8_lvt  l=0.5   w=1     nf=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
xq3      qmir     qmir     VSS      VSS  sky130_fd_pr__nfet_01v8  l=0.5   w=4     nf=1   ad=1.16  as=1.16  pd=8.58  ps=8.58
xq4      qgate    qmir     VSS      VSS  sky130_fd_pr__nfet_01v8  l=0.5   w=4     nf=1   ad=1.16  as=1.16  pd=8.58  ps=8.58
xqc      INP      qgate    VSS      VSS  sky130_fd_pr__nfet_01v8  l=0.15  w=20    nf=4   ad=2.9   as=3.6   pd=23.2  ps=28.8   $ 1.1 mA at 0.3 V of VDS
xqcd     INN      VSS      VSS      VSS  sky130_fd_pr__nfet_01v8  l=0.15  w=20    nf=4   ad=2.9   as=3.6   pd=23.2  ps=28.8   $ held off, matches xqc

.ends dcloop
