==========================================
Supply gain under 600 uA of light
==========================================

1. Failure
==========

With 600 uA of DC light the supply gain is -17.8 dB at slow_hot (psr bench,
nominal sample) against -25 dB, and -33.6 dB in the dark.

2. Cause
========

The INP sink carries the whole average current, and its gm is several
millisiemens there. Ripple that reaches its gate, or its source and bulk,
becomes a single-ended current on INP that the transimpedance amplifies.

3. Fix
======

Not yet made. The gate line must be held against the supply well below
-50 dB, for example by taking the integrator's bias and mirror loads off
the supply-referred PMOS reference. The row stays open in
``signoff/pending``.
