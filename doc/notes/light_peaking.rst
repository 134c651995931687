==========================================
Peaking near the low corner at 600 uA
==========================================

1. Failure
==========

At 600 uA of DC light the transimpedance rises 1.13 dB over its 100 MHz
value near 5 MHz at tt (lowcut bench, nominal sample), against 1 dB. At
11 uA the rise is 0.11 dB.

2. What was tried
=================

A 5 kOhm resistor in series with the integrating capacitor put a zero near
3 MHz. It added a proportional path through the INP sink, which took about
1.6 dB out of the band at 600 uA and moved the measured corner to 30 MHz,
so it was removed.

Halving the integrator's current moved the low corner at 600 uA from 555
to 314 kHz, and the rise only from 1.13 to 1.05 dB. The rise is therefore
not set by the loop's phase margin. Its cause is not yet found, and the
row stays open in ``signoff/pending``.
