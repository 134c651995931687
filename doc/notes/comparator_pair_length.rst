==============================
Comparator input pair length
==============================

1. Failure
==========

The first comparator used an input pair of 24/0.5. The comparator bench
(``signoff sim ... comparator``, schematic) missed the +2 mV and -2 mV
decisions at an input common mode of 1.0 V at tt and fast_cold, and at
0.7 V at slow_cold.

2. Cause
========

A 0.5 um PMOS has a threshold of about 1.0 to 1.1 V when cold. With the
tail switch in series, the pair then carried too little current during
evaluation to regenerate within the strobe.

3. Fix
======

The pair and the cross-coupled PMOS devices moved to l = 0.15 at the same
gate area (80/0.15 in eight fingers), which lowers the threshold to about
0.64 V and keeps the offset set by area. Every decision of the bench is
right at tt, slow_hot, slow_cold and fast_cold at the common modes that
each corner reaches (0.42 V to 1.0 V). 100 mismatch samples at tt gave an
offset sigma of 2.46 mV (schematic, comparator bench).

A common mode of 1.0 V at slow_cold gives no decision. The buffer output
sits near 0.42 V at that corner, so the case does not arise in the circuit.

The pair's gate capacitance reaches about 90 fF an input when the strobe is
high, which nearly doubles the buffer's 100 fF load during evaluation. The
link bench includes it.

The pair has since grown to 160/0.15, once the comparator was characterised
at the core's own output common mode (note on comparator offset over the
common-mode range).
