Output offset under mismatch
============================

The output error under mismatch comes almost entirely from stage 1. The kit models device mismatch
as a threshold shift alone (``delvto``, scaled by one over the square root of the gate area), so a
matched group's share of the offset is the output's sensitivity to a 1 mV threshold step on one of
its devices, times the sigma of the pair's threshold difference. The ``offset_shares`` testbench
takes those sensitivities from the schematic, and its 30-sample run checks the sum.

Shares at both ends of the load range
-------------------------------------

All figures are from the schematic at tt (2.5 V, 27 C), from ``runs/18``. The current ratio is a
device's current over that of one input device. The inversion coefficient is worked out from gm/Id
with a slope factor of 1.3. The pair sigma is 1.41 A / sqrt(WL) with A of 5.9 (pfet_01v8), 3.4
(nfet_01v8), 8.2 (nfet_g5v0d10v5) and 12 mV um (pfet_g5v0d10v5). A share is the input-referred sigma,
which is half of the output's because the feedback divider halves VOUT.

.. list-table:: Full mode
   :header-rows: 1

   * - Group
     - Area, um2
     - Pair sigma, mV
     - Ratio at 0 A
     - IC at 0 A
     - Share at 0 A, mV
     - Ratio at 15 mA
     - IC at 15 mA
     - Share at 15 mA, mV
   * - Input pair XPIN1/2
     - 40
     - 1.32
     - 1
     - 1.2
     - 1.33
     - 1
     - 2.4
     - 1.33
   * - Folding sinks XNSINK1/2
     - 80
     - 0.54
     - 6.9
     - 0.37
     - 4.82
     - 6.9
     - 1.6
     - 4.23
   * - Mirror XPMIR1/2
     - 32
     - 2.99
     - 5.9
     - 0.96
     - 18.9
     - 5.9
     - 6.3
     - 12.5
   * - Cascodes XNCAS, XPCAS
     - 40, 32
     - 1.83, 2.99
     - 5.9
     -
     - 0.33
     - 5.9
     -
     - 0.37
   * - Sum (root of squares), input
     -
     -
     -
     -
     - 19.6
     -
     -
     - 13.3
   * - Sum at the output
     -
     -
     -
     -
     - 39.1
     -
     -
     - 26.5
   * - 30 samples at the output
     -
     -
     -
     -
     - 34.9
     -
     -
     - 23.3

In eco mode the sum at the output is 40.2 mV at 0 A and 31.1 mV at 1 mA, against 35.8 and 27.5 mV
from the 30 samples. The sum is 10 to 14 % above the samples at every point, which is about the
spread of a sigma taken from 30 samples. The mirror carries six times the input device's current in
weak inversion, so its threshold reaches the input six times over and makes up 90 % of the
variance. The specification's rows allow about 7 mV of output sigma.

Why the rows are still open
---------------------------

The mirror's share can only come down through a lower cascode-to-pair ratio r at light load, or
through a current mirror that is both large and fast at the top load. Three changes of stage 1 that
went that way were simulated (``runs/16``). Each one lowered the offset, to 10 to 13 mV of output
sigma in the first and 6 to 9 mV from 1 mA up in the second, and each one lost the phase margin.

* With r near 1.5 at light load, the cascode corner gm_c / Cc sits at 2 r, that is 3 times the
  crossover, whatever Cc is, and the mirror pole follows it. The margin at 100 uA fell from 52 to
  33 deg when only the sink current of the first cut was lowered that way.
* From 1 mA up the gate-break probe reads mostly the Cc loop, which crosses at 20 to 30 MHz. The
  mirror's pole sits inside that loop. A mirror with enough area for the offset (130 um2) and
  resistors in its sources puts that pole near 20 MHz, and the margin at 15 mA fell below zero. A
  mirror of 101 um2 without resistors cost 14 deg at 15 mA on the first cut.
* Raising the pair current at the top load to lower r there (second attempt) pulls the main
  crossover up against the same poles, and the margin fell to 11 to 26 deg.

A review of the plan worked the same cases by hand and found it unsound in this topology (cases
V6 to V10 in the design review). What remains open is a change of structure of its own: a fast
transient path that takes the load step off the Cc loop, so that the poles inside it may move down,
or sensing the load on the pass side of the gate break. Either is a change of architecture and goes
through a review first. Until then the two mismatch rows stay in ``signoff/pending`` with their best
figures. On the extracted core the 30-sample rows give an output sigma of 26 to 38 mV at the three
corners (``runs/26``), as the table predicts for the schematic.
