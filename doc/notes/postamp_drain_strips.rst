=========================
Postamp pair drain strips
=========================

1. Failure
==========

The first drawn postamp, with the earlier pair of 12/0.15 low-threshold
devices, placed its input pair as units of two fingers with the drains on
the outer strips and the tail in the middle (D S D). The
extracted block bench (``signoff sim signoff/postamp.toml block --corner
tt``) gave a stage bandwidth of 7085 MHz against 9747 MHz on the schematic,
a loss of 27 %, with the gain unchanged at 9.37 dB.

2. Cause
========

Each output then owned four strips of diffusion a device, which are not
shared with another finger. The output node of the postamp is small (about
16 fF with RL near 1 kOhm), so the extra junction area weighs heavily.

3. Fix
======

The units were turned round to S D S, so that the two fingers of a unit
share one drain strip and the tail takes the outer strips. The same bench
gave 7908 MHz at tt (19 % below the schematic). The rest of the loss is the
coupling of the outputs to the tail bus and strips (2.2 fF to 2.4 fF each)
and to each other (0.9 fF), which the drain and tail buses over the short
pair row leave little room to reduce.

The pair of 24/0.15 regular-threshold devices that replaced it is drawn the
same way, four units a device. The same bench gives 5580 MHz at tt against
7460 MHz on the schematic, and 4492 MHz at slow_hot, the worst corner.
