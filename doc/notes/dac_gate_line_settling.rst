==============================
DAC gate line settling
==============================

1. Failure
==========

The startup testbench on the whole core at mid-code gave a settling time
of 491, 545, 643 and 453 ns at tt, slow_hot, slow_cold and fast_cold for the
10 ns ramp (``signoff sim startup``, schematic). Every figure was set by the
bit-5 cell current of the DAC. The first-cut DAC used a half cell of
w = 0.75, l = 4.5, a diode of 16 half cells and 5.8 uA of IDAC.

2. Cause
========

The DAC gate line starts at VDD, because the cells' 2.5 pF of gate tie it to
the supply. IDAC alone slews it down by about 1.2 V and then the line
settles with the time constant of that capacitance over the diode gm
(about 43 uS at tt), near 60 ns at tt and 68 ns at slow_cold.

3. Attempts
===========

The rows below were run on a copy of the startup testbench with the whole
core (schematic). Settling is for the 10 ns ramp at slow_cold, with the
slowest current named. The mismatch column is the sigma of one half cell
current over 150 instances at tt (ngspice, mismatch on).

.. list-table::
   :header-rows: 1

   * - Half cell, diode, IDAC
     - Settling at slow_cold (ns)
     - Half cell mismatch (%)
   * - 0.75/4.5, 16 fingers, 5.8 uA
     - 643 (DAC)
     - 2.4
   * - 0.5/3, 16 fingers, 5.8 uA
     - 283 (DAC)
     - 3.6
   * - 0.5/3, 32 fingers, 11.7 uA
     - 278 (DAC)
     - 3.6
   * - 0.42/2.5, 32 fingers, 11.7 uA
     - 266 (DAC)
     - 4.3
   * - 0.75/4.5, 32 fingers, 11.7 uA, faster bias
     - 224 (DAC)
     - 2.4
   * - 0.5/3, 32 fingers, 11.7 uA, faster bias
     - 187 (bias outputs, DAC 180)
     - 3.6

From the second row on the bias output lines came next, near 262 ns at
slow_cold. Their repair is described in the note on bias settling on the
real core, and the last two rows include it.

4. Fix
======

The half cell is 0.5/3 at the same W/L, which cuts the gate area of the
line by 2.25, and the diode has 32 half cells fed by 11.8 uA from a long
NMOS copy in the bias (``xmidac``, l = 6). The line is pulled low while the
bias start-up node ``kick`` is high (``xmns4`` in the bias), so the diode
settles it from below. The unit is 0.73 uA at tt and the bit-5 cell settles
in 169, 185, 190 and 152 ns at tt, slow_hot, slow_cold and fast_cold
(``signoff sim startup``, schematic).

The shorter cell costs matching. The sigma of the step at the bit-5
transition is about 5.6 times the half cell sigma in steps, 0.20 of a step
against 0.14 with the first-cut cell. The line carries about 1.3 pF and
still has no capacitor. The diode current moves the DAC's own draw to
47 uA in the cells and 11.8 uA in the diode, above the 0.05 mA budget, so
the diode is counted in the bias budget.
