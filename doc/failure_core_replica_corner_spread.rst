No-load margin lost at the fast corner
======================================

With 100 pF external, the second cut had 44.0 deg in full mode at no load and 36.9 deg in eco mode
at no load at ff_hot, against the specification's 45 deg, while tt and ss_cold had 47 deg or more
(``loop``, ``runs/08``, schematic).

Cause
-----

The short stage 2 replica (``XNREP``, 0.7 um long) passed a share of stage 2 current that moved
with the corner, about 1/17 at ff_hot, 1/26 at tt and 1/46 at ss_cold, because its threshold
depends strongly on length there. At no load in eco mode it gave 27.6 of the 42 nA of stage 1 unit
current at ff_hot. The extra stage 1 current raised the crossover toward the output pole.

Fix
---

``XNREP`` is now 0.9 um long, more of the replica current comes from the long ``XNREP2`` (twice as
wide, capped near 1.7 uA), and the full-mode floor is cut to about 40 nA. N1 keeps the same total
capacitance, with a little more on ``XCN1`` and a little less on the start kick. Full mode at no
load now has 53.8 deg at ff_hot, and eco mode at 10 uA 49.9 deg. Eco mode at no load is 42.0 deg,
still short (``runs/10``). More replica current makes the replica's own loop positive at 1 mA, more
Cc breaks the load step, and a lower floor breaks the eco start-up, so this point stays open.
