==========================================
Sensitivity stretch row
==========================================

1. Result
=========

The model bench gives a sensitivity of 5.87 uA pp at tt and 5.83 uA pp at
slow_hot (nominal samples, ``signoff sim ... model``, tia_input and
postamp extracted) against the stretch goal of 5 uA pp at a bit-error rate
of 1e-12. The row is a stretch row, so it gates nothing. It stays listed
in ``signoff/pending`` as unmet.

2. Cause
========

The whole-band output noise, integrated until its density has fallen
20 dB below its value at 100 MHz, reaches 7.0 GHz at tt. Above about
1 GHz the input noise rises with f^2 (the pair's channel noise across the
710 fF input node), and the postamp and buffer poles near 6 GHz filter it
only weakly. Referred to the input it is 411 nA at tt and 401 nA at
slow_hot, against 288 nA in the specification's band of 1 MHz to 1 GHz.
With Q = 7.03 and the PRBS7 intersymbol interference of the model's pulse
response, 5 uA pp needs about 350 nA.

3. Three attempts in the model
==============================

Each attempt adds one band-limiting pole behind the buffer to the nominal
parameter sets of the model bench (model only, no circuit change). The
bandwidth is the model's, which reads about 1.4 % (tt) and 2.8 %
(slow_hot) above the transistor chain.

.. list-table::
   :header-rows: 1

   * - Added pole
     - Bandwidth tt / slow_hot (MHz)
     - Whole-band noise tt / slow_hot (nA)
     - Sensitivity tt / slow_hot (uA pp)
   * - none
     - 859 / 757
     - 411 / 401
     - 5.87 / 5.83
   * - 3 GHz
     - 774 / 693
     - 356 / 351
     - 5.14 / 5.21
   * - 2 GHz
     - 722 / 653
     - 334 / 331
     - 4.90 / 5.01
   * - 1.5 GHz
     - 671 / 613
     - 316 / 313
     - 4.73 / 4.88

The goal is met at slow_hot only with a pole near 1.5 GHz, which leaves
613 MHz in the model and about 596 MHz on the transistors at slow_hot,
below the binding 600 MHz. The stretch row is therefore not pursued
further with the present input capacitance. Lowering the input node's
capacitance, or a limiting amplifier with its own band limit behind the
buffer, are the candidates.
