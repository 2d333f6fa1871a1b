Design review
=============

The plan was read against the specification before any circuit was drawn. The reviewers had no part
in the plan and worked concrete cases through it by hand, reporting only faults they could show. The
plan was fixed before design started. A second reading of the fixed plan added three cases (R1 to R3), and one more
(D1) turned up while the benches were run, another (D2) in use, and one (D3) in the documents.
Each case that held is kept here with its severity, what was built, and the testbench, row or test
that covers it now. Each figure names the run that made it (see ``runs/``) and says whether it comes
from the schematic or from the extracted core. In the runs on the extracted core, the pass device,
the dividers and the output capacitor are still schematics.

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
   * - D2
     - EN low 10 ns to 1 us, output up: restart to 1.71 V at ff_hot, full mode.
     - breaks startup_overshoot
     - Full sink off with EN low; a timer holds the boost through the soft start (1.55 %,
       ``runs/52``).
     - ``restart_overshoot``, ``restart_settle``
   * - D3
     - Documents called undershoot and both margins met; ss_hot and ff_cold miss them.
     - misleads users
     - Rows written as missed, with both new corners; MODE change, power-up and VREF load conditions
       stated.
     - the locked corners

Review of the first cut
-----------------------

The first cut met every row at the three corners on the schematic but two: the output under
mismatch and the eco margin at ff_hot. Its review gave eight cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - C1
     - The output sigma under mismatch is about 30 mV, because the stage 1 mirror carries six to
       eight times the input device's current in weak inversion, and its threshold mismatch reaches
       the input multiplied.
     - breaks vout_min_mismatch, vout_max_mismatch
     - **Not closed.** The share table of ``doc/offset.rst`` (schematic, ``runs/18``) puts 90 % of the
       variance on the mirror. Three changes of stage 1 after the plan's Offset section lowered the
       output sigma to 6 to 13 mV and each lost the phase margin (schematic, ``runs/16``); cases V6 to V10
       show why. On the extracted core the rows read mean less 3 sigma 1.091 V at ss_cold and mean
       plus 3 sigma 1.328 V at tt, over the samples that gave a figure (``runs/26``). Both rows stay
       in ``signoff/pending``.
     - vout_min_mismatch, vout_max_mismatch, 30 samples at every corner; ``offset_shares``
   * - C2
     - The replica that senses N1 closes a local loop through the stage 1 bias. Two of four
       mismatch samples at ff_hot and 1 mA gave no margin, and no row ran the loop with mismatch.
     - latent loss of regulation
     - The row ``pm_replica_mismatch`` of the project's own configuration runs ``loop`` with 10
       samples at ff_hot, 1 mA, no external capacitor, in both modes. On the extracted core it gives
       a margin in 4 of 20 runs (47.4 to 49.9 deg); 10 runs read the loop as positive at DC and 6
       are refused because the sample's output is more than 1 % off (``runs/26``). The replicas are
       still under 5 um2 (XNREP 0.38 um2, XNREP2 2.1 um2): replicas of 6.6 um2 and more broke the
       undershoot and the start-up overshoot (schematic, ``runs/16``, ``runs/17``). Case V8 shows that
       the bound of 0.5 can't hold under mismatch in this structure. A load step at ff_hot under
       mismatch (full mode, ten seeds) regulates at 1 mA without ringing and meets the undershoot
       limit in every sample (extracted core, ``runs/28``); eco mode was not run that way. Open in
       ``signoff/pending``.
     - ``pm_replica_mismatch``
   * - C3
     - Eco mode at ff_hot, 0 A and 100 pF external gave 42.0 deg.
     - breaks pm_eco
     - The eco minimum-load sink is about 7 uA (XNLOADE 100 by 2 um), which raises the output pole
       at 0 A. The eco margin is now 47.1 deg at worst, at that point, on the extracted core
       (``runs/26``). Both review rows are kept: ``pm_full_no_load`` 55.2 deg and
       ``pm_eco_top_load`` 47.9 deg at worst.
     - pm_eco; ``pm_full_no_load``, ``pm_eco_top_load``
   * - C4
     - In eco mode at ss_cold the output reached regulation about 100 us after EN.
     - risks startup_settle
     - A start-up boost in ``noureg_bias`` (XPDET, XNDET, XNDETE, XNFLB) raises the stage 1 floor
       while VOUT is low (schematic, ``runs/19``: 103 to 38 us at ss_cold), and since case D2 also
       for the soft start after each EN rise. ``startup`` prints ``settle_time_us``, the time from EN to the output's last entry
       into 1 % of its final value: 22.1 to 37.5 us over the corners on the extracted core
       (``runs/26``), against the 50 us target.
     - ``startup`` at every corner and at the crossings; tests ``test_settle_time_of_a_first_order_rise``, ``test_settle_time_takes_the_last_entry``
   * - C5
     - The schematic met several rows with little room, and the drawn core adds capacitance on N1,
       F2 and M2.
     - risks undershoot, startup_overshoot, pm rows after extraction
     - Targets of about 50 deg, 72 mV and 4 %. On the extracted core (``runs/26``) the margin is
       47.1 deg at worst (eco, ff_hot, 0 A, 100 pF) and 48.2 deg in full mode (tt, 15 mA), the
       undershoot 74.9 mV at worst (ff_hot, 100 pF) and the start-up overshoot 2.77 % (ss_cold, eco,
       100 pF). The overshoot target is met; the margin and undershoot targets are not, and every
       row they guard is met. The first extraction missed the undershoot and the overshoot
       (``doc/failure_core_extracted_n1_load.rst``).
     - the rows on the extracted core
   * - C6
     - When the load drops from 15 to 1 mA, VOUT rose by 87 mV at tt and no figure reported it.
     - unreported figure
     - ``step`` prints ``overshoot_mv``: 76.1 to 81.2 mV over the corners on the extracted core
       (``runs/26``). No limit; it goes in the datasheet.
     - ``step``; test ``test_release_overshoot_larger_than_undershoot``
   * - C7
     - The thin-oxide bound was checked at ff_hot only, with ad hoc probes.
     - unchecked requirement
     - The ``oxide`` testbench ramps VIN with EN low, starts the regulator, turns it off and on
       again, and reads every terminal of the thin-oxide devices against VSS and across each
       device. The row ``thin_oxide_max`` runs it at every corner in both modes with 0 and 100 pF:
       1.675 V at worst, at ss_cold (extracted core, ``runs/26``), against 1.95 V.
     - ``thin_oxide_max``; the ``ThinOxide`` tests
   * - C8
     - A ``dcreg`` operating point converged only through ngspice's transient fallback.
     - risk, dcreg
     - ``dcreg`` runs with 500 Newton iterations a step, and every point of the nominal corners
       converges on its own (schematic, ``runs/23``). Some mismatch samples at ss_cold still fall
       back (155 of 3960 points), and the deck says why: neither more iterations, finer gmin or
       source stepping, nodesets nor another sweep order found them from a cold start. The dead-bias
       and regulation checks stay at every point. The whole run on the extracted core still notes a
       fallback in ``dcreg`` and in ``loop`` (``runs/26``); which points was not counted there.
     - ``dcreg``; tests ``test_dead_bias``, ``test_loop_not_regulating``

Review of the changed plan
--------------------------

The shared review of the changed plan for stage 1 gave five cases and one check of its fix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - V1
     - A cascode-to-pair ratio r of 2 gives a cascode corner of 12 MHz and about 222 mV of sag.
     - breaks undershoot
     - r near 1.5 at light load and 6.7 or more from 1 mA up was built in attempts 1 and 3
       (``runs/16``) and lost the margin at light load (case V7). The kept core runs r near 6 at
       every load, and the undershoot is 74.9 mV at worst (extracted core, ``runs/26``).
     - ``step``, pm rows
   * - V2
     - Degeneration or long channels can't lower gm/Id over the whole stage 1 range.
     - breaks the offset fix
     - Attempt 1 degenerated the mirror and sinks only where r is high; its mirror pole fell inside
       the Cc loop (case V6). Not kept.
     - vout mismatch rows
   * - V3
     - The per-group formula reproduces the measured 30 to 35 mV at r = 5.7.
     - breaks vout mismatch rows
     - The share table in ``doc/offset.rst``: its sum is within 10 to 14 % of the 30-sample run at
       four points (schematic, ``runs/18``).
     - ``offset_shares``; vout mismatch rows
   * - V4
     - A thin-oxide NMOS mirror only moves the offset or puts VIN on thin gates.
     - breaks offset or oxide rule
     - Not built. The mirror stays thick-oxide PMOS.
     - ``thin_oxide_max``
   * - V5
     - The first ``corestart`` plan ran a second full-mode point and left VREFD floating.
     - silent pass of core_start, oxide risk
     - ``corestart`` ties MODE to {mode} x VIN and drives VREFD from a 0.6 V source ramped with VIN
       through 297 kOhm, with VFB tied to it. ``core_start`` passes at every corner on the
       extraction (``runs/26``).
     - ``core_start``
   * - M1
     - An inversion coefficient near 10 leaves 6 to 9 mV at the input at r = 6.7, because the
       current-factor mismatch stays.
     - breaks the offset fix at full load
     - Attempt 1 used 12.7 kOhm source resistors on the mirror; the margin at 15 mA fell below zero
       (``runs/16``). Not kept.
     - vout mismatch rows

Review of the stage 1 attempts
------------------------------

The three attempts of ``runs/16``, the specification and the architecture went to a reviewer who
had no part in them. It worked cases by reading and reported five faults. Each was checked against
the runs, and each held.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - What it means for the design
     - Covered by
   * - V6
     - From 1 mA up the gate-break probe reads mostly the Cc loop, crossing at 20 to 30 MHz. A
       mirror with area enough for the offset, and resistors in its sources, puts its pole near
       20 MHz, inside that loop (attempt 1: negative margins at 15 mA).
     - breaks pm_full
     - The mirror can't grow for offset while the Cc loop crosses where it does. The kept core
       keeps the 32 um2 mirror.
     - pm_full
   * - V7
     - With r near 1.5 at light load, gm_c / Cc sits near 2 r times the crossover whatever Cc is,
       and the mirror pole follows it (attempt 3: 52 to 33 deg at 100 uA).
     - breaks pm_full at light load
     - The light-load ratio can't fall that far in this structure
       (``doc/failure_core_light_load_ratio.rst``).
     - pm_full, pm_eco
   * - V8
     - The replica loop gain scales as the mirror's offset times stage 1's gain times the replica's
       share, so under mismatch it passes 1 whatever the replica's area; the bound of 0.5 needs the
       load sensed on the pass side of the gate break, which is a new core pin.
     - C2's bound infeasible here
     - Kept open: ``pm_replica_mismatch`` in ``signoff/pending``. With 6 mV on one mirror device the
       local gain reached 37 to 56 at light load (schematic, ``runs/16``).
     - ``pm_replica_mismatch``
   * - V9
     - In attempts 1 and 2 the sink floor falls below the pair's current at light load, so the
       folding branches starve: a zero-current state and, in eco mode, VOUT going to VIN.
     - breaks regulation, oxide risk
     - Not kept; in the kept core the sinks carry about 7 times the pair's current at 0 A.
     - dcreg; ``thin_oxide_max``
   * - V10
     - Attempt 2 raises the pair current at the top load, which gives up the ratio that the
       undershoot needs (r 2.7 at 15 mA against 6.7).
     - breaks undershoot
     - Not kept.
     - ``step``

Cases met while building the model
----------------------------------

The real-number model and its command testbench were built after the core was drawn. These cases
turned up on the way, each in a run of the model testbench, and each is kept with its fix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - MD1
     - The amplifier's open-loop testbench finds no operating point at 15 mA, ss, -40 C, and the
       transient fallback can't move its 1 MH servo, so it ends with VFB 0.9 V off VREFD and prints
       figures anyway. The fit took a -0.9 V offset and the model's output collapsed at 15 mA
       (extracted core, ``runs/31``).
     - wrong model, five failed checks
     - ``.nodeset`` on VOUT and VFB in ``erramp_ol``, and the fit refuses a point whose VFB is more
       than 1 % of 0.6 V off VREFD (``doc/failure_model_amplifier_fallback.rst``).
     - ``model_checks``; ``tests/test_model.py``
   * - MD2
     - With the divider fault planted, a nodeset that also held the divider tap at 0.6 V stopped
       the operating point at ss_cold, 4 mA (VFB 0.8 V off VREFD), so the model testbench stopped
       instead of failing its checks.
     - planted fault not judged
     - The nodeset leaves the tap free; VOUT and VFB alone converge with and without the fault.
     - ``[[fault]]`` divider_unit_shorted
   * - MD3
     - The model testbench judged the quiescent current at every corner, where the specification
       sets it at the typical corner alone, and failed it at ff_hot (114.6 and 15.76 uA).
     - false model failure
     - The limits that the model testbench reads leave out a row whose corners leave out the
       present one, and the figure is printed unjudged.
     - ``tests/test_model.py``
   * - MD4
     - A supply gain applied as an offset from the fitted supply asks for a negative pass current
       at no load 0.3 V away, and the output ran to VIN in the model's line sweep.
     - wrong model
     - The supply terms act on the stage 1 state, as Cc's path does, within the same clamps
       (``doc/failure_model_supply_terms.rst``).
     - ``model_checks``, line and load sweeps
   * - MD5
     - A load ramp at no load in eco mode leaves a tracking error of about 0.2 V through the slow
       light-load loop, which a DC sweep never sees.
     - false model failure
     - The model's line and load sweeps step from point to point and settle
       (``doc/failure_model_ramped_sweeps.rst``).
     - ``model_checks``

Review of the model
-------------------

The model, its testbench, the fit, the command testbench, the divider fault and their tests went to
a reviewer who had no part in them, with the datasheet's model section and the configuration. The
reviewer worked cases by reading and in runs of their own, and reported five faults, each with its
case. All five held and are mended. The reviewer also found three things that held: the divider
fault moves the model's output (12 failed checks with the ratio 12/23), the undershoot is compared
like for like with the transistor testbench (its 1 Ohm supply resistor moves the model's figure by
0.4 mV), and a fit with its sign flipped fails 6 to 12 checks.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - MR1
     - The supply gains went between load points straight while the loop gains went on a log
       scale, so the line regulation, their ratio, was wrong between points: 20.4 mV/V at 10 uA in
       eco mode against 1.50 and 1.82 mV/V at the points either side and 1.89 mV/V on the
       transistors (tt).
     - wrong model figure
     - The supply gains go as their ratios to the loop gains
       (``doc/failure_model_line_gain_between_points.rst``).
     - ``tests/test_model.py``, DC levels between points
   * - MR2
     - The offset and both supply terms could change sign and every test and all 33 checks still
       passed, since the tests held zero offset and zero supply gains, and the checks have 36 mV
       of room.
     - check that can't fail
     - A known-answer testbench with three distinct points gives the DC level at and between them
       at two supplies, by hand, within 50 uV. Both sign flips now fail it.
     - ``tests/test_model.py``
   * - MR3
     - With EN tied to VIN, the model regulated at any VIN above 0 (VOUT 0.9996 V at VIN 1.0 V,
       where the transistors give 4.9 mV).
     - wrong model figure
     - The model is enabled only above the bias start-up level of its block testbench.
     - ``tests/test_model.py``
   * - MR4
     - With EN low the model kept its minimum-load sink, so the output fell to 2.7 mV in 10 us at
       no load, where the transistors hold 0.398 V; the EN-low supply current check could not fail.
     - wrong model figure, check that can't fail
     - With EN low only the divider discharges the output; the supply current check is gone, and
       the EN-low check says what it shows (the pass device off under 1 mA).
     - ``tests/test_model.py``
   * - MR5
     - When the transistor undershoot was not positive, the command printed its figures and then
       stopped with a traceback.
     - minor
     - The error is taken before anything is printed.
     - ``model/command.py``
