Device probes lost on the extracted core
========================================

With the layout key for ``noureg_core`` in place, the row testbenches printed no bias current
and the oxide testbench found none of the nodes it reads, so every row that checks for a dead bias
refused its figure.

Cause
-----

The testbenches read the bias current through a probe on the drain current of XMREF, and the oxide
testbench read nodes inside ``noureg_erramp`` by their hierarchical names. The extracted core is one
flat subcircuit whose devices and internal nets are renamed, and the sign-off command translates
names only for instances that the deck itself places.

Fix
---

The testbenches copy XMREF on the net VBS with a source of their own and read that source's current
(``runs/22`` compares it with the probe: within 0.0002 % at DC). TAIL, F1, F2, N1 and M2 are ports
of ``noureg_erramp`` brought to core-level nets, whose names are the same in the schematic and in
the flat extraction.
