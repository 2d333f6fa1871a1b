Adaptive bias starved the mirror of headroom
============================================

Stage 1 takes most of its bias from a replica of stage 2 (``XNREP``), which adds a share of the
stage 2 current into the bias summing node VBP. The first replica passed 1/100 of the stage 2
current. At 15 mA load this drove the cascode branches to about 70 uA, and the mirror input M2 and
the cascode bias VCP ran out of headroom. VOUT fell to -0.5 V at 15 mA (``dcreg`` at tt, schematic).

Cause
-----

The mirror devices and the VCP diode were sized for a few microamps. At 70 uA their gate drive grew
until the cascode left saturation, and stage 1 lost its gain.

Fix
---

In the first cut the replica passed about 1/380 of stage 2 current, the mirror was made 32 um wide,
and the VCP diode runs at four times the cascode's current density. The cascode current then went
from about 3.5 uA at no load to about 29 uA at 15 mA. The second cut gives the replica more gain
and caps it instead, which is described in the note on the replica's own loop.

Figures in this note that name no other run come from schematic design runs whose outputs were
not kept (``runs/15``).
