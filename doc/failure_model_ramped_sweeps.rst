Model load sweep as a ramp
==========================

The model's first load sweep ramped the load from 0 to its top value and back over 200 us. In eco
mode the output dipped to 1.137 V and rose to 1.245 V, outside the 1.164 to 1.236 V range, where
the transistors' DC sweep stays within 1.194 to 1.201 V (tt).

Cause
-----

At no load in eco mode the loop's integral gain is about 50 A/V/s, so a load ramp of 5 A/s leaves
a tracking error of about 0.2 V on the output until the pass current, and with it the loop gain,
has grown. The transistor testbench sweeps the load as a DC analysis and never sees that error.

Fix
---

The model's line and load sweeps now step from point to point and read the output 45 us after each
step, as a DC sweep would. The tracking of a ramp belongs to the long line transient among the
model's records, not to the DC checks.
