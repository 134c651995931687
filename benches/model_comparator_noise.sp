jeltia model comparator noise density
* ============================================================================
* model_comparator_noise.sp  Input pair noise at the start of integration
* ============================================================================
* Devices are silent in a transient run, so the comparator's noise is an
* estimate. The strobe is held high and the pair's drains are held at ground,
* their level when integration starts. The drain current difference over the
* input difference then gives the pair's input-referred noise density.

.param cmp_cm = 0.7

vcmp    VCMP     0        {vdd}
vclk    CLK      0        {vdd}
vcm     CMP_N    0        {cmp_cm}
vdiff   CMP_P    CMP_N    dc 0 ac 1
xcmp    VCMP 0 CMP_P CMP_N CLK CMP_OUT comparator
ccmp    CMP_OUT  0        5f

* drains held, currents sensed
vxp     xcmp.xp  0        0
vxn     xcmp.xn  0        0
hsensep SENSE_A  0        vxp 1
hsensen SENSE    SENSE_A  vxn -1

.options sparse

.control
op
noise v(SENSE) vdiff dec 20 1e6 1e10
setplot noise1
wrdata comparator_noise.txt inoise_spectrum
.endc

.end
