* midcode
* ============================================================================
* midcode.inc  DAC at mid-code after calibration, comparator idle
* ============================================================================

vd5    D5   0    {vdd}
vd4    D4   0    0
vd3    D3   0    0
vd2    D2   0    0
vd1    D1   0    0
vd0    D0   0    0
vdone  DONE 0    {vdd}
vstb   STB  0    0
