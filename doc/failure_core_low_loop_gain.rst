Output high in eco mode at no load
==================================

The first draft of the core regulated at 1.2552 V in eco mode with no load and VIN at 2.7 V, against
the specification's 1.236 V, and at 1.312 V at -40 C (``dcreg`` at tt with
``signoff sim signoff/noureg.toml dcreg --corner tt --samples 0``, schematic).

Cause
-----

The draft's loop gain at DC was too low to hold the output at the eco mode's small currents. The
loop testbench also refused a figure there, because VOUT sat more than 1 % off.

Fix
---

Stage 1 was rebuilt with long folding sinks and a cascoded mirror of wider devices, which brings
the open-loop gain to 70 to 90 dB (``erramp_ol`` at tt, 0 to 15 mA). Eco mode at no load now
regulates at 1.2008 V.

Figures in this note that name no other run come from schematic design runs whose outputs were
not kept (``runs/15``).
