Restart overshoot with the output still up
==========================================

When EN went low for 0.1 to 1 us after the output had settled, and high again, the output rose to
1.71 V (44.6 %) at ff_hot in full mode with no load and no external capacitor. In eco mode with
100 pF it overshot by 5.3 to 5.9 % at tt and ff_hot. A start from rest met the start-up row at every
corner, and no testbench raised EN again while the output was still up. The testbench ``restart``
now does, with EN low for 0.1, 0.3, 1 and 3 us, in both modes, with 0 and 100 pF. Figures on the
extracted core, ``runs/46``.

Cause
-----

Full mode. The full sink bias VBL was the one bias line that EN low did not pull down, so the full
sink kept emptying the output while the rest of the bias was off. The falling output dragged F2
below VSS through Cc. After EN rose, VCN came back about 1.3 us before VCP, whose leg carries only
some tens of nA, so XNCAS2 pulled M2 to VSS while the PMOS cascodes were still off. Once VCP reached
their threshold, the mirror with its gate at VSS drove N1 up, stage 2 pulled GATE down, and the pass
device charged the output to 1.8 V before the loop could act.

Eco mode. EN low empties Css at once but leaves the output up, so after EN rises the output falls
through the 7 uA eco sink until it meets the restarted soft-start ramp. Until then the loop is off
with N1 near VSS. On the eco floor the stage 1 tail needs about 12 us to wake and N1 slews at about
0.02 V/us, so the output fell well below the ramp before the loop took over and then overshot. The
start-up boost did not help, because it ran only while VOUT was below about 0.7 V.

Both are schematic design runs with the inner nodes probed (``runs/47``).

Fix
---

- XNDBL pulls VBL to VSS with EN low, as the other bias lines are pulled. The full sink stops with
  the bias, the output stays up during a short EN low, and nothing drags F2.
- The boost now also runs for the soft start after every EN rise. A timer capacitor (XCTIM, about
  1.8 pF), charged by XPTIM at about 40 nA and reset by EN low, holds BOOST on until it passes an
  NMOS threshold, about 15 us at tt. The boost also switches in a leg of about 0.14 uA on VBP
  (XNFLBL, XNFLBS), so that N1 is quick enough when the loop takes over from the ramp.
- The timer must end before the ramp does. Twice as long a timer let the boost end with the output
  already at its level, and its release stepped the output by about 37 mV (2.6 %, ``runs/47``).
- XNTIM and XNSS are 4 um wide, so that an EN low of 10 ns empties TIMER and Css as it empties N1.
  At minimum width they did not, and a restart after EN low for 10 or 20 ns ran without the boost
  from a partly charged soft start: 12.2 % in eco mode and 38.5 % in full mode at ff_hot
  (``runs/52``).

Seven variants were tried (``runs/47``). Holding Css on VFB with EN low, so that the soft start
restarts from the output's level, made eco mode worse (8 to 11 %), because the output then sags
while stage 1 wakes and the loop slams when it does.

On the extracted core, over the five corners of the locked limits, the restart overshoot is now
1.55 % at worst (ss_cold, eco mode, 100 pF, EN low 10 ns) and the start from rest 0.31 %
(``runs/52``).
With EN low the output now decays through the feedback divider alone, as the model already had it.
