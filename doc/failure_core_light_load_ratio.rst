Lower cascode ratio lost the margin
===================================

Three changes of stage 1 lowered the output offset under mismatch by running the folding branches
nearer the pair current at light load (``runs/16``, schematic). Each lost the phase margin: the
margin at 100 uA in full mode fell from 52 to 33 deg when only the sinks of the first cut were cut
back, and with a large degenerated mirror the margin at 15 mA fell below zero.

Cause
-----

Cc enters the folding node F2, so the cascode corner gm_c / Cc and the mirror pole at M2 sit inside
the Cc loop. At light load the cascode corner lies at twice the ratio times the crossover, whatever
Cc is, and from 1 mA up the Cc loop crosses at 20 to 30 MHz, where a mirror large enough for the
offset is too slow. The details and the shares are in the offset note.

Fix
---

None in this structure. The core stays the first cut, and the mismatch rows stay open with their
best figures. A fast transient path or load sensing on the pass side of the gate break is the next
change of structure.
