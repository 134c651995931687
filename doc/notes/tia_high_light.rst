==========================================
High-light mode of tia_input, third cut
==========================================

1. Design
=========

The high-light mode (HL) of tia_input keeps the structure of the first and
second cuts (doc/notes/high_light_first_cut.rst): a second pair of
degenerated sinks switched at their gates, a twin of each RD behind a PMOS
switch at its VDD end, and a VBCG replica split one to three with the
larger part off in HL. The twins, switches and replica are those of the
second cut (switch w = 10, twin w = 2.85 l = 0.6, replica resistor
l = 107).

The third cut redraws the HL sinks, whose drains stay on INP and INN in
LL. The second cut used l = 0.25 and 80 um in 16 fingers on each side,
about 40 fF of drain, overlap and strap capacitance on each input. The
third cut uses l = 0.15 and 20 um on each side, as two units of two 5 um
fingers on a shared drain, so each side has two drain strips. The narrower
device needs a larger overdrive, so its degeneration is cut from
l = 4.2 to l = 1.4 (two 2.85 um resistors in parallel on each side, as
before).

The table lists the schematic sweep behind the choice, at slow_cold in HL
for the current and at slow_hot in LL for the bandwidth, without the
dcloop clamps. The floor is a 4 um sink, which stands for the part
without HL sinks.

.. list-table::
   :header-rows: 1

   * - HL sink, each side
     - Degeneration
     - CG current in HL
     - Stage bandwidth
   * - l = 0.25, 80 um in 16 fingers (second cut)
     - 2 x (2.85 / 4.2)
     - 594 uA
     - 846 MHz
   * - l = 0.15, 40 um in 8 fingers
     - 3 x (2.85 / 4.2)
     - 635 uA
     - 861 MHz
   * - l = 0.15, 24 um in 4 fingers
     - 4 x (2.85 / 4.2)
     - 628 uA
     - 867 MHz
   * - l = 0.15, 20 um in 4 fingers (third cut)
     - 2 x (2.85 / 1.4)
     - 589 uA
     - 869 MHz
   * - l = 0.15, 16 um in 4 fingers
     - 2 x (2.85 / 1.0)
     - 560 uA
     - 870 MHz
   * - l = 0.15, 4 um (floor)
     - 1 x (2.85 / 4.2)
     - 269 uA
     - 875 MHz

The 16 um sink misses 0.57 mA at slow_cold, so 20 um is the smallest that
holds it with some margin.

The HL sinks now form a single row, D p n n p D at a 2.1 um pitch, directly
below the VSS rail of the main sink degeneration instead of two rows
further down. The row is mirrored, so that its gate line lies on the side
of the mode switches and the gatehl line on met4 ends below the row. The
INP and INN risers end 8.6 um higher than in the second cut. The extracted
wire and coupling capacitance on INP falls from 81.5 fF to 67.5 fF (INN
79.9 fF to 66.9 fF). OUTP1 and OUTN1 are unchanged at 13.5 fF and 13.7 fF.

2. Results
==========

All figures are from the nominal sample, with tia_input and postamp
extracted, and with the two input clamps of dcloop (xclp, xcln) removed
from a scratch copy of spice/dcloop.spice, as the dcloop change will do.
Each command was run from the project root on a copy of the tree.

.. list-table::
   :header-rows: 1

   * - Figure and command
     - Second cut
     - Third cut
   * - Stage bandwidth, tt, slow_hot, slow_cold, fast_cold
       (``signoff sim signoff/tia_input.toml block``)
     - 844, 736, 787, 979 MHz
     - 872, 760, 812, 1013 MHz
   * - Chain bandwidth, tt and slow_hot
       (``signoff sim signoff/jeltia.toml ac --corner tt,slow_hot``)
     - 725 and 632 MHz
     - 745 and 648 MHz
   * - Chain bandwidth, ff_1v62_hot_rchigh
       (``signoff sim signoff/crossings.toml ac --corner ff_1v62_hot_rchigh``)
     - 602 MHz
     - 618 MHz

With the dcloop of this tree (clamps in place), ``signoff run
signoff/tia_input.toml`` passes drc, lvs, pex and the cc_plates_swapped
fault, and gives a stage bandwidth of 805, 703, 754 and 937 MHz at tt,
slow_hot, slow_cold and fast_cold (second cut 780, 681, 732, 908 MHz).

The saturation margins, without the clamps, are given in the table below.

.. list-table::
   :header-rows: 1

   * - Figure and command
     - Limit
     - Third cut
   * - Smallest margin over the samples
       (``signoff sim signoff/crossings.toml headroom --corner ss_1v62_hot_rclow``)
     - 50 mV
     - 58.9 mV (10 samples)
   * - Smallest margin over the samples
       (``signoff sim signoff/jeltia.toml headroom --corner slow_cold``)
     - 100 mV
     - 25.1 mV (nominal run)

The gain step comes from ``signoff sim signoff/tia_input.toml block
--corner tt,slow_cold --at hl=0,1`` and is -9.8 dB at tt (62.2 to
52.5 dBOhm) and -8.7 dB at slow_cold (63.1 to 54.4 dBOhm). The operating
point in each mode comes from ``signoff sim signoff/tia_input.toml modes
--corner tt,slow_hot,slow_cold --at hl=0,1``, extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - slow_cold
   * - CG current, LL and HL
     - 259 and 789 uA
     - 252 and 759 uA
     - 203 and 583 uA
   * - INP, LL and HL
     - 457 and 450 mV
     - 506 and 497 mV
     - 406 and 404 mV
   * - OUTP1, LL and HL
     - 1459 and 1481 mV
     - 1236 and 1243 mV
     - 1326 and 1337 mV

3. Failures
===========

The stage bandwidth row is still missed at slow_hot (760 MHz against
800 MHz without the clamps), and the chain still misses 700 MHz there.
The HL sinks now cost about 6 MHz at slow_hot on the schematic (869
against 875 MHz), so most of what HL still costs sits on OUTP1 and OUTN1,
in the switch drains, the twins and their risers (about 22 MHz on the
schematic in the second cut). The switch and twin were not resized in this
cut.

The HL sink row was meant to sit beside the main sink rows, so that the
INP and INN risers would end at the sinks. The replica resistor on the
left, the sink reference on the right and the main degeneration and VSS
rail below the sinks leave no room for it without moving those parts, so
the row went to the first free place below the rail. Moving the main
degeneration down would take about another 12 um off each input riser.

The jeltia headroom run at slow_cold gives 25.1 mV, below its 100 mV
limit. The smallest margin is at xcs in dcloop, not in tia_input, and it
appears on the copy of dcloop without its clamps. It belongs to the dcloop
change, and the run printed the nominal sample only.

The HL sinks at l = 0.15 and 20 um have about 2.6 times the threshold
mismatch of the second cut. This only moves the input offset in HL, which
the DC loop removes.
