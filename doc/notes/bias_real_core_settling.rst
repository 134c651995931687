==================================
Bias settling on the real core
==================================

1. Failure
==========

With the whole core on its lines and the DAC on its own gate line, the
bias output currents settled in 195, 235, 264 and 173 ns at tt, slow_hot,
slow_cold and fast_cold for the 10 ns ramp (``signoff sim startup``,
schematic). The slow_cold figure misses the 250 ns design target.

2. Cause
========

Two effects add. ``VBP`` starts at VDD and carries about 5.5 pF of PMOS
gate, and ``xmn3`` slews it down with the loop current, which takes until
about 250 ns at slow_cold. Once ``VBP`` was fast, the loop tail remained:
after the kick the loop returns with a time constant near 43 ns set by the
``nref`` gate area, and ``xmn3`` is not degenerated, so an error of
``nref`` appears about 2.5 times larger in the output lines than in the
loop current.

3. Attempts
===========

The rows below were run on a copy of the startup testbench with the whole
core (schematic), with the final DAC cell or the 0.42/2.5 cell. Settling
is the worst current for the 10 ns ramp.

.. list-table::
   :header-rows: 1

   * - Change
     - Settling (ns)
     - Result
   * - ``xmn3`` and ``xmp1`` at twice the width
     - 249 at tt, 294 at slow_cold
     - worse, ``xmn3`` adds about 0.9 pF to ``nref``
   * - ``VBP`` and the DAC line pulled low while ``kick`` is high
     - 235 at tt, 277 at slow_cold
     - ``VBP`` at its final value by 50 ns, loop tail remains
   * - Same, pair at l = 2, w = 10
     - 215 at slow_cold
     - loop tail shorter
   * - Same, pair at l = 1.5, w = 7.5
     - 188 at slow_cold
     - met
   * - Pair at l = 1.5 without the pull-downs
     - 260 at slow_cold
     - ``VBP`` slews again

4. Fix
======

The NMOS pair runs at l = 1.5 and w = 7.5 (same W/L, a quarter of the
gate area). The higher DIBL of the short pair is taken back by ``xrcomp``
at l = 800, ``xr`` moves to l = 5.41, and ``xmn3`` to w = 21.6 for
19.5 uA at tt. ``xmns3`` and ``xmns4`` pull ``VBP`` and the DAC gate line
low while ``kick`` is high. When the loop does not start, ``kick`` stays
high and both lines stay low, so the output currents leave their band and
the startup row still catches the fault.

The final figures are listed below (``signoff sim startup`` and ``signoff
sim bias_dc``, schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Settling, 10 ns ramp (ns)
     - Settling, 10 us ramp (ns)
     - Reference sensitivity (%/V)
     - Loop current (uA)
     - Output line (uA)
   * - tt
     - 183
     - 0
     - -0.98
     - 19.4
     - 19.5
   * - slow_hot
     - 200
     - 0
     - -0.66
     - 19.9
     - 19.2
   * - slow_cold
     - 202
     - 0
     - -1.21
     - 13.7
     - 15.6
   * - fast_cold
     - 164
     - 0
     - -1.17
     - 18.4
     - 19.8

The output lines now differ from the loop current by up to 14 % at
slow_cold (6 % before), because ``xmn3`` (l = 6) no longer shares the
length of the pair. The output lines themselves move by about 6 % at most
from the first cut.
