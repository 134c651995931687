==========================================
Model bench: first runs
==========================================

1. Failure
==========

The first run of the model bench at tt (``signoff sim`` of the bench,
nominal sample) took 7 min 25 s and ended with "Transient op failed,
timestep too small". Once it ran, the fitted input noise density had no
white term and a flicker term of 3e-68 A^2, and the whole-band noise came
out 28 % below the simulated one.

2. Cause
========

The comparator that the chain deck adds for its offset search was strobed
from a node named ``STROBE_N``. ``benches/trim.inc`` drives a node of the
same name (``strobe_n``), and ngspice does not tell case apart, so two
voltage sources met on one node. Every operating point of the 128 DAC
levels then went through gmin and source stepping before it failed.

The noise fit solved for a / f + b + c f^2 with f in hertz, so its three
columns differed by some 26 orders of magnitude and the least-squares
solution lost the two smaller terms.

3. Fix
======

The comparator's strobe nodes are named ``CMP_STROBE_N``, ``CMP_VCLK`` and
``CMP_CLK``. The fit now takes the frequency over 100 MHz, which brings
its columns within a few decades of each other. The bench then ran in 29 s
at tt, and the model's whole-band noise was 411 nA against 438 nA
simulated to the same frequency. ``tests/test_model.py`` checks that the
fit returns all three terms of a known density.
