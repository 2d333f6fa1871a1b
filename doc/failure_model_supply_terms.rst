Model supply gain taken as a DC offset
======================================

In the first cut of the model, VIN entered the pass current straight through the fitted direct
supply gain, times the distance of VIN from the supply at which the parameters were fitted. In the
model's line and load sweeps at tt, eight checks failed: at no load the output ran up to VIN
(2.7 V) in both modes, and in eco mode it fell to 0 V at 2.2 V.

Cause
-----

The direct gain is a small-signal fit (3.4 mS at 1 mA, eco mode). Applied as an offset, 0.3 V away
from the fitted 2.5 V it asks for -1 mA of pass current, which the pass device can't give at no
load. The clamp at zero held the pass current while the integral term wound up, and the loop at
8 uA, whose integral gain is 200 times below that at 100 uA, took hundreds of microseconds to
come back, overshooting on the way.

Fix
---

Both supply terms now act on the stage 1 state: the direct gain on each step's change of VIN, as
Cc's path acts on each step's change of VOUT, and the integral gain on the distance from the
fitted supply. The pass current stays clamped at zero and at the pass device's on-resistance
limit, and the integral state is clamped with it, so it can't wind up.
