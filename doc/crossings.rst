========================================
jeltia at the crossings of its ranges
========================================

1. Crossings
============

The corners of the specification hold process, supply, temperature and
passives together. The crossings below pull them apart as the ranges allow.
The four that are not corners are defined in ``signoff/crossings.toml``.

.. list-table::
   :header-rows: 1

   * - Name
     - Process
     - Supply (V)
     - Temperature (C)
     - Passives
   * - slow_cold
     - ss
     - 1.62
     - -40
     - high
   * - ss_1v62_hot_rclow
     - ss
     - 1.62
     - 85
     - low
   * - ff_1v62_hot_rclow
     - ff
     - 1.62
     - 85
     - low
   * - ff_1v62_hot_rchigh
     - ff
     - 1.62
     - 85
     - high
   * - ff_1v98_cold_rchigh
     - ff
     - 1.98
     - -40
     - high

2. Figures
==========

The figures of this section come from an earlier netlist, before the DC
loop and the high-light mode were added; section 4 gives the rows of the
present netlist. Each block's shortest bench was run once at each crossing without
mismatch, by ``signoff sim signoff/crossings.toml BENCH --corner C
--samples 0`` (``signoff/jeltia.toml`` for slow_cold). tia_input and
postamp are extracted, the other blocks schematic. The columns follow the
order of the table above.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - slow_cold
     - ss hot low
     - ff hot low
     - ff hot high
     - ff 1.98 V cold high
   * - ac, transimpedance (dBOhm)
     - 72.87
     - 69.95
     - 70.02
     - 72.83
     - 73.21
   * - ac, bandwidth (MHz)
     - 786
     - 958
     - 913
     - 703
     - 756
   * - noise, input-referred (nA)
     - 239
     - 344
     - 337
     - 281
     - 234
   * - step, overshoot (%)
     - 4.17
     - 3.42
     - 3.57
     - 4.24
     - 4.22
   * - startup, 10 ns ramp (ns)
     - 202
     - 161
     - 168
     - 202
     - 194
   * - bias_dc, reference (uA)
     - 13.7
     - 30.2
     - 26.8
     - 17.9
     - 12.4
   * - bias_dc, reference sensitivity (%/V)
     - -1.21
     - -0.12
     - -0.51
     - -0.81
     - -1.36
   * - dac_step, code step (mV)
     - 5.15
     - 6.45
     - 5.84
     - 5.74
     - 4.96
   * - dac_step, range (plus or minus mV)
     - 157
     - 196
     - 178
     - 175
     - 152
   * - headroom, smallest margin (mV)
     - 158
     - 95
     - 114
     - 125
     - 167
   * - headroom, output common mode (V)
     - 0.48
     - 0.37
     - 0.53
     - 0.58
     - 0.94
   * - psr, supply gain at the trimmed code (dB)
     - -54.9
     - -54.7
     - -60.2
     - -60.3
     - -61.4
   * - comparator, decisions at plus and minus 2 mV
     - right
     - right
     - right
     - right
     - right
   * - cal_logic, code error (codes)
     - 0
     - 0
     - 0
     - 0
     - 0

The smallest margin at the slow hot low-passive crossing belongs to the
IDAC sink of the bias (95 mV); elsewhere it belongs to a CG sink finger.
Every figure meets the row of the specification that it bears on.

3. Cases mended
===============

Three cases failed at a crossing, or at a corner next to one, during the
design, and each stays as a row of ``signoff/crossings.toml``, which CI
runs:

- The PMOS source of VBCG, the postamp tail and the buffer sinks lost
  their saturation at the slow hot low-passive crossing, where every
  current is about 40 % above typical (note on saturation margin). The
  saturation_margin row holds 50 mV there over 10 samples (57 mV, postamp
  tail, sample 9).
- The IDAC sink lost 0.12 V to the first DAC rail filter (2 kOhm) and kept
  29 mV at the same crossing. The filter is now 1 kOhm and 3.3 pF.
- The comparator decided wrongly at fast_cold, where the output common
  mode reaches 0.93 V (note on comparator integration time), and the
  fast cold crossing delivers 0.94 V. The comparator_decisions row runs at
  every crossing over 10 samples.

The transimpedance, bandwidth, noise, stability and start-up rows are
repeated at the crossings as well, so a change that moves them there is
caught.

4. Rows in CI
=============

``signoff run signoff/crossings.toml`` in the CI run of commit 9290ba5
(tia_input and postamp extracted, the other blocks schematic) ended SIGNOFF
PASS. The worst of each row over the four crossings:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - Saturation margin, 10 samples
     - 50 mV min
     - 52.6 mV
     - ss_1v62_hot_rclow, sample 8
   * - Transimpedance
     - 64 dBOhm min
     - 69.9 dBOhm
     - ss_1v62_hot_rclow
   * - Bandwidth
     - 600 MHz min
     - 627 MHz
     - ff_1v62_hot_rchigh
   * - Noise
     - 450 nA max
     - 344 nA
     - ss_1v62_hot_rclow
   * - Overshoot
     - 10 % max
     - 4.24 %
     - ff_1v62_hot_rchigh
   * - Start-up
     - 300 ns max
     - 203 ns
     - ff_1v62_hot_rchigh, 10 ns ramp
   * - Comparator decisions, 10 samples
     - all right
     - all right
     - every crossing
   * - Offset with 0, 11 and 600 uA of light
     - 15 mV max
     - 2.92 mV
     - ff_1v62_hot_rchigh
   * - Offset after a search with light, light on and off
     - 15 mV max
     - 7.40 mV
     - ff_1v62_hot_rchigh
   * - Eyes at 11, 150 and 600 uA: opening
     - 20 mV min
     - 49.1 mV
     - ff_1v62_hot_rclow
   * - Eyes at 11, 150 and 600 uA: width
     - 0.75 UI min
     - 0.963 UI
     - ff_1v62_hot_rchigh
   * - Lowest reverse bias in those eyes
     - 0.8 V min
     - 0.896 V
     - ss_1v62_hot_rclow
   * - Eyes at the edges of the HL band: opening
     - 20 mV min
     - 194 mV
     - ff_1v98_cold_rchigh
   * - Eyes at the edges of the HL band: width
     - 0.75 UI min
     - 0.963 UI
     - ff_1v62_hot_rchigh
