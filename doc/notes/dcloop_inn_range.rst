==========================================
Range of the INN sink
==========================================

1. Failure
==========

After a search with 45 uA of light, the light removed, the light bench read
-68.7 mV of offset at tt.

2. Cause
========

The INN sink mirrors the rest of the crossover reference, and with a
0.3 uA reference and a mirror ratio of about 75 it could take only 22 uA.

3. Fix
======

The diode is ten times longer and mirrors about 400 times, so the sink
takes up to about 100 uA. The reference is 0.25 uA and a long device,
because the INN sink's ripple is the reference's relative ripple times the
sink's whole range (a 1 uA reference on a short device took the dark supply
gain at slow_hot from -33.6 to -27.2 dB). The light bench then read 2.8 to
3.2 mV at fast_cold, worst of the four operating points over two samples.
