jeltia bias start-up on the whole core
* ============================================================================
* startup.sp  Bias and DAC start-up from a supply ramp
* ============================================================================

.include $ROOT/spice/jeltia.spice

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
* 0 V until 10 ns, then a ramp of ramp_ns to the corner's supply

vsup   VSUP   0      pwl(0 0 10n 0 {10n+ramp_ns*1n} {vdd})
vidd   VSUP   VDD    0

* ----------------------------------------------------------------------------
* Photodiode, pads and loads
* ----------------------------------------------------------------------------

.include $ROOT/benches/fixture.inc

* ----------------------------------------------------------------------------
* Front end at mid-code
* ----------------------------------------------------------------------------
* The logic holds mid-code with DONE low during power-up, so D5 follows the
* ramping supply and the other inputs sit at ground.

xdut VDD 0 INP INN OUTP OUTN 0 0 0 0 0 VDD 0 0 DECISION RSSI jeltia_core

.option method=gear
.tran 0.1n {ramp_ns*1n+2.1u} 0 1n

.control
save v(VDD) i(vidd)
save @m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xbias.xmp3.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xbias.xmp4.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xbias.xmp5.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xbias.xmp6.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xbias.xmidac.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xdac.xsrc5.msky130_fd_pr__pfet_01v8[id]
run

* branch currents
let i_ref  = @m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8[id]
let i_vbp  = @m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[id]
let i_tia  = @m.xdut.xbias.xmp3.msky130_fd_pr__pfet_01v8[id]
let i_cg   = @m.xdut.xbias.xmp4.msky130_fd_pr__pfet_01v8[id]
let i_pa   = @m.xdut.xbias.xmp5.msky130_fd_pr__pfet_01v8[id]
let i_buf  = @m.xdut.xbias.xmp6.msky130_fd_pr__pfet_01v8[id]
let i_idac = @m.xdut.xbias.xmidac.msky130_fd_pr__nfet_01v8[id]
let i_msb  = @m.xdut.xdac.xsrc5.msky130_fd_pr__pfet_01v8[id]
wrdata startup.txt v(VDD) i_ref i_vbp i_tia i_cg i_pa i_buf i_idac i_msb

let idd_ma  = abs(i(vidd)[length(time)-1])*1e3
let iref_ua = abs(i_ref[length(time)-1])*1e6
let idac_ua = abs(i_idac[length(time)-1])*1e6
let msb_ua  = abs(i_msb[length(time)-1])*1e6
print iref_ua idac_ua msb_ua idd_ma
.endc

.end
