Loop signs
==========

The regulator has two feedback loops through the pass gate. The outer loop runs from N1 through
stage 2 and GATE to VOUT, and back through the feedback divider to the input pair. The Cc loop runs
from VOUT through Cc and Rc into the folding node F2, up the cascode to the mirror input M2, and
through the mirror back to N1. Both must be negative before any compensation is tuned.

The loop sign bench pulls 10 uA out of the gate net for 200 ns, with the regulator closed, 1 mA
of load and no external capacitor. It was run with ``signoff sim signoff/noureg.toml loopsign
--corner tt -j 4 --samples 0 --at mode=1`` and again with ``--at mode=0``. The changes below are
taken against the level before the kick, GATE 30 ns after it starts and the other nodes at 100 ns.

=================  =========  =========
Node               Full mode  Eco mode
=================  =========  =========
GATE at the kick   -7.4 mV    -8.2 mV
VOUT               +48.0 mV   +62.0 mV
VFB                +23.1 mV   +30.0 mV
M2                 +7.2 mV    +21.1 mV
N1                 -12.7 mV   -11.2 mV
GATE at 190 ns     +0.04 mV   +1.2 mV
VOUT after 10 us   0.0 mV     0.0 mV
=================  =========  =========

The kick lowers GATE, so the pass device turns on harder and VOUT rises. VFB follows at half the
step and M2 rises, which shows the Cc current entering F2 and starving the mirror input. Both paths
pull N1 down, which raises GATE again. By the end of the kick, GATE is back at its level from before,
although the kick is still drawing current. VOUT dips once when the kick ends and is back within
1 uV after 10 us, so the disturbance decays in both modes.

M2 moves only through Cc here, because VREFD holds the other input still. Its rise together with
the fall of N1 therefore gives the sign of the Cc loop on its own.
