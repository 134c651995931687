* dac
* ============================================================================
* dac.spice  6-bit binary PMOS offset-nulling current DAC
* ============================================================================

.subckt dac VDD VSS D0 D1 D2 D3 D4 D5 DONE IOP ION IDAC

* A set bit steers its current into ION, which moves OUTP-OUTN down. Every
* bit is built from the same half cell (w = 0.75, l = 4.5), so a unit is two
* fingers and bit k has 2^(k+1) fingers. The cells take their gate from a
* local diode of the same half cells, fed by IDAC from the bias, so the
* unit keeps its ratio to the reference at every corner.

* ----------------------------------------------------------------------------
* Local diode
* ----------------------------------------------------------------------------
xdiode IDAC IDAC VDD VDD sky130_fd_pr__pfet_01v8 l=4.5 w=12 nf=16 ad=3.48 as=3.48 pd=33.3 ps=33.3  $ 16 half cells, 0.36 uA each from 5.8 uA
* Switches of the upper bits are widened so that their time constant with
* the cell capacitance stays close to the lower bits', and the supply
* coupling cancels at mid-code.

* ----------------------------------------------------------------------------
* Bit 0
* ----------------------------------------------------------------------------
xsrc0 cell0 IDAC VDD VDD sky130_fd_pr__pfet_01v8 l=4.5 w=1.5 nf=2 ad=0.43 as=0.43 pd=4.2 ps=4.2
xsp0 IOP D0 cell0 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn0 ION Db0 cell0 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip0 Db0 D0 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.24 as=0.24 pd=2.3 ps=2.3
xin0 Db0 D0 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4

* ----------------------------------------------------------------------------
* Bit 1
* ----------------------------------------------------------------------------
xsrc1 cell1 IDAC VDD VDD sky130_fd_pr__pfet_01v8 l=4.5 w=3 nf=4 ad=0.87 as=0.87 pd=8.3 ps=8.3
xsp1 IOP D1 cell1 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn1 ION Db1 cell1 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip1 Db1 D1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.24 as=0.24 pd=2.3 ps=2.3
xin1 Db1 D1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4

* ----------------------------------------------------------------------------
* Bit 2
* ----------------------------------------------------------------------------
xsrc2 cell2 IDAC VDD VDD sky130_fd_pr__pfet_01v8 l=4.5 w=6 nf=8 ad=1.74 as=1.74 pd=16.6 ps=16.6
xsp2 IOP D2 cell2 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn2 ION Db2 cell2 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip2 Db2 D2 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.24 as=0.24 pd=2.3 ps=2.3
xin2 Db2 D2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4

* ----------------------------------------------------------------------------
* Bit 3
* ----------------------------------------------------------------------------
xsrc3 cell3 IDAC VDD VDD sky130_fd_pr__pfet_01v8 l=4.5 w=12 nf=16 ad=3.48 as=3.48 pd=33.3 ps=33.3
xsp3 IOP D3 cell3 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsn3 ION Db3 cell3 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xip3 Db3 D3 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.24 as=0.24 pd=2.3 ps=2.3
xin3 Db3 D3 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4

* ----------------------------------------------------------------------------
* Bit 4
* ----------------------------------------------------------------------------
xsrc4 cell4 IDAC VDD VDD sky130_fd_pr__pfet_01v8 l=4.5 w=24 nf=32 ad=6.96 as=6.96 pd=66.6 ps=66.6
xsp4 IOP D4 cell4 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
xsn4 ION Db4 cell4 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
xip4 Db4 D4 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.24 as=0.24 pd=2.3 ps=2.3
xin4 Db4 D4 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4

* ----------------------------------------------------------------------------
* Bit 5
* ----------------------------------------------------------------------------
xsrc5 cell5 IDAC VDD VDD sky130_fd_pr__pfet_01v8 l=4.5 w=48 nf=64 ad=13.92 as=13.92 pd=133.1 ps=133.1
xsp5 IOP D5 cell5 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=3.36 nf=1 ad=0.97 as=0.97 pd=7.30 ps=7.30
xsn5 ION Db5 cell5 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=3.36 nf=1 ad=0.97 as=0.97 pd=7.30 ps=7.30
xip5 Db5 D5 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.24 as=0.24 pd=2.3 ps=2.3
xin5 Db5 D5 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4

* ----------------------------------------------------------------------------
* Half unit
* ----------------------------------------------------------------------------
* into IOP during the search and into ION once DONE rises, so the residual
* moves down by half a step and is centred on the threshold
xsrch cellh IDAC VDD VDD sky130_fd_pr__pfet_01v8 l=4.5 w=0.75 nf=1 ad=0.22 as=0.22 pd=2.1 ps=2.1
xsph IOP DONE cellh VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsnh ION Donebar cellh VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xiph Donebar DONE VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.24 as=0.24 pd=2.3 ps=2.3
xinh Donebar DONE VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4

.ends dac
