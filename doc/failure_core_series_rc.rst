Series resistor in the compensation branch
==========================================

The compensation capacitor Cc reached the folding node F2 through a 260 Ohm res_high_po resistor,
Rc, meant to keep the corner of the Cc branch above the crossover at 15 mA. When the planted fault
"Rc shorted" was tried on the extracted core, the worst margin rose instead of falling: full mode at
15 mA went from 46.5 to 48.2 deg at tt and to 48.8 deg at ss_cold, and eco mode at ff_hot, 0 A,
100 pF was 47.1 deg, while the undershoot moved by less than 0.2 mV.

Cause
-----

The resistor is small beside 1/gm_c of the cascode into which Cc works, so it moved the corner of
the Cc branch very little, and the zero it makes with Cc lies near 770 MHz, far above the
crossovers of 20 to 30 MHz. What it added was a second drawn device and its wiring between Cc and
F2; extra capacitance on F2 costs margin at 15 mA (2.3 deg for 100 fF on the first cut,
``runs/16``). Which share of the 1.7 deg comes from that wiring was not split out.

Fix
---

Rc is removed and Cc lands on F2 directly, in the schematic and the layout. The planted fault for
the compensation is now Cc landed on the other folding node, F1, which the margin rows catch
(``signoff/noureg.toml``, ``tests/faults/cc_on_f1.patch``). The figures are from
``signoff sim signoff/noureg.toml loop step`` on a copy with Rc shorted, at tt, ss_cold and ff_hot,
recorded in ``runs/26``.
