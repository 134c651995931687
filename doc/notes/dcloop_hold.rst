==========================================
Hold of the DC loop at power-up
==========================================

1. Failure
==========

With the integrator node tied to the crossover node while DONE was low,
the link bench at tt read 253 mV of offset after calibration against
15 mV.

2. Cause
========

The 0.5 uA reference had to charge the 10 pF integrating capacitor to
about 0.4 V, which takes some 7 us. During the whole search the node was
still low, the twin device was off, and the INN sink carried tens of
microamperes that changed while the search ran. The operating-point
benches did not show it, because an operating point has no time.

3. Fix
======

While DONE is low, the integrator is off and a PMOS charges its node until
the crossover node falls to the threshold of an lvt NMOS, against a
0.13 uA discharge. The link bench then read 0.62 mV after calibration, a
71.8 mV eye and 42 cycles at tt.
