* dac
* ============================================================================
* dac.spice  6-bit binary PMOS offset-nulling current DAC
* ============================================================================

.subckt dac VDD VSS D0 D1 D2 D3 D4 D5 DONE IOP ION IDAC

* A set bit steers its current into ION, which moves OUTP-OUTN down. Every
* current source is built from the same half cell (w = 0.5, l = 3), so a
* unit is two fingers and bit k has 2^(k+1). The cells take their gate from
* a local diode of the same half cells fed by IDAC from the bias, so the
* unit keeps its ratio to the bias currents at every corner.

* ----------------------------------------------------------------------------
* Cell supply filter
* ----------------------------------------------------------------------------
* VDD reaches INP and INN through each cell's drain junction and overlap,
* and a cell steered to one side makes that coupling differential, so the
* supply gain grows with the distance of the calibrated code from mid-scale.
* The sources, the diode and the well of the cells and switches therefore
* sit on a filtered rail (pole near 50 MHz). The rail carries a constant 59 uA whatever the code.
xrfilter VDD      vddcell  VSS      sky130_fd_pr__res_high_po_1p41   l=4.35  $ 1 kOhm, drops 60 mV, which the IDAC sink needs at the hot crossing
xcfilter vddcell  VSS      sky130_fd_pr__cap_mim_m3_1       w=40 l=40       $ 3.3 pF

* ----------------------------------------------------------------------------
* Local diode
* ----------------------------------------------------------------------------
* The gate line carries about 1.3 pF of cell gate and needs no capacitor.
* Its time constant is that capacitance over the diode gm, about 15 ns at
* tt, which is why the half cell is short and the diode has 32 fingers.
xdiode   IDAC     IDAC     vddcell  vddcell  sky130_fd_pr__pfet_01v8  l=3       w=16      nf=32   ad=2.39   as=2.39   pd=26.07   ps=26.07  $ 32 half cells, 0.37 uA each from 11.8 uA

* Switches of the upper bits are widened so that their time constant with
* the cell capacitance stays close to the lower bits', and the supply
* coupling cancels at mid-code.

* ----------------------------------------------------------------------------
* Bit 0
* ----------------------------------------------------------------------------
xsrc0    cell0    IDAC     vddcell  vddcell  sky130_fd_pr__pfet_01v8  l=3       w=1       nf=2    ad=0.22   as=0.22   pd=2.37    ps=2.37
xsp0     IOP      D0       cell0    vddcell  sky130_fd_pr__pfet_01v8  l=0.15    w=0.42    nf=1    ad=0.12   as=0.12   pd=1.42    ps=1.42
xsn0     ION      Db0      cell0    vddcell  sky130_fd_pr__pfet_01v8  l=0.15    w=0.42    nf=1    ad=0.12   as=0.12   pd=1.42    ps=1.42
xip0     Db0      D0       VDD      VDD  sky130_fd_pr__pfet_01v8  l=0.15    w=0.84    nf=1    ad=0.24   as=0.24   pd=2.26    ps=2.26
xin0     Db0      D0       VSS      VSS  sky130_fd_pr__nfet_01v8  l=0.15    w=0.42    nf=1    ad=0.12   as=0.12   pd=1.42    ps=1.42

* ----------------------------------------------------------------------------
* Bit 1
* ----------------------------------------------------------------------------
xsrc1    cell1    IDAC     vddcell  vddcell  sky130_fd_pr__pfet_01v8  l=3       w=2       nf=4    ad=0.36   as=0.36   pd=3.95    ps=3.95
xsp1     IOP      D1       cell1    vddcell  sky130_fd_pr__pfet_01v8  l=0.15    w=0.42    nf=1    ad=0.12   as=0.12   pd=1.42    ps=1.42
xsn1     ION      Db1      cell1    vddcell  sky130_fd_pr__pfet_01v8  l=0.15    w=0.42    nf=1    ad=0.12   as=0.12   pd=1.42    ps=1.42
xip1     Db1      D1       VDD      VDD  sky130_fd_pr__pfet_01v8  l=0.15    w=0.84    nf=1    ad=0.24   as=0.24   pd=2.26    ps=2.26
xin1     Db1      D1       VSS      VSS  sky130_fd_pr__nfet_01v8  l=0.15    w=0.42    nf=1    ad=0.12   as=0.12   pd=1.42    ps=1.42

* ----------------------------------------------------------------------------
* Bit 2
* ----------------------------------------------------------------------------
xsrc2    cell2    IDAC     vddcell  vddcell  sky130_fd_pr__pfet_01v8  l=3       w=4       nf=8    ad=0.65   as=0.65   pd=7.11    ps=7.11
xsp2     IOP      D2       cell2    vddcell  sky130_fd_pr__pfet_01v8  l=0.15    w=0.42    nf=1    ad=0.12   as=0.12   pd=1.42    ps=1.42
xsn2     ION      Db2      cell2    vddcell  sky130_fd_pr__pfet_01v8  l=0.15    w=0.42    nf=1    ad=0.12   as=0.12   pd=1.42    ps=1.42
xip2     Db2      D2       VDD      VDD  sky130_fd_pr__pfet_01v8  l=0.15    w=0.84    nf=1    ad=0.24   as=0.24   pd=2.26    ps=2.26
xin2     Db2      D2       VSS      VSS  sky130_fd_pr__nfet_01v8  l=0.15    w=0.42    nf=1    ad=0.12   as=0.12   pd=1.42    ps=1.42

* ----------------------------------------------------------------------------
* Bit 3
* ----------------------------------------------------------------------------
xsrc3    cell3    IDAC     vddcell  vddcell  sky130_fd_pr__pfet_01v8  l=3       w=8       nf=16   ad=1.23   as=1.23   pd=13.43   ps=13.43
xsp3     IOP      D3       cell3    vddcell  sky130_fd_pr__pfet_01v8  l=0.15    w=0.84    nf=1    ad=0.24   as=0.24   pd=2.26    ps=2.26
xsn3     ION      Db3      cell3    vddcell  sky130_fd_pr__pfet_01v8  l=0.15    w=0.84    nf=1    ad=0.24   as=0.24   pd=2.26    ps=2.26
xip3     Db3      D3       VDD      VDD  sky130_fd_pr__pfet_01v8  l=0.15    w=0.84    nf=1    ad=0.24   as=0.24   pd=2.26    ps=2.26
xin3     Db3      D3       VSS      VSS  sky130_fd_pr__nfet_01v8  l=0.15    w=0.42    nf=1    ad=0.12   as=0.12   pd=1.42    ps=1.42

* ----------------------------------------------------------------------------
* Bit 4
* ----------------------------------------------------------------------------
xsrc4    cell4    IDAC     vddcell  vddcell  sky130_fd_pr__pfet_01v8  l=3       w=16      nf=32   ad=2.39   as=2.39   pd=26.07   ps=26.07
xsp4     IOP      D4       cell4    vddcell  sky130_fd_pr__pfet_01v8  l=0.15    w=1.68    nf=1    ad=0.49   as=0.49   pd=3.94    ps=3.94
xsn4     ION      Db4      cell4    vddcell  sky130_fd_pr__pfet_01v8  l=0.15    w=1.68    nf=1    ad=0.49   as=0.49   pd=3.94    ps=3.94
xip4     Db4      D4       VDD      VDD  sky130_fd_pr__pfet_01v8  l=0.15    w=0.84    nf=1    ad=0.24   as=0.24   pd=2.26    ps=2.26
xin4     Db4      D4       VSS      VSS  sky130_fd_pr__nfet_01v8  l=0.15    w=0.42    nf=1    ad=0.12   as=0.12   pd=1.42    ps=1.42

* ----------------------------------------------------------------------------
* Bit 5
* ----------------------------------------------------------------------------
xsrc5    cell5    IDAC     vddcell  vddcell  sky130_fd_pr__pfet_01v8  l=3       w=32      nf=64   ad=4.71   as=4.71   pd=51.35   ps=51.35
xsp5     IOP      D5       cell5    vddcell  sky130_fd_pr__pfet_01v8  l=0.15    w=3.36    nf=1    ad=0.97   as=0.97   pd=7.30    ps=7.30
xsn5     ION      Db5      cell5    vddcell  sky130_fd_pr__pfet_01v8  l=0.15    w=3.36    nf=1    ad=0.97   as=0.97   pd=7.30    ps=7.30
xip5     Db5      D5       VDD      VDD  sky130_fd_pr__pfet_01v8  l=0.15    w=0.84    nf=1    ad=0.24   as=0.24   pd=2.26    ps=2.26
xin5     Db5      D5       VSS      VSS  sky130_fd_pr__nfet_01v8  l=0.15    w=0.42    nf=1    ad=0.12   as=0.12   pd=1.42    ps=1.42

* ----------------------------------------------------------------------------
* Half unit
* ----------------------------------------------------------------------------
* into IOP during the search and into ION once DONE rises, so the residual
* moves down by half a step and is centred on the threshold
xsrch    cellh    IDAC     vddcell  vddcell  sky130_fd_pr__pfet_01v8  l=3       w=0.5     nf=1    ad=0.14   as=0.14   pd=1.58    ps=1.58
xsph     IOP      DONE     cellh    vddcell  sky130_fd_pr__pfet_01v8  l=0.15    w=0.42    nf=1    ad=0.12   as=0.12   pd=1.42    ps=1.42
xsnh     ION      Donebar  cellh    vddcell  sky130_fd_pr__pfet_01v8  l=0.15    w=0.42    nf=1    ad=0.12   as=0.12   pd=1.42    ps=1.42
xiph     Donebar  DONE     VDD      VDD  sky130_fd_pr__pfet_01v8  l=0.15    w=0.84    nf=1    ad=0.24   as=0.24   pd=2.26    ps=2.26
xinh     Donebar  DONE     VSS      VSS  sky130_fd_pr__nfet_01v8  l=0.15    w=0.42    nf=1    ad=0.12   as=0.12   pd=1.42    ps=1.42

.ends dac
