==========================================
Peaking near the low corner at 600 uA
==========================================

1. Failure
==========

At 600 uA of DC light the transimpedance rose 1.13 dB over its 100 MHz
value near 5 MHz at tt (lowcut bench, nominal sample) against 1 dB, and
the low corner at fast_cold was 1532 kHz against 1 MHz.

2. Cause
========

The pole of the integrator's load mirror sits only six to eight times
above the loop's crossover at 600 uA. Halving the integrator's current
halved that pole with the crossover, which is why it moved the peak by
0.08 dB only. A 5 kOhm resistor in series with the integrating capacitor
put a zero near 3 MHz, but it added a proportional path that took about
1.6 dB out of the band at 600 uA, and it was removed.

3. Fix
======

100 Ohm in the source of the INP sink (and of its twin and, ten times,
of the RSSI copy) takes a third of the sink's gm off at 600 uA and little
at 150 uA. The peaking is then 0.64 dB at tt and 0.68 dB at fast_cold, the
low corner at fast_cold 745 kHz, and a 10 % step at slow_cold settles in
2.6 us (schematic dcloop, nominal sample).
