===============================
Saturation margin of the stack
===============================

1. Failure
==========

The headroom testbench prints the smallest |VDS| - |VDSAT| of every device
of the signal path, every bias output and every DAC source, with the DAC at
mid-code. On the first-cut stack it gave the margins below (schematic,
nominal samples, ``signoff sim signoff/crossings.toml headroom --corner C
--samples 0``). The design target is 100 mV at the four corners and 50 mV
at the crossings, over 10 mismatch samples.

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - Smallest margin (mV)
     - Device
   * - slow_hot
     - -5.9
     - PMOS source of VBCG (bias ``xmp4``)
   * - ss, 1.62 V, 85 C, low passives
     - -63.0
     - PMOS source of VBCG; postamp tail -24.4
   * - ff, 1.62 V, 85 C, low passives
     - 3.8
     - PMOS source of VBCG

2. Cause
========

With its bulk on VSS the CG device needs about 0.9 V of VGS at slow_hot, so
VBCG sat within 0.17 V of VDD and the PMOS output feeding it left
saturation. The constant-gm bias raises every current by about 40 % at the
hot low-passive crossing, which lowers the margin of every sink and of the
postamp tail by the same step.

3. Attempts
===========

Each row is the smallest margin over 10 samples (nominal where marked),
schematic, from the headroom testbench at the four corners and the four
hot or cold crossings. The output offset is the sigma of OUTP - OUTN at
mid-code over 10 samples at tt.

.. list-table::
   :header-rows: 1

   * - Change
     - Corners (mV)
     - Crossings (mV)
     - Offset sigma (mV)
   * - First cut
     - -5.9 (nominal)
     - -63.0 (nominal)
     - 19.5
   * - Low-threshold CG pair, postamp pair and followers
     - 67.7 (nominal)
     - -21.5 (nominal)
     - not run
   * - Sinks 64 um with 600 Ohm, replica source lowered, tail 105 um
     - 113 (nominal)
     - 54 (nominal)
     - 40.2
   * - Regular postamp pair 16 um, tail 140 um, over samples
     - 87
     - 24
     - 30.5
   * - Postamp pair 24 um, buffer sinks 80 um, replica 4 um on 1.41 um poly
     - 106
     - 15
     - 32.3
   * - CG pair 32 um, replica resistor retrimmed (final)
     - 104
     - 57
     - 32.3

The low-threshold postamp pair mended the tail but doubled the spread of
the output offset, because its threshold mismatch is larger and its gain
higher. A larger offset is cancelled by more DAC current, and that current
follows the bias over temperature while a pair's threshold offset does
not, so the held-code offset grew with it (20 mV at slow_cold in the first
drift run). The pair went back to the regular device, made wider so that
its VGS leaves the tail its margin.

The single 1 um replica moved INP by 25 mV sigma, which spent the margin of
both the sinks and the VBCG source. A 4 um replica on a 1.41 um wide
resistor moves it by about 10 mV. The wider CG pair lowers its VGS, which
opens the window between the sink margin (INP high) and the VBCG source
margin (VBCG low).

4. Fix
======

The CG pair is a low-threshold device of 32 um, the sinks are 64 um with
600 Ohm of degeneration, the replica is 4 um over a 1.41 by 100 um
resistor, the postamp pair is a regular 24 um device over a 140 um tail,
and the followers are low-threshold over 80 um sinks. The smallest margin
over 10 samples is 104 mV at slow_hot (CG sinks) and 57 mV at the hot
low-passive slow crossing (postamp tail), schematic. The project row
saturation_margin holds 100 mV at the four corners and the crossings
configuration holds 50 mV at the crossings.
