=============================
jeltia design review findings
=============================

1. Plan review
==============

Before any design work the plan was worked through against the
specification, and each finding was stated as a concrete failing case. The
table gives the case, its severity, the fix or the reason for none, and the
test or run that covers it. Figures name their run and come from schematic
netlists.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - A 20 uA step into INP makes both input nodes rise two to four times
       their settled value for a few nanoseconds, because the cross-coupled
       pair passes only gmb in common mode until RG pulls the gates back.
       An overshoot taken on one input fails at every corner, and INN,
       whose settled change is zero, has no ratio at all.
     - blocking
     - Stability is judged on OUTP-OUTN and INP-INN. The step deck prints
       the common-mode peak beside them. The CG bulks stay on VSS.
     - step bench at every corner (``signoff sim ... step``: 4.2 % at tt,
       cm_peak_mv 14); ``tests/test_measure.py`` rejects a hump whose
       settled change is zero.
   * - 2
     - With a 10 us supply ramp a VDD-referenced line keeps moving until the
       ramp ends, so settling taken from 95 % of VDD reads 430 to 460 ns
       whatever the circuit does.
     - serious
     - Settling is taken on every bias branch current, from the end of the
       ramp. The reference uses long mirrors and no cascodes.
     - startup bench, both ramps, every corner. The first bias took 486 to
       507 ns at ss with the 10 ns ramp; the reference loop was then given
       its own gate line (note ``doc/notes/bias_startup.rst``).
   * - 3
     - The SAR keeps a bit while OUTP is above OUTN, so the search ends up
       to one full step above the comparator threshold. The plan's fix, a
       fixed half unit steered against the code, does not move that
       window: a constant current only adds to the offset being cancelled,
       and the search still ends within one step above the threshold.
     - serious
     - Open. The half unit must be present during the search and removed
       (or reversed) once done rises, so that the residual is centred. That
       changes the DAC ports and goes through a review of its own before it
       is built. The first cut keeps the fixed half unit of the plan.
     - link offset row and the model's calibration residual, both listed
       in ``signoff/pending``.
   * - 4
     - A PMOS-input StrongARM resets its outputs low. A NAND set-reset latch
       then reads 1 after every reset edge, the SAR keeps all six bits and
       the DAC ends at its rail.
     - serious
     - NOR set-reset latch. Strobe high evaluates and the PMOS tail takes
       the strobe inverted.
     - comparator bench reads OUT a full cycle after the strobe falls for
       +2 mV and -2 mV; link bench at tt calibrates away from codes 0 and
       63.
   * - 5
     - With the cathode node on VDD, a dummy drawn as kit MIM tracks the MIM
       corners while the photodiode stays at 200 fF. A 27 fF difference
       gives about -20 dB at 200 MHz.
     - serious
     - The dummy is outside the IP, of the same kind as the photodiode. The
       benches hold both at 200 fF with the node on VDD.
     - psr bench at every corner over 20 samples (worst -27.0 dB at
       slow_hot). ``make psr-dummy`` reruns it at slow_hot with the dummy at
       220 fF: -21.5 dB in the worst of 20 samples and 16 samples above
       -25 dB (schematic). A 10 % difference is already too much, and the
       datasheet will state the matching needed.
   * - 6
     - The code is frozen after calibration. An offset calibrated at -40 C
       and run at 85 C grows if the DAC step and the offsets it cancels
       follow different temperature laws.
     - serious
     - Offset at calibration budgeted at 10 mV. The drift sweep (calibrate
       at one end of the range, hold the code, run at the other) is not
       built yet and is listed.
     - drift sweep, listed in ``signoff/pending``.
   * - 7
     - 1/(omega Cgd) is 26 kOhm at 1 GHz against RG = 40 kOhm, so RG is
       small against it only to about 200 MHz, and the Cgd feedback trims
       the boost.
     - minor
     - None needed. Above that frequency Cc holds the gate. The ac bench
       includes every gate path.
     - ac bench at every corner (1.4 GHz at tt); the model's bandwidth row
       is listed.
   * - 8
     - Each planted fault reruns its row at every corner and sample, so a
       fault aimed at the link rows costs about 40 link runs.
     - minor
     - Circuit faults are aimed at the bandwidth and startup rows, whose
       runs take about a second each.
     - whole ``signoff run`` in CI; the timed link run at slow_cold in the
       README.

2. Second review of the plan
============================

Three further cases were worked by reading the plan. Each was then run on
the shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 9
     - The DAC current follows the constant-gm bias while RD follows the
       resistor, so the whole cancelled offset, not only the drift of the
       postamp and buffer pairs, might move with temperature once the code
       is frozen.
     - minor
     - Holds in part. The output step of one code, at ss and 1.62 V, is
       4.60 mV at -40 C and 4.36 mV at 85 C (5.4 %). A cancelled offset of
       33 mV, the worst before calibration in the signoff run, then moves by
       about 1.8 mV once the code is frozen, on top of the
       drift of the offsets themselves. A DAC current that tracks 1/RD would
       remove this part. Still open and listed with the frozen-code sweep
       under finding 6.
     - dac_step bench at slow_cold and slow_hot (``signoff sim
       signoff/jeltia.toml dac_step``, schematic).
   * - 10
     - A startup row taken on settling alone passes a bias that never
       starts, because a dead branch current is flat from the start.
     - serious
     - Held. With the start-up pull-down removed, the reference branches
       sit below 1 pA, the output lines at 7.8 uA instead of 19.5 uA, and
       settling alone read 10.7 ns at tt with the 10 us ramp (startup
       bench with the planted fault, schematic). The startup
       measurement now requires every final branch current within 0.5 to
       2 times its designed value, and reports the whole run after the
       ramp otherwise.
     - startup bench; planted fault ``bias_no_startup``;
       ``tests/test_measure.py``.
   * - 11
     - The ac, noise and supply rows are binding on extracted transistors,
       so schematic figures of tia_input and postamp do not close them.
     - serious
     - Held. The input stage and postamp are not drawn yet. Their layout,
       extraction and the rows on the extracted netlist are listed.
     - listed in ``signoff/pending``.

3. Findings from the first cut
==============================

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 12
     - The supply gain depends on the DAC code. With the DAC at code 0 the
       supply reaches OUTP-OUTN at -12 dB at tt, because the DAC cells'
       drain capacitance and output conductance couple VDD into INP
       alone. At mid-code the two sides cancel (-52 dB).
     - serious
     - Open. The calibrated code stays within a few codes of mid-scale for
       the expected offset spread, but a cascoded DAC would remove the
       dependence. Listed.
     - psr bench at mid-code; a psr run at code 0 (schematic, tt).
   * - 13
     - The buffer output common mode is lower than planned: 0.38 V at
       slow_cold and 0.32 V at slow_hot, where the postamp tail keeps
       0.28 V (operating point of the whole core, schematic). The comparator
       bench checks its decisions down to 0.42 V only.
     - minor
     - None yet. The link bench calibrates and passes PRBS7 at slow_hot
       and slow_cold over 10 samples each, so the comparator decides at
       0.32 V. The comparator bench must add that common mode when the
       corners are closed. Listed.
     - link bench at every corner; comparator bench.
