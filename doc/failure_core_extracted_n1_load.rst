Undershoot and start-up overshoot on the extracted core
========================================================

When the rows first ran on the extracted core in place of its schematic (``runs/21``), the
undershoot reached 84.5 mV at ff_hot with 100 pF external, against the specification's 80 mV, and
the start-up overshoot 5.11 % at tt in eco mode with 100 pF, against 5 %. The schematic had met
both with the estimated wire loads that the core carried before it was drawn.

Cause
-----

N1 is the node that sets both. The drawn wiring adds about 59 fF there (``runs/20``), on top of
the two MIM capacitors, so the Cc loop crosses over lower and GATE follows a load edge later. Each femtofarad
on N1 cost about 0.09 mV of undershoot (76 fF added to the schematic's N1 took the undershoot at
ff_hot from 76.6 to 83.3 mV, ``runs/21``). The estimated wire loads had been put on F1, F2 and M2 as
well, so removing them did not match the layout either.

Fix
---

XCN1 went from 20 x 20 to 19 x 19 um, which takes off about as much as the wiring adds, and the
core's wire-load capacitors were removed from the schematic. XCNK stays a plate of its own (one
larger plate moved the N1 wiring and cost about 3 deg at 15 mA, in a design run on the extracted
core whose log was not kept). The rows on the extracted core are in
``runs/26``.
