==========
CI budget
==========

CI must end within 60 minutes on two cores. The configurations run one after another in ``.ci/run``, and each has a share of that time. A bench that grows past its share is made shorter before anything else is added.

.. list-table::
   :header-rows: 1

   * - Part
     - Budget on two cores
     - Measured
   * - Install, build and unit tests
     - 5 min
     - 16 s
   * - ``primitives_sky130``
     - 5 min, shared with the other primitives
     - 23 s
   * - ``primitives_sg13g2``
     - 5 min
     - not built yet
   * - ``comparator_sky130``, ``comparator_sg13g2``
     - 12 min each
     - not built yet
   * - ``flash_sky130``, ``flash_sg13g2``
     - 10 min each
     - not built yet

The measured times are those printed by ``.ci/run`` on a clean clone of commit 7f289d3, run under ``taskset -c 0,1`` with an empty HOME. The whole run took 39 s.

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
     - 1.2 to 1.9 s

A ``diff_pair`` run is one ngspice process on one core. It sweeps the differential input over ±20 mV in 1 mV steps, then 201 points in 10 µV steps about each size's crossing, on the extracted netlists of all three sizes. The time was measured on the ss deck that signoff wrote in the same run, with ``taskset -c 0 ngspice -b run.sp``. A single sweep of ±20 mV in 10 µV steps took about 17 s a run and was replaced by the two-stage sweep.
