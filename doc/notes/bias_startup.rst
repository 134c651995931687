==========================================
Bias reference start-up and settling
==========================================

1. Design
=========

The bias cell is a constant-gm beta multiplier (K = 16) with a high-po
degeneration resistor. The loop runs on an internal gate line ``vbpl``
(diode ``xmpd`` and mirror ``xmp2``). An NMOS copy ``xmn3`` of the loop
current feeds the diode ``xmp1``, which sets ``VBP`` for the four output
sources and the offset DAC. ``xmp1`` keeps its geometry (60/3, nf = 6,
19.5 uA at tt), so the DAC ratio is unchanged. A resistor ``xrcomp`` from
VDD into the degeneration node cancels the supply dependence of the
reference current. The start-up (``xmps``, ``xmns2``, ``xmns1``, ``xck``)
pulls ``vbpl`` low until ``nref`` rises.

2. Problem
==========

With a 10 ns supply ramp the branch currents settled in 272 ns at tt but
in 486 to 507 ns at ss. The kick drives the loop current to 3 to 5 times its
final value, and the loop then returns with a slow time constant. An AC
current injected into ``nref`` gave 107 ns at tt and 115 ns at slow_cold.
Two nodes set it: ``nref`` with 17 NMOS gates of 30/6, and ``VBP`` with six
60/3 PMOS gates plus the DAC.

3. Attempts
===========

The figures below were made in ngspice on a copy of the startup and
bias_dc testbenches (schematic), except the first and last rows, which are
``signoff sim startup`` and ``signoff sim bias_dc`` on the schematic.
Settling is for the 10 ns ramp, in ns, at tt, slow_hot, slow_cold and
fast_cold, and the supply sensitivity of the reference current is in %/V.

.. list-table::
   :header-rows: 1

   * - Change
     - Settling (ns)
     - Sensitivity (%/V)
     - Result
   * - Original
     - 272, 490, 507, 276
     - 4.6, 4.1, 5.7, 5.5
     - loop time constant 107 ns at tt
   * - Resistor between the loop and the output gate line (l = 10 um)
     - 517, n/a, 606, n/a
     - unchanged
     - worse, ``nref`` still dominant and the outputs lag
   * - NMOS pair at L = 3, W = 15, R retrimmed
     - 320 at tt
     - 5.8, 5.1, 7.1, 6.9
     - time constant 49 ns, DIBL of ``xmn2`` higher
   * - Same, with ``xrcomp`` (l = 1190 um)
     - 336, 358, 378, 310
     - 0.1, 0.2, 0.2, 0.1
     - sensitivity fixed, kick overshoot remains
   * - Start-up variants (weaker ``xmns1``, stronger ``xmns2``, follower
       into ``nref``)
     - 280 to 1500 at tt, 329 to 1650 at slow_cold
     - unchanged
     - a weak kick cannot pull 7 pF of gate line through the PMOS
       threshold in time
   * - Loop on its own gate line ``vbpl``, ``xmn3`` a copy of ``xmn1``
     - 199, 228, 288, 187
     - 0.2, 0.3, 0.2, 0.2
     - time constant 34 ns, output lines 6.4 to 8.2 %/V
   * - Final, ``xmn3`` at L = 6, ``xrcomp`` l = 1100 um
     - 196, 236, 268, 172
     - -0.3, -0.1, -0.4, -0.4
     - every row met

4. Fix
======

Three changes were made. The NMOS pair was shortened to L = 3 at the same
W/L, which cuts the ``nref`` gate area by four. The loop was moved to its own
gate line, so the output mirrors and the DAC are driven from ``VBP`` through
``xmn3`` and ``xmp1`` as a single first-order stage outside the loop. The
time constant at ``nref`` falls to 39 ns at tt and 43 ns at slow_cold. The
shorter pair has more
DIBL, so ``xrcomp`` injects about 1.3 uA into ``nres``. Its current rises
with VDD and lowers the loop current by the same amount as DIBL raises it.
Both resistors are the same poly and track over corners. ``xmn3`` is made
long (L = 6) because its drain follows VDD. The start-up devices are
unchanged except that ``xmns1`` now pulls ``vbpl``.

The final figures are listed below. Settling, reference sensitivity and
current come from ``signoff sim`` (schematic). The output sensitivity is
that of ``xmp3`` on the bias_dc testbench copy.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settling, 10 ns ramp (ns)
     - Settling, 10 us ramp (ns)
     - Reference sensitivity (%/V)
     - Output sensitivity (%/V)
     - Reference current (uA)
   * - tt
     - 196
     - 0
     - -0.30
     - 3.9
     - 19.6
   * - slow_hot
     - 236
     - 0
     - -0.10
     - 3.6
     - 20.1
   * - slow_cold
     - 268
     - 14
     - -0.38
     - 5.1
     - 13.8
   * - fast_cold
     - 172
     - 0
     - -0.40
     - 4.8
     - 18.6

Each output line carries 19.54 uA at tt and 1.8 V, and stays within 1.3 %
from 0.3 V to VDD - 0.35 V at 1.62 V. The block draws 139 uA at tt, of which
78 uA goes to the four outputs. Once started, only ``xmps`` (0.5 uA) and
``xrcomp`` (1.3 uA) add to the branch currents. The slow_cold settling has
32 ns of margin, and the output sensitivity at slow_cold is 5.1 %/V (it was
5.7 %/V before).
