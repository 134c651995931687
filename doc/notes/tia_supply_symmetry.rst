=======================================
Supply rejection of the drawn tia_input
=======================================

1. Failure
==========

With the first drawn tia_input, a single row of common-gate units (Dm A B B
A A B B A Dm) with its buses stacked OUTP1, OUTN1, INN, INP and both gate
lines above it, the supply gain at tt without mismatch (``signoff sim
signoff/jeltia.toml psr --corner tt --samples 0``) was -47.6 dB on the
extracted blocks against -59.8 dB on the schematic. The row limit is -25 dB
over mismatch samples, and the schematic's worst sample sits at -27.0 dB, so
a systematic term of this size cannot be afforded.

2. Cause
========

Supply noise reaches INP and INN in common mode through the photodiode and
its dummy. Any difference between the parasitic capacitances of the two
sides turns part of it into a differential signal. In the single row, the
bus order and the gate lines gave the P and N nets different neighbours,
for example 1.11 fF from OUTP1 to gatep against 0.69 fF from OUTN1 to
gaten, and 2.03 fF from INN to srcp against 1.09 fF from INP to srcn in the
sinks.

3. Attempts
===========

The table gives the supply gain at tt, psr bench, on the extracted blocks.
The averaged cases replace each parasitic capacitance of a P net and its N
counterpart by their mean, in a netlist given to signoff with ``extracted``.

==================================================  ================
Layout                                              Supply gain (dB)
==================================================  ================
Single CG row, first sink bus order                 -47.6
Single CG row, sink rows with mirrored bus order    -44.8
Same, every P/N pair averaged                       -59.7
Same, pairs with OUTP1 or OUTN1 averaged            -55.1
Same, pairs with a gate averaged                    -51.7
Same, pairs with VSS averaged                       -49.0
Two CG rows, the lower one mirrored with A and B    -59.8
exchanged
==================================================  ================

4. Fix
======

The common-gate pair is drawn in two rows. The lower row is the upper one
upside down with A and B exchanged, including its bus order and gate lines,
and the risers of OUTP1 and OUTN1, INP and INN, and gatep and gaten have
equal lengths. The supply gain on the extracted blocks is then equal to the
schematic's. The block grew from 2741 to 3052 um2.
