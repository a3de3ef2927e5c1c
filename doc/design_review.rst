Design review
=============

The plan was read against the requirements by three readers before design work began, and later by a second reader whose cases were taken up with the first regulator. The changes that the first SKY130 cut made to the plan were then read by a third reader, who had only the specification, the plan and the task. This page keeps the project's record of every finding: the failing case, its severity, the fix, and the test or run that covers it. A finding is marked covered only where that test or run exists and passes on the current design. Figures quoted here come from ``make signoff`` on commit e633c20 (the signoff run), or from the ``signoff sim`` command that is named beside them, on the extracted layout of the same commit.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - PSRR at 10 kHz with a 20 pF Miller capacitor gives a loop gain near 100, and the low gm/gds of a short pass device and the high MIM corner cost 1.5 to 3 dB more, so the 40 dB row fails.
     - blocks psrr
     - Crossover of at least 1.5 MHz and a loop gain of at least 140 at 10 kHz at tt. The first cut has 13.3 pF and a 2/7 divider, for a crossover near 1.7 MHz. MP is sized for saturation at slow_hot and 20 mA.
     - psrr row at three corners: 42.1 to 46.2 dB in the signoff run. The tool's PSRR and phase-margin predictions against the benches are not built yet.
     - open
   * - 2
     - Sweeping the common-mode edges with the loop closed through MP stops near 0.77 V, because vout cannot exceed vdd, so the clean design fails the proof and cm_swap has no passing baseline.
     - blocks the proof
     - The OTA is swept alone, with the loop broken at vsense and an ideal integrator holding ng. cm_swap is planted after the tool's feasibility check.
     - godwit prove and the cm_swap fault, neither built yet.
     - open
   * - 3
     - input_pair_quarter keeps gm and only doubles the pair's flicker voltage, so the output noise moves by a few microvolts and the 80 uV row cannot catch it.
     - release blocker
     - The entry stays, listed as uncaught with its numbers. A second entry catches the same patch through the proof's noise density at 10 Hz.
     - the two fault entries, not planted yet
     - open
   * - 4
     - pass_fingers_open leaves a quarter of MP, which still carries 20 mA with 0.35 to 0.6 V of gate reserve, so the accuracy row cannot catch it.
     - release blocker
     - The entry stays, listed as uncaught. A second entry fails LVS and a third is tried against the PSRR row.
     - the three fault entries, not planted yet
     - open
   * - 5
     - A divider ratio taken from vref and then drawn in whole units misses the nominal output by up to 10 %.
     - blocks accuracy
     - The unit and the counts are chosen first and vref = Vout n_in/N is derived from them, in one place for netlist, layout and bench.inc.
     - ``tests/test_sizing.py``: vref N/n_in equals 1.4 V within 0.1 %, and the committed views equal a fresh build.
     - covered
   * - 6
     - res_xhigh_po is a behavioural resistor that ngspice leaves noiseless, so the noise bench would print about half the true output noise.
     - wrong figure
     - The noise bench adds the divider's thermal noise from operating-point values, as a source in series between vout and vsense.
     - ``tests/test_benches.py``: the added noise against the hand figure within 5 %.
     - covered
   * - 7
     - A divider at the minimum width gives a ratio spread of 1.3 %, so 30 mismatch samples within 2 % is unlikely.
     - blocks accuracy_mismatch
     - The unit width follows from a ratio spread of at most 0.3 %. The first cut uses 2.85 um units, for 0.22 %.
     - accuracy_mismatch row: 30 samples at tt from -0.75 to +0.81 % in the signoff run
     - covered
   * - 8
     - A start-up bench with an ideal 1 mA sink drives vout below ground while vdd is zero, so the row measures no start from zero.
     - voids the startup row
     - The startup bench loads vout with a resistor of Vout/1 mA.
     - startup row: 8.3 to 9.6 us in the signoff run
     - covered
   * - 9
     - The CI budget is already 56 of 60 minutes before the SG13G2 sign-off is added.
     - CI over its limit
     - 20 minutes of sign-off per kit, short transients, bounded tables, and the time of each bench printed in CI.
     - CI's printed times. ``make check`` took 253 s on two cores for SKY130 alone in the CI run of commit 60e64b7. SG13G2 is not built yet.
     - open

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 28 30 8

   * - #
     - Failing case
     - Fix
     - Covered by
     - Status
   * - 1
     - A negative phase margin printed as a magnitude would pass the 45 deg row while the regulator oscillates.
     - pm_deg, gm_db and psrr_db are printed with their signs. Only named deviation and step figures are magnitudes.
     - ``tests/test_benches.py``: a loop of -50 deg reads negative, one of +60 deg positive.
     - covered
   * - 2
     - The corner crossings outside CI are only recorded, so a crossing below a limit could stand at a release.
     - Every crossing is held to the locked limits, and a crossing that misses one is listed in ``signoff/pending`` as ``godwit:miss:NAME``. The crossings are run again on the final extracted netlist before a release.
     - ``make crossings``, not built yet. Two crossings were run singly with ``signoff sim signoff/ldo_sky130.toml stb --corner fast_cold --at temp=125 --at iload=1m`` (and ``--at vdd=1.71``): 47.5 and 47.8 deg against 56.4 deg at fast_cold, so the case holds in kind but the row is met. Both figures stand in the crossings row of ``signoff/pending``.
     - open

Review of the first SKY130 cut
------------------------------

The reader checked ten departures from the plan: the 2/7 divider and vref of 0.400 V, 2.85 um divider units, the input quad's bulk on its tail, Rdamp of 1.7 kOhm, the OTA current, the signed figures of the benches, their retry of a false operating point, where the input_pair_quarter fault is planted, the start-up reference and the edges of the load step. Six were found sound as they stand. The cases below were raised, and each was settled by the run named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 20 6

   * - #
     - Failing case
     - Severity
     - Fix or finding
     - Covered by
     - Status
   * - 1
     - A fault planted in the sizing reader also halves the device area that the proof's flicker prediction reads from sizing.json, so the predicted and simulated densities at 10 Hz both double and input_pair_quarter_flicker passes.
     - release blocker
     - The patch now changes only the netlist writer and the layout script, and sizing.json keeps the true sizes. The fault still runs against the noise row, which moves from 54.2 to 60.6 uV at tt and from 63.3 to 70.2 uV at slow_hot.
     - the input_pair_quarter fault in the signoff run; the flicker entry waits for ``godwit prove``
     - fixed
   * - 2
     - At ss, -40 C and 1.71 V the upper edge of the input window could fall below vref (0.400 V), with M0 in triode and the PSRR several dB low.
     - release blocker (crossing)
     - Not borne out. ``signoff sim ... --corner slow_hot --at temp=-40`` gave 41.5 dB of PSRR at 20 mA, 71.2 deg of phase margin at 1 mA and an output within -0.026 % at every load.
     - the runs named
     - wrong
   * - 3
     - Above the Rz zero the loop gain stays flat at fc/fz until the output pole. Near 0 dB the crossover can jump towards 10 MHz, and a ripple there gives several crossings, for which the stb bench prints no figure.
     - blocks a row
     - Cc was raised from 12 to 13 units and Rz cut from 22 to 18 um, so the shelf lies near -4 dB at tt. The worst gain margin of the locked corners is 8.4 dB (slow_hot, 5 mA) in the signoff run. The stb bench still refuses a loop with several crossings, so such a loop fails its row and never passes.
     - phase_margin row, and the gain margin that the stb bench prints
     - fixed
   * - 4
     - At ff, 125 C, low passives and 1 mA the phase margin could fall to 41 to 43 deg.
     - release blocker (crossing)
     - The case holds in kind but not in size. ``signoff sim ... stb --corner fast_cold --at temp=125 --at vdd=1.71 --at iload=1m`` gave 47.8 deg. The crossing is listed with its figure in ``signoff/pending``.
     - ``make crossings``, not built yet
     - open

The reader also noted that the check of a regulating operating point looks only at fb (20 mV there is 70 mV at vout), and that a retry from a nodeset taken from the sizing would be a better first step than repeating gmin and source stepping. Neither was changed then. The first was mended with the search, when the searched divider put vref at 0.509 V, within 5 mV of the tap of the test cell whose output is tied to the supply, and that cell passed the iq and tran benches: every bench now also holds the output, referred to the tap by the divider's ratio, within 20 mV of vref (``test_an_output_21_mv_off_at_the_tap_does_not_regulate``, ``test_an_output_19_mv_off_at_the_tap_regulates``). The retry was not changed. The plan's sentence that every signed figure is printed as a magnitude no longer describes the benches, which print pm_deg, gm_db, psrr_db and vout_dev_pct with their signs. The noise stretch of 30 uV is out of reach with a noise gain of 3.5, because the divider alone gives 28 to 42 uV.

Review of the sizing engine
---------------------------

The square-law sizing engine (the specification reader, the device-model interface, the circuit's windows, loop, noise and budgets, the sizing procedure and its report) was read by a reader who had only the locked specification, the task and the plan, and who ran ``godwit size --kit sky130 --path square`` on edited copies of the inputs. The reader worked on commit 832ef72, before the engine's tests were committed. Twelve cases were raised. Each row names the test in ``tests/test_engine.py`` that now covers it, and figures come from ``godwit size --kit sky130 --path square`` on the commit that carries this record.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 20 6

   * - #
     - Failing case
     - Severity
     - Fix or finding
     - Covered by
     - Status
   * - 1
     - No test exercised the engine: no case just past a limit, no worst-corner pick in both orders, no hand calculation of a window or an edge.
     - blocks a row of the task
     - The engine's tests were written with it and committed after the reading began.
     - ``tests/test_engine.py``: each row and five saturation edges just inside and outside, the picks in both orders, node voltages, common-mode edges, output range and every bias window by hand
     - fixed
   * - 2
     - With the fast_cold corner deleted from the limits file the engine wrote a sizing and reported three corners.
     - blocks a row of the task
     - The limits reader requires the corners tt, slow_hot and fast_cold and names the missing one.
     - ``test_bad_input_names_the_file_and_key`` (fast_cold renamed)
     - fixed
   * - 3
     - A gm/ID model could not take the square law's place: the start-up leak, the bias legs and the pass device assumed VGS = VTH + VOV and VDSsat = VOV, the command always built the square-law model, and a device could only be given an overdrive.
     - blocks the next path
     - The interface gains a VGS mode of ``size`` and a ``current`` method, and is written down as ``DeviceModel``. The start-up leak goes through ``current`` and ``bias``, the legs through ``size(vgs=)``, and MP's width is solved for its saturation voltage. ``--path`` chooses the model, and a device group may give gm_id instead of an overdrive.
     - ``test_gm_id_choice_sizes_like_the_overdrive_it_stands_for``, ``test_node_voltages_by_hand`` (a second model, ``Ideal``, plugs in)
     - fixed
   * - 4
     - The Vbp2 window took only M7's edge, but M8's drain is ng, which sits near 1.1 V at 1 mA. At slow_hot M8's edge lay at 0.171 V where the report printed 0.000 V. The legs were placed at the middle of the tt windows only, and a saturation margin of 60 mV made the sizing fail by 0.8 mV where a different placement met every check.
     - wrong figure
     - M8's edge at the lightest load is part of the Vbp2 window. Each leg is placed where the smallest margin to its window's edges over the three corners is largest.
     - ``test_bias_windows_by_hand`` (Vbp2's lower edge is M8's), ``test_corner_order_does_not_change_the_sizing``
     - fixed
   * - 5
     - The divider was sized for 280 kOhm at tt only, so fast_cold had 238 kOhm, and the divider-current check compared 5.9 uA with 50 uA, which cannot fail.
     - wrong figure
     - The unit length is set by the corner of least resistance, and a second check holds Rf + Rin to at least 280 kOhm at every corner.
     - ``test_every_check_of_the_committed_sizing_is_met`` (divider resistance), 280.02 kOhm at fast_cold
     - fixed
   * - 6
     - The damping-pole check was made under the load list of the quiescent row, so removing that row's loads dropped it, and it used the crossover at the lightest load.
     - check that can pass without running
     - The check runs once per corner against the highest crossover of the phase-margin loads.
     - ``test_every_check_of_the_committed_sizing_is_met``
     - fixed
   * - 7
     - A row without its load list gave no phase-margin check, or a traceback for the noise row.
     - check that can pass without running
     - Every row that is held at loads must give them, and a missing list stops the engine naming the file and the key.
     - ``test_bad_input_names_the_file_and_key`` (phase_margin without ``at``)
     - fixed
   * - 8
     - A corner's res or cap setting edited in the limits file changed nothing, because the passives file did not record what it was measured at.
     - wrong figure
     - ``godwit passives`` records each corner's supply, temperature and res and cap levels, and the engine refuses passives measured at another setting. The three corner readers of the project are now one.
     - ``test_passives_measured_at_another_corner_are_refused``
     - fixed
   * - 9
     - The square law gives MP a gm/ID of 38 to 42 at 1 mA, beyond the weak-inversion limit, so Rz comes out near 1.9 kOhm instead of about 4.8 kOhm, the phase margin at 1 mA is predicted 37 deg too high and the PSRR 2.5 to 3.8 dB too high. The new sizing keeps only 0.9 dB of PSRR margin at slow_hot and 20 mA.
     - wrong figure (square-law path)
     - Kept as a property of the square law, which the gm/ID path replaces for the netlist. Each miss is listed in the report and in ``signoff/pending``.
     - ``godwit:miss:square_gm``, ``square_psrr`` and ``square_quiescent``, each a strict-xfail case. The phase-margin miss of the square law closed when the loop model gained the poles named in the review of the gm/ID path, and its row was dropped.
     - open
   * - 10
     - The RF bound of Rdamp was reported but never checked. With the measured Cgd it asks for 15.6 kOhm, while the damping-pole bound allows 2.33 kOhm.
     - check that can pass without running
     - The bounds cross, so the damping bound is kept and the RF bound is written as a failing case.
     - ``godwit:miss:rdamp_rf_bound``, ``test_rdamp_exceeds_its_rf_bound`` (strict xfail)
     - open
   * - 11
     - The K table said that the input pair's noise falls with K while its figures rose, and its column mixed a density with its square root.
     - wrong figure
     - The text says that the density rises slowly with K at a fixed gm1, and the column is the density ratio.
     - ``design/sky130/sizing_report.md``
     - fixed
   * - 12
     - Four messages named the wrong candidate or the wrong file: the noise stop quoted the divider nearest the middle instead of the least noisy one, the divider stop did not say that the ratio spread failed, a PSRR stop named only the design choices, and a closed common-mode window named one corner.
     - unclear message
     - The noise stop quotes the least noisy divider, the divider stop says how many candidates lay inside the window and that the spread failed, a failed check names both the design file and the limits file, and the window stop names both corners.
     - ``test_infeasible_specification_names_the_inequality_and_the_corner``, ``test_tightest_common_mode_window_in_either_order``
     - fixed

The reader found these sound: a clean stop naming the file and the key, with nothing written, for an unknown kit, a missing or garbled summary, a missing corner folder or passives row, garbled limits, a missing key of the design choices, an output above the supply, a missing measured file and an unset PDK_ROOT. Reversing the corners in the limits file gave the same sizing. The common-mode edges of M1b and M2b at tt agreed with the reader's hand calculation from the summary (-0.291 to 0.580 V), and so did the Vbn1, Vbn2 and Vbp1 edges, the output range and the noise gains of 1 and K. The reader did not run ngspice or the tests, and did not check the area estimate or the equation notes against the thesis.

Review of the gm/ID path
------------------------

The change that makes the gm/ID path write ``sizing.json``, the netlist and the layout's inputs (the gm/ID device model, the three poles added to the loop model, the side-by-side report and the new design choices) was read by a reader who had only the locked specification, the task and the plan. The reader worked on commit 56a6e28 and ran ``godwit size --kit sky130`` on eleven edited copies of the inputs, but no ngspice and no tests. Figures come from the signoff run of commit 56a6e28 (``design/sky130/measured.csv``) unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 20 6

   * - #
     - Failing case
     - Severity
     - Fix or finding
     - Covered by
     - Status
   * - 1
     - The report was not set against the signoff run of the tool's own sizing, and the output deviation was tabulated nowhere. Against that run the gm/ID path over-predicts the phase margin at fast_cold by 11.0 deg at 5 mA and 12.8 deg at 20 mA, and predicts the deviation from the DC gain alone (-0.0018 % against -0.026 % at tt).
     - blocks a row of the task
     - ``design/sky130/measured.csv`` is committed with the digest of the sizing it measured, the report tabulates every measured row with its error, and the misses are listed in the report and in ``signoff/pending``.
     - ``test_measured_figures_are_those_of_the_committed_sizing``, ``test_gm_id_path_predicts_its_own_sizing_at_tt_within_the_benches_bounds``; ``godwit:miss:gmid_phase_margin_fast_cold`` and ``godwit:miss:deviation_prediction`` (strict xfail)
     - open
   * - 2
     - The sizing kept 5 deg of phase margin while the model over-predicts by 6.7 deg at fast_cold and 1 mA, so a crossover of 2.4 to 2.6 MHz would pass the tool and could measure below 45 deg.
     - could block phase_margin
     - The phase margin kept by the sizing is raised to 10 deg in ``specs/sky130.toml``, with the error it covers. The committed sizing does not change (its least predicted margin is 60.1 deg).
     - ``test_infeasible_specification_names_the_inequality_and_the_corner`` (PM >= 85 + 10 deg)
     - fixed
   * - 3
     - The legs MB6 and MB8 are 0.7 um wide, far below the tables' 10 um finger, and set Vbn1 87 mV higher in ngspice than predicted at tt and 69 mV at slow_hot, where M11 sits 5 mV inside triode at 1 mA.
     - wrong figure
     - No wider leg reaches the potential within the tables' longest length of 8 um, so the case stays listed. No locked row failed in the signoff run.
     - ``godwit:miss:bias_leg_narrow``, ``test_bias_legs_set_vbn1_within_thirty_millivolts_of_ngspice`` (strict xfail)
     - open
   * - 4
     - The engine clamped VSB to the tables' last value without saying so, for example at M7's edge of the Vbp2 window near 1.1 V.
     - wrong figure
     - Every clamp is recorded by device and corner, and the report lists them with the VSB that was wanted.
     - the VSB table in ``design/sky130/sizing_report.md``
     - fixed
   * - 5
     - ``GmId.bias`` answered an L below the tables with an extrapolated current range, a zero width with a traceback, and a negative overdrive with a width.
     - unclear message
     - The length, drain and body voltages are checked against the tables first, and a width, current or overdrive that is not positive is refused.
     - ``test_gm_id_path_refuses_a_lookup_just_outside_a_table``
     - fixed
   * - 6
     - ``godwit measured`` stamped the current sizing's digest on any run, so a run of another netlist would enter the report.
     - wrong figure
     - The run's recorded hash of ``design/sky130/rfc_ldo.spice`` must equal the project's, or nothing is written.
     - the command, tried with an edited netlist
     - fixed

The reader found these sound: every edit of the design choices or the limits that should stop the tool stopped it with the file and the key and wrote nothing, lookups outside the tables were refused, and the three poles of the loop model sit on the nodes fb (67.2 kOhm with 0.250 pF, 9.5 MHz), ga and gb (87.1 uS with 1.67 pF, 8.3 MHz) and d7 (236.6 uS with 1.83 pF, 20.6 MHz) with the right devices, by the reader's hand calculation at tt.

Review of the SG13G2 sizing
---------------------------

The SG13G2 part of the sizing (the kit table, the SG13G2 passives, the divider's mismatch model, ``specs/sg13g2.toml`` and ``godwit study``) was read by a reader who had only the locked specification, the task and the plan. The reader worked on commit e5256ce with the working changes that followed it, ran ``godwit size`` and ``godwit study --kit sg13g2`` on copies of the project, a harness that sized with the noise bound switched off, and ngspice decks of its own, and ran two of the tests. Ten findings were raised.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 20 6

   * - #
     - Failing case
     - Severity
     - Fix or finding
     - Covered by
     - Status
   * - 1
     - The pending row blamed the K:1 mirror's threshold and the noise row, but the window that no choice closes is the top of the OTA output at slow_hot and 1 mA. MP's gate sits 0.334 V below vdd there (the reader's deck, ss, 125 C), while M10 and M8 need at least 2 x (0.135 + 0.05) V with PSP's VDSsat floor. An NMOS-input folded cascode has the same stack.
     - wrong finding
     - The row ``godwit:sizing:gmid`` now names the output headroom first, with the noise, PSRR and area misses of the choices as specified.
     - ``design/sg13g2/study.md``, every row of which misses the OTA output headroom at slow_hot and 1 mA
     - open
   * - 2
     - Noise alone can be met: K = 2, Ib 50 uA, input gm/ID 26 and a 0.7 um mirror at gm/ID 10 give 54 uV, which the study had not tried.
     - wrong finding
     - The choice is a row of the study ("chosen for noise").
     - ``design/sg13g2/study.md``
     - fixed
   * - 3
     - The saturation misses of M11, M5 and M6 at slow_hot come from the 4 um bias legs, whose potentials rise 238 mV from tt to slow_hot. Legs of 0.5 um cut the misses to 30 to 69 mV and raise the worst PSRR from 34.5 to 41.3 dB.
     - wrong finding
     - The choice is a row of the study ("legs of 0.5 um").
     - ``design/sg13g2/study.md``
     - fixed
   * - 4
     - The choices as specified miss area (116832 um2, Cc of 66 pF), PSRR and phase margin as well as noise, so the noise row is not the only conflict.
     - wrong finding
     - The pending row names them.
     - ``design/sg13g2/study.md``
     - fixed
   * - 5
     - The kit drew 4 um divider units while the engine picks the narrowest width that keeps the spread (2 um), so a feasible SG13G2 sizing would stop when written.
     - blocks a row of the task
     - The SG13G2 kit draws 2 um units.
     - ``test_the_drawn_divider_width_is_one_the_engine_can_choose``
     - fixed
   * - 6
     - A device driven below the tables' lowest VDS (the load at gm/ID 18) stops the tool on the table lookup, not on its saturation inequality with the shortfall.
     - wrong message
     - Listed as a miss.
     - ``godwit:miss:closed_window_lookup``, ``test_a_device_driven_below_the_tables_is_named_by_its_saturation_check`` (strict xfail)
     - open
   * - 7
     - A study entry could change vout, the loads or the margins, a blank name or an entry that changes nothing was accepted, and the changes column printed the whole bias table for one key.
     - could ease a row
     - A study entry may not change the kit, the limits, vdd, vout, the loads, cout or the margins, and must change something under a name. The changes column shows each changed key.
     - ``test_a_garbled_study_is_named``, ``test_study_sizes_each_choice_and_says_what_it_misses``
     - fixed
   * - 8
     - The engine leaves out rhigh's flicker noise: a 5/10 divider of 2 um by 29.04 um units at 0.9 V gives 9.654 uV at the tap in ngspice against 9.250 uV thermal.
     - wrong figure
     - Listed as a miss; about 0.6 uV of the output noise.
     - ``godwit:miss:rhigh_flicker``, ``test_divider_noise_at_the_tap_against_ngspice`` (strict xfail)
     - open
   * - 9
     - The pass device's capacitances are measured at L 0.13 um only, yet another ``pass.l`` was accepted.
     - wrong figure
     - A pass length other than the measured one is refused.
     - ``test_a_pass_length_other_than_the_measured_one_is_refused``
     - fixed
   * - 10
     - The passives (rhigh, rppd, cap_cmim, the pass device's cgg and cgd) and the ratio spread agreed with the reader's own decks and a 1000-sample Monte Carlo (2.094e-3 against 2.126e-3 predicted).
     - none
     - No change.
     - ``test_committed_passives_match_the_kit_sheet_values``, ``test_ratio_spread_against_a_monte_carlo_run``
     - sound

Review of the SG13G2 headroom bound
-----------------------------------

The bound at which ``godwit size --kit sg13g2`` stops (commit 6179bfd) was given to a reader who had the plan, the locked SG13G2 limits and the project's files, with the task of breaking it by concrete cases. The reader ran read-only scripts against the tables and ngspice decks of its own, one at a time, and changed no file. Seven findings were raised.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 20 6

   * - #
     - Case tried
     - Severity
     - Fix or finding
     - Covered by
     - Status
   * - 1
     - MP's VSG at slow_hot and 1 mA. The tables give 0.3332 V at 12 x 500 um and 0.3341 V at the 5883 um needed, and the reader's deck (ss, 125 C, 6000 um in 600 fingers, VSD 0.24 V) gives 0.3327 V. The divider's current adds about 0.2 mV.
     - none
     - No change.
     - ``test_what_mp_leaves_at_slow_hot_against_ngspice``
     - sound
   * - 2
     - A longer MP, resized for 20 mA. The threshold falls with length, so the room falls from 0.334 V at 0.13 um to 0.279 V at 0.5 um.
     - none
     - No change. The measured length is also the best one.
     - ``test_a_pass_length_other_than_the_measured_one_is_refused``
     - sound
   * - 3
     - A narrower MP. The room reaches 0.369 V near 3000 um, where MP keeps only 22.6 mV of margin at slow_hot and 20 mA, set by the model's vdsat of 0.19 V.
     - none
     - No change. MP's margin at 20 mA is the plan's.
     - the bound's message
     - sound
   * - 4
     - The floor as a lower bound. The least usable value is 0.13429 V (L 8 um, VSD 0.05 V). Points cut as leakage reach 0.13427 V, the floor is flat in VSB (M8's body effect does not lower it), interpolation blends tabled values and cannot go below it, and the reader's decks at L 20 and 50 um give 0.13424 and 0.13423 V.
     - none
     - No change. Lengths beyond the tables gain under 0.1 mV per device.
     - ``test_the_least_saturation_voltage_against_the_table_read_directly``
     - sound
   * - 5
     - The stack's need. Only M10 and M8 lie between vdd and ng, and Rdamp carries no DC current, so the need is two saturation voltages and two margins, 0.3686 V. The analysis lists "OTA output, headroom" and "saturation M8" at 1 mA for the same inequality, so the study shows both at 150 mV.
     - none
     - No change. The double listing is noted and does not enter the bound.
     - ``test_the_headroom_bound_just_either_side_of_its_need``
     - sound
   * - 6
     - Other arrangements inside the topology. M8 with its body tied to its source has the same floor, K, Ib, the bias potentials and the sizes of M8 and M10 move neither side, and MP's n-well can't go above vdd inside the block.
     - none
     - No change.
     - ``design/sg13g2/study.md``
     - sound
   * - 7
     - The scope of the 50 mV margin. The plan (section Proof) asks for it on every device at tt, and names slow_hot only for MP. The engine keeps it on every device at every locked corner, and at tt the bound leaves 51 mV.
     - open question
     - The shortfall of 35 mV comes from the margin at slow_hot. The pending row says so, and the decision belongs to the plan.
     - ``godwit:sizing:gmid``
     - open

Review of the engine's speed and the rebuilt sizing
---------------------------------------------------

The change that makes the gm/ID lookups fast and has the sign-off size again under ``build/`` (commit 1d9ac89) guards two failing cases, recorded as row 0. It was then given to two readers, each with the plan, the locked specification and the project's files, to break by concrete cases. By an error the first reader was not given the text of the change's requirements and the house style, so it judged the change against the commit message and the plan. The second was given both. Each worked in a clone of its own, compared 1d9ac89 with 56123f1, and changed no project file. Their findings are merged below, and the mends are in commit ef62fc4.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 20 6

   * - #
     - Case tried
     - Severity
     - Fix or finding
     - Covered by
     - Status
   * - 0
     - A slow engine and a stale committed sizing. On 56123f1 one gm/ID sizing with its analysis took 13.2 s on SKY130 and 16.2 s on SG13G2, so a search of 3000 candidates would take about 15 hours on one core. ``make signoff`` ran ``make size``, which wrote over the committed sizing and views in the checkout, so a change of the tool that moved a size passed the sign-off.
     - blocks the search, stale view passes
     - Lookups gather the bracketing curves' rows at once and solve VGS exactly on the segments of the blend, a memo holds each bias, the loop is solved for all frequencies at once, and the follower's source is found by Steffensen's iteration. The sign-off sizes into ``build/design/sky130/``, and signoff compares the five files there with the committed ones.
     - ``make bench-size`` (figures in the README), ``test_lookup_equals_the_reference``, the rebuilt check and the fault ``stale_sizing``
     - covered
   * - 1
     - ``make netlist`` after a change of the tool kept the sizing of an earlier build (it sized only when ``build/design/sky130/sizing.json`` was missing), so all five built files still equalled the committed ones and the rebuilt check passed. ``make signoff`` was not affected, because it ran ``make built`` first.
     - stale view passes
     - ``make netlist`` and ``make layout`` now run ``make built`` first, so every view is written with a sizing of the same tool.
     - the Makefile's ``built``, ``netlist`` and ``layout`` targets, read
     - fixed
   * - 2
     - A table file of zero bytes stopped ``godwit size`` with a Python traceback (``IndexError``) from the quick parse, where 56123f1 named the file.
     - bad input not named
     - The quick parse hands an empty file to the line reader, which names it.
     - ``test_empty_table_is_named``
     - fixed
   * - 3
     - ``make layout`` failed on a fresh clone, because the layout reads ``build/design/sky130/``, and the advice "run godwit size first" wrote ``design/sky130/`` instead. ``godwit netlist --out`` gave the same advice.
     - cosmetic
     - ``make layout`` sizes into ``build/`` first, and the advice names the ``--out`` folder.
     - ``test_netlist_reads_the_sizing_of_its_out_folder``
     - fixed
   * - 4
     - ``godwit size --out`` naming an existing file sized the whole regulator and then stopped with a traceback (``FileExistsError``).
     - cosmetic
     - An ``--out`` that is not a folder is refused before the sizing.
     - ``test_out_that_is_a_file_is_refused_before_sizing``
     - fixed
   * - 5
     - ``godwit bench-size`` printed a time of ``godwit size`` for a run that had stopped (SG13G2 at the headroom bound, or SKY130 with a noise margin of 95 %) and exited 0, and did not require the count of ngspice runs to be zero.
     - figure mislabelled
     - The table marks a stopped command, and the target fails when ``godwit size`` stops or starts ngspice. Until SG13G2 sizes, its time of ``godwit size`` with both paths and the report can't be measured, so that figure stays open for SG13G2.
     - ``test_bench_size_fails_where_godwit_size_stops``
     - fixed, open for SG13G2
   * - 6
     - The netlist that ``godwit operating --first-cut`` writes from ``first_sizing.toml`` said that it was written from a sizing.json beside it.
     - cosmetic
     - The writer takes the source's name, and only the built and committed views name the sizing.json beside them.
     - ``test_views_name_the_file_they_were_written_from``
     - fixed
   * - 7
     - gm/ID that crosses the target more than once inside one VGS step. On a synthetic table with random bumps the new lookup takes the first crossing and brentq took another root of the same step (0.837 against 0.860 V). On the committed tables this happened only where the target equalled the blended gm/ID at a tabled VGS exactly, and a target 3e-3 away removed every difference.
     - none
     - No change. The first crossing above the peak is the defined answer.
     - ``test_lookup_equals_the_reference``
     - sound
   * - 8
     - A current within about 1e-15 (relative) of either end of a curve's tabled range. Old and new disagree on accepting it in a few hundred of some thousands of probes, because the range is now compared as a logarithm.
     - none
     - No change. The refusal names the range either way.
     - none
     - sound

The readers found these sound. ``Table.at``, ``curve``, ``threshold``, ``vth`` and the least saturation voltage gave the same numbers bit for bit as 56123f1 at about 20 000 random biases of every table and condition, including the ends of the VGS range and synthetic tables on non-uniform grids, and VGS from a current or a gm/ID agreed within 2.5e-10 V (brentq's tolerance is 1e-9 V). Steffensen's iteration reached the node of 30 plain steps within 2.1e-14 V in 7380 and 8300 cases (one count per reader), with the same body-effect clamps. The batched loop solve agreed within 8e-16. Every cache key holds every input of its answer, and the cached values are immutable. ``godwit size --kit sky130`` rebuilt the committed sizing (6a4dce38bea9), report and views byte for byte, and eleven edited SKY130 choices gave byte-identical files on both commits. ``design/sg13g2/study.md`` changed only in the order of checks whose margins agree to six digits (M8's saturation with the OTA output's headroom, which are one inequality, and M9 with M10 at fast_cold), which are now listed by name. Fifteen garbled tables were refused as before, and nokit and a ``--count`` under five were refused by every command.

Review of the corner crossings
------------------------------

A review run of the crossings on the tool's SKY130 sizing (56123f1, C extraction) found 44.0 deg of phase margin at ff, 125 C, 1.71 V, low passives and 1 mA, below the 45 deg row, while the sizing held its loop checks at the three locked corners only. The mend adds the crossings to the specs files, the characterisation and the sizing, and changes the SKY130 choices (commits ec30981 and 267da8e), recorded as rows 0 to 6. The engine figures of the old sizing in rows 0 to 2 come from the gm/ID path with the crossings added, before the mends of rows 1 to 3, on the sizing of 5a8f468, and the ngspice figures from ``godwit.operating.measure`` on that sizing's netlist at ff_hot_low; neither run is kept. The change was then given to one reader with the locked specification, the requirements of the change and the plan, who worked in a copy of the project with the Python engine alone and changed no project file. Its findings are rows 7 to 13, mended in 267da8e.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 20 6

   * - #
     - Case tried
     - Severity
     - Fix or finding
     - Covered by
     - Status
   * - 0
     - The loop at the crossings. On the old sizing the engine predicted 46.3 deg at ff_hot_low and 1 mA (44.0 deg measured), and 42.1 to 43.7 deg at sf_hot, fs_hot and slow_hot_low, the hot crossings with low passives, where the Miller capacitor is small, the bias current is high and the pass device's 1 mA pole is low. The divider tap's pole with the input pair's gates and the K:1 mirror poles each took about 11 deg there.
     - binding row missed
     - Each specs file lists eight crossings, read from the range of the locked corners. The sizing holds the phase margin and PSRR with the same margins at each, and the SKY130 choices were changed (input pair L 1 to 0.5 um, mirrors L 6 to 3 um, Ib 17 to 25 uA, crossover 2 to 1.94 MHz, gm/ID of every OTA role, bias legs 4 um and 1 um long) by the exploration of ``doc/crossing_choices.py``. The run of the crossings on 267da8e measured 59.9 deg at ff_hot_low and 57.0 deg at slow_hot_low, the least.
     - ``test_the_loop_checks_are_held_at_every_crossing``, ``design/sky130/crossings_measured.csv``
     - fixed
   * - 1
     - The operating point at the crossings. On the old sizing the engine stopped on a table lookup, M8 at VDS -0.042 V at ff_hot_low and 1 mA, and M5 at sf_hot. ngspice put M8 at 0.085 V across at ff_hot_low (ng at 1.329 V, its source at 1.414 V), so the OTA output ran into its upper edge there.
     - stops the tool
     - A device driven below the tables' least VDS is read there, keeps its own VDS and fails its saturation check with the shortfall. Every device must be in saturation at each crossing, which the loop model assumes. This closes ``godwit:miss:closed_window_lookup``.
     - ``test_a_device_driven_below_the_tables_is_named_by_its_saturation_check``
     - fixed
   * - 2
     - The cascode windows were taken from VTH (thesis equations 3.7 to 3.10), which holds in strong inversion. In weak inversion the model's VDSsat exceeds VGS - VTH, and the saturation checks use it. At ff_hot_low the Vbp2 window's lower edge read 0.374 V (ng less VTH of M8) where M8's saturation needs 0.594 V.
     - model mispredicts
     - Each edge takes VGS - VDSsat at the edge, equal to VTH in strong inversion.
     - ``test_bias_windows_by_hand`` (strong inversion, unchanged), the saturation checks at the crossings
     - fixed
   * - 3
     - Bias legs 8 um long for cascodes 3 um long (and 1.5 um for 1 um) followed the cascodes' VGS poorly over process and temperature, and M11, M12 and M5 left saturation at sf_hot.
     - corner missed
     - The legs are placed over the windows of the corners and the crossings, and the new choices make them 4 um and 1 um long.
     - the saturation checks at the crossings
     - fixed
   * - 4
     - SG13G2 at ff and 125 C. Short nmos curves leak more than 100 nA W/L at VGS = 0, so the table could not be read, and the beta multiplier's current search started below the least current that the tables hold.
     - stops the tool
     - The threshold of such a curve is extrapolated below zero along its first segment, and the search climbs from its start by 1.5 times until the tables hold the current.
     - ``test_threshold_of_a_curve_that_leaks_above_the_criterion_at_zero_is_extrapolated``, ``design/sg13g2/study.md``
     - fixed
   * - 5
     - The fault ``stale_sizing`` with a 20 nm grid (the engine of ec30981) made the sizing miss M5's saturation at sf_hot by 14 mV and stop, so the fault's build failed instead of the rebuilt check. The sizing keeps 9 mV at M0 (ss_cold) and 12 mV at M5 (sf_hot), the least saturation margins at the crossings, while the bias legs set Vbn1 and Vbn2 about 45 mV above the prediction at tt (``godwit:miss:bias_leg_narrow``).
     - thin margin
     - The fault rounds to 5 nm, which sizes and moves the sizing. The crossings' run measured every row met, so the thin margins cost no row, and they are left to the search and its margins.
     - the fault ``stale_sizing``
     - open
   * - 6
     - PSRR at the cold crossings with high passives, where the capacitor is large and the bias current low. It sets the other bound of the choices: 42.04 dB predicted at fast_cold_high against 42 dB with its margin, and 41.0 dB measured.
     - none
     - No change. The PSRR errors at the crossings are 0.8 to 1.7 dB.
     - ``design/sky130/crossings_measured.csv``
     - sound
   * - 7
     - A device below the tables' least VDS whose own VDSsat is lower still (M10 at ss_cold, VDSsat 0.035 V) passed the crossings' check at 0 V with a VDS of 0.035 V.
     - failure hidden
     - Such a device takes the tables' least VDS as its saturation voltage, and the report lists each device driven there.
     - ``test_a_device_below_the_tables_fails_its_saturation_check_even_where_its_vdsat_is_lower``
     - fixed
   * - 8
     - A measured accuracy of -3.1 % at a crossing did not appear in the report, which showed only phase margin, PSRR, noise and quiescent current.
     - missed row reads as met
     - The report holds the accuracy of each crossing to the accuracy row of the limits file.
     - ``test_the_report_holds_each_crossing_figure_to_its_row_and_lists_the_misses``
     - fixed
   * - 9
     - Prediction errors at the crossings (+10.5 deg of phase margin, +4.2 dB of PSRR) were printed but not listed as misses.
     - error not flagged
     - The report lists each error outside the comparison bounds. The run on 267da8e lists eight, all at 5 and 20 mA at the cold crossings, up to +14.3 deg at ss_cold and 20 mA (``godwit:miss:gmid_phase_margin_fast_cold``).
     - the same test
     - fixed
   * - 10
     - One crossing's phase margin alone could not reach the report, though the configuration's comment named ``signoff sim ... stb --corner NAME``.
     - cosmetic
     - The comment names the run that the report reads, ``signoff run ... --only spec``.
     - ``test_the_specs_file_of_each_kit_holds_its_crossings_and_the_configuration_is_written_from_it``
     - fixed
   * - 11
     - The report counted its inequalities "at the three corners" (288 of the 454 were at the crossings), said that the quiescent current was held at the lightest load only, and that every device was checked at the heaviest load.
     - cosmetic
     - The wording follows the checks.
     - the report, read
     - fixed
   * - 12
     - The damping pole was not held at the crossings: 8.5 times the crossover at fs_hot and slow_hot_low against 10 at the locked corners.
     - rule not held
     - Rdamp is bounded over the corners and the crossings with the loop's own highest crossover, in two rounds, and the check is held at each crossing. Rdamp fell from 2.22 to 1.70 kOhm.
     - ``test_the_loop_checks_are_held_at_every_crossing``
     - fixed
   * - 13
     - A crossing named sf was accepted, and then refused with a message that blamed the limits file.
     - cosmetic
     - A crossing may not take the name of a process corner's tables.
     - ``test_a_garbled_crossing_is_refused``
     - fixed

The reader found these sound. Settings just outside the locked range, garbled settings and a copy of a locked corner are refused. The summary rows and table headers match the process, temperature and supply of every crossing on both kits. The least figure over corners and crossings does not depend on their order, and reversing both leaves the sizing unchanged. The climbing search of the beta multiplier matched the single root of a 400-point scan at all eleven SG13G2 conditions. The reader's own settings for sf_hot with high res and low cap, fs_cold with low res and high cap, and ff at 125 C and 1.89 V gave 64.7, 80.1 and 58.4 deg predicted, with passives copied from measured corners.

Review of the SG13G2 margins and the search
-------------------------------------------

The change to the plan that sets the saturation margins per kit and adds the search over the free choices was reviewed before it was built, by one reader who had only the requirements, the plan and the tool's SG13G2 study figures; its findings and the plan's fixes are in the plan's design review, second review, rows 10 to 14. They are repeated here with what the project built against each and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 20 6

   * - #
     - Case tried
     - Severity
     - Fix or finding
     - Covered by
     - Status
   * - 10
     - 20 mV at the extreme corners opens the SG13G2 output window only at the pfet table's floor: at the sizes as specified M10 and M8 need 0.436 V with 20 mV each against the 0.333 V that MP leaves at slow_hot and 1 mA, and MP's gate moves by about 0.21 V from 1 to 20 mA, which leaves M6 105 mV short at 20 mA.
     - high
     - The floor bound is taken as necessary only, and the search was run on SG13G2. Its best point (seed 2, 6000 evaluations) is infeasible: it misses 51 of 462 checks, among them M6 by 18.4 mV at slow_hot_low and 20 mA, and lists the checks nearest their limits.
     - ``design/sg13g2/search.md``, ``design/sg13g2/sizing_report.md``
     - open
   * - 11
     - Noise and area cannot both be met by scaling: Cc near 67 pF fills the area row, a smaller gm raises every noise term, and the only listed mirror that meets noise (L 2 um) misses M5's saturation at slow_hot.
     - high
     - The least infeasible point is written and sized with its misses listed (``godwit:sizing:gmid`` narrowed to them, first of the three attempts). The search's best point has 56.52 uV of noise against 56.0 at slow_hot, M3b and M4b 26.0 uV each, and an area estimate of 39 660 um2. The study's long mirror (L 2) gives 37.5 uV but misses 61 checks. The NMOS-input variant is the next issue.
     - ``design/sg13g2/study.md``, ``signoff/pending``
     - open
   * - 12
     - A 20 mV margin in the project's own specs file would turn proof misses into passes (M9 and M10 at 37 mV, MB7 at 41 mV, M3b and M4b at 20 mV).
     - medium
     - 20 mV steers only the SG13G2 sizing at slow_hot and fast_cold, and the tt corner and every SKY130 corner keep 50 mV. The sizing report lists every device under 50 mV at any corner, and each stands as a ``godwit:miss:thin_saturation_*`` row. ``godwit prove`` is not built, so its 50 mV is not yet held by a simulation (``godwit:proof`` rows).
     - ``test_sg13g2_holds_each_corner_to_its_own_margin_one_millivolt_either_side``, ``test_every_device_under_fifty_millivolts_stands_in_pending_and_no_other``, ``test_the_headroom_bound_uses_the_margin_of_its_corner``
     - partly
   * - 13
     - The sizing's margins were below the model's measured errors, so searched points, which sit on the margins, fail in simulation, and the mend-and-search loop had no bound.
     - medium
     - The specs files set the margins at least at the proof's tolerances on SG13G2 (10 deg, 30 %, 3 dB) and at least at the largest measured error on SKY130, with at most three rounds. SKY130 round 1 (phase margin margin 14.5 deg) measured an error of 15.59 deg; round 2 (16 deg) measured 18.75 deg at fast_cold and 20 mA; round 3 (19 deg) found no feasible point with either of two seeds (record commits 0396b7d and 4345b79), so the loop stopped with the second round's point and 16 deg, under the measured error (``godwit:miss:phase_margin_margin_sky130``). Each round's signoff run is compared with its predictions, and the sizing report sets each margin beside the largest measured error.
     - the signoff runs of a870c13 and bfa8500, ``design/sky130/sizing_report.md``, ``test_each_loop_margin_covers_the_largest_error_measured_at_the_locked_corners``
     - partly
   * - 14
     - scipy's differential evolution takes no evaluation count, polishes with more evaluations by default and changes its updating with the number of workers; shortfalls summed in their own units let area outweigh every other miss.
     - medium
     - Population and generations come from the specs file with ``tol`` and ``atol`` at -1 and the project's own first population, so the count is exact; polish is off and updating is always deferred. Each shortfall is divided by a fixed scale of its kind. The seed, count, workers, time and scipy's version are written in ``search.md``.
     - ``test_one_seed_gives_the_same_point_on_one_and_on_four_workers``, ``test_two_seeds_each_make_the_count_that_the_specs_file_implies``, ``test_shortfalls_of_different_kinds_are_ranked_by_their_scales``, ``test_a_feasible_noisier_point_ranks_above_an_infeasible_quieter_one``
     - fixed

Review of the search as built
-----------------------------

The search, the margins and the SG13G2 sizing as built were given to one reader who had only the text of the change's requirements, the plan and the locked specification, in a clone of its own, to break by concrete cases. It changed no project file. Its findings follow.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 20 6

   * - #
     - Case tried
     - Severity
     - Fix or finding
     - Covered by
     - Status
   * - 1
     - The steering margin on SKY130 equals the proof's 50 mV at tt, so searched points sit at 50 to 51 mV and a model error of 2 mV would fail the proof.
     - high
     - Open. ``godwit prove`` is not built, so no simulation yet holds these devices to 50 mV; the devices nearest 50 mV are in the sizing report's section on saturation margins.
     - ``godwit:proof`` rows in ``signoff/pending``
     - open
   * - 2
     - A margin between 20 and 50 mV costs nothing in the ranking, and the miss rows for thin devices come from predictions, not from simulation.
     - medium
     - Open. Every device under 50 mV is listed as a ``godwit:miss:thin_saturation_*`` row with its predicted margin.
     - ``test_every_device_under_fifty_millivolts_stands_in_pending_and_no_other``
     - open
   * - 3
     - The SG13G2 phase-margin margin (10 deg) is below the 18.75 deg error measured on SKY130.
     - medium
     - Open. The requirements set the proof's tolerance on a kit without a signoff run of a searched point, and SG13G2 has none. On SKY130 the claim that the sizing before the search passes every check did not hold once the margins were raised to the measured errors (round 3 of the loop, README).
     - ``specs/sg13g2.toml``, section ``margins``
     - open
   * - 4
     - A weighted sum could let an infeasible point outrank a feasible one.
     - none
     - Sound. An infeasible point's energy is at least 1 plus its shortfall, and a feasible point's stays under 0.75.
     - ``test_a_feasible_noisier_point_ranks_above_an_infeasible_quieter_one``
     - sound
   * - 5
     - The count of evaluations might not be exact.
     - none
     - Sound. ``tol`` and ``atol`` are -1, the first population is the project's own, and the count that scipy reports is checked.
     - ``test_two_seeds_each_make_the_count_that_the_specs_file_implies``, ``test_a_bad_search_table_is_refused_with_its_file_and_key``
     - sound
   * - 6
     - A point whose lookup stopped might outrank an evaluated point.
     - none
     - Sound. A stopped point takes the worst energy, and a device driven below the tables is named by its saturation check instead of stopping.
     - ``test_a_device_driven_below_the_tables_is_named_by_its_saturation_check``
     - sound
   * - 7
     - Ranges could leave the tables or make the divider's lower part negative.
     - none
     - Sound. Lengths are chosen among the tabled ones, and the divider's input units (1 to 5) stay below its total (6 to 12).
     - ``test_the_pass_length_must_be_one_of_the_measured_ones``, ``test_a_bad_search_table_is_refused_with_its_file_and_key``
     - sound
   * - 8
     - The area factors are measured on the SKY130 layout only, and the SG13G2 MIM factor is taken from SKY130.
     - medium
     - Partly. The estimate takes the larger of the MIM array and what sits under it, part by part. The SG13G2 factor stays open until a SG13G2 layout is drawn (``ldo_sg13g2`` rows), and both kits hold an area margin of 0.18, the estimate's error on the SKY130 layout.
     - ``test_the_area_takes_the_larger_of_the_array_and_what_sits_under_it``
     - partly

Review of the package's structure
---------------------------------

The package as split by idea (the kits' facts, the engine's modules, the sizer and the report's sections, on commit 70358f8) was given to one reader who had only the text of the change's requirements, the plan and the locked specification, in a clone of its own, to break by concrete cases. The reader ran every command on copies of the project from the tree before the change (commit 6234378) and from the new one, with the same edits to each copy, and compared the exit statuses, the printed text and the files written. It changed no project file. Its findings follow, with what was mended after them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 20 6

   * - #
     - Case tried
     - Severity
     - Fix or finding
     - Covered by
     - Status
   * - 1
     - The planted fault ``stale_sizing`` patched ``godwit/engine.py``, which no longer exists, so the patch could not apply and the sign-off could not pass.
     - high
     - Mended. The patch sets the grid in ``godwit/engine/sizes.py``. The sign-off's faults stage runs it on every ``make check``.
     - ``signoff/ldo_sky130.toml``, fault ``stale_sizing``
     - mended
   * - 2
     - ``layout/sky130/area_parts.py`` and ``doc/crossing_choices.py`` imported names from ``godwit.engine`` that moved into its modules, so both stopped at their imports.
     - medium
     - Mended. Both import from the engine's modules, and both were loaded once to check it. Neither is run by a test.
     - none
     - mended
   * - 3
     - ``duplicates --change`` listed seven pairs, five of them written by the split: the preambles and corner loops of the report's sections, the phase-margin and PSRR loops of the first cut, the two check tables of ``search.md``, and the hand-over's fields against those of a search point.
     - medium
     - Mended. Each section takes a corner's figures on both paths from the hand-over and builds its rows before its text, one loop writes the first cut's loop figures and one function each check table. The one pair left is the two kits' measurement recipes in ``kits.py``, data of the same shape that stood as the same pair in ``passives.py`` before the change.
     - ``duplicates --change --base 6234378``
     - mended
   * - 4
     - The report still computed: the output deviation from the loop's DC gain, the least loop figures over the corners and crossings, the figures for each K and the divider's least resistance, and it held the predictions to the comparison bounds itself.
     - medium
     - Mended. The deviation and the figures for each K are engine functions, the divider's least resistance comes with the divider's sizing, and the sizer hands all of them over. The bounds and the rules that hold a prediction to a measured figure live in ``measured.py``, which the report applies to the rows it prints. The report still filters and orders the checks that it prints.
     - ``test_a_prediction_is_outside_its_bound_just_past_it``, ``test_gm_id_path_predicts_the_output_deviation_within_a_factor_of_two`` and the byte-for-byte comparison of the committed reports
     - mended
   * - 5
     - A measured noise of 0 in ``measured.csv`` stopped ``godwit size`` with a division by zero and status 3, on the old tree as on the new.
     - low
     - Mended. A measured noise, quiescent current or area that is not positive is refused with its file, row and corner.
     - ``test_a_measured_figure_that_a_comparison_divides_by_must_be_positive``
     - mended
   * - 6
     - Some facts of a kit are still keyed by the kit's name outside ``kits.py``: the plot lengths and titles of the characterisation document, and the model files that the passives and the divider's mismatch read.
     - low
     - Partly. The text of the divider unit's spread moved beside the mismatch model that it describes. The others are code that reads a kit's own files and stays with it.
     - none
     - open
   * - 7
     - ``search.py`` (460 lines) and ``spec.py`` (442) are over the 400 lines that the requirements set for the engine's modules, and ``sizing.py``, ``sizer.py``, ``engine/size.py`` and ``engine/sizes.py`` have alike names.
     - low
     - Open. Every engine module is under 300 lines and no function is over 70. The README's table of the package says what each of the four holds.
     - ``tests/test_structure.py``
     - open
   * - 8
     - The committed inputs, edited choices (K, Ib, crossover), crossings removed, a first cut edited or missing, measured files cut or of another sizing, about 25 refused inputs, ``study``, a small ``search``, ``crossings``, ``check``, ``netlist``, ``char-doc``, ``measured``, ``operating`` and every ``--help``.
     - none
     - Sound. The same status, text and files on both trees, but for printed times and paths.
     - ``tests/cases/small_search_*.txt``, ``test_the_committed_study_is_that_of_a_fresh_run`` and the comparisons of the committed sizings
     - sound
   * - 9
     - An import circle hidden in an import inside a function, and the README's table of modules against the code.
     - none
     - Sound. No circle remains, and the specification reads only the corners, the errors and the kits.
     - ``test_each_module_imports_only_modules_listed_before_it_in_the_readme``
     - sound

Review of the width correction
------------------------------

The width correction of the characterisation and the gm/ID path's reading of it (commits 990dfdf to 01ed5d6) were given to one reader with the text of the change's requirements and the code, in a clone of its own, to break by concrete cases. The reader ran about 400 single-device ngspice decks, each device biased by the gm/ID path and swept in VGS around its predicted bias, with the same device at W 10 um beside it so that a miss could be laid on the correction and not on the tables. It held a case to 3 % of current and 5 mV of VGS, and wrote every case that it kept as a test. Its findings follow, with what was done after them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 20 6

   * - #
     - Case tried
     - Severity
     - Fix or finding
     - Covered by
     - Status
   * - 1
     - SKY130 devices drawn with nf > 1: nfet_01v8 W 0.9 um nf 2 at tt carries 13.9 % less than predicted, pfet_01v8 at sf 46.8 % more, and pfet W 1.2 um nf 2 is refused by the model. ngspice picks the model bin from the total W and the correction is read at W/nf.
     - medium
     - Listed. The regulator's multi-finger devices M0, M9 and MB2 hold within 2 %. SG13G2 with ng up to 8 holds.
     - ``test_sky130_fingers_drawn_with_nf`` (strict xfail)
     - open
   * - 2
     - A narrow finger above its bulk: pfet_01v8 W 0.42 um at VSB 0.6 V misses by 16.9 %, sg13_lv_nmos W 0.15 um by 15.7 %. The correction is measured at VSB 0 only.
     - medium
     - Listed.
     - ``test_a_narrow_finger_above_its_bulk`` (strict xfail)
     - open
   * - 3
     - A drain voltage above the correction's top one (0.9 V on SKY130, 0.6 V on SG13G2): pfet_01v8 W 0.42 um L 0.15 um at VDS 1.2 V misses by 23.7 %.
     - medium
     - Listed.
     - ``test_a_short_narrow_pfet_above_the_measured_drain_voltages`` (strict xfail)
     - open
   * - 4
     - Between measured widths of a short SKY130 nfet in weak inversion: W 5.0 um L 0.15 um at gm/ID 20 misses by 12.4 %.
     - low
     - Listed.
     - ``test_a_short_nfet_between_measured_widths_in_weak_inversion`` (strict xfail)
     - open
   * - 5
     - Near L 0.25 um the correction adds 3.2 to 3.6 % where the 10 um finger holds.
     - low
     - Listed.
     - ``test_a_least_width_finger_near_the_quarter_micron_length`` (strict xfail)
     - open
   * - 6
     - Beyond 0.6 V of overdrive the shift is held: the start-up pull-up MS1 of SG13G2 carries 18.2 % more than predicted at tt, and pfet_01v8 W 0.42 um L 8 um 13.0 % more at fast_cold.
     - low
     - Listed. MS1 carries under 1 % of the quiescent current.
     - ``test_the_startup_pullup_current``, ``test_a_narrow_pfet_in_strong_inversion`` (strict xfail)
     - open
   * - 7
     - At the ff conditions every pfet_01v8 finger from 0.42 to 0.71 um at L above 4 um is refused, because ngspice refuses the measured W 0.55 um at L 8 um, while it runs W 0.6 um there.
     - low
     - Listed.
     - ``test_a_pfet_beside_the_refused_sky130_bin_corner`` (strict xfail)
     - open
   * - 8
     - A device that the 10 um finger sizes under the kit's least width was refused before the correction, though its narrow finger is wide enough: sg13_lv_nmos for 10 uA at gm/ID 4 and L 0.5 um.
     - medium
     - Mended. The width is sought with a finger under the least width read at the least width, and the width found is refused only where its drawn finger is under it.
     - ``test_a_least_width_nfet_that_the_tables_finger_sizes_under_the_least_width``
     - mended
   * - 9
     - The width iteration stepped between two finger counts and returned the VGS of the other count, 39.7 mV from the bias of the drawn device (pfet_01v8 at gm/ID 8 in fingers of 1 um).
     - medium
     - Mended. Where the width does not settle, the wider of the two is drawn and biased at its own finger count.
     - ``test_a_sized_device_biases_back_to_its_gate_at_the_drawn_finger_count``
     - mended
   * - 10
     - A correction file of another device and condition was read without complaint (the tt pfet_01v8 file in place of the slow_hot nfet_01v8 one).
     - medium
     - Mended. A correction file must name its kit, device and condition in its first lines, as a table must.
     - ``test_a_correction_of_another_device_and_condition_is_refused``
     - mended
   * - 11
     - A single finger wider than 10 um is read as the 10 um finger: sg13_lv_nmos W 20 um at gm/ID 12 carries 24.4 % more than predicted. The sizings draw fingers up to 11.99 um.
     - medium
     - Listed.
     - ``test_a_single_sg13g2_finger_wider_than_the_tables`` (strict xfail)
     - open

The reader found no miss over 3 % in 116 single-finger cases at VSB 0 and the measured drain voltages, at slow_hot, fast_cold and four crossings on both kits, nor at drain voltages between the measured ones, widths just over SKY130's bin edges, or gm/ID 4 to 6. It did not run the square-law path against ngspice, nor nf > 1 with VSB or at slow_hot.
