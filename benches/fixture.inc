* fixture
* ============================================================================
* fixture.inc  Photodiode, pads, loads and mid-code for the benches
* ============================================================================

* photodiode and its dummy, cathode node on VDD
.param dummy_ff = 200
cpd    VDD  INP  200f
cdummy VDD  INN  {dummy_ff * 1f}
cpadp  INP  0    100f
cpadn  INN  0    100f

* next-stage load
cloadp OUTP 0    100f
cloadn OUTN 0    100f

* DAC at mid-code after calibration, comparator idle
vd5    D5   0    {vdd}
vd4    D4   0    0
vd3    D3   0    0
vd2    D2   0    0
vd1    D1   0    0
vd0    D0   0    0
vdone  DONE 0    {vdd}
vstb   STB  0    0
