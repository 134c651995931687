* fixture
* ============================================================================
* fixture.inc  Photodiode, pads and loads for the benches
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

* RSSI into its external resistor
rrssi  RSSI 0    10k
