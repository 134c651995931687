bias supply sensitivity
* ============================================================================
* bias_dc.sp  Reference current against supply
* ============================================================================

vsup VDD 0 {vdd}
vss VSS 0 0

xbias VDD VSS VBN_TIA VBCG VBN_PA VBN_BUF IDAC bias

* consumer diodes
xltia VBN_TIA VBN_TIA VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlcg  VBCG    VBCG    VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlpa  VBN_PA  VBN_PA  VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlbuf VBN_BUF VBN_BUF VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* DAC gate line, a copy of the DAC's own diode
vidac IDAC  dacline 0
xldac dacline dacline VDD VDD sky130_fd_pr__pfet_01v8 l=3 w=16 nf=32 ad=2.39 as=2.39 pd=26.07 ps=26.07

.control
save @m.xbias.xmp2.msky130_fd_pr__pfet_01v8[id] i(vidac)
dc vsup 1.62 1.98 0.01
let iref = @m.xbias.xmp2.msky130_fd_pr__pfet_01v8[id]
let idac = i(vidac)
let last = length(iref) - 1
let iref_162_ua = iref[0]*1e6
let iref_198_ua = iref[last]*1e6
let supply_sens_pct_per_v = (iref[last] - iref[0])/iref[0]/0.36*100
let idac_sens_pct_per_v = (idac[last] - idac[0])/idac[0]/0.36*100
print iref_162_ua iref_198_ua supply_sens_pct_per_v idac_sens_pct_per_v
.endc

.end
