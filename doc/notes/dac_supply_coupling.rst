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

4. Coupling at the calibrated code
==================================

Once the psr testbench trimmed each sample with the comparator, the worst
of 20 samples at slow_cold gave -21.7 dB at 200 MHz (sample 16, code 18,
schematic), rising at 20 dB a decade from 50 MHz. The cells of that first
DAC were 0.75/4.5 half cells on VDD. Copies of that sample's run separated
the paths, each with the same code and mismatch:

.. list-table::
   :header-rows: 1

   * - Change to the run
     - Supply gain at 200 MHz (dB)
   * - None, code 18
     - -21.7
   * - DAC on a quiet copy of VDD
     - -42.1
   * - Mid-code, offset nulled by an ideal current between INN and INP
     - -40.7
   * - Only the cell sources, wells and diode on the rippling supply
     - -21.2
   * - Only the switch wells on the rippling supply
     - -64.6
   * - Cell drain junctions removed
     - -31.2
   * - PMOS cascode on every cell, gate 52 kOhm below the diode
     - -17.0
   * - Cell sources, wells and diode on VDD through 2 kOhm and 2 pF
     - -40.9

The chain itself, balanced by an ideal current, keeps about -40 dB, so the
mechanism is not the postamp's common-mode rejection. It is the cells'
drain junctions and overlaps to their own supply. A cell steered to one
side carries its coupled current there, so the differential part grows
with the distance of the code from mid-scale. The cascode made it worse,
because its gate line sits behind a large resistor and does not follow VDD
above 50 MHz, so the cell node stays quiet while the junction sees the
whole ripple.

The fix keeps the cells off the rippling supply: their sources, their well,
the switches' well and the local diode sit on a rail fed through 2 kOhm and
held by a 2 pF MIM (pole near 40 MHz). The rail carries a constant 59 uA,
which costs 0.12 V of headroom. The smaller half cells of the settling fix
(0.5/3) had already brought the worst sample to -30.7 dB at slow_cold, and
the filtered rail takes it to -32.3 dB, with the peak now near 10 MHz
where the diode's gate line lags the rail (``signoff sim
signoff/jeltia.toml psr --corner slow_cold``, 20 samples, schematic).
