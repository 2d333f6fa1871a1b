Feedback divider tap sagged near the crossover
==============================================

The feedback divider (``noureg_fbdiv``) is 12 + 12 units of res_high_po, each 0.69 x 100 um, with a
MIM capacitor across each half. The capacitors take over from the resistors above a few hundred kHz,
so the tap (VFB) should stay at 0.500 of VOUT up to 20 MHz. In the first cut both capacitors were
22 x 22 um (0.98 pF), and the ``fbdiv_ac`` testbench showed the tap falling by almost 6 % around
3 MHz, right where the full-mode loop crosses over.

Symptom
-------

Tap gain relative to its 1 kHz value, with 20 fF of pair gate and 10 fF of wire on VFB:

============  ==================  =========================  =================  ===================
Corner        Deepest gain error  At                         At 20 MHz          Phase, worst
============  ==================  =========================  =================  ===================
tt            -5.8 %              3.2 MHz                    -4.8 %             -1.7 deg at 280 kHz
ss_cold       -5.9 %              2.5 MHz                    -4.4 %             -1.8 deg at 220 kHz
ff_hot        -5.6 %              4.5 MHz                    -5.1 %             -1.6 deg at 350 kHz
============  ==================  =========================  =================  ===================

A step of this size between DC and the crossover behaves as a lag doublet in the loop. It costs
little phase margin but leaves a slow tail in the load step.

Cause
-----

Equal capacitors make the tap flat only if nothing else loads VFB. The tap also carries the input
pair's gate and the wire, and the poly of both halves has capacitance to substrate (0.106 fF/um2,
about 7.5 fF per unit). The poly capacitance is spread along the chain, so once the capacitors take
over it pulls on the tap like roughly 80 fF more. The high-frequency ratio then becomes
Cu / (Cu + Cl + Cx) instead of 0.5, with Cx near 110 fF.

Fix
---

We made the lower capacitor smaller by that load, 20.7 x 20.7 um (0.87 pF) against 22 x 22 um
(0.98 pF) for the upper one. Both top plates now face VFB, so the bottom plate's parasitic lands on
VOUT and VSS instead of the tap. The tap now reads as below (schematic, ``runs/14``).

============  ==================  =================  ==================
Corner        Gain error, 1 kHz   At 20 MHz          Phase, 1 kHz
              to 20 MHz                              to 20 MHz
============  ==================  =================  ==================
tt            -0.41 to +0.69 %    +0.69 %            -0.10 to +1.00 deg
ss_cold       -0.60 to +1.08 %    +1.09 %            -0.16 to +1.16 deg
ff_hot        -0.15 to +0.44 %    +0.44 %            -0.03 to +0.75 deg
============  ==================  =================  ==================

The remaining lead of about 1 deg at 20 MHz comes from the resistive part of the poly line's load
on the tap, which no capacitor can cancel. An earlier run at the crossings of high R with low C and of low R with
high C, at -40 C and 85 C, gave -0.53 to +0.73 % and 1.1 deg. It was not kept, so the crossings
stay on the open list until they are run again and recorded.

Each 10 fF of tap load beyond the 20 fF assumed for the input pair moves the high-frequency ratio
by about -0.5 %. When the core's pair is sized, the lower capacitor should be trimmed to match
(about 0.12 um of side per 10 fF).
