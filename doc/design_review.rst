Design review
=============

The plan was read against the specification before any circuit was drawn. The reviewers had no part
in the plan and worked concrete cases through it by hand, reporting only faults they could show. The
plan was fixed before design started. A second reading of the fixed plan added three cases (R1 to R3), and one more
(D1) turned up while the benches were run.
Each case that held is kept here with its severity, what was built, and the testbench, row or test
that covers it now. Figures are from the schematic and name the run that made them (see ``runs/``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 1
     - Divider units of 400 um2 carry about 1 pF to substrate. Over 1.2 MOhm the tap lags 64 deg at
       1.5 MHz, and with the pair's gate it takes the full-mode margin to about 15 deg.
     - breaks pm_full, risks pm_eco
     - Units of 0.69 x 100 um (69 um2) and a MIM capacitor across each half of ``noureg_fbdiv``, the
       lower one made smaller by the tap's own load. The tap stays within -0.41 to +0.69 % and 1 deg
       of its DC ratio up to 20 MHz at tt (``runs/14``).
     - ``fbdiv_ac``; pm_full, pm_eco
   * - 2
     - A stage 2 at a MODE-fixed current can't swing GATE from 0.3 V (15 mA, ss, -40 C) to 2.0 V (no
       load, ff).
     - breaks dcreg, psrr or iq_full
     - Stage 2 is an NMOS common source into a PMOS diode from VIN at GATE. The diode is one unit of
       the pass array, which has twelve, so K = 12 and stage 2 current follows the load.
     - dcreg at 15 mA and ss_cold; psrr; iq
   * - 3
     - The Cc loop stays closed inside a probe at the feedback node. The probe then reads a good
       margin on a loop that rings, and a second 0 dB crossing goes unread.
     - silent pass of pm_full, pm_eco
     - The loop testbench breaks ``noureg_loop`` between GATEO and GATEI with a Tian probe, and
       ``pm_deg`` is the worst margin over every 0 dB crossing up to 100 MHz.
     - ``loop``; tests ``test_second_crossing_worse`` and ``test_first_crossing_worse``
   * - 4
     - Treating the pass device as a follower underestimates the sag. With the GATE pole at 9 MHz and
       a 3 MHz crossover, 1 to 15 mA in 1 us into 100 pF sags 131 mV.
     - breaks undershoot, risks psrr
     - Budget of w_p2 x w_c above 2.6e15 s^-2 at 89 pF, with the GATE pole and gm_c / Cc near
       40 MHz from 1 mA up. The undershoot is 78.6 mV at worst, at ff_hot (``runs/12``).
     - ``step``; ``psrr``
   * - 5
     - With K near 375 the GATE pole at zero load falls to 183 kHz in full mode and 13 kHz in eco.
     - breaks pm_full, pm_eco at 0 A
     - K = 12 and a minimum-load sink in ``noureg_erramp`` that MODE scales, about 75 uA in full
       mode and 6 uA in eco mode. The margin at 0 A is 53.8 deg or more in full mode, and 42.0 deg
       in eco mode at ff_hot with 100 pF, which is still open (``runs/12``).
     - pm_full and pm_eco at 0 A; ``iq``
   * - 6
     - Scaling stage 2 with MODE moves GATE by about 130 mV, so the pass current jumps at the switch.
       Legs switched by NMOS and PMOS devices lead each other by about 20 ns.
     - breaks mode_glitch
     - MODE scales stage 1 and the sink only. Stage 2 and its diode have one size, and the MODE
       signal to the legs is slowed so that they switch together.
     - ``modestep``
   * - 7
     - In eco the output pole moves about 600 times from 0 A with 200 pF to 1 mA with 100 pF. With Cc
       into a cascode node the usable window is only 8 to 64 unless gm_c is at least 6 gm1.
     - breaks pm_eco
     - Design points at 0 A with 200 pF and at the top load with 89 pF, and stage 1 split so that the
       cascode gm is about seven times the pair's.
     - pm_eco at 0 A and 1 mA
   * - 8
     - If the beta multiplier sits in its zero-current state, an AC testbench reads its figures from a
       dead operating point, and psrr reads about 100 dB.
     - silent pass of psrr and the margin rows
     - Every DC and AC testbench checks the bias current (above 0.1 uA) and VOUT at its operating
       point and prints no figure otherwise. A missing figure fails its row.
     - tests ``test_dead_bias`` of each testbench
   * - 9
     - In eco at no load with 200 pF the loop leaves slew about 145 mV short and bleeds the overshoot
       with only 1.5 uA, ending 1.3 % off over the settling window.
     - risks startup_settle
     - A 20.2 pF soft-start capacitor on VREFD in ``noureg_refdiv`` (time constant 6.05 us at tt, ``runs/14``),
       discharged while EN is low. In eco mode the output settles within 0.105 % and overshoots
       4.32 % at worst (``runs/12``).
     - ``refdiv_ss``; ``startup`` at mode 0
   * - 10
     - With EN rising at 10 us, a 200 us run ends before the settling window and the bias sample.
     - breaks the start-up rows
     - The start-up testbench runs to 220 us.
     - ``startup``; test ``test_run_ending_at_200_us``
   * - 11
     - The internal 100 pF is 89 pF at the low capacitor corner and 112 pF at the high one.
     - risks undershoot
     - Budgets take 89 pF for the undershoot and 212 pF for stability. ``cout_value`` reads 99.99,
       112.2 and 88.43 pF at tt, ss_cold and ff_hot (``runs/14``).
     - ``step`` and the margin rows at ss_cold and ff_hot
   * - R1
     - In full mode at no load, stage 2 current falls with the pass current, so the output pole
       drops below the crossover unless stage 1 follows. With stage 1 held at 7.3 uA a cascode
       branch, the margin at 0 A was 29.8 deg with no external capacitor and 21.4 deg with 100 pF
       (``runs/04``).
     - breaks pm_full at 0 A
     - Two replicas of stage 2 (``XNREP`` and ``XNREP2``, about 1/55 and 1/140 of its current,
       capped near 1.1 and 1.7 uA) add into the stage 1 bias node, so stage 1, the crossover and gm_c / Cc
       follow the load. At 0 A the margin is now 53.8 deg or more at every corner with 0 and
       100 pF (``runs/12``).
     - row ``pm_full_no_load`` of the project's own configuration; pm_full
   * - R2
     - MODE scales only stage 1, so in eco mode at 1 mA the cascode runs on its small eco current
       while stage 2, Cc and the output pole are as in full mode. With stage 1 held at its eco floor
       (0.19 uA a cascode branch), the margin at 1 mA was 13.5 deg (``runs/03``).
     - breaks pm_eco at 1 mA
     - The same replicas act in eco mode, so the eco cascode current also follows the load.
       At 1 mA the margin is now 47.7 deg or more at every corner (``runs/12``).
     - row ``pm_eco_top_load`` of the project's own configuration; pm_eco
   * - R3
     - ``dcreg`` refused any figure when VOUT was more than 1 % (12 mV) off, but the mismatch rows
       allow 36 mV. A legal sample gave no figure, and if missing samples were dropped, the spread of
       the rest would be cut to about half. In ``runs/05`` most samples sit more than 12 mV off, so
       the case held.
     - breaks or silently passes the mismatch rows
     - ``dcreg`` refuses a figure only for a dead bias or an output more than 10 % off, which means
       the loop is not regulating. Otherwise it always prints ``vout_min`` and ``vout_max``, and a
       sample with no figure fails its row.
     - tests ``test_sample_four_percent_low_is_still_judged`` and ``test_loop_not_regulating``
   * - D1
     - Found while designing. With VIN fed through 1 Ohm, stage 2 current moves the pass device's
       source, a second path from N1 to VOUT that the gate break leaves closed. It is positive, and
       where the main loop gain passes about 200 it turns the sign the probe reads at low frequency,
       so no margin was printed at any full-mode load.
     - no figure for pm_full and pm_eco
     - The loop testbench feeds VIN with no source resistance. The 1 Ohm source stays in every
       transient testbench, and the ``loopsign`` kick through 1 Ohm dies out in both modes.
     - ``loop``; ``step``, ``startup``, ``modestep``, ``loopsign``
