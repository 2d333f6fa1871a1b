Loop testbench read positive feedback
=====================================

With VIN fed through the 1 Ohm of the other testbenches, the loop testbench gave no margin at any
full-mode load and at eco loads of 100 uA and 1 mA. The loop gain read by the gate probe had a phase
of -180 deg at 10 mHz, which the measurement refuses as positive feedback.

Cause
-----

The gate break is meant to cut every feedback path, and with a stiff supply it does. Through 1 Ohm,
stage 2 current also moves VIN, and the pass device's source moves with it while the probe holds
its gate. That closes a second loop from N1 through VIN to VOUT and back through the divider, which
the break leaves closed and which is positive. Its gain is the main loop's times the diode's
transconductance times 1 Ohm, about 1/200 of it, so it is above 1 only where the main loop gain
is above about 200. At DC that is enough to flip the sign of what the probe reads, and near the
crossover it changes nothing.

Fix
---

The loop testbench feeds VIN with no source resistance, so the gate break is the only path again.
The closed loop with 1 Ohm is still exercised by every transient testbench (``step``, ``startup``,
``modestep``, ``iq``), which keep the 1 Ohm source. The kick in ``loopsign`` also runs through
1 Ohm and shows the disturbance dying out in both modes.
