Model line regulation between load points
=========================================

The model's line regulation came out right at its fitted load points and wrong between them. At
tt in eco mode with 10 uA drawn, the model moved 20.4 mV/V over 2.2 to 2.7 V, where its points at
0 and 100 uA give 1.50 and 1.82 mV/V and the transistors 1.89 mV/V. The reviewer of the model
found it (design review, case MR1).

Cause
-----

At DC the output moves with VIN by the supply gain over the integral gain, divided by the feedback
ratio. The integral gain went between points on a log scale, as it grows about as the square of the
pass current at light load, while the supply gain went between them straight. From 8 to 108 uA in
eco mode the integral gain rises 178 times, so a third of the way along the supply gain had already
risen to a third of its upper value while the integral gain was at 3 % of its upper value.

Fix
---

Each supply gain goes between points as its ratio to the loop gain that it works against (the
integral gain, and the proportional gain for the direct term), and is multiplied back. The line
regulation then runs straight between points. A known-answer testbench in ``tests/cases`` checks
the DC level between two points at two supplies.
