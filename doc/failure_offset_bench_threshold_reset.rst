Offset bench erased the mismatch it measured
============================================

Under mismatch, ``offset_shares`` gave an output sigma of 34.9 mV at the first point (full mode,
0 A) but only 23.5, 42.6 and 32.0 mV at the later ones, with means that drifted by up to 85 mV,
while scratch runs of the same points gave about 28 to 43 mV around 1.2 V (schematic, tt).

Cause
-----

Each threshold step was undone with ``alter ... delvto=0``. The kit puts a device's mismatch in
that same parameter, so every stepped device lost its mismatch for the rest of the run.

Fix
---

The bench now reads each device's own threshold shift, steps it by 1 mV and puts the value back.
The 30-sample run then gives 34.9, 23.3, 35.8 and 27.5 mV at the four points (``runs/18``).
