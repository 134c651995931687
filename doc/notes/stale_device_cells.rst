===================================
Device cells left from a former run
===================================

1. Failure
==========

After the gate resistors were changed from one cell of two resistors to two
cells of one, ``signoff extract signoff/tia_input.toml tia_input`` still
found 12 res_high_po in the layout against 8 in the schematic, with the ends
of the RG resistors unconnected.

2. Cause
========

``load`` in Magic opens a cell that is already on disk. The generator then
drew the new resistor over the old pair in tia_rg.mag, and the GDS held
both.

3. Fix
======

``layout/devices.tcl`` deletes each cell's .mag before it draws it, and the
make rule clears build/devices before it runs Magic. The extraction then
found 10 resistors, of which the two shorted RD dummies are dropped, and
matched the schematic.
