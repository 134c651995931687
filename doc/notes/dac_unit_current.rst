==========================
DAC unit current by ratio
==========================

1. Failure
==========

The DAC half cell was first sized by the width ratio to the bias PMOS
diode (60/3 in six fingers at 19.5 uA), at w = 0.75 and l = 3. An operating
point of the bias and DAC alone at tt (schematic) gave 1.11 uA a unit
instead of 0.75 uA, so one code would have moved the output 1.5 times the
planned step and the range would have been larger than needed.

2. Cause
========

Narrow PMOS devices in this kit carry more current per micron of width
than wide ones at the same gate voltage, so a width ratio from a 10 um
finger to a 0.75 um finger overshoots.

3. Fix
======

The half cell keeps w = 0.75 and takes l = 4.5, sized by simulation. The
unit current is 0.73 uA at tt, 0.66 uA at slow_cold, 0.65 uA at slow_hot
and 0.82 uA at fast_cold (operating point of bias and DAC, schematic).

The cells now take their gate from a local diode of the same half cells,
which removes the ratio to the bias diode altogether, and the half cell is
0.5/3 (note on DAC gate line settling).
