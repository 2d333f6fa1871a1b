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

A MIM capacitor of about 4 pF from N1 to VSS (``XCN1``) slowed stage 2's drive and held w_p2 near
11 MHz at 15 mA. The full-mode margin was then 50.0 to 67.1 deg at every load with 0 and 100 pF
external (``runs/01``). The same capacitor limited the slew rate at N1, and the load step missed
by far. The second cut balances a smaller N1 capacitor against more stage 1 current (see the note
on the load step).

Figures in this note that name no other run come from schematic design runs whose outputs were
not kept (``runs/15``).
