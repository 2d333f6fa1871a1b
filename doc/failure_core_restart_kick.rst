Restart overshoot from the N1 kick
==================================

While the eco start-up was made faster, the second N1 capacitor (XCNK) was returned to the
internal enable, so that each EN edge kicked N1 up and stage 2 turned on early. In the oxide
testbench at ss_cold on the extracted core, a restart with VOUT still up then drove the output to
1.97 V (a design run whose log was not kept), and with it
the pair's tail past the 1.95 V bound of the row ``thin_oxide_max``.

Cause
-----

The kick lifts N1 at every rising EN edge, whatever VOUT is. With VOUT already at its level, GATE
falls before the loop has any error to act on, and the pass device dumps charge into the output.

Fix
---

XCNK returns to VIN, and the start-up boost in the bias (XPDET, XNDET, XNFLB) does the work of the
kick: it raises the stage 1 floor, which moves N1 only through the loop, not at the EN edge. The
boost runs while VOUT is low and, since the fix described in "Restart overshoot with the output
still up", for the soft start after each EN rise. The highest thin-oxide voltage is in ``runs/26``.
