MODE change stalled the bias core
=================================

A MODE change at 1 mA disturbed the output by 130 mV with no external capacitor and 93 mV with
100 pF, against the specification's 60 mV (``modestep`` at tt, ``runs/01``, schematic).

Cause
-----

The full-mode sink's gates, about 5 pF, hung on VBS, the beta multiplier's own node, while the
sink's source stepped with MODE. The step coupled into VBS and pulled the bias core from 1.11 uA
to 0.03 uA, and the whole amplifier lost its bias for a while.

Fix
---

The full sink now has its own bias diode (``XNBL`` on VBL), fed from the beta multiplier in full
mode only. The disturbance is now 12.2 mV at worst, at ff_hot (``runs/12``).

Figures in this note that name no other run come from schematic design runs whose outputs were
not kept (``runs/15``).
