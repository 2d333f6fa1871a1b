Amplifier bench operating point at 15 mA, ss, -40 C
===================================================

The model's first run at ss_cold failed five of its own checks: the output fell to 0 V at 15 mA in
the line and load sweeps and in the load step, which gave an undershoot of 1200 mV against 64 to
69 mV on the transistors (``runs/31``, run 2).

Cause
-----

The parameters of the 15 mA point come from the amplifier's open-loop bench, whose DC servo is a
1 MH inductor from the divider tap to VFB. At 15 mA, ss, -40 C and 2.2 V ngspice found no
operating point by gmin or source stepping and fell back to a transient one. The servo's time
constant is far longer than that transient, so it ended with VOUT at 1.97 V and VFB 0.9 V off
VREFD. The bench printed its figures anyway, and the fit took an input offset of -0.9 V for the
15 mA point.

Fix
---

The amplifier bench now sets ``.nodeset`` at the regulated point (VOUT 1.2 V, VFB and the tap
0.6 V), and the operating point converges by gmin stepping at every corner. The fit refuses a point
whose VFB is more than 1 % of its 0.6 V level off VREFD, so a bench that misses its working point
stops the model bench instead of feeding it. The output level itself is not checked there, so a
wrong divider still reaches the model's checks.
