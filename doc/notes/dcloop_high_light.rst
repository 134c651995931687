==========================================
DC loop in the high-light mode
==========================================

1. Design
=========

The second cut of dcloop keeps the loop, the RSSI copy, the slew boost and
the HL detector of the first cut (doc/notes/high_light_first_cut.rst). It
changes what the integrator sees, the hold while DONE is low and the input
hold. The changes are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Part
     - Change
     - Reason
   * - Output average (xavp, xavn, xavcp, xavcn)
     - 100 kOhm and 0.25 pF on each output ahead of the integrator and boost
       pairs, pole near 3 MHz with the pairs' gates
     - The weak-inversion pair balanced the sign of the 0.5 V swing of a
       clipped pattern, not its mean. The resistors also keep the pairs'
       gate capacitance off OUTP and OUTN.
   * - Integrator pair (xia, xib)
     - l = 8 in place of 4
     - DIBL between the pair's unequal drains gave a systematic offset of
       1.6 mV at fast_cold.
   * - Hold reference (xhs, xht)
     - xhs a copy of the crossover reference xpr, xht 0.8 of the INP sink
     - The narrow 0.3 uA source carried 0.83 uA at fast_cold, so the hold
       left 1.2 uA in the INP sink, which the RSSI reads in the dark.
   * - Hold discharge (xhd)
     - About 1 uA in place of 5 uA
     - The hold charges vint in bursts against this discharge, which pulled
       vint down by some 0.13 V over each search, so the output drifted
       during the trials and jumped before DONE rose.
   * - RSSI amplifier pair (xra1, xra2)
     - w = 0.42, l = 0.5 in place of w = 1, l = 1
     - Smallest gate on INP. Its offset only moves the copy's drain.
   * - Input hold pair (xq1, xq2, xqt)
     - Low-threshold devices, ratio two in place of four, tail 10 uA in
       place of 2 uA
     - The regular pair pushed the tail into triode as INP ran up, and the
       2 uA tail charged the gate of xqc too slowly for a 10 ns light step.
   * - Follower gate of vf (xcfr, xcfc)
     - 100 kOhm and 0.5 pF between VBCG and the gate of xcf
     - A fast rise of INP lifts the CG gate line by about 0.2 V through the
       CG devices, and vf followed it, which raised the trip point of the
       input hold during the step.

While DONE is low, xhp charges vint until xht carries the reference copied
by xhs. The INP sink and its twin xc then carry 1.25 times the crossover
reference, so the INN sink is off, and the loop is released from that
state. The charge is limited to 80 uA. The input hold stays on after DONE
rises.

2. Figures
==========

The figures below come from ``taskset -c 2,3 signoff sim
signoff/jeltia.toml BENCH --corner CORNER`` with tia_input (first cut with
HL) and postamp extracted and the other blocks schematic. Rows with samples
give the worst of ten samples, the others the nominal sample. The step,
ramp and acquisition figures come from scratch decks that trim in the dark
and raise DONE as the benches do. The step moves the light from 100 to
400 uA at 1 us and back at 8 us with 10 ns edges, the ramp from 100 to
350 uA and back over 60 us, and the acquisition deck applies 600 uA with
DONE low and raises DONE at 1 us. Settling is read against the final value.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
   * - Chain bandwidth (ac)
     - 726 MHz
     - 632 MHz
     -
   * - Low corner at 600 uA (lowcut)
     - 130 kHz
     - 89 kHz
     -
   * - Peaking (lowcut)
     - 0.79 dB
     - 0.72 dB
     -
   * - Phase at the low corner, lower and higher (lowcut)
     - 47.0 and 51.0 degrees
     - 46.7 and 50.1 degrees
     -
   * - HL set and clear (ramp)
     - 280 and 174 uA
     - 277 and 163 uA
     -
   * - Step 100 to 400 uA: HL changes each way
     - 1 and 1
     - 1 and 1
     -
   * - Step: settling to 1 mV, up and down
     - 4.7 and 0.8 us
     - 4.7 and 4.1 us
     -
   * - Step: lowest reverse bias
     - 0.88 V
     - 0.62 V
     -
   * - Acquisition after DONE with 600 uA, lowest reverse bias
     - 3.9 us, 1.11 V
     - 5.4 us, 0.85 V
     -
   * - 600 uA eye: width, lowest reverse bias (eye)
     -
     - 0.99 UI, 0.91 V
     -
   * - RSSI over the 600 uA pattern against DC (eye)
     -
     - 0.05 dB
     -
   * - RSSI error at 6, 20 and 600 uA (psr)
     - 0.88, 0.43, 0.03 dB
     - 0.76, 0.33, 0.00 dB
     - 1.06, 0.57, 0.06 dB
   * - RSSI error, 20 to 600 uA, 10 samples (psr)
     -
     -
     - 0.83 dB
   * - RSSI error at 6 uA, 10 samples (psr)
     -
     -
     - 1.48 dB
   * - INP sink current in the dark (psr)
     - 0.86 uA
     - 0.86 uA
     - 0.85 uA
   * - Supply gain with 600 uA (psr)
     - -30.9 dB
     - -28.6 dB
     - -29.7 dB (10 samples)
   * - Smallest margin of a dcloop device, 11 to 600 uA (psr)
     - 224 mV (xsp)
     - 85 mV (xib, 600 uA)
     - 161 mV (xpt)
   * - Output offset after calibration, 10 samples (link)
     -
     -
     - 6.1 mV

The RSSI error at 20 uA splits into a fixed part, the INP sink current in
the dark, and a proportional part. At fast_cold the first cut left 2.8 uA
in the dark (nominal sample), 1.2 uA of it from the hold and the rest from
the release, against a proportional part of about 10 % at 20 uA. The hold
reference and the discharge of section 1 bring the fixed part to 0.85 uA.

3. Failures
===========

Chain bandwidth
---------------

With the first cut of tia_input extracted, the chain reaches only 654 MHz
at slow_hot with no dcloop at all, so 700 MHz cannot be met by dcloop. On
the schematic the chain gave 805 MHz without dcloop and 749 MHz with the
first cut. Parts were removed one at a time on the schematic at slow_hot to
find each one's share: the two 80 um sinks xsp and xsnd about 16 MHz (8 MHz
for half their width), the gate of xq1 7 MHz, the integrator and boost
gates on the outputs 10 MHz, xra1 4 MHz, xsn with its dummy 4 MHz, and xqc
with its dummy 2.5 MHz. Removing xsnd alone lost 40 MHz, because the inputs
must stay balanced. The sinks were kept, because their width sets the
margin at 800 uA and -40 C.

Light step
----------

On a step from 100 to 400 uA with a 10 ns edge, the first cut let INP reach
2.13 V at slow_hot. The CG device is cut off once the step passes its
current, and INP then rises at about 0.2 V/ns. The regular input pair of
the hold lost its tail as INP ran up, and vf rose with the CG gate line. A
faster tail alone changed nothing. With the changes of section 1 the
lowest reverse bias on the edge is 0.67 V, and 0.62 V a few nanoseconds
after HL rises, when tia_input changes mode and INP jumps by about 0.4 V
within 2 ns.
A passive clamp would have to start where the CG cut-off alone has lifted
INP, and a subthreshold device gains only a decade every 0.1 V, so it would
leak at the normal INP.

Offset after calibration
------------------------

The first cut read up to 14 mV of offset after calibration at fast_cold
(link bench, 10 samples). The hold charges vint in bursts of up to 80 uA
against a 5 uA discharge, which pulled vint down by some 0.13 V during each
search. The INP sink faded and the INN sink came on, so the output drifted
within each trial, and the next burst moved it by about 10 mV just before
DONE rose. With a discharge of about 1 uA the output moves at release only
by the DAC's half unit, and the worst of ten samples is 6.1 mV.

Hold at power-up
----------------

With the integrator node tied to the crossover node while DONE was low,
the link bench read 253 mV of offset after calibration. An unlimited charge
of vint overshot by 0.6 V at fast_cold, so the charge is limited. The input
hold was first turned off once DONE rose, but at a release with 600 uA the
sink needs about 1 us to take over, and INP ran above VDD meanwhile, so it
stays on. Its offset keeps it from sinking current at the normal INP, where
vf sits at fast_cold.

4. Open items
=============

The following items are not met by this cut.

.. list-table::
   :header-rows: 1

   * - Item
     - State
   * - Chain bandwidth at slow_hot, 700 MHz
     - 632 MHz, and 654 MHz without dcloop, with the first cut of tia_input
   * - Reverse bias on the 100 to 400 uA step, 0.8 V
     - 0.62 V at slow_hot, when tia_input changes mode
   * - HL set point, about 230 uA at tt
     - 280 uA. References scaled by 0.84 gave 244 and 148 uA, but the
       slow_hot step then settled in 6.9 us with 0.54 V of reverse bias.
   * - Margin of xib at 600 uA and slow_hot, 100 mV
     - 85 mV
