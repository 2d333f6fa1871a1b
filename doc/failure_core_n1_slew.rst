Load step slewed at N1
======================

The first cut undershot by 598 mV with no external capacitor and 630 mV with 100 pF for the 1 to
15 mA step, against the specification's 80 mV (``step`` at tt, ``runs/01``, schematic).

Cause
-----

N1 carried a 4 pF capacitor that held the compensation loop's crossover down at high load. Stage 1
had only a few microamps to slew it, so GATE could not follow the load edge, and the output fell
until the pass current caught up.

Fix
---

The N1 capacitor is now about 0.85 pF. To keep the Cc loop stable with it, stage 1 carries more
current from 1 mA up, and Rc is about 260 Ohm, which puts the corner of the Cc branch,
(Rc + 1/gm_c) Cc, above the crossover. Removing the N1 capacitor outright made the loop oscillate,
because the Cc loop then crossed over above the cascode and mirror poles. The undershoot is now
71 to 79 mV over the corners (``runs/12``). Rc was later taken out, because it cost margin on the
extracted core (``doc/failure_core_series_rc.rst``); the undershoot is 68.6 to 74.9 mV at worst over
the corners without it (extracted core, ``runs/26``).
