==========================================
Model supply gain with the dummy moved
==========================================

1. Failure
==========

With the dummy moved from 200 fF by steps of 5 to 20 fF at slow_hot
(``make dummy-steps``, nominal sample), the model's supply gain lay 2.9 to
3.3 dB above the psr bench at every step (for example -25.0 dB against
-28.0 dB at 190 fF).

2. Cause
========

The model took the dummy's extra current as j omega dC vdd, as if both
inputs stayed at ground. The cross-coupled pair holds its inputs firmly
only in differential mode, while in common mode it passes little more than
gmb, so VDD moves the input common mode through the photodiode and dummy
capacitances. The current through the extra capacitance is then
j omega dC (vdd - vcm), about 0.7 of the model's figure near 200 MHz.

3. Fix
======

The chain deck writes the input common mode beside the output in its
supply sweep, and the model takes the dummy's current as
j omega dC (vdd - vcm). The model then lay within 0.3 dB of the psr bench
from 180 to 220 fF (``doc/records/dummy_steps.rst``).
``tests/test_model.py`` checks that a common mode of half the supply halves
the dummy's contribution.
