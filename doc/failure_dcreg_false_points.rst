DC sweep points below ground
============================

At ss_cold and at tt, both at -40 C, ``dcreg`` printed no figure. On a few isolated points of the
sweep (for example 9 mA at 2.2 V and 15 mA at 2.25, 2.4 and 2.45 V) VOUT read about -0.85 V while
the points around them regulated. An operating point run alone at one of those points regulated at
1.1955 V.

Cause
-----

In the simulator's HSPICE-compatible mode every point of a DC sweep starts from a cold operating
point rather than from its neighbour. Where Newton, gmin stepping and source stepping all fail,
ngspice falls back to a transient of 10 us by default. That ends inside the soft start, with the
pass device still off and the load sink pulling VOUT below ground through the minimum-load sink's
junctions. The stored state leaves a residual current of 0.2 uA at N1 and 0.6 uA at VREFD, so it is
not an equilibrium. A transient started from it regulates within 12 us, and an operating point
seeded with it converges to 1.1978 V.

Fix
---

``dcreg`` sets the fallback transient to 300 us (``optran``), long enough for the soft start and the
loop to settle. The fallback runs only where the ordinary methods have failed, and at 2.2 V and
9 mA it gives 1.1978387 V against 1.1978407 V from Newton. A dead or latched state would stay dead
in the fallback too, so the operating-point check still catches it.

Figures in this note that name no other run come from schematic design runs whose outputs were
not kept (``runs/15``).
