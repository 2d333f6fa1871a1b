Stage 1 replica formed a loop of its own
========================================

To give stage 1 more current at high load, the stage 2 replica was made four to eight times
stronger. At 15 mA and 2.2 V the output then fell to 1.083 V (``dcreg`` at tt), and at ff_hot with
1 mA the gate probe read -180 deg at 10 mHz, positive feedback, with no margin printed.

Cause
-----

The replica senses N1 and feeds the stage 1 bias, and stage 1 drives N1. Strong enough, this local
loop passed a gain of 1 near 1 mA at ff and 85 C. At 15 mA the extra current also took the
cascode's headroom.

Fix
---

The replica is split in two (``XNREP`` and ``XNREP2``), and each is capped by a device on VBS, near
1.1 uA and 2.2 uA. Stage 1 gains most of its current by 1 mA and can't run away above that.

Figures in this note that name no other run come from schematic design runs whose outputs were
not kept (``runs/15``).
