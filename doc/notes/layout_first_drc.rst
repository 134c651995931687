=============================
First DRC of the drawn blocks
=============================

1. Failure
==========

The first GDS of tia_input failed drc in ``signoff run
signoff/tia_input.toml --only drc,lvs,pex``. The table lists the
violations.

==========  ========  ======================================================
Deck        Count     Rule
==========  ========  ======================================================
KLayout     5         m1.6, met1 area below 0.083 um2
KLayout     2         m1.2, met1 spacing below 0.14 um
KLayout     1         m2.2, met2 spacing below 0.14 um
Magic       15        met1.6
Magic       11        met1.2
Magic       6         met2.2
==========  ========  ======================================================

The first postamp failed ct.4 (two mcon not covered by li1) and, after that
was mended, m1.2 (two spacings).

2. Cause
========

- Magic's l = 0.15 devices alternate their gate contacts top and bottom, and
  a lone contact pad is 0.29 by 0.23 um (0.067 um2). The dummy units and the
  bottom contact of the replica leave their pads unconnected.
- The gate and source vias of the replica sat side by side on its two strips,
  0.44 um apart.
- The gate-drain strap of the sink reference left a notch of 0.12 um to the
  via pad on its gate contact.
- In the postamp, the VSS mcons were placed on 14.48 um, the outer edge of the
  tail's ring, instead of its centre line at 14.395 um, and the mcons of the
  VSS rail came within 0.09 um of the risers.

3. Fix
======

Lone pads are extended away from the strips to 0.29 by 0.31 um, the VBCG via
of the replica moved 0.25 um up its strip, the strap of the sink reference
is an L that covers the via pad, and the postamp's mcons sit on the ring's
centre line and 1 um clear of the risers. Both blocks then passed KLayout and
Magic with no violation.
