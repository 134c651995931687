==========================================
High-light mode, first cut
==========================================

1. Design
=========

The first cut of the high-light mode (HL) was built, drawn and simulated,
and is not in the netlists, because it broke two rows of the crossings
that the part meets without it (section 3). This note keeps what it was
and what it gave, so that the next cut starts from it.

In tia_input, HL switched in a second pair of degenerated sinks (l = 0.25,
w = 80 in 16 fingers, about 300 Ohm each) at their gates, a twin of each RD
(res_high_po w = 5.73, l = 0.6) behind an 8 um PMOS switch at its VDD end,
and split the VBCG replica one to three, with the larger part switched off
in HL so that INP keeps its level. In dcloop the passive clamps were
removed, the RSSI copy became two of the sink's twenty 4 um fingers with
its drain held at V(INP) by a cascode and an amplifier, a slew boost of up
to 4.5 uA acted outside about 60 mV of the averaged outputs, the input
hold amplifier stayed on after DONE, and a detector compared a twentieth
of the INP sink current with references scaled from the CG sink reference
unit (0.66 of a unit while HL is low, 0.41 while it is high).

2. Results
==========

The figures below come from ``signoff sim`` runs of the nominal sample,
tia_input and postamp extracted, the other blocks schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
   * - HL set and clear points (detector testbench)
     - 233 and 141 uA
     -
   * - Gain step of the input stage
     - -9.3 dB
     - -8.0 dB
   * - CG current in HL (596 uA at slow_cold)
     - 764 uA
     - 758 uA
   * - 600 uA eye about zero: width, lowest reverse bias
     - 0.99 UI, 1.17 V
     - 0.94 UI, 0.88 V
   * - RSSI over the 600 uA pattern against DC
     - 0.07 dB
     - 0.74 dB
   * - Supply gain with 600 uA of DC light
     - -30.6 dB
     - -28.0 dB
   * - Step 100 to 400 uA and back: HL changes, settling
     - 1 each way, 5.0 us
     - 1 each way, 6.4 us
   * - Lowest reverse bias on that step (10 ns edge)
     - 0.71 V
     - -0.51 V
   * - Acquisition after DONE with 600 uA, to 1 mV
     - 3.3 us
     - 6.6 us
   * - Chain bandwidth, dark
     - 718 MHz
     - 620 MHz
   * - Stage bandwidth of tia_input, dark
     - 835 MHz
     - 727 MHz

With the hysteresis switch driven by HL instead of its complement, HL
changed 8 times on the same step, so the row of the changes of HL sees
that slip.

3. Failures
===========

The crossings run of this cut (``signoff run signoff/crossings.toml``)
failed on two rows that the part without HL meets.

- Bandwidth 593 MHz at ff_1v62_hot_rchigh against 600 MHz (702 MHz
  without HL). The drawn twins sit above the VDD bus, and the risers from
  OUTP1 and OUTN1 to them, with the off switch and the HL sinks' drains on
  INP and INN, add the capacitance that extraction shows (stage bandwidth
  at slow_hot 727 MHz extracted against 827 MHz on the schematic).
- Saturation margin 41.7 mV at ss_1v62_hot_rclow, sample 9, against 50 mV,
  at the bias source of VBCG (xmp4). The replica's 1 um fingers raise
  VBCG against the 2 um fingers of the replica without HL.

The slew boost first took OUTP and OUTN directly. In the 600 uA eye the
output swings about 0.5 V on every bit, so the boost switched with the
data, and its unmatched up and down paths put more current into vint than
the integrator's 0.16 uA tail. The RSSI drifted from 59 to 43 uA over the
eye run at slow_hot. A 100 kOhm and 2 pF average ahead of the boost pair
fixed that. At slow_hot the RSSI over the pattern still settled 0.74 dB
below its DC reading, because the weak-inversion integrator pair acts on
the sign of a 0.5 V swing and balances the time above and below zero,
not the mean.

On a step with a 10 ns edge the extra 300 uA charges INP at about
0.9 V/ns until the 2 uA hold amplifier responds, about 100 ns at slow_hot,
where INP reached 2.13 V.

4. Next cut
===========

The twins and their switches go beside RD with short risers spread apart,
the HL sinks get the shortest drain that carries the current, and the
replica keeps 2 um fingers in both parts. A small passive clamp sized for
the 300 uA of a step, an average of the outputs ahead of the integrator
pair with its pole well above the low corner, and a matched conductance on
INN for the supply gain under light follow.
