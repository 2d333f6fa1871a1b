Slow eco start-up at the slow corner
====================================

In eco mode at ss_cold, VOUT reached 1 % of its final value 103 us after EN with no external
capacitor and 104 us with 100 pF, against about 28 us at tt (``startup``, schematic, ``runs/19``).
The settling window opens 150 us after EN, so little margin was left for the extracted core.

Cause
-----

The eco floor gives stage 1 a few nA at ss and -40 C. N1 starts at 0 V and has to reach about
0.85 V before stage 2 conducts there. It crept from 0.46 to 0.6 V over the first 50 us, GATE stayed
near VIN, and the output then rose within a few microseconds and overshot.

Fix
---

A detector in ``noureg_bias`` (``XNDET`` against a 40 nA pull-up) holds the node BOOST high while
VOUT is below about one NMOS threshold, and BOOST turns on the full-mode floor beside its MODE switch
(``XNFLB``). Eco mode then starts like full mode, and the boost ends before regulation. The eco
start-up now settles within 38 to 41 us at ss_cold and within 30 us at the other corners, and its
overshoot fell from 4.1 % to 0.96 % at worst (``runs/19``). The boost also removed the overshoot
that had held the eco floor up, so the floor could come down for the eco margin at no load.
