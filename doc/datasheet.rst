==================================================
jeltia self-calibrating transimpedance front end
==================================================

1. Description
==============

jeltia is the differential transimpedance front end of a 1.25 Gb/s SFP
optical receiver in SKY130. It runs from the 1.8 V rail that it shares
with the framer logic (1.62 to 1.98 V, -40 to 85 C). The photodiode
(200 fF) drives INP, and a dummy capacitance of the same kind, on the same
cathode node, drives INN, so supply noise coupled through the two
capacitances arrives in common mode.

The input stage is a common-gate pair with capacitor cross-coupling: each
gate is driven from the opposite source through a MIM capacitor, which
raises the input conductance to gm (1 + A), with A = Cc/(Cc + Cgs) near
0.8. A resistor-loaded postamp and a source-follower buffer drive
100 fF on each output. After power-up, with no light, a successive
approximation search in SystemVerilog reads a StrongARM comparator on the
outputs and sets a 6-bit PMOS current DAC on the inputs that nulls the
offset, and then freezes the code and raises DONE.

The block diagram below shows the signal path and the calibration loop.

::

   cathode (VDD)
     |        |
    PD 200f  dummy 200f
     |        |
    INP      INN --+--[tia_input]--OUTP1/OUTN1--[postamp]--PAP/PAN--[buffer]--+-- OUTP/OUTN
     |        |    |   cross-coupled common gate   resistor loads   followers |
     +--------+----+                                                          |
              ^                                                               v
          [dac: 6-bit PMOS, half unit by DONE] <-- D[5:0] --[cal_sar]<-- DECISION --[comparator]
              ^ IDAC                               STROBE --------------------------^
   [bias: constant-gm with start-up] -> every block     CLK 50 MHz, RST_N -> DONE

The blocks are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
     - Source
   * - bias
     - Constant-gm reference with start-up, one mirror output per consumer
     - ``spice/bias.spice``
   * - tia_input
     - Cross-coupled common-gate pair, two Cc, two RG, two RD, degenerated sinks, gate-bias replica; HL sinks, RD twins and switched replica part
     - ``spice/tia_input.spice``, drawn by ``layout/draw.py``
   * - postamp
     - NMOS pair with poly loads and tail sink
     - ``spice/postamp.spice``, drawn by ``layout/draw.py``
   * - buffer
     - Two low-threshold NMOS source followers
     - ``spice/buffer.spice``
   * - dac
     - 6 binary PMOS bits from unit half cells, half unit steered by DONE, filtered cell rail
     - ``spice/dac.spice``
   * - comparator
     - PMOS-input StrongARM with NOR set-reset latch
     - ``spice/comparator.spice``
   * - cal_sar
     - SAR state machine, 6-bit code register, strobe and done
     - ``rtl/cal_sar.sv``
   * - dcloop
     - Integrator of the averaged output with slew boost, INP and INN sinks, RSSI mirror, input hold, HL detector
     - ``spice/dcloop.spice``

2. Pins
=======

The pins of the top subcircuit ``jeltia`` (``spice/jeltia.spice``) are
listed in the following table.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - 1.62 to 1.98 V, shared with the framer logic
   * - VSS
     - ground
     -
   * - INP
     - input
     - Photodiode anode. The photodiode's cathode node is VDD.
   * - INN
     - input
     - Dummy capacitance of the photodiode's kind, from the same cathode node
   * - OUTP, OUTN
     - output
     - Differential output, 100 fF load on each
   * - CLK
     - input
     - 50 MHz calibration clock
   * - RST_N
     - input
     - Active-low reset of the calibration logic. Its release starts the calibration.
   * - DONE
     - output
     - High once the code is frozen
   * - RSSI
     - output
     - Current of a tenth of the cancelled average photocurrent, sourced into an external resistor (10 kOhm on the testbenches)

3. Electrical characteristics
=============================

The conditions are those of the specification: the photodiode model
(current source and 200 fF to INP), 100 fF of pad on each input, a matching
200 fF dummy on INN, 100 fF on each output, and the corners tt (1.8 V,
27 C), slow_hot (ss, 1.62 V, 85 C, high passives), slow_cold (ss, 1.62 V,
-40 C, high passives) and fast_cold (ff, 1.98 V, -40 C, low passives).

.. include:: records/characteristics.rst

4. Typical curves
=================

The curves are drawn by ``scripts/plots.py`` from the run named in
section 3. Figure 1 gives the transimpedance at the four corners, at each
corner's trimmed code (tia_input and postamp extracted).

.. figure:: curve_transimpedance.png

   Figure 1. Differential transimpedance against frequency

Figure 2 gives the input-referred noise density at mid-code, the output
noise density over the transimpedance.

.. figure:: curve_noise_density.png

   Figure 2. Input-referred noise density

Figure 3 gives the supply gain against frequency at each sample's own
calibrated code, for the worst of 20 samples at each corner.

.. figure:: curve_supply_gain.png

   Figure 3. VDD to differential output gain at the calibrated code

Figures 4 to 6 come from the model with the parameters of the model bench
(section 8). Figure 4 is the PRBS7 eye at tt for 20 uA peak to peak without
noise. Figure 5 gives the bit-error rate against the sampling delay with the
whole-band noise, for 10 and 20 uA peak to peak. Figure 6 gives the residual
offsets of 10000 model calibrations for each parameter set.

.. figure:: curve_eye.png

   Figure 4. PRBS7 eye at 1.25 Gb/s (model)

.. figure:: curve_bathtub.png

   Figure 5. Bathtub curves (model)

.. figure:: curve_residual.png

   Figure 6. Calibration residual (model)

Figures 7 and 8 are the drawn blocks, made by ``layout/plot.py``, and
figure 9 is the calibration logic after the OpenROAD flow
(``flow/plot.py``).

.. figure:: tia_input_layout.png

   Figure 7. tia_input

.. figure:: postamp_layout.png

   Figure 8. postamp

.. figure:: cal_sar_layout.png

   Figure 9. cal_sar on sky130_fd_sc_hd

5. Application notes
====================

5.1 Photodiode and dummy matching
---------------------------------

The supply rejection rests on the dummy matching the photodiode, because
VDD drives both through the cathode node and only the difference of the
two currents reaches the output. The record below moves the dummy by steps
at slow_hot and sets the transistor figure beside the model's.

.. include:: records/dummy_steps.rst

The dummy must therefore match the photodiode within about 14 fF (7 %) for
the specification's -25 dB, and within about 8 fF for -30 dB, before
mismatch inside the IP is counted. The supply row over 20 mismatch
samples in section 3 holds the two at 200 fF.

5.2 Offset of a held code across temperature
--------------------------------------------

The code is found once, at power-up, and is then held. The offset that it
leaves moves with temperature, because the DAC current follows the bias
while the offsets it cancels do not. The record below trims each sample at
the corner's temperature and holds the code over the whole range.

.. include:: records/drift_sweep.rst

A code trimmed cold and held at 85 C leaves the most, within the
specification's 15 mV. Asserting RST_N again recalibrates the part at its
present temperature.

5.3 Power-up sequence
---------------------

The bias starts on its own. Every bias branch current is within 1 % of its
final value within 300 ns of the end of the supply ramp, for ramps of 10 ns
and 10 us (startup row). The calibration logic then needs RST_N released
with the supply settled and no light on the photodiode. It waits 24 clock
cycles, which covers the settling of the input stage's gate line at
slow_cold, and then tries one bit every three cycles, with one strobe of
the comparator per bit. DONE rises on the 42nd rising clock edge after the
release (840 ns at 50 MHz), and the code is frozen from then on. The
sequence is shown in the following table.

.. list-table::
   :header-rows: 1

   * - Clock edges after RST_N release
     - Action
   * - 1 to 24
     - Wait for the bias and the input stage's gate line
   * - 25
     - The trial code (mid-code, set by the reset) settles
   * - 26 + 3 i
     - STROBE rises for bit 5 - i (i = 0 to 5)
   * - 27 + 3 i
     - STROBE falls, DECISION is read, the bit is kept while OUTP is above OUTN, and the next bit is set
   * - 42
     - Bit 0 decided, DONE rises and the half unit moves to ION

Data may be sent once DONE is high. The DC loop then centres the output
about zero once light arrives, and near the bottom of the range this takes
longer than the acquisition with 600 uA in section 6, so a receiver that
slices at zero must wait for it. A reset during the search returns the
code to mid-code, STROBE and DONE low, and restarts the sequence on release.

5.4 What the cross-coupling buys
--------------------------------

The plain stage of the plain bench has the same devices and currents with
both Cc and both RG removed and its gates on the bias line itself, and is
trimmed by its own comparator in the same way. Against it, the
cross-coupling buys 7 to 9 % of bandwidth, 1 to 3.5 % less input-referred
noise and a lower input impedance at every corner (schematic against
schematic, README section 1). It does not buy transimpedance or supply
rejection, which follow RD and the dummy matching.

6. Optical range
================

A DC loop removes the average photocurrent at the input and reports it on
RSSI. It is held while DONE is low, so the search always runs on the dark
part, and released when DONE rises. The RSSI reads the light correctly
only after a search in the dark. A host that calibrated with light present
requests a new search by asserting RST_N in the dark. The model of section
8 covers the dark mode only.

The range in optical power is given in the following table, for
photodiodes of 0.9 A/W (1310 nm) and 0.6 A/W (850 nm) at an extinction
ratio of 9 dB.

.. list-table::
   :header-rows: 1

   * - Item
     - Average photocurrent
     - At 0.9 A/W
     - At 0.6 A/W
   * - Lowest average with a row (eye, noise)
     - 11 uA
     - -19.1 dBm
     - -17.4 dBm
   * - Highest average with a row (eye, RSSI)
     - 600 uA
     - -1.8 dBm
     - 0.0 dBm
   * - HL set point, tt (corners and crossings)
     - 230 uA (169 to 320 uA)
     - -5.9 dBm (-7.3 to -4.5 dBm)
     - -4.2 dBm (-5.5 to -2.7 dBm)
   * - HL clear point, tt (corners and crossings)
     - 143 uA (103 to 201 uA)
     - -8.0 dBm (-9.4 to -6.5 dBm)
     - -6.2 dBm (-7.7 to -4.8 dBm)
   * - Hysteresis, tt (corners and crossings)
     - 2.07 dB (2.02 to 2.15 dB)
     - 2.07 dB
     - 2.07 dB

The 1000BASE-LX receive range (-19 to -3 dBm) and the 1000BASE-SX range
(-17 to 0 dBm) of IEEE 802.3, clause 38, fall inside it.

Above its set point the part steps the input stage's gain down by 9.8 dB
at tt (8.7 dB at slow_cold) in a high-light mode (HL), and back below its
clear point; HL is low while DONE is low. The set and clear points follow
the CG bias current, so they move over the corners; the table gives tt and
the range over the four corners and the four crossings.

RSSI transfer
-------------

The RSSI current is a tenth of the average photocurrent, sourced into an
external resistor (10 kOhm on the benches, 0.6 V at 600 uA). Its error,
10 log10(10 RSSI / average), is at most 1 dB from 20 to 600 uA over the
corners and 10 mismatch samples each. At low light the current that the
INP sink carries in the dark, from the hold point and the search's
residual, reads as light, so the error grows below 20 uA.

.. image:: curve_rssi.png

Overload
--------

The 600 uA pattern at ER 9 dB swings the output to the postamp's limits
in HL, with the eye about a zero threshold open over most of the bit.

.. image:: curve_eye_600ua.png

Figures of the CI run of commit 9290ba5 (tia_input and postamp extracted,
the other blocks schematic), worst over the corners and, where the row
asks for them, 10 mismatch samples:

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst
     - Where
   * - RSSI error, 20 to 600 uA of DC light
     - 0.95 dB
     - fast_cold, sample 4
   * - RSSI error at 6 uA (stretch, 1.5 dB)
     - 2.01 dB
     - fast_cold, sample 4
   * - RSSI over the 600 uA pattern against DC
     - 0.24 dB
     - slow_cold
   * - Eyes at 11, 150 and 600 uA about zero: opening, width
     - 51.9 mV, 0.975 UI
     - fast_cold, tt
   * - Lowest reverse bias in those eyes
     - 0.94 V
     - slow_hot
   * - Eyes at 0.98 of the set point (LL) and 1.02 of the clear point (HL)
     - 223 mV, 0.963 UI
     - fast_cold, slow_hot
   * - Acquisition after DONE with 600 uA, OUTP - OUTN within 1 mV
     - 4.62 us (2.75 us at tt)
     - slow_hot
   * - Settling after light steps from 100 to 400 uA and back
     - 4.77 us (2.77 us at tt)
     - slow_hot
   * - Changes of HL on each of those steps
     - 1
     - every corner
   * - Lowest reverse bias on those steps (0.8 V, unmet)
     - 0.74 V
     - slow_hot
   * - Supply gain with 600 uA of DC light (-25 dB, unmet)
     - -24.0 dB
     - slow_cold, sample 7
   * - Power at tt, dark, LL
     - 6.24 mW
     - tt
   * - Power at tt, 600 uA of light, HL, photocurrent included
     - 9.46 mW
     - tt

The reverse bias on a 10 ns step from 100 to 400 uA falls to 0.74 V for a
few nanoseconds before HL rises, and the supply gain under 600 uA misses
its row at slow_cold; both stand open in the project's list of unmet
items.

7. Calibration logic
====================

``rtl/cal_sar.sv`` is checked by a self-checking testbench around a
behavioural front end (``rtl/tb/cal_sar_tb.sv``, ``rtl/tb/frontend_model.sv``),
a reset test in Icarus that starts from unknown register contents
(``rtl/tb/cal_sar_reset_tb.sv``), and the stock OpenROAD flow on
sky130_fd_sc_hd with a 50 MHz clock, a 5 % derate and the flow's slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries
(``flow/run.sh``). Their figures are the logic_bench, logic_reset,
flow_routing, flow_setup and flow_hold rows of section 3.

8. Model
========

``jeltia/model.py`` writes the front end as the equations of its blocks:
the input node (gm (1 + A) against its capacitance), the output poles of
tia_input, postamp and buffer, the input noise density a / f + b + c f^2,
the supply coupling with the dummy's difference, the 64 DAC levels with the
half unit on either side, and the comparator's offset and noise. The model
bench (``jeltia/model_bench.py``) takes every parameter at its own corner
and sample from block decks run through the corner's header and netlist
(``benches/model_chain.sp``, ``benches/model_noise.sp``,
``benches/model_comparator_noise.sp``), with tia_input and postamp
extracted. The comparator's noise is an estimate from .noise, because
devices are silent in a transient run: the input pair's noise density at
the start of integration, averaged over the integration time that the
transient shows.

In the run named in section 3 the model's bandwidth lies 0.2 to 2.8 %
above that of the whole transistor chain simulated in the same run (worst
at slow_hot), against the 10 % that the specification allows. Its PRBS7
eye at tt, 76.4 mV for 20 uA peak to peak, compares with 74.2 mV from the
link bench on transistors with the logic in co-simulation. With the
dummy moved by steps its supply gain lies within 0.3 dB of the psr bench
(section 5.1). The comparator's noise estimate is 0.05 to 0.065 mV rms, so
its offset (sigma 1.7 to 2.0 mV) and the half step of the DAC set the
calibration residual.

The records made with the model outside CI are given below.

.. include:: records/model.rst
