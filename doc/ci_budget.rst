==========
CI budget
==========

CI must end within 60 minutes on two cores. The configurations run one after another in ``.ci/run``, and each has a share of that time. A bench that grows past its share is made shorter before anything else is added.

.. list-table::
   :header-rows: 1

   * - Part
     - Budget on two cores
     - Measured
   * - Install, build, layout check and unit tests
     - 12 min
     - 876 s, over its share
   * - ``primitives_sky130``, ``primitives_sg13g2``
     - 2 min together
     - 45 s and 48 s
   * - ``comparator_sky130``
     - 20 min
     - 1300 s, over its share
   * - ``comparator_sg13g2``
     - 12 min
     - not built yet
   * - ``flash_sky130``, ``flash_sg13g2``
     - 7 min each
     - not built yet

The measured times are those printed by ``.ci/run`` on a clean clone of commit 233a2eb, run under ``taskset -c 0,1`` with an empty HOME and PDK_ROOT unset. The whole run took 2269 s. The build took 273 s and the unit tests 599 s. The comparator's spec check took 894 s and its three planted faults 405 s, of which the opened ring in its layout reruns the sizing in its copy, because the patch changes a source that the sizing's rules depend on.

Two parts ran past their shares in that run, the build and tests by 156 s and the comparator by 100 s, while the whole run stayed within 60 minutes. The same steps took 125 s, 369 s, 632 s and 284 s in the CI run of commit 5e4c7ec, and the primitives' configurations, whose cells and benches have not changed since, took 45 s and 48 s against 30 s and 32 s then, so the machine of this run was about 1.5 times slower. The comparator's regeneration bench now takes 6 to 9 s a run against 4 to 8 s, and the unit tests run it once more at ss. Neither share was raised, and the cost must come down before the SG13G2 comparator is added.

The build and its tests outgrew their first share of 5 minutes with the latch study. The build's sizing now simulates the chosen latch behind the SKY130 preamplifier, 40 latch-offset samples at each of ss, tt and ff and a few short runs, which added about 80 s to the build. The study's tests simulate the SKY130 latch again and keep SG13G2's failing second step as a listed miss, which added about 130 s to the tests. The share of the build and tests was therefore raised to 10 minutes.

The shares were divided again when the SKY130 comparator's six benches were written (release 0.2 review, D4), from the measured times above. The comparator takes 20 minutes, and its tests took the build and tests past their 10 minutes, to 12. The time comes from the primitives, which use under 2 of their 5 minutes, and from the flash quantizers, which are not built. Together the shares make 60 minutes. The SG13G2 comparator's benches will cost about what the SKY130 ones do, so the two comparators and the flash quantizers can't all fit at today's cost a run. The measures of the comparator layout review (L1: a noise bench of two fixed inputs, an offset search started at the nominal trip point, the KLU solver) have to take the cost down before the SG13G2 comparator's benches are added.

The comparator's spec check is made of these runs, each on one core.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Time a run
   * - ``offset``
     - 200 for the row (40 seeds at five corners), 240 for the stretch common-mode row, 200 more for the half-W fault
     - 1.2 s with a 10 ps step, 1.8 s with 5 ps (one core each, four at once)
   * - ``noise``
     - 5, one for each corner
     - 150 to 225 s, 1091 decisions
   * - ``delay``, ``kickback``, ``supply``
     - 5 each, and 10 more delay runs for the stretch row and 5 for the quarter-tail fault
     - 4 to 8 s
   * - ``regeneration``
     - 5, one for each corner
     - 6 to 9 s, 29 transients from reset of one evaluation each, at a 2 ps step

The noise bench takes half of the comparator's time. Its length is set by its own error: 1091 decisions give the fitted sigma 5 % of relative error, and the figure at 0.60 to 0.62 mV is 23 % under the 0.8 mV limit, so a shorter bench would leave the row to chance (release 0.2 review, D4). The offset search's step was set from a convergence test: at 10 ps every offset of six seeds at tt, ss and ff lay within the search's resolution of 125 uV of its figure at 5 ps, in a third less time.

Most of the build is the sizing code, which runs ngspice on both cores: the A_VT fits (35 s on SKY130 and 25 s on SG13G2 in the run at commit b20516a) and the second sizing step. The study's whole record, every attempt and bench with 40 samples at three corners (``doc/latch_study.rst``), is not part of CI; it took 282 s on 8 cores at commit d13d03e.

The drawn comparator
====================

The first drawn SKY130 comparator (``doc/comparator.rst``, Layout) is not yet judged in CI, because its extracted benches would take about three hours on two cores. These are the measured costs of one run on its rc-extracted netlist, each run of ``signoff sim signoff/drawn/comparator_sky130.toml BENCH --corner C --samples 0`` at commit 4f84bf5, one core a run, seven runs at once on an eight-core machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated time
     - Time a run, extracted
     - Time a run, schematic (table above)
   * - ``offset``, ss and tt
     - 22 ns
     - 18 s and 23 s
     - 1.2 s
   * - ``delay``, ss, each of three common modes
     - 46 ns
     - 55 to 63 s
     - 4 to 8 s
   * - ``kickback``, ss
     - 42 ns
     - 52 s
     - 4 to 8 s
   * - ``regeneration``, ss
     - 29.6 ns in 29 runs
     - 216 s
     - 6 to 9 s
   * - ``supply``, ff
     - 70 ns
     - 88 s
     - 4 to 8 s

The regeneration row is that of commit 20d2304, whose deck from ``signoff sim`` was run alone on one core with ``taskset``. Each of its transients, 1.02 ns at a 2 ps step with its operating point, takes about 7 s on the extracted netlist, against 1.2 to 1.4 s for each simulated nanosecond of the other benches at their 5 ps step.

The extracted netlist holds 188 transistors against the schematic's 39 instances, because Magic gives each finger and each dummy a device of its own, and signoff's reduced rc network of 4116 resistors, of which 3448 join the terminals of VSS and VDD in dense meshes. Probes on copies of one offset deck at ss of earlier drawn versions showed where the time goes. With a contact on every 0.34 um of the rings the run took about 5 minutes with the default solver. With the rings' contacts 2 um apart it took 81 s with the default solver and 15.3 s with ``.option klu``, both giving an offset of 0.062478 mV. On a version with them 4 um apart (``RING_CONTACT_PITCH``), a copy of the netlist with the rails' resistors shorted ran in 4.3 s against 17.9 s, and one with every resistor shorted in 3.3 s, so the rails cost about three quarters of the run and the devices set the rest.

At these costs the comparator's configuration would need about 11,500 core-seconds for its 640 offset runs, about 9,000 for the noise bench (1091 decisions, some 100 offset runs' worth at each corner) and about 3,000 for the rest, some three hours on two cores against its share of 20 minutes. The measures of layout review L1 (an offset search started at the nominal trip point, a step limit from a convergence test, a two-input noise bench and fault entries on the narrowest item) and a layout with fewer rail terminals must take the cost down by more than ten times before the comparator's configuration can judge the layout. Until then CI holds its rows on the schematic.

Bench times
===========

.. list-table::
   :header-rows: 1

   * - Bench
     - Configuration
     - Runs
     - Time a run
   * - ``diff_pair``
     - ``primitives_sky130``
     - 5 (one for each corner)
     - 0.7 to 1.1 s
   * - ``cross_coupled_pair``
     - ``primitives_sky130``
     - 5 (one for each corner)
     - 0.8 to 0.9 s
   * - ``cascode_mirror``
     - ``primitives_sky130``
     - 5 (one for each corner)
     - 1.6 to 2.2 s
   * - ``mos_array``
     - ``primitives_sky130``
     - 5 (one for each corner)
     - 0.5 to 0.9 s
   * - ``resistor_string``
     - ``primitives_sky130``
     - 5 (one for each corner)
     - 0.6 to 0.7 s
   * - ``diff_pair``
     - ``primitives_sg13g2``
     - 5 (one for each corner)
     - 0.7 to 1.4 s
   * - ``mos_array``
     - ``primitives_sg13g2``
     - 5 (one for each corner)
     - 0.3 to 0.5 s
   * - ``cross_coupled_pair``
     - ``primitives_sg13g2``
     - 5 (one for each corner)
     - 0.4 to 0.5 s
   * - ``cascode_mirror``
     - ``primitives_sg13g2``
     - 5 (one for each corner)
     - 0.9 to 1.3 s
   * - ``resistor_string``
     - ``primitives_sg13g2``
     - 5 (one for each corner)
     - 0.2 to 0.4 s

Each run is one ngspice process on one core, on the extracted netlists of all three sizes. The times were measured on the tt, ss and ff decks that signoff wrote in its run at commit 79ea378 (at commit 3a5d587 for ``cross_coupled_pair`` and ``cascode_mirror``, at commit b1c3e2c for ``resistor_string``, at commit 701e799 for the SG13G2 ``diff_pair`` and ``mos_array`` benches and at commit 361eb92 for the other SG13G2 benches; the SG13G2 ones run with the kit's ngspice start-up file for its OSDI models), with ``taskset -c <core> ngspice -b run.sp``, twice, and the table gives the range of both passes. The ``diff_pair`` run makes one coarse sweep of 41 points and one fine sweep of about 100 points for each size when the offset is within ±20 mV. A single sweep of ±20 mV in 10 µV steps took about 17 s a run and was replaced by this search. The ``cross_coupled_pair`` run is one dc sweep of nine points for each size. The ``cascode_mirror``, ``mos_array`` and ``resistor_string`` runs are one operating point each.

Besides the benches, signoff plants the same three layout faults in copies of the project for each kit, builds that kit's layouts and runs its layout check on each.
