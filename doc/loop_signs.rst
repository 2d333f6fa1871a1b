Loop signs
==========

The regulator has two feedback loops through the pass gate. The outer loop runs from N1 through
stage 2 and GATE to VOUT, and back through the feedback divider to the input pair. The Cc loop runs
from VOUT through Cc (and Rc, in the cuts measured here) into the folding node F2, up the cascode to the mirror input M2, and
through the mirror back to N1. Both must be negative before any compensation is tuned.

The ``loopsign`` testbench pulls 10 uA out of the gate net for 200 ns, with the regulator closed,
1 mA of load and no external capacitor. We ran it on the first and the second cut of the core
(``runs/07``) with ``signoff sim signoff/noureg.toml loopsign --corner tt --samples 0`` and
``--at mode=1`` or ``--at mode=0``. All figures are from the schematic at tt. The changes are taken
against the level before the kick, GATE 30 ns after it starts and the other nodes at 100 ns.

=================  ==========  ==========  ===========  ===========
Node               First cut,  First cut,  Second cut,  Second cut,
                   full        eco         full         eco
=================  ==========  ==========  ===========  ===========
GATE at the kick   -7.4 mV     -8.2 mV     -0.94 mV     -1.48 mV
VOUT               +48.0 mV    +62.0 mV    +5.35 mV     +6.57 mV
VFB                +23.1 mV    +30.0 mV    +2.28 mV     +2.82 mV
M2                 +7.2 mV     +21.1 mV    +4.33 mV     +4.88 mV
N1                 -12.7 mV    -11.2 mV    -13.5 mV     -14.0 mV
GATE at 190 ns     +0.04 mV    +1.2 mV     +0.11 mV     +0.15 mV
VOUT after 10 us   0.0 mV      0.0 mV      0.001 mV     0.001 mV
=================  ==========  ==========  ===========  ===========

The kick lowers GATE, so the pass device turns on harder and VOUT rises. VFB follows at half the
step and M2 rises, which shows the Cc current entering F2 and starving the mirror input. Both paths
pull N1 down, which raises GATE again. By the end of the kick GATE is back at its level from before,
although the kick is still drawing current, and VOUT is back within a microvolt 10 us later. The
disturbance decays in both modes, so both loops are negative.

M2 moves only through Cc here, because VREFD holds the other input still. Its rise together with
the fall of N1 therefore gives the sign of the Cc loop on its own. The second cut answers the kick
much faster, because its stage 1 carries more current at 1 mA and its N1 capacitor is smaller.
