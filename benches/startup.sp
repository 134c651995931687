bias startup
* ============================================================================
* startup.sp  Bias start-up from a supply ramp
* ============================================================================

* supply ramp, 0 V until 10 ns
vsup supply 0 pwl(0 0 10n 0 {10n+ramp_ns*1n} {vdd})
vidd supply VDD 0
vss VSS 0 0

xbias VDD VSS VBP VBN_TIA VBCG VBN_PA VBN_BUF bias

* consumer diodes and wire
vi_tia VBN_TIA tia 0
xltia tia tia VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
cltia VBN_TIA VSS 300f
vi_cg VBCG cg 0
xlcg cg cg VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
clcg VBCG VSS 300f
vi_pa VBN_PA pa 0
xlpa pa pa VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
clpa VBN_PA VSS 300f
vi_buf VBN_BUF buf 0
xlbuf buf buf VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
clbuf VBN_BUF VSS 300f

* offset DAC unit sources on VBP, about 0.79 uA each
xdac1 dac VBP supply supply sky130_fd_pr__pfet_01v8 l=3 w=1.5 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xdac2 dac VBP supply supply sky130_fd_pr__pfet_01v8 l=3 w=1.5 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xdac3 dac VBP supply supply sky130_fd_pr__pfet_01v8 l=3 w=1.5 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xdac4 dac VBP supply supply sky130_fd_pr__pfet_01v8 l=3 w=1.5 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
vi_dac dac VSS 0
clbp VBP VSS 200f

.option method=gear
.tran 0.1n {ramp_ns*1n+2.1u} 0 1n

.control
save v(vdd) i(vidd) i(vi_tia) i(vi_cg) i(vi_pa) i(vi_buf) i(vi_dac)
save @m.xbias.xmp1.msky130_fd_pr__pfet_01v8[id] @m.xbias.xmp2.msky130_fd_pr__pfet_01v8[id]
run

* branch currents, sourced positive
let i_ref_a = @m.xbias.xmp2.msky130_fd_pr__pfet_01v8[id]
let i_ref_b = @m.xbias.xmp1.msky130_fd_pr__pfet_01v8[id]
let i_tia   = i(vi_tia)
let i_cg    = i(vi_cg)
let i_pa    = i(vi_pa)
let i_buf   = i(vi_buf)
let i_dac   = i(vi_dac)
wrdata startup.txt v(vdd) i_ref_a i_ref_b i_tia i_cg i_pa i_buf i_dac

let idd_ua  = i(vidd)[length(time)-1]*1e6
let iref_ua = i_ref_a[length(time)-1]*1e6
print iref_ua idd_ua
.endc

.end
