=======================================
High-light gain step of the input stage
=======================================

1. Design
=========

In the high-light mode (HL high) the input stage stays linear up to 600 uA
of average photocurrent. Three changes are switched by HL, and the block
makes its complement HLB with its own inverter.

- A second pair of degenerated sinks (xshp, xshn) adds about twice the sink
  current on INP and INN. Their gates go to VBN through a transmission gate
  in HL and to VSS in LL, so no device sits in series with the sink.
- Each RD has a twin (xrtp, xrtn) switched at its VDD end by an 8 um PMOS
  (xswp, xswn). Most of the twin is the switch's on-resistance. RD in
  parallel with the twin drops at the HL current what RD drops in LL, so
  OUTP1 keeps its level and the gain falls by about 9 dB.
- The VBCG replica is split one to three. In HL the larger part (xrepl) has
  its gate on VSS, the density of the replica rises fourfold and VBCG rises
  with the VGS of the CG devices, so INP keeps its level.

The table lists the ports.

=======  =========  ====================================================
Port     Direction  Function
=======  =========  ====================================================
VDD      supply
VSS      supply
INP      in         photodiode anode, CG source
INN      in         dummy photodiode, CG source
OUTP1    out        stage output to the postamp
OUTN1    out        stage output to the postamp
VBN      in         sink reference line, 20 uA from bias
VBCG     in         CG gate line, fed by bias into the replica
HL       in         high-light mode, logic level, low in normal use
=======  =========  ====================================================

2. Operating point
==================

The operating point is taken on the block bench with the trimmed code, the
dcloop input clamps removed, on the schematic. The table gives each mode at
each corner.

==========  ====  ========  ========  ========  ==========  ===========  =======
Corner      Mode  V(OUTP1)  V(INP)    V(VBCG)   CG current  Min. margin  xmp4
==========  ====  ========  ========  ========  ==========  ===========  =======
tt          LL    1.458 V   0.473 V   1.156 V   260 uA      170 mV       488 mV
tt          HL    1.488 V   0.484 V   1.241 V   764 uA      181 mV       403 mV
slow_hot    LL    1.234 V   0.524 V   1.254 V   253 uA      175 mV       194 mV
slow_hot    HL    1.228 V   0.536 V   1.354 V   758 uA      186 mV       94 mV
slow_cold   LL    1.323 V   0.417 V   1.180 V   205 uA      171 mV       317 mV
slow_cold   HL    1.316 V   0.432 V   1.258 V   596 uA      186 mV       239 mV
fast_cold   LL    1.684 V   0.429 V   1.063 V   268 uA      178 mV       781 mV
fast_cold   HL    1.727 V   0.435 V   1.129 V   768 uA      184 mV       715 mV
==========  ====  ========  ========  ========  ==========  ===========  =======

The margin is the smallest ``|VDS| - |VDSAT|`` of the CG devices and the sinks
in use, and the last column is that of the bias source feeding VBCG (xmp4 in
bias). At slow_cold each CG device carries 596 uA in HL, above the 0.57 mA
that the swing at 600 uA of light needs. INP moves by 15 mV at most between
the modes.

3. Stage figures
================

The stage figures come from the block bench (``signoff sim
signoff/tia_input.toml block``), extracted, HL set with ``--at hl=1``.

==========  ====  ==============  =========
Corner      Mode  Transimpedance  Bandwidth
==========  ====  ==============  =========
tt          LL    62.24 dBOhm     834 MHz
slow_hot    LL    63.50 dBOhm     727 MHz
slow_cold   LL    63.07 dBOhm     777 MHz
fast_cold   LL    60.76 dBOhm     969 MHz
tt          HL    52.99 dBOhm     2075 MHz
slow_hot    HL    55.47 dBOhm     1643 MHz
==========  ====  ==============  =========

The whole chain was run in LL with the core's HL tied low (``signoff sim
signoff/jeltia.toml``, tt and slow_hot, no mismatch). The table gives its
figures.

==========  =====  =================  =======
Corner      Bench  Figure             Value
==========  =====  =================  =======
tt          ac     transimpedance     71.74 dBOhm
tt          ac     bandwidth          718 MHz
slow_hot    ac     transimpedance     72.98 dBOhm
slow_hot    ac     bandwidth          625 MHz
tt          noise  input noise        286 nA
tt          noise  at 11 uA of light  291 nA
==========  =====  =================  =======

4. Open points
==============

In HL, VBCG rises with the VGS of the CG devices at 3 times the current, and
at slow_hot the bias source feeding VBCG keeps only 94 mV of margin against
100 mV. That source needs more headroom in the bias block, because lowering
VBCG in HL would lower INP and the margin of the dcloop sink on INP.

The stage bandwidth misses 800 MHz at slow_hot and slow_cold in LL. On the
schematic at slow_hot it is 827 MHz, and the extraction costs about 100 MHz,
most of it on OUTP1 and OUTN1. Removing the wire capacitance of OUTP1,
OUTN1 and the twin nodes from the extracted netlist gives about 794 MHz,
and removing that of INP and INN about 750 MHz. The long met3 risers from
OUTP1 and OUTN1 up to the twins run side by side over the VDD bus, so the
twins must move next to RD and the risers apart before the row can hold.
