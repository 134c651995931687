* trim
* ============================================================================
* trim.inc  Code, DONE and strobe as the sample's own calibration sets them
* ============================================================================

vd5    D5   0    0
vd4    D4   0    0
vd3    D3   0    0
vd2    D2   0    0
vd1    D1   0    0
vd0    D0   0    0
vdone  DONE 0    0

* one strobe from 2 ns to 12 ns in each trial, driven as the logic drives
* it, and none once the code is frozen. The decision latch starts every
* trial at its mid-rail operating point and falls to one side in the first
* nanosecond, so the strobe must not come earlier than 2 ns: one at 0.5 ns
* turned one decision of the light bench at tt.
vpulse  pulse     0         pulse(0 1 2n 100p 100p 10n 100n)
varmed  armed     0         dc 1
bstrobe strobe_n  0         v = {vdd} * (1 - v(pulse) * v(armed))
rstrobe strobe_n  strobe_in 1k
xstrobe strobe_in 0 0 VDD VDD STB sky130_fd_sc_hd__inv_4

.include $ROOT/benches/search.inc
