==========================================
High-light detector, RSSI copy and slew boost
==========================================

1. Design
=========

The DC loop drives the high-light mode signal HL for the input stage,
reports the INP sink current on RSSI through a copy held at the sink's own
drain voltage, and slews its integrator node quickly once the output is far
from zero. The passive input clamps are removed, because HL is the overload
means up to 600 uA and the clamps cost about 10 % of the chain bandwidth.

The block has the following ports.

=========  =========  ==========================================================
Port       Direction  Function
=========  =========  ==========================================================
OUTP/OUTN  in         differential output, integrated by the loop
INP/INN    in/out     inputs, sunk by the loop's two sinks
DONE       in         releases the loop once the search is done
RSSI       out        a tenth of the INP sink current, into 10 kOhm
VBN        in         postamp reference line (19.5 uA in a w = 4, l = 0.5 diode)
VBCG       in         CG gate line, followed for the input hold level
VBN_TIA    in         CG sink reference line, sets the HL thresholds
HL         out        high-light mode, high (VDD) above the set point
=========  =========  ==========================================================

2. RSSI copy
============

The INP sink xsp is twenty 4 um fingers on 100 Ohm, and the copy xrs is two
of those fingers on ten of the same resistors in series, so the copy is a
unit of the sink at a ratio of exactly 10. A wide lvt cascode xrc sits on
the copy's drain, and an amplifier (lvt PMOS pair at 2 uA, 1 pF on its
output) drives the cascode's gate through the PMOS follower xrf, so that
the copy's drain follows V(INP) within about 15 mV. The follower lifts the
amplifier's output by one PMOS VSG, because the cascode's gate sits 0.35 to
0.65 V above INP and the pair's own output cannot reach it.

The PMOS mirror xrd/xro is an lvt device, 80 um wide and 4 um long. A
regular device left the cascode no room at 600 uA and slow_cold (VDS of
3 mV), because its VSG at 60 uA put rssim at INP. A short lvt device sat
in deep weak inversion at the low currents, and its drain dependence raised
the ratio to 2 at 0.2 uA of sink current (l = 1). The 4 um length keeps
that error near 7 % at 28 uA and 3 % at 137 uA of sink current (unit deck,
tt), which is the price of the headroom.

3. High-light detector
======================

xhmc gives a twentieth of the INP sink current into hlsense against two
references from VBN_TIA. Each reference scales the CG sink reference unit
(w = 4, l = 0.5 on a res_high_po w = 0.35, l = 9.3) with its width and its
resistor's length scaled together, so it keeps the unit's VGS and the
thresholds track the CG current. The reference is 0.66 of a unit while HL
is low and 0.41 of a unit while it is high, switched by xhmw. Two
inverters, a NAND with DONE and an output inverter follow, so HL is low
while DONE is low and the search always runs in the low-light mode.

The thresholds at tt are given in the following table (unit deck with
17.55 uA in the reference unit, INP held at 0.45 V, vint ramped).

=================  ==========  ==========
Threshold          Target      Simulated
=================  ==========  ==========
HL set             230 uA      233 uA
HL clear           144 uA      141 uA
Ratio              1.6         1.65
=================  ==========  ==========

In the whole core the set point is between 230 and 240 uA of light at tt.

4. Slew boost
=============

A second lvt pair on OUTP and OUTN splits four 1 um units of nbp (about
4 uA). Each side's drain current is mirrored against three units, and the
excess, which flows only once that side carries more than 0.75 of the
tail, is mirrored four times into vint. Inside about 60 mV both output
mirrors are off, so the boost adds no gm or offset to the loop and the low
corner does not move. The boost's tail is off while DONE is low. Ratios are
whole fingers of one width, because a narrow PMOS keeps no W ratio (a
w = 6 output against a w = 1 diode gave 2 rather than 6).

The static boost current, integrator included, is given in the following
table (unit deck, tt).

====================  ================
abs(OUTP - OUTN)      Current into vint
====================  ================
50 mV                 0.13 uA
70 mV                 0.53 uA
85 mV                 1.3 uA
100 mV                2.0 uA
200 mV                4.5 uA
====================  ================

5. Input hold
=============

While DONE is low an amplifier holds INP some 45 mV above vf, the follower
of VBCG, with its own 20 um NMOS. The amplifier now stays on once DONE
rises. At release with 600 uA of light the INP sink needs about 1 us to
take over, and with the amplifier off meanwhile INP ran up to 2.56 V. With
it on, INP stays at its hold level until the loop takes over, and no
current that the amplifier sank during the search is let go when DONE
rises.

6. Results
==========

The figures of the schematic dcloop in the whole core are given in the
following table (nominal sample, tia_input and postamp extracted, tt unless
a corner is named). The acquisition and the step across the HL thresholds
come from throw-away decks built like the lightstep bench.

=================================================  ==========  ==========
Figure                                             Limit       Value
=================================================  ==========  ==========
Bandwidth (746 MHz with the clamps)                600 MHz     793 MHz
Supply gain, dark                                  -25 dB      -37.1 dB
Saturation margin, dark                            100 mV      153 mV
Saturation margin under light                      100 mV      153 mV
Saturation margin under light, slow_cold           100 mV      158 mV
Light offset                                       15 mV       2.1 mV
Offset after a search under light                  15 mV       2.6 mV
Reverse bias, DONE low, 1.1 mA                     0.8 V       1.24 V
RSSI error, 20 to 600 uA                           1 dB        0.45 dB
RSSI error at 6 uA                                 1.5 dB      0.95 dB
Low corner, 600 uA                                 1000 kHz    397 kHz
Peaking                                            1 dB        0.67 dB
Phase at the low corner                            20 deg      45.5 deg
Light step, 10 % at 150 and 600 uA                 5 us        2.2 us
Link offset after calibration                      15 mV       0.09 mV
Link eye height                                    20 mV       72.9 mV
Acquisition after DONE with 600 uA, to 1 mV        10 us       1.85 us
Lowest reverse bias during that acquisition        0.8 V       1.24 V
Step 100 to 400 uA, settling to 1 mV               5 us        1.9 us
Step 400 to 100 uA, settling to 1 mV               5 us        4.0 us
HL changes in each of those steps                  1           1
=================================================  ==========  ==========

On the step from 100 to 400 uA, with a 10 ns edge, INP rises to 1.08 V for
about 25 ns (0.72 V of reverse bias) before the hold amplifier catches it.
The supply gain with 600 uA of light is still -20.4 dB, because the INP
sink's output conductance is not balanced on INN.
