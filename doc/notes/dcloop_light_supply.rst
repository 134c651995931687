==========================================
Supply gain under 600 uA of light
==========================================

1. Failure
==========

With 600 uA of DC light the supply gain is -17.8 dB at slow_hot (psr bench,
nominal sample) against -25 dB, and -33.6 dB in the dark.

2. Cause
========

The INP sink's output conductance (110 to 126 uS at 600 uA) meets the input
common mode, which the photodiode and dummy capacitances move by 0.31 to
0.38 V for each volt of supply near 33 MHz. That makes a current on INP
alone, with nothing on INN to match it.

3. What was tried
=================

The 100 Ohm of source degeneration raised the output resistance by about
1.5, and the gain reached -19.5 to -22 dB at slow_hot and fast_cold. A
cascode does not fit: INP sits at 0.38 to 0.40 V at the cold corners, and
the cascode and the sink would each need their saturation voltage and
100 mV of margin. The row stays open in ``signoff/pending``.

4. A coupling met on the way
============================

The amplifier that clamps INP while DONE is low has a PMOS gate on INP.
Widened to 16 um it took the dark supply gain at slow_hot from -38.9 to
-26.5 dB, and a matching gate on INN made it -15.6 dB. The gain offset of
its trip point is now taken by a narrower device on the vf side instead.
