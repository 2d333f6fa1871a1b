Load sink present before start-up
=================================

The ``step`` and ``modestep`` testbenches start with EN low, raise it at 10 us and then load the
regulator with a current sink on VOUT (1 mA before the step in ``step``, 1 mA throughout in
``modestep``). The first versions of both decks had the sink at its full value from time zero, and
the second ramped it in soon after start-up (from 60 to 70 us in ``step``, from 50 to 60 us in
``modestep``).

Symptom
-------

With the sink present from time zero, the transient's operating point put VOUT at -20 V, and the
output climbed from there after EN rose. The step run then read an undershoot of several volts. This
was seen with a behavioural stand-in for the core, used only while the decks were written.

With the sink ramped in from 60 to 70 us, a draft of the core whose output was still at 0 V 50 us
after EN was pulled to -0.32 V by the load in ``step`` and only reached 1.2 V near 150 us. The start-up rows allow
exactly that much time, so the testbench, not the core, was at fault.

Cause
-----

With EN low the pass device is off, so nothing sources current into VOUT. An ideal current sink then
drives the node to whatever voltage lets its current flow, through junctions and the feedback divider.
A real load (the LNA or PA) draws nothing until its rail is up, so the condition has no meaning.

Fix
---

The sink now ramps in from 160 to 170 us, 150 us after EN rises, which is when the start-up rows
require the output to have settled. In ``step`` it reaches 1 mA there, and the step follows at 230 us
and the release at 270 us. In ``modestep`` it reaches ``{iload}`` there, and MODE rises at 260 us and
falls at 360 us. The measurements take their reference level from the 5 us before each edge, so the
ramp does not enter any figure.
