============================================
High-light mode, third cut on the whole core
============================================

1. Design
=========

The third cut is the second cut of the whole core
(``doc/notes/high_light_second_cut.rst``) with the hold of the landed
loop restored and four changes to dcloop. It is the cut in the netlists.

.. list-table::
   :header-rows: 1

   * - Change
     - Reason
   * - The hold reference of the landed loop (xht 0.6 of the INP sink,
       xhs 0.3 uA at tt), a current limit with a W/L of 40 on a 10 um2
       gate, and a 1 uA discharge
     - The second cut's hold at 1.25 times the crossover reference left
       the INN sink on at slow_cold, and the offset after calibration
       reached 258 mV (section 3 of the second cut's note).
   * - RSSI mirror xrd, xro and the detector's copy xhmc at l = 8 instead
       of 4, twice as wide
     - The RSSI error at fast_cold was 1.18 dB at 20 uA (section 2).
   * - Integrator pair 60 um wide instead of 20, averaging resistors of
       25 kOhm instead of 50
     - The integrator tail source xpt kept 84 mV of margin at 600 uA and
       fast_cold (section 3).
   * - RSSI amplifier mirror xra3, xra4 4 um wide instead of 1
     - xra4 kept 91.6 mV of margin in the dark at slow_cold, sample 6
       (section 3).

2. RSSI error
=============

The split asked for at 6, 20 and 600 uA was read from the psr deck of
fast_cold, nominal sample, after a search in the dark: the current of the
INP sink, of its copy xrs, and of the RSSI output (``signoff sim`` run of
the second cut with the landed hold, probe deck of the same netlist).

.. list-table::
   :header-rows: 1

   * - Light
     - INP sink
     - copy / sink
     - RSSI / copy
     - 10 RSSI / light
   * - 0
     - 2.15 uA
     - 0.103
     - 1.18
     - (2.6 uA)
   * - 6 uA
     - 8.08 uA
     - 0.103
     - 1.13
     - 1.56
   * - 20 uA
     - 22.0 uA
     - 0.102
     - 1.09
     - 1.22
   * - 600 uA
     - 602 uA
     - 0.100
     - 1.01
     - 1.02

The fixed part is the 2.15 uA that the INP sink carries in the dark: 1.19
uA at the hold point and 0.95 uA that takes back the search's residual of
+4.6 mV once DONE rises. It is 36 % of 6 uA, 10.7 % of 20 uA and 0.4 % of
600 uA. The proportional part is the copy's 2 % and the PMOS mirror's 13,
9 and 1 %. The mirror errs because xro's drain sits near 1 V below xrd's
and a device in weak inversion follows its drain. A dc sweep of the mirror
alone at ff, -40 C, with the output at 0.3 V, gave:

.. list-table::
   :header-rows: 1

   * - Input
     - low threshold, l = 4
     - low threshold, l = 8
   * - 0.2 uA
     - 1.152
     - 1.068
   * - 2 uA
     - 1.074
     - 1.029
   * - 6 uA
     - 1.047
     - 1.018
   * - 60 uA
     - 1.015
     - 1.005

At l = 8 the mirror's part falls to about 3 % at 20 uA, and the psr runs
of the four corners met the RSSI row (section 4). The fixed part, the
larger at 6 and 20 uA, is not mended. Its hold share falls only with a
hold point nearer the crossover, which turned the INN sink on in the
second cut, and its residual share is the DAC's half step and the
comparator's offset, which the loop takes back after DONE whichever sink
it uses. It is why the 6 uA stretch row still misses (2.01 dB at
fast_cold, sample 4).

3. Margins
==========

The tail source of the integrator, xpt, is a 0.42 um, l = 5 copy of the
loop's PMOS reference, so its VDSAT is the reference's overdrive, 0.325 V
at fast_cold. At 600 uA and fast_cold its VDS was 0.41 V (84 mV of
margin, sample 8), because the tail sits a VSG above the outputs' common
mode. Three times the pair's width lowers that VSG, and the margin at
fast_cold became 131 mV. The wider gates and 25 kOhm put the pole of the
average near 5 MHz (ac from OUTP to avgp at slow_cold, 600 uA), where
50 kOhm and the narrow pair put it near 6 MHz. The lower tail takes the
same VSG from the other pair device, xib, whose drain is vint: at 600 uA
and slow_hot vint sits near the top of its range, and xib keeps 53.6 mV
(sample 9). That row stays unmet; a wider INP sink would lower vint but
adds capacitance to INP, where the bandwidth at slow_hot is short of its
margin already.

xra4 carried 1 uA at 0.19 V in the dark at slow_cold, because raout sits
a PMOS VSG below the cascode gate, which sits little above the copy's
drain while the copy carries almost nothing. At 4 um the mirror is in
weak inversion, and the dark margin at slow_cold became 110.6 mV.

4. Figures
==========

``signoff sim signoff/jeltia.toml BENCH --corner C`` of each bench at each
corner, commit 8ef7691 (branch hl2-hold), tia_input and postamp extracted:

.. list-table::
   :header-rows: 1

   * - Row
     - Worst
     - Where
   * - Offset after calibration, 10 samples
     - 4.86 mV
     - slow_hot, sample 1
   * - Saturation margin in the dark, 10 samples
     - 110.6 mV
     - slow_cold, sample 6
   * - RSSI error, 20 to 600 uA, 10 samples
     - 0.947 dB
     - fast_cold, sample 4
   * - RSSI error at 6 uA, stretch
     - 2.01 dB
     - fast_cold, sample 4
   * - Supply gain with 600 uA, 10 samples
     - -24.03 dB
     - slow_cold, sample 7
   * - Saturation margin with light, 10 samples
     - 53.6 mV
     - slow_hot, sample 9
   * - Lowest reverse bias on the steps and the acquisition
     - 0.741 V
     - slow_hot
   * - Settling after the steps from 100 to 400 uA and back
     - 4.77 us
     - slow_hot
   * - Bandwidth
     - 655 MHz
     - slow_hot

The CI run of commit 9290ba5 gave the same figures, but for the offset
after calibration, 7.36 mV at fast_cold, sample 7, after the link bench's
step changed (section 6).

5. Reverse bias on the light step
=================================

On the 10 ns step from 100 to 400 uA the lowest reverse bias, 0.741 V at
slow_hot, falls at the end of the edge, 300 ns before HL rises. The
added 300 uA is more than the CG device carries in LL, so it turns off
and INP runs up until the input hold amplifier, which trips above vf,
turns its 20 um NMOS on. INP passes 0.66 V at 206 ns and peaks at 0.85 V
at 210.6 ns. With the amplifier's tail at 20 uA instead of 10 the figure
was 0.742 V (``hl`` bench, slow_hot), so the tail current is not
what sets it. A lower trip point was not tried. The row stays unmet at
0.741 V.

6. Cost of the benches
======================

With the high-light mode every bench that simulates the whole core took
longer, and a two-core CI run was on course to take about 93 minutes
against 90. The link and eye benches now put a grid of time points every
25 ps (50 ps for the 600 uA eye) over the bits that they read, and leave
the step elsewhere to the simulator, and the comparator trials of the
comparator bench and the model deck are read 4.5 ns after the strobe
rises instead of 19.5 ns. The comparator offsets of four samples at
fast_cold and the model's comparator offset did not move. The eye
figures at tt, slow_hot and ss_1v62_hot_rclow moved by 4.3 mV at most in
the openings, one step of 0.0125 UI in the widths and 1 mV in the reverse
bias. The link at tt kept its figures within 0.3 mV, and nine of ten
samples at fast_cold kept their offset within 0.3 mV, but fast_cold
sample 7 moved from 4.90 to 7.36 mV (``signoff sim`` of the link bench
before the change against the CI run of commit 9290ba5). That sample's
search or release therefore depends on the step, and the offset row's
7.36 mV is read with the coarser one.
