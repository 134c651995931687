=====================================
DAC switches and supply coupling
=====================================

1. Failure
==========

The first DAC used one switch size (w = 0.5, l = 0.15) for every bit. With
the DAC at mid-code, the psr bench gave -17 dB at tt (schematic, bias and
comparator stand-ins), against -25 dB in the specification. With the DAC
removed the same bench gave -251 dB, so the DAC was the only path.

2. Cause
========

Supply ripple reaches each DAC cell node through the drain junction and
Cgd of its current source. A cell node reaches IOP or ION through its
switch, whose transconductance sets how much of that current passes. The
bit-5 switch ran 32 times the current of the bit-0 switch at the same
width, so the upper bits passed a larger share of their coupled current
than the lower bits. At mid-code bit 5 alone steers into ION, so the two
sides no longer cancelled.

3. Fix
======

Switch widths grow with the bit weight from bit 3 up (0.84, 1.68 and
3.36 um), which keeps the time constants of the cells close to each other.
The psr bench then gave -52 dB at tt with the same stand-ins. With every
block in place it gives -57.0 dB at tt without mismatch (``signoff sim
psr --samples 0``) and -27.0 dB in the worst of 20 mismatch samples at
slow_hot (``signoff run``), both on the schematic.

A code far from mid-scale still unbalances the two sides. With the DAC at
code 0 the psr bench gives -12 dB at tt (schematic). This is listed as an
open item, because a cascoded DAC would remove it.
