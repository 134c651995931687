==========================================
Hold of the DC loop at power-up
==========================================

1. Failures
===========

With the integrator node tied to the crossover node while DONE was low,
the link bench at tt read 253 mV of offset after calibration.

A PMOS that charged the node until the crossover node fell to an lvt
threshold overshot by 0.6 V at fast_cold, and a 0.13 uA discharge could
not take it back within the search. With the threshold set on the
crossover node itself, cross had to fall below 0.1 V at fast_cold, where
the twin left saturation and the INP sink held 53 uA. Three of five link
samples at fast_cold then read 95 to 200 mV.

The clamp amplifier compared INP with vf, which sits at the normal INP at
fast_cold, so it sank current during the search and let it go when DONE
rose.

2. Causes
=========

The 0.5 uA reference alone charges 10 pF to 0.4 V in about 7 us. A fast
charge needs a sense that does not depend on a threshold voltage, and
a limited current.

3. Fix
======

A copy of 0.6 of the INP sink is starved by 0.3 uA, and that node
switches a charge of at most 80 uA against a 5 uA discharge (40 uA left the
search at slow_cold with the hold still charging). The hold
then sets the INP sink near 0.5 uA at every corner and the twin at twice
its reference, so the INN sink is off. The integrator is off while DONE is
low. The clamp amplifier's INP side is four times wider, so it trips some
45 mV above vf. The link bench then read 1.1 to 9.2 mV at slow_cold over five samples and
2.0 to 13.4 mV at fast_cold over three.
