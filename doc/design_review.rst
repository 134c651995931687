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
     - The half unit flows into IOP while DONE is low and into ION once
       DONE rises, so the search window of one step moves down by half a
       step and the residual is centred on the threshold (row C4).
     - link offset row at every corner over 10 samples; the psr bench
       prints the signed residual of each sample, which takes both signs
       at every corner; calibration_model row (worst 8.9 mV at slow_hot,
       CI run of commit 3f34337); ``tests/test_model.py`` checks that a
       linear DAC with an ideal comparator leaves exactly half a step,
       above the threshold.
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
     - Offset at calibration budgeted at 10 mV. The psr bench trims each
       sample with its own comparator at the corner's temperature and then
       holds the code at the other end of -40 to 85 C.
     - project rows held_offset and held_supply_rejection at slow_hot and
       slow_cold over 10 samples; ``make drift-sweep`` holds the code of
       each corner's samples from -40 to 85 C (worst 11.6 mV, trimmed at
       slow_cold and held at 85 C), recorded in the datasheet.
   * - 7
     - 1/(omega Cgd) is 26 kOhm at 1 GHz against RG = 40 kOhm, so RG is
       small against it only to about 200 MHz, and the Cgd feedback trims
       the boost.
     - minor
     - None needed. Above that frequency Cc holds the gate. The ac bench
       includes every gate path.
     - ac bench at every corner (1.4 GHz at tt in the first cut); the
       model's bandwidth row, within 2.8 % of the transistor chain at every
       corner (CI run of commit 3f34337).
   * - 8
     - Each planted fault reruns its row at every corner and sample, so a
       fault aimed at the link rows costs about 40 link runs.
     - minor
     - Circuit faults are aimed at the bandwidth and startup rows, whose
       runs take about a second each. The DAC fault is aimed at the
       model's calibration row (40 model runs of about 30 s), and the logic
       fault at the logic bench (one run).
     - whole ``signoff run`` in CI: the four faults of the main
       configuration took 794 s on 8 cores and the whole CI 27 min 31 s.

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
     - Held. With the DAC on its own diode the unit follows the bias,
       whose current times RD rises about 45 % from -40 C to 85 C, while
       a threshold offset of the postamp and buffer does not move. The
       cancelled part of the offset is therefore kept small (regular
       postamp pair, see finding F2), and the held-code rows bound what is
       left.
     - held_offset and held_supply_rejection rows; dac_step bench at every
       corner and crossing.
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
     - Held. Both blocks are drawn by ``layout/draw.py``, cleared by drc
       and lvs in their own configurations, and every ac, noise, psr,
       step, link and plain run simulates their extracted netlists.
     - ``signoff/tia_input.toml`` and ``signoff/postamp.toml`` (drc, lvs,
       pex, one row each); the cells entries of ``benches/benches.toml``.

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
     - The DAC cells, their well and the local diode sit on a rail fed
       from VDD through 1 kOhm and held by a 3.3 pF MIM (finding F1).
     - psr bench at the code that each sample's own calibration picks, every
       corner, 20 samples.
   * - 13
     - The buffer output common mode is lower than planned: 0.38 V at
       slow_cold and 0.32 V at slow_hot, where the postamp tail keeps
       0.28 V (operating point of the whole core, schematic). The comparator
       bench checks its decisions down to 0.42 V only.
     - minor
     - The comparator testbench now runs at the common mode that the core
       delivers at each corner (0.37 to 0.93 V), and the comparator was
       shown to decide from 0.3 to 1.0 V (0.3 to 0.8 V at slow_cold) over
       20 samples of the comparator alone (row C5).
     - comparator bench; comparator rows at every corner.

4. Review of the first cut
==========================

The first cut was read against the state of the part that each bench
claims to measure. The table gives each case, the change made and the run
that now covers it. Figures are from ``signoff run signoff/jeltia.toml``
with tia_input and postamp extracted and the other blocks schematic,
unless a command is named.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - C1
     - The supply row held the DAC at mid-code, where the couplings of the
       two sides cancel. Calibration picks codes 22 to 40, and at those
       codes the worst sample reached -25.3 dB at slow_hot.
     - blocking
     - The psr bench first trims its own sample as the SAR does, each
       decision taken by the comparator circuit in a 20 ns transient at
       that corner, then runs the ac with DONE high. The coupling that
       grows with the code was found in the DAC cells and removed there
       (F1).
     - supply_rejection row at every corner over 20 samples: worst
       -31.8 dB (slow_cold).
   * - C2
     - The startup bench loaded the bias with stand-ins and settled in
       268 ns at slow_cold, against 436 ns with the real core.
     - blocking
     - The startup bench runs the whole analog core at mid-code with the
       fixture loads, and settles on every bias branch, IDAC and the MSB
       cell of the DAC. VBP and the DAC gate line got start-up pull-downs
       and the reference pair a quarter of its gate area (notes on bias
       settling and the DAC gate line).
     - startup row, both ramps, every corner: worst 202 ns at slow_cold.
       bias_no_startup is still caught.
   * - C3
     - The PMOS source of VBCG was in triode at slow_hot.
     - serious
     - Stack rebuilt (R2).
     - saturation_margin row.
   * - C4
     - The half unit was on for the whole search, so every residual was
       positive.
     - serious
     - The DAC takes DONE and steers the half unit into IOP during the
       search and into ION after it.
     - offset row; the psr bench prints each sample's signed residual,
       which takes both signs at every corner.
   * - C5
     - The comparator was characterised at 0.70 V, while the buffer
       delivers 0.28 to 0.83 V.
     - serious
     - The comparator bench takes its common mode from the core's
       operating point at each corner (0.37 to 0.93 V). Its input pair
       went to 160/0.15 and its latch devices doubled, and its internal
       strobe edge was slowed so that it integrates for a sensible time at
       fast_cold (notes on comparator offset and integration time).
     - comparator_offset_sigma row, 3 mV, every corner over 10 samples:
       worst 2.01 mV (slow_hot). comparator_decisions row at plus and
       minus 2 mV beyond each sample's offset.
   * - C6
     - The plain stage floated its gates on 40 kOhm, so its noise was
       dominated by those resistors.
     - serious
     - The plain stage has no Cc and no RG and takes its gates from the
       VBCG line itself, with every other device the same. It also carries
       the comparator and the route estimates of the core (a first version
       without them read 7 % more bandwidth than it has), and it is trimmed
       by its own comparator like the core.
     - plain bench at every corner; ``tests/test_plain.py`` checks that
       it follows tia_input.
   * - C7
     - Calibration started before the input stage was biased at
       slow_cold.
     - serious
     - The SAR waits 24 cycles (42 in all). The link windows moved after
       DONE (idle 1000 to 1080 ns, data from 1100 ns).
     - link at slow_cold without mismatch: 1.469 mV before calibration
       against 1.470 mV from the operating point at mid-code with DONE
       low (psr bench), both on the same netlists.
   * - C8
     - The DAC unit spread 39 % against the reference over corners.
     - minor
     - The cells take their gate from a local diode of the same half
       cells, fed by IDAC from the bias.
     - dac_step bench at every corner: code step 4.0 to 5.6 mV, range at
       least plus or minus 123 mV.
   * - C9
     - Noise above 1 GHz is outside the noise row, but the slicer sees it.
     - minor
     - The model computes the sensitivity on the output noise integrated
       until its density has fallen 20 dB below its value at 100 MHz (6.2
       to 7.9 GHz).
     - sensitivity stretch row: 4.73 to 5.87 uA pp against 5, unmet at
       three corners and listed in ``signoff/pending``; note on the
       sensitivity stretch row.

5. Review of the revised plan
=============================

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - A MIM on the DAC gate line stretches its settling and does not
       change the supply gain.
     - serious
     - No capacitor on the gate line. The mechanism that the plan named
       (the postamp's common mode through an unbalanced chain) was tested
       and is not the dominant one: with the chain balanced by an ideal
       current it keeps about -40 dB. The DAC cells' own coupling is (F1).
     - startup and psr rows; note on DAC supply coupling.
   * - R2
     - 100 mV of saturation margin does not fit the first-cut stack at
       slow_hot.
     - serious
     - Low-threshold CG pair of 32 um, sinks of 64 um with 600 Ohm, a 4 um
       replica, a regular postamp pair of 24 um over a 140 um tail,
       low-threshold followers over 80 um sinks, and 0.9 of the reference
       current in the sinks (note on saturation margin).
     - saturation_margin row, 100 mV at every corner over 10 samples; the
       same row at 50 mV in ``signoff/crossings.toml``.
   * - R3
     - DONE rose inside the idle window of the link bench.
     - minor
     - Windows moved after DONE.
     - link rows.
   * - R4
     - Dropping the wire loads of a drawn block would drop the routes
       between blocks.
     - minor
     - The estimates in the top level are all routes between blocks and
       stay. The plain comparison is printed schematic against schematic
       in the README, with the extracted figures beside it.
     - ac row on the extracted netlists; plain bench.

6. Findings since
=================

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - F1
     - With the code trimmed by the comparator the worst sample at
       slow_cold gave -21.7 dB, rising 20 dB a decade. The DAC cells'
       drain junctions and overlaps couple their supply into whichever
       side they are steered to.
     - blocking
     - Cells, their well and the local diode on a rail fed through 1 kOhm
       and held by a 3.3 pF MIM.
     - supply_rejection and held_supply_rejection rows.
   * - F2
     - The low-threshold postamp pair raised the spread of the output
       offset from 27 to 40 mV sigma at tt, and the code held from -40 C
       to 85 C then left 20 mV at slow_cold, because the DAC current
       follows the bias while a threshold offset does not.
     - serious
     - Regular postamp pair, wider, with a wider tail.
     - held_offset row at slow_hot and slow_cold over 10 samples: worst
       11.6 mV (slow_cold).
   * - F3
     - A single-row CG layout gave -47.6 dB against -59.8 dB on the
       schematic, from unequal neighbours of the P and N nets.
     - serious
     - Two mirrored rows (note on the supply symmetry of tia_input).
     - psr bench on the extracted blocks.
   * - F4
     - At the hot low-passive slow crossing every current of the
       constant-gm bias is about 40 % above typical, and the postamp tail
       keeps 57 mV over 10 samples.
     - minor
     - Met against 50 mV. The crossing stays as a row, with the
       transimpedance, bandwidth, noise, stability, start-up and comparator
       rows beside it (``doc/crossings.rst``).
     - saturation_margin row of ``signoff/crossings.toml``.
   * - F5
     - The model took the dummy's extra current as j omega dC vdd and
       overstated the supply gain by 3 dB at every step of the dummy,
       because VDD also moves the input common mode, which the
       cross-coupled pair holds only in differential mode.
     - minor
     - The model bench records the input common mode over VDD and the
       model takes the current as j omega dC (vdd - vcm).
     - ``make dummy-steps``: model within 0.3 dB of the psr bench from
       180 to 220 fF; ``tests/test_model.py``.
   * - F6
     - Light arriving after DONE near the range's bottom centres slower
       than at 600 uA: below the boost's 60 mV only the integrator drives
       the INP sink, weakest there.
     - minor
     - Datasheet section 5.3 says so.
     - None; the acquisition row reads 600 uA.

7. Review of the light mode
===========================

The light mode was worked through against the receive range of
1000BASE-LX and -SX (11 to 600 uA of average photocurrent at an extinction
ratio of 9 dB) before it was built. The table gives each case and the row
that now covers it. Where the row is still open, ``signoff/pending`` says
so with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - L1
     - The dark rows never see the INP sink at 600 uA, where its gm is
       several millisiemens, so ripple on its gate that is harmless in the
       dark becomes a single-ended current, and the sink's own margin at
       the lowest INP is never checked.
     - serious
     - Supply gain and saturation margin also run under DC light. The
       sinks, the RSSI copy and the integrating capacitor are referred to
       VSS. The supply row under light is open at -24.0 dB at slow_cold
       with HL (CI run of 9290ba5, ``doc/notes/dcloop_light_supply.rst``).
     - light_supply_rejection and light_saturation_margin rows, psr bench,
       every corner, 10 samples.
   * - L2
     - At 600 uA and ER 9 dB the ones turn the CG device off and the zeros
       pull OUTP1 toward INP, so a means that holds only the ones edge
       fails.
     - serious
     - Clamps were chosen over a gain step: a passive low-threshold clamp
       on each input for the ones, and no clamp on OUTP1, because the
       600 uA eye at tt opens 1081 mV and 0.91 UI with the zeros clipped in
       the postamp. The clamps did not hold the reverse bias at slow_hot
       (``doc/notes/dcloop_clamps.rst``), and HL, a gain step, replaced
       them: the eyes keep 0.975 UI and 0.942 V at slow_hot (CI run of 9290ba5).
     - light_eye_opening, light_eye_width and light_eye_reverse_bias rows,
       eye bench, every corner and crossing; rssi_pattern row.
   * - L3
     - With a sink on INP only, light at power-up is trimmed as offset and
       leaves an offset of the other sign when it goes.
     - serious
     - The actuator is two-sided: an INN sink of up to 100 uA, driven by
       the same integrator through a starved twin of the INP sink, so only
       one conducts. The first cut took only 22 uA
       (``doc/notes/dcloop_inn_range.rst``).
     - search_light_offset row, light bench, 45 and 600 uA searches, light
       on and off, every corner, 10 samples.
   * - L4
     - While DONE is low the loop is held, and 1.1 mA on the ones of the
       brightest light lifts INP beyond the supply.
     - serious
     - An amplifier enabled while DONE is low holds INP at a follower of
       the CG gate line with its own NMOS (1.05 V of reverse bias at
       slow_hot). The hold itself had to be made fast
       (``doc/notes/dcloop_hold.rst``).
     - reverse_bias_held row, psr bench, every corner, 10 samples; offset
       and function rows of the link bench.
   * - L5
     - An integrator loop of either sense gives the same magnitude, and an
       operating point can settle on the reversed loop's balance.
     - serious
     - The sense is read from the phase at the low corner (+45 degrees
       at tt) and from a light step. The planted fault
       ``dcloop_sense_reversed`` exchanges the integrator's inputs.
     - light_phase row (the fault's target) and light_step row, every
       corner.

8. Review of the chosen overload means and the two-sided loop
=============================================================

One reviewer read the specification, the light mode of the plan and the
first dcloop netlist (0.3 uA crossover reference, regular-threshold
integrator pair, passive clamps on an unheld gate line) and worked its
cases with short ngspice checks without mismatch. The five faults found,
and what became of them, are given in the table.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - V1
     - 45 or 600 uA at power-up, then dark: the search ends near code 63,
       and the INN sink, limited to 19.5 uA at fast_cold and 27.7 uA at
       slow_hot, leaves -43 to -81 mV.
     - blocking
     - The INN sink mirrors 0.25 uA about 400 times (up to 100 uA), from a
       long reference (``doc/notes/dcloop_inn_range.rst``).
     - search_light_offset row, light bench.
   * - V2
     - 600 uA of DC light: supply gain -16.6 dB at tt, -13.3 dB at
       fast_cold. The INP sink's output conductance (110 to 126 uS) turns
       the input common mode, which moves 0.31 to 0.38 V per volt of
       supply at 33 MHz, into a current on INP alone.
     - blocking
     - Degeneration raised the output resistance by about 1.5 and the gain
       reached -19.5 to -22 dB. A cascode does not fit, because INP sits
       at 0.38 to 0.40 V at the cold corners and both devices need
       100 mV of margin. With HL the worst is -24.0 dB at slow_cold, 2 of
       10 samples outside (CI run of 9290ba5). Open in ``signoff/pending``
       (``doc/notes/dcloop_light_supply.rst``).
     - light_supply_rejection row, psr bench.
   * - V3
     - PRBS7 at 600 uA, slow_hot: the clamps' gate line, held by 0.25 uA,
       rose with INP from 0.38 to 1.08 V, so INP reached 1.34 V.
     - blocking
     - 2 pF now holds the gate line, and the clamps are twice as wide.
       The lowest reverse bias in the 600 uA eye is still 0.58 V at
       slow_hot, because the clipped chain moves the loop's balance (V4).
       HL replaced the clamps: the eye runs keep 0.942 V at slow_hot and
       0.896 V at the slowest crossing (CI run of 9290ba5).
     - light_eye_reverse_bias row, eye bench, corners and crossings.
   * - V4
     - The clipping at 600 uA is asymmetric, so the loop's balance under
       the pattern differs from the average current, and the RSSI read
       over the pattern moves (0.57 dB at tt in that check, 3.4 dB at
       slow_hot in the eye bench).
     - serious
     - None within clamps: only a gain step in a high-light mode keeps the
       chain linear at 600 uA on 1.62 V, because the CG current swings
       by plus or minus 0.47 mA and RD would have to be under about
       650 Ohm. HL is that gain step: the RSSI over the 600 uA pattern
       moves 0.24 dB at most (slow_cold), and the eyes keep 0.975 UI or more
       at every corner (CI run of 9290ba5).
     - rssi_pattern and light_eye rows, eye bench.
   * - V5
     - 150 uA at fast_cold: the regular-threshold integrator pair leaves
       the tail 13 mV, and the step settles in 7.3 us. The load mirror's
       pole sits six to eight times above the crossover, so the
       transimpedance peaks about 1 dB at 600 uA.
     - serious
     - A low-threshold pair, and 100 Ohm in the source of the INP sink,
       which takes a third of its gm off at 600 uA. Peaking fell to 0.45
       to 0.68 dB, the low corner at fast_cold from 1532 to 745 kHz, and
       the step at slow_cold settles in 2.6 us (schematic dcloop, nominal
       sample, ``signoff sim``).
     - light_peaking, light_low_corner, light_step rows.

9. Review of the high-light mode
================================

The light mode was first built with passive clamps as its overload means.
At slow_hot its 600 uA eye kept 0.61 UI and 0.62 V of reverse bias, and the
RSSI over the pattern moved 1.7 dB from its DC reading, because the
clipping is asymmetric. A gain step in a high-light mode (HL) was then
planned, and one reviewer read that plan and the built netlists and ran
short checks of the nominal sample with HL emulated. A first cut of HL
was then built and drawn, and is not in the netlists, because it broke two
crossing rows (``doc/notes/high_light_first_cut.rst``). A second cut on
the whole core met the eye, RSSI-pattern, HL-change and step rows at every
corner and failed the offset after calibration at slow_cold
(``doc/notes/high_light_second_cut.rst``). The third cut, with the landed
hold reference restored, is in the netlists
(``doc/notes/high_light_third_cut.rst``). The table gives the five faults
found and the figures of the third cut (CI run of 9290ba5).

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - H1
     - The CG devices carry 181 uA at slow_cold and 240 uA at tt, not
       0.32 mA, because the sinks run at 0.9 of their reference and the DAC
       puts 21 uA into each input. A doubled bias is cut off by the ones
       above 484 uA average, and LL already clips above 232 uA at
       slow_cold.
     - blocking
     - HL sinks switched at their gates give each CG device 583 uA at
       slow_cold (tia_input modes bench, ``doc/notes/tia_high_light.rst``).
       The eyes keep 0.975 UI and 0.942 V at slow_hot (CI run of
       9290ba5).
     - light_eye rows at 600 uA, every corner and crossing.
   * - H2
     - VBCG comes from a replica at the LL density, so doubling the CG
       current lowers INP by 34 to 48 mV and takes the sink margins under
       100 mV.
     - serious
     - The replica is split one to three in 2 um fingers; 1 um fingers
       raised VBCG and took the bias source to 41.7 mV at a crossing in
       the first cut. The dark saturation margin is 110.6 mV at slow_cold,
       sample 6.
     - saturation_margin rows, corners and crossings.
   * - H3
     - A 40 um switch on the RD twin takes the stage bandwidth at slow_hot
       from 721 to 629 MHz.
     - serious
     - A 10 um switch with the twin above RD, and the twins one row
       closer to the sinks. The stage keeps 763 MHz at slow_hot against
       800 and the chain 655 MHz against the 700 aimed at, both open in
       ``signoff/pending``; the locked 600 MHz row is met.
     - stage_bandwidth row of tia_input; bandwidth rows.
   * - H4
     - The integrator slews at 16 mV/us, so a step from 100 to 400 uA
       settles in 13.5 us and the acquisition after DONE with 600 uA takes
       about 24 us.
     - serious
     - A slew boost on the averaged outputs, and one more tail unit in
       HL. The steps settle in 4.77 us and the acquisition in 4.62 us at
       slow_hot.
     - hl_step_settle, hl_acquisition and hl_changes rows, hl bench, every
       corner; the fault ``hl_hysteresis_inverted``.
   * - H5
     - In HL the supply gain under 600 uA falls by 4 dB only, because the
       INP sink's output conductance is the cause.
     - serious
     - None beyond the degeneration: -24.0 dB at slow_cold, 2 of 10
       samples outside. Open with the light_supply_rejection row.
     - light_supply_rejection row, 10 samples.

10. Review of the landed light mode
===================================

The landed light mode was read and rerun on a clean clone: the CI run, the
dcloop netlist, the 600 uA eye at tt and slow_hot, a link run with light
arriving after DONE, ac runs of the chain with and without parts of dcloop,
and a dc sweep of the INP sink with its RSSI copy. The table gives the six
faults found.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - M1
     - The loop took the chain bandwidth at slow_hot from 736 to 651 MHz,
       mostly through the 120 um passive clamps on INP and INN.
     - serious
     - HL took the clamps' place, and they are gone. The chain keeps
       655 MHz at slow_hot (CI run of 9290ba5) against the 700 MHz aimed at, open in
       ``signoff/pending``.
     - bandwidth row.
   * - M2
     - The release from the hold moved the output, and the offset after
       calibration reached 14.4 mV at fast_cold, sample 6.
     - serious
     - The input hold amplifier stays on after DONE, and the hold charges
       through a limit on a small gate, so the reference line settles
       before the search. The worst offset is 7.36 mV (fast_cold,
       sample 7, CI run of 9290ba5), against 8 mV aimed at.
     - offset row, link bench, 10 samples.
   * - M3
     - CI took 116 min 54 s on 2 cores, 37 minutes of it in faults, 30 of
       them one DAC fault rerunning 40 model runs.
     - serious
     - The DAC fault is aimed at a model row without samples, each bit's
       step against its binary weight.
     - the whole ``.ci/run`` timed under ``taskset -c 0,1`` (README).
   * - M4
     - With the sense reversed the lowcut measure gave no figure, and
       under the DAC fault the model's fit stopped, so both rows erred.
     - serious
     - A response that never falls 3 dB gives its phase at the lowest
       frequency (0 degrees for a loop railed by the fault, slow_hot). The
       DAC fault gives 45 % against 1.3 % on the new row (fast_cold).
     - dcloop_sense_reversed and dac_bit4_half_cells faults.
   * - M5
     - The RSSI still drifted when the 600 uA eye was read, and after
       DONE with 600 uA the output sat 0.5 V off centre for microseconds.
     - serious
     - The 600 uA eye is read only once the RSSI, averaged over each
       pattern, held within 0.1 dB over the microsecond before it, and the
       measure fails where it did not. The slew boost acquires 600 uA in
       4.62 us at slow_hot (CI run of 9290ba5).
     - light_eye rows (the RSSI hold gate), rssi_pattern and
       hl_acquisition rows.
   * - M6
     - The RSSI copy's fingers and drain voltage differed from the sink's,
       so the copy ratio was 1.19 at 20 uA and 1.24 at 6 uA at fast_cold.
     - serious
     - The copy is a unit of the sink with its drain held at V(INP), and
       the RSSI mirror is at l = 8 against its drains' difference. The
       worst error is 0.947 dB at fast_cold, sample 4; at 6 uA the dark
       current of the INP sink leaves 2.01 dB against the 1.5 dB stretch
       (CI run of 9290ba5, ``doc/notes/high_light_third_cut.rst``).
     - rssi and rssi_low rows, 10 samples.
