Compensation loop unstable at high load
=======================================

With Cc into the folding node and nothing else on N1, the phase margin at 15 mA was -33 deg
(``loop`` at tt, full mode, schematic).

Cause
-----

The loop through Cc, the cascode, the mirror and stage 2 sets the output pole w_p2. Its gain
grows with the pass current, because stage 2 and the pass device both follow the load, and at 15 mA
it put w_p2 near 75 MHz, where the cascode corner and the GATE pole add too much lag.

Fix
---

A MIM capacitor of about 4 pF from N1 to VSS (``XCN1``) slows stage 2's drive and holds w_p2 near
11 MHz at 15 mA. The full-mode margin is then 48.8 to 67.3 deg at every load with 0 and 100 pF
external. The same capacitor limits the slew rate at N1, which is what makes the load step miss
(see ``signoff/pending``).
