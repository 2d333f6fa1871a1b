Eco start-up overshoot
======================

In eco mode with 100 pF external, the output overshot by 7.6 % at start-up, against the
specification's 5 % (``startup`` at tt, ``runs/01``, schematic). Lowering the eco floor current for
the no-load margin made it 10.8 %.

Cause
-----

N1 starts at 0 V when EN rises, and in eco mode stage 1 has only tens of nA to lift it. N1 lagged
the soft start by about 70 us, and by the time stage 2 took over, the reference had run ahead and
the output overshot.

Fix
---

A 0.3 pF capacitor from N1 to ENI (``XCNK``) lifts N1 most of the way to its working level when EN
rises. The third cut trimmed the kick to 0.25 pF, and the eco overshoot is now 4.1 to 4.3 % over the
corners (``runs/12``).

Figures in this note that name no other run come from schematic design runs whose outputs were
not kept (``runs/15``).
