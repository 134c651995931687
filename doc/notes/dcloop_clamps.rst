==========================================
Input clamps of the DC loop
==========================================

1. Failures
===========

The first clamp was a wide pfet_01v8 from INP to VSS with its body on
VDD, its gate one PMOS VSG below a follower of the CG gate line. With
1.1 mA of light and DONE low (psr bench, nominal sample), the reverse bias
of the photodiode was 0.58 V at slow_hot and 0.48 V at slow_cold against
0.8 V, because the body effect raised the clamp's threshold to 0.8 to 0.9 V.

A pfet_01v8_lvt with its body on its source, 300 um wide, met 0.86 V at
slow_hot, but it leaked about 10 uA at the normal INP. Its conductance took
0.7 dB off the transimpedance, and its capacitance took the bandwidth at
slow_hot from 736 to 627 MHz (ac bench, tt and slow_hot, tia_input and
postamp extracted).

The 600 uA eye at tt (eye bench, nominal sample) lifted INP to 1.16 V on
the ones, 0.64 V of reverse bias against 0.8 V, and at the hot low-passive
slow crossing INP reached the supply. The gate line of the passive clamps
was a node of 0.25 uA, and INP pulled it up through the clamps' gate
capacitance as it rose.

2. Cause
========

No passive clamp can leak under 1 uA at the normal INP and also take
0.8 mA 0.32 V higher at 85 C, because a subthreshold device gains about one
decade for every 0.1 V there.

3. Fix
======

The duty is split. While DONE is low, an amplifier holds INP at the
follower's level with an NMOS of its own, which takes the whole ones
current of the brightest light (reverse bias 1.05 V at slow_hot, 1.29 V at
tt). Once DONE rises the amplifier is off. Two 120 um low-threshold clamps
on a gate line held by 2 pF take the ones of an overload. The lowest
reverse bias of the 600 uA eye is then 0.58 V at slow_hot and 0.57 V at
the crossing, because the clipped chain moves the loop's balance (design
review V4), and the row stays open in ``signoff/pending``.
