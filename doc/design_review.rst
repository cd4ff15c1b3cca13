=============
Design review
=============

The design review of the SNALT plan was made once, on the plan alone, before any design work began. Its reviewers were given only the requirements and the plan, and they worked concrete failing cases with short ngspice probes and hand calculations. Those planning probes and calculations were made outside the project, so no figure in the findings is a figure of the design.

The first table gives findings R1 to R12 with the fix now in the SNALT architecture and the test or run that covers each. Only four SKY130 primitives (the diff pair, the MOS array and both guard rings) have been drawn so far, so almost every test is not built yet. Each such entry names the step of the order of work in the SNALT architecture that will build it, and you can read from the table which step must close each finding. Row names are those of the locked list of open items.

Findings of the design review
=============================

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run
   * - R1
     - A differential-difference preamplifier would have to subtract thresholds out to 350 mV, but each NMOS pair loses its gain beyond about 150 mV. The outer comparators then never switch, and codes go missing.
     - Serious
     - The comparator has two inputs only. The flash subtracts each threshold ahead of its comparator, in one of two ways compared at schematic level.
     - The subtraction study and its own review, built in the flash quantizer's reference subtraction study, then ``flash_<kit>:spec:code_errors`` in the flash quantizer step. Not built yet.
   * - R2
     - With both pairs' current in each load, the gain needed takes so much load drop that the preamplifier output at ss sits too low for the latch devices to conduct. No decision is made at 1 mV.
     - Serious
     - One input pair, so each load carries one device's current. A_pre is 4 to 5 (SKY130) and 3 to 3.6 (SG13G2), and the sizing code keeps the output common mode at ss at least 1.1 V (SKY130) and 0.7 V (SG13G2).
     - The common-mode check of the sizing code, built in the A_VT fit and Pelgrom sizing step, and the delay bench at ss, built with the SKY130 comparator at schematic level. Not built yet.
   * - R3
     - The pair's common source sits only 0.13 to 0.17 V above VSS, too little for a cascode sink, which then starves the pair. At the low stretch common-mode ends the source would have to go below VSS.
     - Serious
     - One wide NMOS tail sized for less than 0.1 V. The cascode mirror serves the flash bias instead. The low stretch common-mode ends are expected to stay unmet.
     - The tail check of the sizing code (A_VT fit and Pelgrom sizing step), the slow and cold crossing run before layout (the corner crossings with the SKY130 comparator at schematic level), and ``spec:offset_cm_range`` and ``spec:delay_cm_range``. Not built yet.
   * - R4
     - A total sigma near 4.5 mV makes the 40-sample estimate of mean plus three sigma exceed 15 mV in about a third of runs. The planned A_VT of SG13G2 was also too low at short lengths.
     - Moderate
     - Total sigma at most 3.7 mV, which passes in at least 95 % of draws, with A_VT fitted at the lengths in use.
     - ``release-0.2:avt_fit_<kit>`` in the A_VT fit and Pelgrom sizing step, and ``comparator_<kit>:spec:offset`` with the SKY130 comparator at schematic level and the SG13G2 comparator. Not built yet.
   * - R5
     - With the input alternating at ±1 mV, the held state of the NAND SR latch loads the two latch nodes unequally. The latch then repeats its last decision although the preamplifier output has the right sign.
     - Serious
     - Matched inverters between the latch and the SR latch, and a 0.3 mV budget for hysteresis and systematic offset together, measured with alternating sign.
     - The delay bench with alternating input (``spec:delay``), built with the SKY130 comparator at schematic level. Not built yet.
   * - R6
     - A systematic offset small enough for the offset row can still use up most of the 1 mV overdrive. The delay then grows, and at 1 mV no decision is made.
     - Moderate
     - The delay bench finds the trip point at nominal first and applies 1 mV either side of it, within the same 0.3 mV budget.
     - The delay bench (``spec:delay``), built with the SKY130 comparator at schematic level. Not built yet.
   * - R7
     - The latch reset lifts both preamplifier outputs together, and the input pair's gate-drain capacitance returns this to the inputs as a mostly common-mode kick of about twice the 10 mV limit. Neutralising capacitors would cancel only its small differential part.
     - Serious
     - A cascoded input pair on both kits, made firm by the checks of the fixes (finding R12). The flash string current is set from the measured kick charge.
     - ``comparator_<kit>:spec:kickback`` with the SKY130 comparator at schematic level and the SG13G2 comparator, and ``flash_<kit>:spec:ladder_kickback`` in the flash quantizer step. Not built yet.
   * - R8
     - A preamplifier tail at a quarter of its current raises the output common mode, which speeds the latch more than the lost gain slows it. The planted fault meant to fail the delay row can then pass.
     - Serious
     - The design is not weakened. If the fault survives, it stays a listed miss with its pending row, and a second fault that must fail ``spec:offset`` is added beside it.
     - ``release-0.2:fault_quarter_tail``, tried on the schematic with the SKY130 comparator at schematic level, then the faults row of the SKY130 comparator layout step. Not built yet.
   * - R9
     - Extraction renumbers the devices, so a cross-check that reads gm from the extracted netlist fails, and the ngspice error voids the run.
     - Moderate
     - gm is taken from a schematic run and C from the extracted netlist, in a cross-check of the project outside the tau row. The two must agree within 35 %.
     - ``release-0.2:tau_cross_check``, written with the SKY130 comparator at schematic level and first run on extracted C in the SKY130 comparator layout step. Not built yet.
   * - R10
     - A comparator configuration with no layout yet fails its first signoff run, because its drc, lvs, pex, lef, rebuilt and faults rows have nothing under them.
     - Moderate
     - Such rows are dropped from the project's copy and taken back from the locked list when their part lands. Only a met row leaves the locked list.
     - CI on the first comparator landing, with the SKY130 comparator at schematic level. Not built yet.
   * - R11
     - The locked rows imply about 680 runs for each comparator kit, which the 60-minute CI limit on two cores can't hold at about 9 s a run. The review's own check kept the run count but found a start time near 0.5 s with the model header of signoff.
     - Serious
     - The offset bench is a short successive-approximation search under 1.5 s a sample, the configurations run in parallel, and each bench's measured time is recorded in the CI time budget against its share.
     - The CI wall time on every landing, with the offset bench built with the SKY130 comparator at schematic level. Not built yet.
   * - R12
     - On SG13G2 at ss (1.08 V, 125 °C) a StrongARM latch decides 1 mV in 684 and 816 ps against 250 ps, with a 68 ps slope against 20 ps. Larger devices barely help, because the three-device stack at 1.08 V sets the speed.
     - Serious
     - A study on SG13G2 at ss chooses among a StrongARM, a double-tail latch with grounded-source regenerating inverters and the thesis's current-steered track-and-latch, using the spare current. The same form serves SKY130. If none meets delay and tau within 400 uA, three recorded attempts and the analysis make the out-of-reach record.
     - The latch study on both kits at schematic level, then ``comparator_sg13g2:spec:delay`` and ``comparator_sg13g2:spec:tau`` in the SG13G2 comparator step. Not built yet.

Cases from the second review
============================

A second review was raised as an issue against the plan. It was made by reading the plan, and nothing in it was simulated. Its three cases are entered here as S1 to S3, each with the rule that the part must keep when it is built. The issue gave no severity. The arithmetic of each case was worked again for this table, and its entry says whether it holds as written.

.. list-table::
   :header-rows: 1
   :widths: 5 36 9 25 25

   * - Case
     - Failing case
     - Severity
     - Rule for the part
     - Test or run
   * - S1
     - No bench puts a small input right after a large one, so charge left on the preamplifier loads can flip a decision. On SG13G2 (A_pre = 3, 0.35 V swing, 8 kOhm and 19 fF) a +1 mV input after −200 mV leaves −9.7 mV at the latch 500 ps later. The ±1 mV delay bench and the slow flash ramp never make such a step. The arithmetic holds as written. RC is 152 ps, exp(−500/150) is 0.036, and 0.036 of the 353 mV step is 12.7 mV against a 3 mV signal.
     - Not given
     - The delay bench must precede each 1 mV decision with a full-scale input of opposite sign and require the right decision within the delay limit. The budgets gain a preamplifier settling budget for the reset phase. The offset bench's successive-approximation search also puts small steps after large ones, so the same settling rule applies to it.
     - The delay bench (``spec:delay``), built with the SKY130 comparator at schematic level and run on SG13G2 in the SG13G2 comparator step. Not built yet.
   * - S2
     - The noise bench injects trnoise for the preamplifier only and checks it against the preamplifier's own ``.noise``, so latch noise is in neither figure. On SG13G2, 2 mV of latch noise referred through A_pre = 3 gives 0.67 mV, and with 0.5 mV from the preamplifier the total of 0.83 mV exceeds 0.8 mV while the bench prints 0.5 mV. The case holds only in part. kT/C for 5 fF at 398 K is 1.05 mV a node, as stated, and the sums from 2 mV on are right. The step to 2 mV at the latch input is not derived. Two independent nodes of 1.05 mV add to 1.5 mV, which gives 0.70 mV in total, under the limit.
     - Not given
     - The latch devices must get trnoise sources with densities from their operating points during evaluation. The fitted sigma must be compared with a separate estimate that includes the latch.
     - ``spec:noise`` and ``release-0.2:noise_cross_check``, built with the SKY130 comparator at schematic level. Not built yet.
   * - S3
     - The flash supply limits are exactly eight comparator limits (3200 uA on SG13G2, 2400 uA on SKY130), leaving nothing for the reference strings, bias and clock. With the SG13G2 kickback, the strings alone need about 100 uA. The arithmetic holds. 2.5 mV behind 2 kOhm is 1.25 uA a kick. Taps at 0.5, 1.5, 2.5 and 3.5 segments from the driven midpoint add to 8 r at the end tap, so 10 mV needs r of at most 1 kOhm, and 50 mV segments then take 50 uA a string.
     - Not given
     - Current for the flash's strings, bias and clock must be reserved before the comparator is sized. Each comparator is then held to one eighth of the rest, as a design budget below its locked limit.
     - The comparator supply budget in the A_VT fit and Pelgrom sizing step, then ``flash_<kit>:spec:supply_current`` and ``flash_<kit>:spec:ladder_kickback`` in the flash quantizer step. Not built yet.

Findings of the release 0.2 review
==================================

The plan for release 0.2 (the A_VT fit, the sizing code, the comparator composed from the primitives, the latch study and sign-off at schematic level) was reviewed again, by reading alone. Its one reviewer had the requirements, the plan and the landed project. Each of the five findings D1 to D5 was checked against the landed files before the plan was changed. D1 and both steps of D2 are built, and each of the others names the issue that will build it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run
   * - D1
     - The form σ² = A_VT²/(W L) + B² can't follow SKY130 at L = 0.15 um. The landed cross-coupled pair's 40-sample sigmas (33.6, 15.5 and 8.0 mV at 0.3, 0.6 and 1.2 um2, given in its own page) fall as 1/W, and the fit returns a B² below zero. A 90 % interval would also fail a correct fit one time in ten on fixed seeds.
     - Serious
     - Each length is fitted on its own, weighted by the fitted variance, and a term the kit's card needs beyond this form is added by name. The fit fails on a chi-square misfit beyond the 99.9 % point or on a B² below zero. Besides the hand value from the model card, a separate 40-sample run of the landed diff pair must lie within the fit's 99.9 % band.
     - The fit's tests, in which a synthetic misfit and a negative B² must both fail, and the comparison with the diff pair run. Built in this release step.
   * - D2
     - The sizing code was planned ahead of the latch form, although the offset split, the settling, the supply current and the output common mode all depend on the latch. It also read an operating point from the schematic that it fills itself. On SG13G2 each preamplifier output may carry only 18 to 24 fF, and the latch input and a cascode as wide as the pair take most of that.
     - Serious
     - Sizing runs in two steps. The first sizes the preamplifier alone from gm/Id tables that the build makes from the kit's models, and it reads no operating point of the comparator's own schematic. The second closes the budgets that depend on the latch, after the latch study. The cascode may be narrower than the pair, and an equalizing switch is pulsed at the start of reset.
     - The sizing tests, each with a case just past one budget (``tests/test_comparator_sizing.py`` for the first step, ``tests/test_latch_budgets.py`` for the second). Both steps are built. The second closes on SKY130, and on SG13G2 its offset split and settling do not close (``doc/latch_study.rst``), which stays a listed miss. No equalizing switch was needed on SKY130, where a narrower input pair brought the settling residue to 0.32.
   * - D3
     - The landed layout check fails every block made of separately ringed primitives. It requires every device inside every declared ring's hole, counts the tap polygons against the rings, and joins gates of equal height into one row.
     - Serious
     - The check learns blocks before the comparator layout is drawn. Each ring lists the boxes of the devices it guards, one tap polygon may close several holes, and rows are declared by their boxes.
     - ``tests/test_layout_check.py``: two separate rings and a shared ring pass, and a ring opened inside a block, a shared ring with its rung cut by one grid step, an inverter outside every ring, a missing end dummy in one of two rows at one height, and a declared box with no device fail. Built with the SKY130 comparator layout issue.
   * - D4
     - A Gaussian fitted to the fraction of ones has a relative error near 1.65/√N. At 100 decisions a true 0.7 mV therefore prints above 0.8 mV in 19 % of realisations. Because trnoise repeats its draw, any change to the netlist may flip a met row. The CI shares left no room for a long noise bench.
     - Serious
     - The noise bench's length is set from its error (about 5 %, near 1000 decisions). The CI shares are divided again from measured times before all the comparator benches are written.
     - The noise bench prints its own error beside its figure, and ``doc/ci_budget.rst`` holds the new shares. Not built yet, with the SKY130 comparator schematic and its benches.
   * - D5
     - At schematic level signoff marks the drc, lvs, pex, lef and rebuilt rows N/A. A pending row under which nothing fails is itself a failure, so keeping those rows pending ends the run in SIGNOFF FAIL.
     - Minor
     - The project's copy leaves those rows out while their part is missing and takes them back when it lands. A failing row is narrowed to its ``ROW/schematic`` item.
     - ``signoff run`` in CI on the first comparator landing. Not built yet.

The review also noted that the tau cross-check is off by a factor of 2 for a current-steered latch, because its loop gain near 2 makes tau about twice C/gm, and the cross-check's formula now follows the chosen latch form.

Latch study review
==================

The latch study (``doc/latch_study.rst``) was reviewed before the chosen form goes further, by one reviewer who had no part in it and who was given only the specification's rows, the SNALT architecture and the study's record. The reviewer read those and ran short SKY130 probes of a latch rebuilt from the record's sizes, which approximates the study's schematic but is not it. Each finding was then checked here against the project's own schematics where a run could check it, and the entry says which run did.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - LS1
     - At the slow and cold crossing (ss devices, 1.62 V, −40 °C) the latch regenerates near half the supply, where both devices are barely on. The reviewer's probe gave tau 157 ps and 469 ps of delay. The study's schematic gives tau 162.1 ps and 451.7 ps (``--corner ss_cold`` at commit 59d58b2).
     - Serious
     - The locked corners don't hold the crossing, and the delay stays within 500 ps. The corner crossings are run with the comparator's benches, which decide between resizing and keeping the crossing listed.
     - ``release-0.2:crossings_sky130`` in ``signoff/pending``. The comparator's crossings (``doc/comparator.rst``) give tau 157.9 ps and 414.2 ps of delay there with the resized latch (161.8 ps and 466.1 ps before), and the crossing stays listed, with the strict xfail ``tests/test_crossings.py::test_tau_at_the_slow_cold_crossing``.
   * - LS2
     - The latch cell that the layout plans adds about 5.4 fF to each latch node, 1.3 fF of it between the nodes (layout review L2). On the study's balanced point that takes C/gm from 26.2 ps to about 39 ps, and the fitted tau of 28.8 ps at ss to about 43 ps, past 40 ps.
     - Serious
     - The margin on the schematic is held as the study records it. Before the layout is drawn the latch is run with the primitives' extracted wiring added, and resized if tau loses its margin.
     - The wiring-loaded run, ``python3 -m snalt.benches.wiring`` (``doc/latch_study.rst``, Wiring of the drawn primitives): with one cross-coupled instance's wiring the chosen attempt gave tau 36.2 ps and 426.2 ps at ss, and larger cross-coupled devices made both worse. Six other latch sizes were changed, which gives 362.8 ps, and tau timed at the latch nodes is 51.2 ps. Still open on the drawn layout, whose tau at ss is 92.0 ps.
   * - LS3
     - The 200 mV case of S1 leaves a residue of 0.462 of 0.5 at ss, and the flash quantizer's outer comparators see up to 800 mV. A run at commit 59d58b2 with 400 mV left 1.73 and the 800 mV case leaves about 19, both wrong decisions, because the preamplifier's outputs and its cascode nodes carry the last input's swing into the next evaluation. An equalizing switch across the preamplifier outputs alone, tried on the working tree, did not remove it.
     - Serious
     - Not fixed in the study. The SKY130 comparator schematic issue's delay bench makes every 1 mV decision right after a full-scale input of the opposite sign, and the preamplifier must recover there, with its internal nodes reset as well as its outputs or with a limited swing.
     - ``tests/test_latch_study.py::test_settling_after_the_largest_input``, a listed miss. The comparator's delay bench decides 1 mV right after 200 mV at every corner (``doc/comparator.rst``), and a probe of the comparator's schematic at ss on the working tree of commit d9a583d, 1 mV after −400 mV and after −800 mV, held −1.3 mV and −13.2 mV of the wrong sign at the latch's inputs as CLK rose, so the larger inputs stay a listed miss. The remedy that the probes after commit f536b87 found, and why it is not yet in the block, is in ``doc/comparator.rst`` (Known limits).
   * - LS4
     - The tau fit's rule takes the longest run of local slopes within 25 % of its own fit, so a run can hold a local slope well above the figure, and points near the hysteresis bias the mean of the two signs.
     - Moderate
     - The largest local slope of the fitted run is printed beside tau (30.4 ps against 28.8 ps at ss on SKY130). The fit's range rule stays as the issue defines it.
     - ``tau_local_max_ps`` in the study's output, from commit d13d03e.
   * - LS5
     - The latch's offset was referred through the least gain using its sigma at tt only. At ff its sigma is larger, and 13.5 mV over a gain of 4.43 is 3.05 mV against the 3.01 mV the split leaves. sf and fs were not measured.
     - Moderate
     - Each corner's sigma is now referred through that corner's gain at ss, tt and ff and the worst is held to the split, and the SKY130 input pair was widened to 6 um, which gives 2.82 mV at ff. sf and fs stay unmeasured, because the study runs ss, tt and ff.
     - ``tests/test_latch_budgets.py`` (the worst corner in either order, a case just past the split), from commit 7e0e800.
   * - LS6
     - The SG13G2 StrongARM's hysteresis is 394 uV at ss against 13 to 19 uV at tt and ff, which suggests decisions lost at reset and held by the keeper.
     - Moderate
     - None now. The SG13G2 speed rows are out of reach and its second sizing step does not close, and the SG13G2 comparator step will take this up with its own benches.
     - The hysteresis figure of the study's record, and the SG13G2 comparator issue.
   * - LS7
     - The supply current at ff is 239.4 uA on the schematic, and the latch nodes' wiring alone adds about 11 uA, close to the 248 uA that layout review L5 allows. sf and fs were not run.
     - Minor
     - None in the study. The supply budget is checked with the primitives' wiring added before the layout.
     - The wiring-loaded run gives 243.9 uA at ff with the resized latch. ``supply`` at ff on the extracted comparator, in the SKY130 comparator layout issues, where the first drawn layout draws 371.8 uA.
   * - LS8
     - The record called 9.5 mV within a 9.2 mV share, the SG13G2 preamplifier gain of 2.84 at ss lies below the plan's 3 to 3.6, and the kickback bench skipped the period in which the decision flips.
     - Minor
     - The text now gives the matched StrongARM's offset as just past the share. The gain band of the plan is held at tt (3.30), and the split refers the offset through each corner's own gain. The kickback bench now reads the flipping period from its clock edge.
     - The record at commit d13d03e, and ``tests/test_latch_study.py::test_kickback_counts_the_flip_and_skips_the_source_step``.
   * - LS9, raised as an issue
     - The regeneration bench fitted tau to output times, reporting 23.0 ps at ss where the latch regenerates with 40 ps.
     - Serious
     - Decisions are timed at LP − LN = VDD/2, each from reset.
     - ``test_tau_is_the_latch_regeneration``

Comparator layout review
========================

The plan for the SKY130 comparator's layout was reviewed by reading, by one reviewer who had the requirements, the plan and a built clone of the landed project, with short one-thread ngspice probes on the landed extracted netlists. The five findings were checked here before the plan changed, and the timing of L1 was run again here (6.15 s against 0.66 s). Each names the issue that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix in the plan
     - Issue and test or run
   * - L1
     - A ten-decision offset run of a stand-in comparator made of the landed rc-extracted primitive netlists takes 6.2 s at ss against 0.65 s as a schematic, so one comparator's 640 offset runs take about 4000 core-seconds before the noise bench.
     - Serious
     - The cost of a run is measured on the first extracted layout, and the benches are made to fit: a search from the nominal trip point, a step limit from a convergence test, a two-input noise bench, fault entries on the narrowest item, and KLU once its figures agree with the default solver's. Extraction stays rc.
     - The SKY130 comparator after extraction issue. The first drawn layout's offset run at ss took 81 s with the default solver and 15 to 18 s with ``.option klu``, both giving 0.062478 mV (``doc/ci_budget.rst``).
   * - L2
     - The latch drawn from ``cross_coupled_pair_l`` gets 5.4 fF of wiring on each node, which takes a probe's tau at ss from 31.1 ps to 37.7 ps, and about 44.5 ps with a second instance.
     - Serious
     - The latch core is one CMOS cell with one drain strap a node, and the latch is run with the primitives' wiring added before the layout is drawn, the 25 % margin judged with it.
     - The SKY130 comparator layout issue. The wiring-loaded run missed the margin with the chosen attempt (426.2 ps at ss) and holds it on delay after six latch sizes were changed (362.8 ps), but not on tau timed at the latch nodes (51.2 ps). The first drawn layout's latch nodes carry about 16 fF each, four times one instance's wiring, and its tau at ss is 92.0 ps (``doc/comparator.rst``, Layout), so the latch core's local wiring is still to be drawn. Open.
   * - L3
     - A shared ring with the rung between two holes cut merges the openings, and each declared hole lies inside the merged one, so both rings pass. A check that judges each ring on its listed boxes also never sees an unlisted device.
     - Moderate
     - An opening counts only if it holds no other declared hole and lies inside its ring's outer box, and every gate lies in a declared ring of its own type.
     - The SKY130 comparator layout issue: ``tests/test_layout_check.py`` (rung cut by one grid step, an inverter outside every ring), and the fault ``opened_comparator_ring``.
   * - L4
     - The half-W fault in the parameters has no parameter to act on, because the pair is drawn from one width, and planted properly its offset of about 57 mV at tt lies beyond a search range sized for 15 mV.
     - Moderate
     - The patch narrows device A in the row drawing and in the schematic writer together, and the offset search prints the clipped end of its range.
     - The SKY130 comparator after extraction issue. At schematic level the fault fails ``spec:offset/schematic`` with 55.9 mV at tt.
   * - L5
     - The schematic double tail drew about 280 uA at ff, and the latch nodes' wiring adds about 11 uA, near the 300 uA limit after extraction.
     - Moderate
     - The supply is held 10 % under the design budget at ff on the schematic with the primitives' wiring (248 uA on SKY130).
     - The SKY130 comparator layout issue's wiring-loaded run gave 250.9 uA at ff with the chosen attempt, past 248 uA, and 243.9 uA with the resized latch; the schematic draws 229.9 uA. The first drawn layout draws 371.8 uA at ff in one run, past the 300 uA row, because of its wiring. ``supply`` on the extracted comparator stays with the after extraction issue.
