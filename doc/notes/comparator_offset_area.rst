==========================================
Comparator offset over the common-mode range
==========================================

1. Failure
==========

With the slow strobe of the note on decisions at fast_cold and the first
input pair (80/0.15), the offset sigma over 20 samples of the comparator
alone was 2.5 to 2.8 mV at common modes of 0.65 V and 1.0 V, and 2.8 to
4.1 mV at 0.3 V (tt, slow_hot, slow_cold and fast_cold). The budget is 3 mV.

2. Cause
========

The kit models threshold mismatch alone, at 5.86 mV um for pfet_01v8, so
the pair contributed 2.4 mV by itself. The cross-coupled PMOS (8/0.15) and
NMOS (2/0.5) added the rest, divided by the gain of the pair during
integration. That gain is lowest at a low common mode, where the pair runs
in strong inversion.

3. Fix
======

The pair is doubled to 160/0.15 (1.7 mV), the cross-coupled PMOS to
16/0.15 and the cross-coupled NMOS to 4/0.5. The table below gives the
offset sigma over 20 samples of the comparator alone at fixed common modes
(ngspice on a copy of the testbench, 50 ps step).

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.3 V (mV)
     - 1.0 V (mV)
   * - tt
     - 2.21
     - 1.80
   * - slow_hot
     - 2.11
     - 1.74
   * - slow_cold
     - 1.96
     - no decision (1.77 at 0.8 V)
   * - fast_cold
     - 2.27
     - 1.89

The comparator testbench at each corner's own common mode
(``signoff sim signoff/jeltia.toml comparator --corner CORNER --samples 10``)
gave an offset sigma of 1.24 to 1.32 mV and right decisions in every sample.

At slow_cold (1.62 V) the pair cannot turn on above a common mode of about
0.8 V, and at 0.85 V some trials are undecided. The buffer output sits near
0.42 to 0.49 V at that corner.

The larger pair raises the load on each buffer output. At tt and 0.65 V it
is 85 fF with the strobe low (43 fF before) and 208 fF while the strobe is
high (104 fF before). The bandwidth at slow_hot moved from 872 to 869 MHz
(``signoff sim signoff/jeltia.toml ac --corner slow_hot``).
