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

The reference is 0.5 uA and the diode is four times longer, a ratio of
about 200, so the sink takes up to 100 uA. The light bench then read
-0.88 mV at tt and 1.13 mV at slow_cold, worst of the four operating points.
