=============================================
High-light mode, second cut on the whole core
=============================================

1. Design
=========

The second cut joins the third cut of tia_input's high-light mode
(``doc/notes/tia_high_light.rst``) with the second cut of dcloop
(``doc/notes/dcloop_high_light.rst``), and adds two benches and their rows.
It is not in the netlists, because the offset after calibration fails at
slow_cold (section 3). The netlists and benches of this cut are kept on
the local branch ``hl2-int`` (commit c6fde6d).

Beyond the two block cuts, the core needed the following changes.

.. list-table::
   :header-rows: 1

   * - Change
     - Reason
   * - One more unit of integrator tail (xhpt, xhte), switched on by HL
     - The gain step lowers the loop gain by about 10 dB, and the 10 % light
       step at 600 uA then settled in 5.12 us at slow_hot against 5 us. With
       the extra unit it settles in 3.5 us. Two more units gave 2.4 us but
       1.2 to 1.4 dB of peaking.
   * - Averaging resistors of 50 kOhm instead of 100 kOhm
     - With the extra tail the pole of the average added enough lag to give
       1.08 dB of peaking at tt. At 50 kOhm the peaking is 0.69 to
       0.87 dB over the corners and the RSSI over the 600 uA pattern still
       differs by 0.08 dB at slow_hot.
   * - The averaging resistors on res_high_po instead of res_xhigh_po
     - In the psr run of fast_cold sample 7 the body source of the
       res_xhigh_po model overflowed during gmin stepping (an argument of
       4.3e175 to ``^``), and the run gave no figure.
   * - Margin measure leaves out the PMOS of the shortest length and the
       1 um NMOS of the extracted tia_input
     - The twin switches conduct in HL and read -330 mV of margin. The HL
       sinks have the same length but 5 um fingers, so they still count.
   * - The sense fault exchanges the averaging resistors
     - With only the integrator pair's gates exchanged, the slew boost
       kept its sense, and the phase row did not fail under the fault. With the resistors exchanged the phase at 11 uA reads 0
       degrees at slow_hot and fast_cold.

The ``hl`` bench steps the light from 100 to 400 uA and back with 10 ns
edges and then searches with 600 uA and raises DONE. The eye bench finds
the HL set and clear points by bisection with the mode held, and reads the
eyes at 0.98 of the set point in LL and 1.02 of the clear point in HL. A
first version of the ``hl`` bench gave the light its steps before the
search, so the search's transient trials started at 100 uA while its
operating points were dark, and the dark search ended at code 63. The steps
are now given to the source after the search.

2. Figures
==========

The figures below come from ``signoff run signoff/jeltia.toml`` of
commit a6a8113 on eight cores, tia_input and postamp extracted, the other
blocks schematic, before the changes of section 3.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst
     - Where
   * - Bandwidth
     - 655 MHz
     - slow_hot
   * - 600 uA eye and the eyes at 11 and 150 uA: width, reverse bias
     - 0.9625 UI, 0.94 V
     - slow_cold, slow_hot
   * - Eyes at the edges of the hysteresis band: opening, width
     - 223 mV, 0.9625 UI
     - fast_cold, slow_hot
   * - RSSI over the 600 uA pattern against DC
     - 0.23 dB
     - slow_cold
   * - Changes of HL on the steps, each way
     - 1
     - every corner
   * - Settling after the steps
     - 4.84 us
     - slow_hot
   * - Acquisition after DONE with 600 uA
     - 5.01 us
     - slow_hot
   * - Lowest reverse bias on the steps and the acquisition
     - 0.74 V
     - slow_hot
   * - Settling after a 10 % light step
     - 3.81 us
     - slow_hot
   * - Low corner, peaking
     - 378 kHz, 0.87 dB
     - fast_cold, slow_cold
   * - Offset after calibration
     - 258 mV
     - slow_cold, sample 7
   * - Power with 600 uA of light, in HL
     - 9.57 mW
     - tt

The HL detector fault (the hysteresis switch driven by HL) made HL change 7
to 9 times on the step up at tt and slow_cold, so the row of the changes
sees it.

3. Failures
===========

Offset after calibration at slow_cold
-------------------------------------

Six of the forty link runs missed the offset row, the worst 258 mV at
slow_cold, and four missed the eye height. After DONE the output ran away
from zero by 0.3 V. The PMOS reference line of the loop, nbp, held the
gates of the hold's 80 um current limit and of the input hold's 10 uA tail,
about 1.9 pF, and its 2 uA took 850 ns to settle at slow_cold. Until then
the hold did not charge the integrator node, so it was still rising during
the search, and the INN sink turned on meanwhile.

With the limit and the tail made short (the same W/L on a quarter of the
gate), nbp settled within 300 ns, but the limit then gave far more than
80 uA. The slow sense of the hold stopped the charge only after vint had
passed its hold point by some 0.13 V, which the 1 uA discharge takes back
at 0.1 V/us, so the search still trimmed a moving state (three of ten
samples outside, 97 mV). A limit of 20 uA on the long device left vint
charging through the search in every sample (136 to 214 mV).

The debug run of slow_cold sample 7 also showed the INN sink's gate node
at 0.6 to 0.8 V through the search, so that sink was on at the hold point.
The second cut of dcloop holds the INP sink and its twin at 1.25 times the
crossover reference, to leave less dark current in the RSSI, where the
landed loop holds them at about twice. With the landed loop's hold
reference (xht 0.6 of the INP sink, xhs 0.3 uA), the short 20 um limit and
the 1 uA discharge, the link runs gave 0.05 to 3.2 mV of offset at
slow_cold, 0.25 to 4.8 mV at slow_hot and 0.06 to 5.6 mV at fast_cold, 10
samples each (``signoff sim signoff/jeltia.toml link``, branch
``hl2-hold``, commit 256b946). The psr run at fast_cold then gave an RSSI
error of 1.18 dB at 20 uA and 2.35 dB at 6 uA, against 0.83 and 1.48 dB
in the second cut's own run with the 1.25 times hold point, and a light saturation margin of 84 mV.
The hold point and the RSSI's dark current therefore need to be separated,
for example by releasing the INP sink to a lower current than it holds.

Rows still short
----------------

The chain bandwidth at slow_hot is 655 MHz against the 700 MHz aimed at,
and the lowest reverse bias on the 10 ns step from 100 to 400 uA is 0.74 V
against 0.8 V, set a few ns after HL rises, when the input stage changes
mode.
