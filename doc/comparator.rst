===========================
Clocked comparator, SKY130
===========================

The comparator amplifies the input difference in a cascoded NMOS preamplifier with poly loads, decides it in a StrongARM latch while CLK is high, and holds the decision on OUTP and OUTN for a full period in an output stage that switches both outputs together. The latch form is the one that the latch study chose (``doc/latch_study.rst``). Every size comes from ``snalt/sizing/comparator.py``, and the block holds kit devices only, with no ideal element.

This page describes the schematic, ``xschem/sky130/comparator.sch``, and the first drawn layout (see Layout). The comparator's configuration in CI still judges the schematic's netlist, because the extracted benches take hours on two cores, so every figure in Figures is the schematic's, and a row counts as met only once its extracted netlist meets it.

.. code-block:: sh

   make                                             # sizes the comparator and netlists it and its benches
   signoff run signoff/comparator_sky130.toml       # every row at every corner, and the planted faults
   signoff sim signoff/comparator_sky130.toml delay --corner ss

Ports
=====

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - INP, INN
     - input
     - Differential input, common mode 0.9 V. After a full-scale input, the next input must reach its level within one edge (20 ps) after CLK falls, or the 1 mV decision that follows can be wrong.
   * - CLK
     - input
     - The latch evaluates while CLK is high, and every delay is measured from this pin
   * - IBIAS
     - input
     - Bias current, 10 uA sunk into the block
   * - OUTP, OUTN
     - output
     - Full-swing decision, held for a full period. OUTP is high when INP is above INN.
   * - VDD, VSS
     - supply
     - 1.8 V. VSS is also the substrate.

Design
======

IBIAS feeds a diode of 2 um / 0.5 um, and the preamplifier's tail is eight such units in parallel, so it carries eight times IBIAS less the difference that its drain voltage makes (69 uA at tt, where the diode sits at 0.7 V and the tail's drain near 0.2 V). The input pair drives the poly loads through cascodes whose gates are on VDD, which keeps the latch's reset kick off the inputs. Each load carries the current of its own device alone, which keeps the preamplifier's output common mode at 1.32 V at ss, well above the latch's input threshold.

The latch is clocked through two inverters from CLK. While CLK is low, its four precharge switches hold both latch nodes LP and LN and the nodes between the input pair and the cross-coupled NMOS pair at VDD. When CLK rises, its tail switch turns on, the input pair discharges the two sides at rates set by PP and PN, and the cross-coupled pairs regenerate the difference until one latch node falls to VSS. Matched inverters on LP and LN drive the output stage, in which each output is pulled up by one side and down by the other, so both outputs switch in the same gate delay, and weak keepers hold them through the next reset.

.. list-table::
   :header-rows: 1

   * - Part
     - Devices
     - W / L (um)
   * - IBIAS diode
     - 1 NMOS
     - 2 / 0.5
   * - Preamplifier tail
     - 8 NMOS units
     - 2 / 0.5 each
   * - Input pair MA, MB
     - 8 fingers each
     - 2 / 0.5 a finger, 16 / 0.5 in all
   * - Cascodes MCA, MCB
     - 4 fingers each
     - 2 / 0.5 a finger, 8 / 0.5 in all
   * - Loads RA, RB
     - res_high_po
     - 1.41 / 29.686, 7.25 kOhm at tt
   * - Clock buffer
     - two inverters
     - 4 and 8 / 0.15, then 8 and 16 / 0.15 (NMOS and PMOS)
   * - Latch tail, input pair
     - NMOS
     - 10 / 0.15, 6 / 0.15
   * - Latch cross-coupled pairs
     - NMOS, PMOS
     - 4 / 0.15, 2 / 0.15
   * - Precharge switches
     - 4 PMOS
     - 1.4 / 0.15 on the latch nodes, 1 / 0.15 on the inner nodes
   * - Output stage
     - matched inverters, inverters, drivers, keepers
     - 0.42 and 2, 1 and 0.42, 0.8 and 2, 0.42 and 0.42 / 0.15

The preamplifier's sizes come from the first sizing step: the pair's width from the fitted A_VT and its 2.5 mV share of the offset, its current from gm/Id of 15 at tt, and its loads for a gain of 4.5 from gm/Id tables at every corner. The simulated gain is lower, 3.93 at tt and 3.89 at ss in the noise bench's ``.noise``, because the tail delivers 69 uA of the 83 uA that the sizing asks. The latch's sizes are those of the chosen attempt of the latch study, which the second sizing step reads from the attempt's schematic, with six of them changed so that the latch's delay keeps its margin with the drawn primitives' wiring (``doc/latch_study.rst``, Wiring of the drawn primitives): the clocked tail, the precharge switches of the latch nodes and the output stage's first two inverters. The step writes them into ``build/params/comparator_sky130.json`` after checking the offset split, the settling after a full-scale input, the supply current, the output common mode at ss and the tail at the slow and cold crossing.

Testbenches
===========

Each row of the specification has one testbench, ``xschem/sky130/tb_<bench>.sch``. Every bench clocks the comparator at 500 MHz with 20 ps edges, feeds IBIAS 10 uA from a supply of its own, and loads each output with 3.678 fF, the D pin of ``sky130_fd_sc_hd__dfxtp_1`` and 2 fF of wiring. The patterns move the input one edge after CLK falls, so the preamplifier has half a period to settle before the latch evaluates. The regeneration bench holds its input through each run instead. Each bench uses ``{vdd}`` and ``{vcm}``, so the corners and the common-mode rows reach it. The stimulus is made by ``snalt/benches/stimulus.py``, and the waveforms are read by ``snalt/benches/clocked.py`` and ``snalt/benches/noise.py``.

.. list-table::
   :header-rows: 1

   * - Row
     - Bench
     - Method
   * - offset
     - ``tb_offset``
     - A successive-approximation search of the input in one transient: eleven decisions over ±128 mV, one a period, each held on a capacitor 250 ps before CLK falls, which moves the input for the next. The input after the eleventh decision is the offset, to 125 uV. A search whose every decision had one sign prints the end of its range and ``offset_clipped = 1``. 40 fixed seeds at each corner, with a 10 ps step.
   * - delay
     - ``tb_delay``
     - A trip search of 13 decisions over ±4 mV first, to 0.5 uV. The input then alternates 1 mV about the trip point for five decisions, and makes two more 1 mV decisions each right after a 200 mV input of the opposite sign (the second review's case S1). The delay runs from CLK rising through VDD/2 to the later output crossing VDD/2. The worst of both signs, both histories and both outputs is printed. A decision that is wrong, or not made before the next clock edge, counts as the whole period and is counted in ``delay_wrong``.
   * - tau
     - ``tb_regeneration``
     - Every decision is the first of a run of its own from reset, with the input held from the start, so no earlier decision steers it. A trip search of 13 such runs over ±4 mV comes first, to 0.5 uV, then eight overdrives from 10 mV down by a factor of √10, each below and above the trip point. The decision time runs from CLK rising through VDD/2 until LP and LN are VDD/2 apart, as the thesis times its regenerating nodes to a fixed voltage, and a decision counts only if the outputs also hold it when the evaluation ends. Tau is the slope of the mean of both signs against −ln(overdrive), fitted over the longest run of points whose local slopes lie within 25 % of the fit. The bench takes a 2 ps step, because its figure at ss moved by 0.16 ps from a 5 ps step to 2 ps and by 0.02 ps below that.
   * - noise
     - ``tb_noise``, ``tb_noise_density``
     - 1091 decisions against an input ramp over two estimated sigmas either side of the trip point, with noise sources on the input and on the latch, and a Gaussian fitted to the fraction of ones by maximum likelihood. The number of decisions gives the fit 5 % of relative error (release 0.2 review, D4), and the bench prints the fit's own error beside the figure.
   * - kickback
     - ``tb_kickback``
     - Inputs driven through 2 kOhm from ideal sources, after the trip search, held 1 mV below the trip point for four periods and above it for four. The largest distance of either input from its source, from the second period of the first hold and from the clock edge of the period in which the decision flips.
   * - supply_current
     - ``tb_supply``
     - The average current from VDD and the IBIAS supply over 20 periods after two of warm-up, the input alternating 1 mV about the trip point, every decision right.

The noise bench takes its source densities from the schematic at the same corner. ``.noise`` of the preamplifier with CLK low gives its input-referred density at the clock frequency (11.5 nV/√Hz at tt), which drives the input through a Gaussian draw held for 50 ps. The latch's balanced point (CLK high, both inputs equal) gives the gm of the cross-coupled devices on each latch node, and a short transient at 1 mV gives the input pair's gm over the time it integrates the input, until the latch nodes are VDD/2 apart. Each node carries a current of 4 k T gm, gamma taken as 1 for these 0.15 um devices, as a draw held for 20 ps and gated by CLK, because it matters only while the latch evaluates. ngspice's ``trnoise`` draws differ from run to run whatever the seed, so the sources are ``trrandom`` of Gaussian type with the seed 4001, which repeats. A test holds a source alone in ngspice to its rms and low-frequency density.

Figures
=======

Every row but tau is met on the schematic at every corner, and tau misses at ss by 0.1 ps. The figures are those of ``signoff run signoff/comparator_sky130.toml`` at commit 20d2304, run on eight cores, and every row but tau gave the same figures as in the CI run of commit 5e4c7ec. The offset is the mean plus and minus three sigma of 40 seeds (signoff's seeds 1 to 40), and the noise is printed with the fit's own relative error.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Offset, mean − 3σ / + 3σ (mV)
     - ±15
     - −9.10 / 9.94
     - −9.18 / 9.95
     - −9.26 / 10.26
     - −9.07 / 9.96
     - −9.26 / 10.18
   * - Delay at 1 mV, worst (ps)
     - 500
     - 225.2
     - 324.9
     - 150.6
     - 229.0
     - 224.6
   * - Tau (ps)
     - 40
     - 26.5
     - 40.1, missed
     - 15.8
     - 27.9
     - 25.5
   * - Noise (mV), error
     - 0.8
     - 0.611, 4.9 %
     - 0.617, 4.9 %
     - 0.602, 5.0 %
     - 0.608, 4.9 %
     - 0.618, 4.9 %
   * - Kickback (mV)
     - 10
     - 0.21
     - 0.15
     - 0.30
     - 0.29
     - 0.16
   * - Supply current (uA)
     - 300
     - 217.6
     - 207.3
     - 229.9
     - 214.8
     - 219.0

The delay is worst after a full-scale input at every corner, by 0.5 to 6.1 ps over the alternating inputs, and the worst delays of OUTP and OUTN agree within 0.1 ps. At every corner the tau fit spans all eight overdrives, from 10 mV down to 3.16 uV, and the largest local slope lies within 5 % of tau (40.85 ps at ss). At ss the latch regenerates with 40.10 ps, 0.25 % past the row, so the schematic keeps none of the margin that extraction needs (comparator layout review, L2). The latch study and the resize of six latch sizes for the drawn primitives' wiring judged that margin from the later output's decision times, which fall short of the latch's own regeneration (``doc/latch_study.rst``). The trip point that the search finds lies within 0.5 uV of zero at every corner, so the schematic's systematic offset is far inside the 0.3 mV budget for systematic offset and hysteresis. The supply current stays under the 275 uA design budget at every corner, and at ff it is 229.9 uA, under the 248 uA that the budget table leaves for the primitives' wiring (comparator layout review, L5).

The noise is about 0.61 mV at every corner, 23 % under its limit, and well above the 0.4 mV of the first budget. The preamplifier gives about 0.6 mV of it, its output noise over a band of about 2 GHz referred through its gain of 3.9, and the latch about 0.2 mV. The bench's figure lies within 21 % of the estimate that integrates the preamplifier's whole band, so the latch's aperture narrows that band little. A lower figure needs a narrower preamplifier band, which the settling after a full-scale input does not allow, or more gain, which costs current.

Stretch rows
============

The common-mode rows are measured at 0.6 V and 1.2 V, at tt, ss and ff for the offset and at every corner for the delay. At 1.2 V both are met: the offset's three sigma is under 9.8 mV, and the delay is at most 325.3 ps at ss. At 0.6 V the NMOS input pair leaves the tail no voltage, as the architecture expects. The offset's three sigma then reaches 50.5 mV at tt and 98.4 mV at ff, and no 1 mV input is decided, which the delay bench prints as the whole period, 2000 ps. The area row is measured on the drawn layout, outside CI (see Layout).

Cross-checks
============

.. list-table::
   :header-rows: 1

   * - Figure
     - Cross-check
     - Tolerance
     - Result
   * - Offset
     - An integrating servo on the input, ``python3 -m snalt.benches.servo``: the decision steers the input through an ideal integrator, geared down from 1 mV to 20 uV a cycle, and the mean of the last 40 cycles is the offset. Seeds 1 to 5 at tt.
     - 0.3 mV
     - The two differ by −0.010 to +0.068 mV on seeds 1 to 5, with offsets from −5.69 to 1.31 mV
   * - Tau
     - C over gm at the latch's balanced point at ss, ``python3 -m snalt.benches.balance``: 16.97 fF on LN, with the 2.18 fF of overlap between LP and LN counted twice, over the 457 uS that regenerate it, which are the NMOS's gm less its gds (353 uS) degenerated to 319 uS by the input device below it, and the PMOS's gm less its gds (138 uS), 37.13 ps
     - 35 %
     - 40.10 ps is 1.08 times C/gm
   * - Noise
     - The preamplifier's output noise from ``.noise`` integrated from 100 kHz to 100 GHz and referred through its gain, and the kT/C of both latch nodes referred through the same gain, in quadrature. The noise bench prints this estimate and the ratio at every corner.
     - 35 %
     - 0.891, 0.791, 0.956, 0.865 and 0.912 at tt, ss, ff, sf and fs
   * - Delay
     - A hand estimate, ``python3 -m snalt.benches.estimates``: the clock buffer, the latch's common-mode fall to the PMOS threshold, regeneration with C/gm from 14.0 mV at ss (the preamplifier's gain, 1 mV and the latch's integration gain), and three gate delays of the output stage
     - 35 %
     - 318.0 ps against 324.9 ps at ss (0.98), 222.3 ps against 225.2 ps at tt (0.99)
   * - Supply current
     - A hand estimate by the same command: the preamplifier's tail and the IBIAS branch from an operating point, and f C VDD of every node that swings once a cycle, from the devices' operating-point capacitances
     - 25 %
     - 185.3 uA against 207.3 uA at ss (0.89), 192.7 uA against 217.6 uA at tt (0.89)

The servo was run at commit cafa84e, whose schematic is that of the resized latch, the balanced point and both hand estimates at commit 20d2304, and the noise ratios are those of the CI run.

The tau check takes the balanced point because the latch spends there the extra time that each smaller overdrive costs. Its steps per e-fold of overdrive are even from 1 mV down to 3.16 uV, and a transient from the balanced point with a 1 uV input step, a probe outside the project's commands, grows LP − LN with 40.6 ps at ss. The input device sits in triode there, with 6.7 mV across it, so its gds of 4.25 mS alone holds X1 near S and the NMOS above it is degenerated. The plain C over the two devices' gm, 14.78 fF over 521 uS, gives 28.4 ps, 0.70 times the latch's tau, because it leaves out that degeneration, both output conductances and the second count of the overlaps. ``tests/test_comparator_cross_checks.py::test_tau_is_the_latch_regeneration`` also holds the bench's tau within a tenth of the growth of LP − LN from 1 mV to 100 mV at the smallest overdrive decided, which is 40.43 ps at ss.

The delay estimate takes the same C/gm for its regeneration term and lies within 3 % of the bench at both corners. The tolerance of 35 % still fails an estimate off by a factor of 2 or a delay taken from the wrong clock edge. The tests ``tests/test_comparator_cross_checks.py``, ``tests/test_noise_bench.py`` and ``tests/test_estimates.py`` run each cross-check at one corner in ``make test``, the noise one with 273 decisions, whose fit has 10 % of error.

The noise sources were checked on their own in ngspice: a Gaussian draw held for 50 ps has the rms it is given within 5 % and the low-frequency density that sets it within 30 % over 400 ns (``tests/test_noise_bench.py::test_source_in_ngspice``). That test found that ``trrandom`` of type 1 draws from a uniform distribution, whose rms is the parameter over √3, so the bench uses type 2, the Gaussian.

Planted faults
==============

The schematic's two faults are patches in ``tests/faults/``, planted by signoff in a copy of the project, which remakes the comparator's netlist and runs the one item that each must fail.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Must fail
     - Result
   * - One input device at half W
     - ``half_width_input.patch``: MA's finger width halved, MB unchanged
     - ``spec:offset/schematic``
     - Caught. The offset over 40 seeds is 55.9 mV on average at tt, within 2 % of the 57 mV that the comparator layout review worked out by hand (L4), and from 41.1 mV at ff to 75.1 mV at ss, all within the search's ±128 mV.
   * - Preamplifier tail at a quarter of its current
     - ``quarter_tail.patch``: each tail unit 0.5 um wide against the diode's 2 um
     - ``spec:delay/schematic``
     - Caught. The preamplifier no longer recovers from the 200 mV input in time, and the next 1 mV decision is wrong at tt, ss, sf and fs, which the delay bench prints as the whole period.

Two faults are planted in the layout. ``opened_comparator_ring.patch`` cuts a slot through the left band of the lower p-tap ring, beside the tail's hole, and the comparator's configuration runs ``make check-sky130`` on it, which must print "tap is not closed around the hole". ``shorted_latch_nodes.patch`` joins the drain bars of the latch's two innermost cross-coupled NMOS units on first metal, which shorts LP and LN in the layout alone, and ``signoff/drawn/comparator_sky130.toml`` requires ``lvs`` to fail on it. Both are caught, the second in the drawn configuration's run at commit 4f84bf5, which is not part of CI. The half-W and quarter-tail faults are planted in the schematic alone while CI judges the schematic, and move to the layout with the rows.

The offset search's range was widened from ±32 mV to ±128 mV for the first fault. At ±32 mV every sample clipped at the range's end, and a figure that is the same on all 40 seeds shows no mismatch, which signoff reports as unmeasured rather than failed.

Corner crossings
================

The crossings were run outside CI on the comparator's schematic at commit 20d2304 with ``python3 -m snalt.benches.crossings``, which runs the delay, regeneration, kickback and supply benches and the offset search with mismatch off at each crossing. The systematic offsets lie within one step of the search, 125 uV, of zero.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Delay (ps)
     - Tau (ps)
     - Kickback (mV)
     - Current (uA)
     - Systematic offset (mV)
   * - ss devices, 1.62 V, −40 °C, passives high
     - 414.2
     - 157.9, missed
     - 0.11
     - 191.6
     - 0.03
   * - ff devices, 1.62 V, 125 °C, passives low
     - 231.6
     - 27.9
     - 0.24
     - 216.6
     - −0.06
   * - ss devices, 1.62 V, 125 °C, passives low
     - 322.7
     - 39.8
     - 0.14
     - 208.9
     - −0.06
   * - ff devices, 1.98 V, −40 °C, passives high
     - 149.6
     - 16.0
     - 0.34
     - 228.3
     - 0.06

The slow and cold crossing misses the tau row, and slow devices with fast passives meet it by 0.2 ps. At −40 °C the NMOS and PMOS thresholds add to 1.68 V, more than the 1.62 V supply, so at the latch's balanced point (0.70 V) the NMOS sits 95 mV below its threshold and the PMOS 36 mV above its own, and the latch current falls to 2.4 uA against 29 uA at ss. The nodes separate to 100 mV as fast as at ss, and only the step from there to half the supply is slow, so the delay still meets its row with 17 % to spare. The threshold and current figures are those of the attempt's sizes at commit d9a583d, where tau was 161.8 ps. The miss is listed under ``release-0.2:crossings_sky130`` and kept as the strict xfail ``tests/test_crossings.py::test_tau_at_the_slow_cold_crossing``. Mending it needs a latch that regenerates with one device type near the supply's middle, which the latch study's NMOS latch does at the cost of its offset.

Known limits
============

After an input beyond the 200 mV full scale the preamplifier may not recover within the half period, and the next 1 mV decision can be wrong. Behind a 2 kOhm source at ss this already happens after 300 mV. The pair's common source follows the higher input up to 0.45 V at 800 mV, both input devices turn off when the input returns, and the tail discharges that node with its own current alone while both outputs drift up, so the outputs and the cascode sources CA and CB still carry the last input's swing when the latch evaluates. The delay bench takes the 200 mV of the second review's case S1 as its full scale. The flash quantizer's outer comparators can see 800 mV, so this stays a listed miss (finding LS3 of ``doc/design_review.rst``, ``tests/test_latch_study.py::test_settling_after_the_largest_input``).

Probes of the comparator's schematic after commit f536b87, none of which is in the block, show the remedy and its cost. Each ran 1 mV after −800 mV and read PP − PN as CLK rose, where the settled 1 mV gives about 3.96 mV.

.. list-table::
   :header-rows: 1

   * - Probe
     - At ss
     - Cost
   * - An ideal switch across PP and PN alone, held for 150 ps from CLK falling (the study's attempt)
     - −11.8 mV, wrong
     - None
   * - Ideal switches of 0.2 to 3 kOhm across PP and PN and across CA and CB, for 150 ps
     - 3.46 to 3.66 mV, right
     - None
   * - A PMOS of 2 or 4 um across PP and PN and an NMOS of 2 to 8 um across CA and CB, driven by ideal pulses of 130 or 250 ps
     - −3.8 to −7.0 mV, wrong, because CA and CB sit near 1 V and the NMOS barely turns on at 1.62 V
     - None
   * - The same with a transmission gate of 4 and 4 um across CA and CB, pulses of 250 to 350 ps
     - 2.80 to 3.26 mV, right
     - None
   * - That block with its pulse made from CLK by five inverters of L = 0.3 um and a NOR (512 ps at ss, 349 ps at tt, 231 ps at ff)
     - 2.64 mV, right, and right at every corner (3.40 to 3.72 mV at tt, ff, sf and fs)
     - The supply current rose by 37 to 44 uA, to 283 uA at ff, past the 275 uA design budget and the 248 uA that layout review L5 leaves, and the kickback from 0.22 to 3.1 mV at tt
   * - The same block at the least widths (chain and NOR 0.42 um, PMOS 1 um across PP and PN, gate of 2 and 2 um across CA and CB), on a supply of its own
     - 2.39 mV, right, and 3.45 and 3.62 mV at tt and ff
     - The block draws 22.4 uA at ff, and the comparator 3.4 uA more from its clock, 265 uA in all

The equalizer therefore stays out of the block. At its least widths it still takes the current at ff from 239 uA to 265 uA, past the 248 uA that L5 allows before the layout's wiring, because its pulse generator and switch gates charge about 23 fF to the supply each cycle (22.4 uA at 1.98 V and 500 MHz). A pulse taken from the latch's own reset, with no delay chain, is the next attempt, traded against the supply current.

Layout
======

``snalt/blocks/comparator.py`` draws the cell ``comparator`` from ``build/params/comparator_sky130.json``, and ``make`` writes it to ``build/gds/sky130/comparator.gds`` after the primitives, with its structure file for the layout check in ``build/params/sky130/comparator.json``. ``make test`` runs the layout check on it. ``make pictures`` redraws the picture below from the GDS with ``python3 -m snalt.views.picture``.

.. image:: figures/comparator_sky130.png
   :width: 300

The cell is mirror-symmetric about a vertical axis through the input pair's centroid. Two ladders of shared tap rings hold the stages in signal order from the bottom, and each hole of a ladder shares its rungs with its neighbours. Every device is a row of units from the MOS array's block option, each unit with its own gate, source and drain nets, a dummy finger ending each row, and a unit of one finger on the right of the axis drawn as the mirror image of its twin on the left.

.. list-table::
   :header-rows: 1

   * - Hole, from the bottom
     - Ring
     - Rows
     - Outer box (um)
     - Share of the cell's area
   * - IBIAS reference and preamplifier tail
     - p-tap
     - one row of nine units, the diode on the axis
     - 29.0 x 3.9
     - 5 %
   * - Input pair and cascodes
     - p-tap
     - the pair in two rows crossed in common centroid (A B A B over B A B A), the cascodes in one row mirrored
     - 29.0 x 14.6
     - 18 %
   * - Load resistors
     - p-tap
     - each load as four series segments of 1.41 x 7.42 um left and right of the axis, a dummy at each end
     - 29.0 x 13.7
     - 17 %
   * - Latch NMOS, with the output stage's and clock buffer's NMOS beside them
     - p-tap
     - the latch's tail, input pair and cross-coupled pair on the axis, five rows on each side
     - 29.0 x 18.1
     - 22 %
   * - Latch PMOS, with the output stage's PMOS beside them
     - n-well
     - the PMOS pair with the inner nodes' switches, the latch nodes' switches and the clock buffer's PMOS on the axis, four rows on each side
     - 29.0 x 16.3
     - 20 %

The rest, 17 %, is the gap between the ladders and the wiring and pins outside the rings. The cell measures 32.3 x 72.3 um, and signoff's ``comparator.area_um2`` is 2334.2 um2 against the 300 um2 stretch row, so the row is missed by a factor of eight. No single stage holds it back: every hole is 29 um wide, set by the latch with the output stage beside it, and each of the four largest holes alone exceeds 300 um2. The loads could be narrowed to 0.69 um at the same resistance, a quarter of their body area. In 40 fixed-seed samples at tt of two such resistors, a probe outside the project's commands, the relative mismatch rose from 0.53 % to 1.14 %, which referred through the pair's gm/Id of 15 /V takes the loads' share of the offset sigma from 0.35 mV to 0.76 mV, and the total, with the pair's 2.14 mV and the latch's 2.67 mV, from 3.45 mV to 3.51 mV, under the 3.7 mV budget. It would shorten the loads' hole by about 4 um, some 110 um2.

Routing
-------

Each unit brings its gate, its drain and, off the rail, its source up through stacked vias to a grid of third-metal columns and fourth-metal tracks, 0.7 um apart across and 0.35 um along a column, and a maze router joins the terminals of each net. A net whose terminals lie on one side of the axis (PN, X2 and SN) is routed so that its mirror image is free, and the image is its twin's route. A net on the axis (CLK, S, CLKI, CLKB, TAIL, IBIAS, VDD and VSS) is routed on the left half and mirrored. The clock runs from its pin on the left edge to the axis first, so that both halves of its tree start together. The nets that must cross the axis, the common-centroid pair's INP, INN, CA and CB and the cross-coupled LP, LN, SBN, SBP, OUTN and OUTP, are routed half by half as mirror images, and each net's two halves are then joined across the axis by a path of its own, so twins differ only in that crossing. The extracted wiring of twins then agrees within 0.4 fF on every pair, against up to 2.4 fF when the crossing nets were routed one after the other.

Checks
------

DRC (the kit's KLayout deck and Magic's full rules), LVS and rc extraction pass on the cell in ``signoff run signoff/drawn/comparator_sky130.toml --only drc,lvs,pex,faults``, at commit 4f84bf5, and the layout check passes with five rings closed on tap, li and met1 and 29 rows with 58 dummies. That configuration also plants ``tests/faults/shorted_latch_nodes.patch``, which joins LP and LN on first metal in the layout alone, and LVS fails on it. The comparator's own configuration plants ``tests/faults/opened_comparator_ring.patch``, which cuts a slot through the lower p-tap ring, and the layout check fails on it ("tap is not closed around the hole"). The 42 release 0.1 cells built with the block's generator options are equal to those of commit f7067bd, by ``python3 -m snalt.xor`` on both kits.

Extracted figures
-----------------

The drawn comparator does not meet its rows yet. Single runs of ``signoff sim signoff/drawn/comparator_sky130.toml BENCH --samples 0`` at every corner at commit 4f84bf5, with mismatch off, gave these, and the tau row is that of the regeneration bench at commit 20d2304 on the same layout. The offset row's 40 samples were not run.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Systematic offset, mismatch off (mV)
     - 0.3 budget
     - 0.98
     - 0.85
     - 1.06
     - not run
     - not run
   * - Delay at 1 mV, worst (ps)
     - 500
     - 643.4
     - wrong after a full-scale input (836.1 alternating)
     - 455.4
     - 675.7
     - 667.3
   * - Tau (ps)
     - 40
     - 60.6
     - 92.0, four overdrives decided
     - 36.8
     - 69.4
     - 55.5
   * - Kickback (mV)
     - 10
     - 16.0
     - not measured, a wrong decision
     - 19.2
     - not measured, a wrong decision
     - 17.7
   * - Supply current (uA)
     - 300
     - 343.1
     - 317.4
     - 371.8
     - 341.2
     - 343.9

The wiring is the cause. The kickback, 0.2 to 0.3 mV on the schematic, comes from the input nets' coupling to the tail and the cascode nodes, which their routes pass (INP carries 2.7 fF to TAIL and 1.9 and 1.6 fF to CA and CB). Read from the extracted netlist, each latch node carries about 16 fF (LP 15.9, LN 15.9), the latch's inner nodes 8.9 fF each, the preamplifier outputs 9.7 fF, the output stage's nets 8 to 18 fF, and the clock nets CLKI and CLKB 32 and 28 fF. The latch's resized delay keeps its margin with one primitive instance's wiring on each latch node, about 4 fF, but its tau is 51.2 ps with that wiring and 40.1 ps without any (``doc/latch_study.rst``), so the tau row needs a faster latch as well as shorter wiring. At ff, 1.98 V and 500 MHz every femtofarad that switches once a cycle costs about 1 uA, which accounts for the supply current's 140 uA over the schematic's 229.9 uA. Every terminal climbs a stack of vias to the grid and most routes run several micrometres, so the next layout must wire the latch core, its clock and the output stage locally on the lower metals, with the latch's NMOS and PMOS of each node on one drain strap (review L2), before the rows can be judged after extraction.

Fewer terminals help less than shorter routes. A version that drew each latch device and the clock buffer's second stage as one unit of four fingers a side, instead of two of two, took the latch nodes from 15.9 to 14.1 fF, CLKI from 31.7 to 28.3 fF and the supply at ff to 358.7 uA, but its systematic offset rose to 2.8 mV at tt and 4.4 mV at ff and no 1 mV decision was right at ss, so it was not kept.

About 1 mV of systematic offset remains on the layout while the schematic has none, and the latch nodes' coupling causes it. Copies of the extracted netlist of the offset run at tt (0.98 mV) were run with groups of coupling capacitors moved to ground at both ends. With every coupling capacitor moved the offset fell to 0.44 mV, with those of the preamplifier's nets alone it stayed at 1.06 mV, and with those of LP and LN alone it fell to 0.19 mV, near the search's last step of 0.125 mV. The couplings of LP and LN are mirror images within 0.01 fF except two pairs: LP to SBN carries 1.24 fF against 1.08 fF from LN to SBP, and LP to VDD 4.38 fF against 4.53 fF from LN to VDD, about 1 % of each node. Both come from the crossings of LP and LN and of SBN and SBP, which the router draws for each net on its own. A version that drew each twin's crossing as the mirror image of its partner's, moved one track along the axis, gave −0.26 mV at ss but 1.07 mV at tt, and was not kept: the couplings between two crossing pairs (LP to SBP against LN to SBN) then differ by the move, so the crossings of different pairs must also lie apart from each other. The offset row's budget of 0.3 mV for systematic offset and hysteresis is held on the extracted netlist in the issue that follows this layout.

The drawn configuration's runs need ``rshunt=1e12`` besides ``klu`` among signoff's spice options. Its extracted netlist ties some dummy terminals to the rail through resistors of up to 1e15 Ohm, from which the regeneration run at ss and the supply run at ff stopped at their first step ("timestep too small"). With 1 TOhm from every node to ground they run, and the regeneration run at ss then gave the tau above.

Datasheet
=========

``make datasheet-sky130`` runs the long form of the same testbenches in CACE 2.13.0, which it installs into ``build/venv-cace``: the offset over 40 seeds at every corner with its histogram, the decision-time sweep with its fit, and the noise bench at every corner with its S-curve. It writes ``build/datasheet/sky130/comparator_sky130.md`` and its plots, and it fails when any parameter lacks a result at any corner. It takes about 14 minutes on two cores and is not part of CI.
