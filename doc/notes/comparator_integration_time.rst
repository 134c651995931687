==========================================
Comparator decisions at fast_cold
==========================================

1. Failure
==========

With the comparator testbench at the core's own output common mode
(``signoff sim signoff/jeltia.toml comparator --corner fast_cold --samples
10``, schematic), 4 of 10 samples at fast_cold decided low at 2 mV above
their own offset. Every failing sample had a common mode of 0.93 V or more.

2. Cause
========

The strobe inverter inside the cell switched the 24 um tail switch in about
50 ps, and the input pair then charged ``xp`` and ``xn`` to the threshold of
the cross-coupled PMOS in about 50 ps more. The input difference was
integrated for so short a time that the decision followed the simulator's
time step rather than the input. The offset found by the search moved with
the maximum time step, as the following table shows for the first cut at
fast_cold, common mode 0.94 V, mean of the same two samples
(ngspice on a copy of the testbench with the comparator alone).

.. list-table::
   :header-rows: 1

   * - Time step
     - Offset, first cut (mV)
     - Offset, slow strobe (mV)
   * - 5 ps
     - 1.45
     - -0.80
   * - 10 ps
     - 0.66
     - -0.84
   * - 20 ps
     - -1.36
     - -0.75
   * - 50 ps
     - -3.75 to 0.73
     - -0.75

A strobe that falls after a previous decision gave a result different from
a first strobe by up to 2.6 mV, which was the same numerical effect and not
a memory of the circuit. Pulling the tail to ground during reset and a
narrower or longer tail switch (6/0.15, 3/0.15, 4/0.5) did not change it.

3. Fix
======

The inverter that drives ``clkb`` is made weak (NMOS 0.42/1, PMOS 1/0.15),
so the tail switch turns on over about 1 ns and the pair integrates for
100 ps or more at every corner. The offset then agrees within 0.1 mV from
5 ps to 50 ps, and the testbench runs at 50 ps. The reset still completes
well inside the 25 ns low phase.

The testbench also starts the output latch from a held low decision with a
nodeset. The operating point otherwise leaves the symmetric NOR latch
midway, and the first decision then depended on the time step as well.
