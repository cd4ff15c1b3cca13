============
Latch study
============

The comparator's latch is a StrongARM latch followed by an output stage that switches both outputs together, on both kits. On SKY130 the study's benches, which time both rows at the later output, found the delay and regeneration rows met at ss on the schematic with a quarter of each limit in hand, and six of its sizes were changed so that its delay keeps that margin with the wiring of the drawn primitives added. Timed at the latch nodes, the comparator's tau at ss is 40.1 ps on the schematic and 51.2 ps with that wiring (see the last section). On SG13G2 no form the study tried meets 250 ps or 20 ps at ss, so those two rows stay open as out of reach. This page gives the bound that limits the regeneration time constant, every attempt with its figures, and the reasons for the choice.

You can run the chosen form's delay, regeneration and supply benches on both kits at ss, tt and ff, which prints one line a kit and corner.

.. code-block:: sh

   make latch-study

The whole record below was made by one run at commit d13d03e, which took 282 s on 8 cores.

.. code-block:: sh

   python3 -m snalt.sizing.latch_study --attempt all --bench delay --bench regeneration --bench supply \
       --bench kickback --bench latch_offset --out build/study/results.json

Schematics
==========

Each attempt is one xschem schematic under ``xschem/<kit>/study/``. It implements the symbol ``latch`` and holds the local clock buffer, a latch core and an output stage, each a block of its own with its sizes written on the instance. The study comparator ``comparator_study.sch`` puts the attempt behind the preamplifier that ``snalt/sizing/comparator.py`` sizes, so that swapping the latch means pointing ``latch`` at another attempt. No ideal element is inside the comparator. IBIAS feeds one diode of 2 um / 0.5 um, and the preamplifier's tail and every bias of the latch are mirrored from it.

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - ``clock_buffer``
     - Two inverters from CLK to CLKI, so every delay is measured from the CLK pin
   * - ``strongarm``
     - Clocked tail, input pair, NMOS and PMOS cross-coupled pairs, four precharge switches. The input pair is ``li`` long and the cross-coupled pairs ``ll``
   * - ``nmos_latch``
     - NMOS cross-coupled pair on PMOS current-source loads mirrored from IBIAS, its sources switched to VSS by CLKI, an equalizing switch across the latch nodes while CLK is low, and an input pair whose tail current is steered into the latch nodes all the time
   * - ``saff_output``
     - Matched inverters on both latch nodes, then each output pulled up by one side and pulled down by the other, with a weak keeper, so that both outputs switch in the same gate delay (the output stage of the improved sense-amplifier flip-flop of Nikolić and others, JSSC 2000)
   * - ``nor_sr_output``
     - Matched inverters and an SR latch of NOR gates, whose second output switches one gate after the first

Every latch core here precharges its nodes high, and the node that falls marks the decision. Each output carries 3.678 fF on SKY130 and 3.550 fF on SG13G2, the D-pin capacitance of ``sky130_fd_sc_hd__dfxtp_1`` and ``sg13g2_dfrbp_1`` in the kits' typical Liberty files plus 2 fF of wiring. The study reads both values from the Liberty files and writes them on each bench.

Benches
=======

The benches are shared by both kits (``xschem/study/tb_*.sch``) and filled with each kit's clock, common mode and load. Each run's header gives the corner. Every figure is measured about the schematic's own trip point, which ``tb_trip.sch`` finds first with a successive-approximation search after a decision of each sign. The two trip points differ by the hysteresis, which is printed with the figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench and method
   * - Delay
     - ``tb_clocked.sch``: the input alternates between 1 mV below and above the trip point for five cycles. The worst time from CLK rising through VDD/2 to the later of OUTP and OUTN crossing VDD/2, every decision right
   * - Tau
     - ``tb_clocked.sch``: eight overdrives from 10 mV down, each a factor of √10 below the last, each decided with both signs. Tau is the least-squares slope of the mean decision time against −ln(overdrive) over the longest run of points whose local slopes lie within 25 % of that fit, and the largest local slope in that run is printed beside it. Overdrives stop counting from the first one decided wrongly
   * - Supply current
     - ``tb_clocked.sch``: the average of the VDD and IBIAS currents over 20 periods with the input alternating, after two periods of warm-up
   * - Kickback
     - ``tb_kickback.sch``: inputs behind 2 kOhm, held 1 mV below the trip point for four periods and above it for four. The largest distance of either input from its source, from the second period of the first hold and from the clock edge of the period in which the second hold begins, so that the flipping decision is counted and the source's own step has settled
   * - Latch offset
     - ``tb_latch_offset.sch``: the latch alone with its inputs at the preamplifier's output common mode of the corner. A successive-approximation search of ten steps over ±128 mV, each step a run from a fresh operating point, on 40 fixed seeds (2001 to 2040). The sigma is that of the 40 offsets

The measurements are in ``snalt/measure.py`` and ``snalt/sizing/latch_study.py``, with their tests in ``tests/test_measure.py`` and ``tests/test_latch_study.py``.

Bound
=====

Cross-coupled devices loaded only by each other regenerate with two to three times their own Cgg/gm. The table gives Cgg/gm at ss and at the kit's least length from the gm/Id tables that the build makes (``build/sizing/<kit>/gmid.json``, operating points of a dc sweep of each device with the overlaps added).

.. list-table::
   :header-rows: 1

   * - Kit, ss
     - V_GS
     - NMOS Cgg/gm
     - PMOS Cgg/gm
     - Bound for a self-loaded pair
   * - SG13G2, 1.08 V, 125 °C
     - 0.54 V, half the supply
     - 14.8 ps
     - 20.5 ps
     - CMOS pair near 17 ps, so 34 to 51 ps
   * - SG13G2
     - 0.75 V
     - 5.3 ps
     - 8.5 ps
     - NMOS pair alone, 11 to 16 ps
   * - SKY130, 1.62 V, 125 °C
     - 0.81 V, half the supply
     - 9.4 ps
     - 17.0 ps
     - CMOS pair near 11 ps, so 22 to 33 ps

A StrongARM regenerates near half the supply, where both devices of each inverter are barely on at SG13G2's ss corner, because their thresholds take about 0.9 V of the 1.08 V supply. Only an NMOS pair held higher in the supply can get near 20 ps there, which is why the first attempts are NMOS latches on current-source loads.

Attempts
========

All figures are from the run at commit d13d03e named above. Delay is to the later output at 1 mV. The latch's share of the delay is the time until its nodes are VDD/2 apart, and the output stage's share is the rest. Current includes the preamplifier, whose tail is 150 uA on SG13G2 and 80 uA on SKY130 by design.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Corner
     - Delay (ps)
     - Latch, output stage (ps)
     - Tau (ps)
     - Current (uA)
     - Latch offset sigma (mV)
     - Kickback (mV)
     - Hysteresis (uV)
   * - SG13G2 ``nmos_latch_nor``
     - ss / tt / ff
     - 561.5 / 353.4 / 245.7
     - 295, 267 / 193, 160 / 150, 96
     - 28.1 / 18.3 / 14.1
     - 284 / 310 / 345
     - 77.5 / 81.7 / 88.2, 7 to 13 samples clipped
     - 0.84 / 1.42 / 2.23
     - −11 / −34 / −46
   * - SG13G2 ``nmos_latch_saff``
     - ss / tt / ff
     - 450.0 / 282.8 / 199.5
     - 295, 155 / 194, 89 / 150, 49
     - 29.7 / 18.4 / 14.9
     - 284 / 309 / 344
     - 77.5 / 81.7 / 87.6, 7 to 12 samples clipped
     - 0.84 / 1.42 / 2.23
     - 7 / −17 / −22
   * - SG13G2 ``strongarm_saff``
     - ss / tt / ff
     - 609.1 / 360.9 / 231.3
     - 515, 95 / 304, 57 / 196, 35
     - 55.7 / 31.0 / 18.3
     - 247 / 266 / 290
     - 11.7 / 13.6 / 15.9
     - 1.31 / 1.87 / 3.24
     - 394 / 13 / 19
   * - SG13G2 ``strongarm_matched_saff``
     - ss / tt / ff
     - no decision / 607.6 / 354.0
     - none / 573, 35 / 333, 21
     - none / none / 45.5
     - none / 398 / 451
     - 8.2 / 9.5 / 11.1
     - none / 2.44 / 4.52
     - none / 1821 / 71
   * - SKY130 ``strongarm_saff``
     - ss / tt / ff
     - 357.9 / 253.2 / 174.9
     - 273, 85 / 196, 57 / 136, 39
     - 28.8 / 17.6 / 8.8
     - 216 / 227 / 239
     - 10.1 / 11.8 / 12.5
     - 0.17 / 0.22 / 0.31
     - 24 / 3 / 1

``nmos_latch_nor`` and ``nmos_latch_saff`` are the latch sized at the NMOS bound: a pair of 1.5 um at 0.13 um carrying about 50 uA each from PMOS loads of 2 um at 0.2 um, with an input pair of 0.3 um, an equalizer of 0.3 um and first inverters of 0.3 and 0.6 um, so that each latch node is loaded by its own devices more than by anything else. It reaches 28 to 30 ps at ss, about 5.5 times the NMOS Cgg/gm of 5.3 ps, against 2 to 3 times for a pair loaded only by itself. The PMOS loads' drains and the equalizer make up most of the difference, and the loads can't be narrower without leaving the current-source region. This is the only form that decides at ss within the half period and the only one that meets tau at tt (18.3 ps) and ff (14.1 ps). Its offset rules it out: the input pair's gm is small against the latch pair's, so the latch pair's own mismatch reaches the input multiplied, and its sigma is 78 to 88 mV with up to 13 of the 40 samples at the ±128 mV end of the search, so those figures are lower bounds.

The two ``nmos_latch`` attempts differ only in the output stage. Switching both outputs together takes the output stage at ss from 267 to 155 ps and the delay from 561.5 to 450.0 ps, and the same holds at tt and ff. The output stage therefore stays in every later attempt.

``strongarm_saff`` is the best dynamic form of the planning probes, resized within the design budget with an input pair of 3 um at 0.2 um. Its latch spends 515 ps at ss near half the supply, and its tau there is 55.7 ps, close to the CMOS bound. Its hysteresis at ss is 394 uV, past the 0.3 mV budget for systematic offset and hysteresis. Its own offset of 15.9 mV at ff is 4.5 mV at the input, above the 3.2 mV that the offset split leaves it. ``strongarm_matched_saff`` widens the input pair to 4 um and the cross-coupled pairs to 4 um at 0.3 um, which brings the offset down to 8.2 to 11.1 mV, 3.1 mV at the input at ff, still just past the share. It then no longer decides at ss, carries 1.8 mV of hysteresis at tt and draws 451 uA at ff.

Out of reach on SG13G2
======================

The delay row (250 ps) and the tau row (20 ps) are not met on SG13G2 at ss by any attempt. The best figures there are 450.0 ps (``nmos_latch_saff``) and 28.1 ps (``nmos_latch_nor``), and both NMOS latches fail the offset row by a wide margin. The analysis behind the record is this.

- Tau. A StrongARM, which regenerates at half the supply, can't go below its bound of 34 to 51 ps at ss and reaches 55.7 ps. An NMOS pair held at 0.75 V has a bound of 11 to 16 ps, but its loads, equalizer and input devices put 5.5 times its own Cgg/gm on each node, so it reaches 28 to 30 ps. Narrowing them would take the loads out of saturation and the equalizer's on-resistance past the pair's 1/gm, which this study reasoned but did not run.
- Delay. At ss the best latch takes 295 ps until its nodes are VDD/2 apart: the clock buffer, the fall from precharge to the balanced point, and regeneration from the 3 mV that the preamplifier delivers, about 5 tau of 30 ps. The output stage then adds 155 ps, three gates of about 50 ps each at ss, so 450 ps is near the floor of this form.
- Offset. Meeting the offset split on SG13G2 needs input and latch pairs whose area loads the preamplifier outputs and the latch nodes past what the settling budget and tau allow, as ``strongarm_matched_saff`` shows.

What holds at tt and ff: the NMOS latch meets tau at tt and ff, and the delay row only at ff (199.5 ps). The StrongARM meets tau at ff (18.3 ps) and the delay row at ff (231.3 ps), and misses both at tt. Every attempt meets the kickback row (10 mV) at every corner. ``strongarm_saff`` and both NMOS latches stay within the supply row (400 uA) and the 375 uA design budget at every corner.

The rows ``comparator_sg13g2:spec:delay`` and ``comparator_sg13g2:spec:tau`` stay open in ``signoff/pending`` with these best figures.

Choice
======

The StrongARM latch with the output stage that switches both outputs together is chosen for both kits. It is the only form whose offset can meet the offset split, and on SKY130 it meets delay and tau at ss with the required margin. The NMOS latch regenerates faster on SG13G2, but its offset is an order of magnitude past the offset row, and no attempt meets the SG13G2 speed rows at ss anyway.

On SKY130 (``xschem/sky130/study/strongarm_saff.sch``) the latch has a clocked tail of 16 um, an input pair of 6 um at 0.15 um, an NMOS pair of 4 um and a PMOS pair of 2 um, with a clock buffer of 4/8 um and 8/16 um and output devices of at most 2 um. At ss on the schematic the delay is 357.9 ps against 500 ps, 28.4 % in hand, and tau is 28.8 ps against 40 ps, 28.0 % in hand. The fit at ss spans overdrives from 10 mV to 32 uV, and its largest local slope is 30.4 ps. Tau lies at the top of the pair's bound, and the latch nodes' wiring after extraction will eat most of that margin (finding LS2 below).

The fitted tau was compared with C/gm at the latch's balanced point by ``tests/test_latch_study.py::test_tau_against_c_over_gm``. At commit 0338e51, at ss, the latch nodes balance at 0.751 V, the NMOS and PMOS driving LN from LP have 525 uS together, and LN carries 13.72 fF (the gates on it with their overlaps, the drains on it with their junctions and overlaps). C/gm is 26.2 ps, 9 % below the fitted 28.8 ps, within the 35 % that the check allows. Cross-coupled inverters regenerate with a factor of 1 on C/gm.

Second step of the sizing
=========================

``snalt/sizing/comparator.py`` sizes the preamplifier first, then simulates the chosen latch behind it and closes the budgets that depend on the latch. The offset split is that of the first step, which leaves the latch what the input pair does not use of the 3.7 mV total, 3.01 mV on SKY130 and 3.22 mV on SG13G2 at the input, instead of the plan's 2 mV (8 mV and 6 mV of the latch's own). Each corner's latch sigma is referred through that corner's preamplifier gain, and the worst is held to the split. On SKY130 every budget closes, as the build printed at commit 7e0e800.

.. list-table::
   :header-rows: 1

   * - Budget
     - SKY130
     - Limit
   * - Latch offset sigma over 40 seeds at ss, tt and ff, referred through each corner's gain, worst corner
     - 10.14, 11.84 and 12.49 mV, 2.82 mV at the input at ff (gain 4.43)
     - 3.01 mV
   * - Total sigma
     - 3.54 mV
     - 3.7 mV
   * - Residue of the 1 mV signal at the latch after a 200 mV input of the opposite sign (second review case S1), ss
     - 0.462
     - 0.5
   * - Supply current, worst of ss, tt and ff
     - 239.4 uA at ff
     - 275 uA design budget
   * - Preamplifier output common mode at ss, simulated
     - 1.32 V
     - 1.1 V
   * - Tail node at the slow and cold crossing (ss devices, 1.62 V, −40 °C)
     - 0.116 V
     - 0.1 V
   * - Tail current there, against tt
     - 65.3 of 69.4 uA, 0.94
     - 0.9

The residue comes from a settling run at ss: 200 mV below the trip point for one period, then 1 mV above it for two, reading the preamplifier outputs as CLK rises. The outputs recover from 550 mV with about 170 ps of effective time constant. A run of the same bench on the working tree before commit acfb8cd, with the input pair at 8 um and 0.2 um, left a residue of 1.55, a wrong decision, so the pair was narrowed, and the worst-corner offset referral then set it at 6 um and 0.15 um. The tail mirror delivers 69 uA at tt instead of its 80 uA, because its drain sits near 0.2 V while the reference diode's sits near 0.7 V.

The flash quantizer's outer comparators can see up to 800 mV, and after such an input the preamplifier does not recover in time: ``tests/test_latch_study.py::test_settling_after_the_largest_input`` leaves a residue of about 19, and a run at commit 59d58b2 with the full-scale input set to 400 mV left 1.73, both wrong decisions. The test stays as a listed miss (finding LS3 below).

On SG13G2 two budgets do not close with ``strongarm_saff``: the latch's own sigma of 15.9 mV at ff is 4.5 mV at the input against 3.2 mV, and the residue after a 200 mV input is 0.82 against 0.5. The wider latch of ``strongarm_matched_saff`` lowers the first and stops deciding at ss. The SG13G2 build therefore stops after the first step (``--preamplifier-only``), ``release-0.2:pelgrom_sizing`` stays in ``signoff/pending`` for SG13G2, and ``tests/test_latch_budgets.py::test_sg13g2_second_step_closes`` keeps the failing second step as a listed miss.

Slow and cold crossing
======================

The chosen form was also run at the slow and cold crossing (ss devices, 1.62 V, −40 °C) at commit 59d58b2.

.. code-block:: sh

   python3 -m snalt.sizing.latch_study --kit sky130 --corner ss_cold

The delay at 1 mV is 451.7 ps, within 500 ps, but tau is 162.1 ps, because both devices of each inverter are barely on at half the supply when cold. The locked corners don't hold the crossings, and the corner crossings are run with the comparator's benches, so the miss stays listed under ``release-0.2:crossings_sky130`` until that run decides whether the crossing is mended or kept listed.

Wiring of the drawn primitives
==============================

Before the SKY130 comparator's layout is drawn, the chosen latch is run again on the comparator's schematic with the wiring of the primitive instances that the layout will use added as capacitors (comparator layout review, L2). Each instance is drawn by its own generator at the latch's sizes, netlisted from its schematic and extracted by Magic with rc parasitics through ``signoff extract``. Every capacitor on a drawn net is added between the comparator's net and VSS, except the one between twin nets, which is added between the twins. The layout will draw the NMOS and PMOS devices of each latch node on one drain strap, so the main case adds the wiring of one cross-coupled instance to LP and LN. The second case adds another one for the PMOS pair. You can repeat the run, which draws and extracts the cells, writes the comparator's netlist for each case and runs the delay and regeneration benches at ss and the supply bench at ff as ``snalt.benches.crossings`` does.

.. code-block:: sh

   python3 -m snalt.benches.wiring --jobs 3 --out build/checks/wiring/results.json

The figures below are from that command at commit f7067bd with uncommitted changes, which took 19 s. The drawn cells were the same as those that commit's generators draw.

.. list-table::
   :header-rows: 1

   * - Instance
     - Drawn cell
     - Nets
     - On each net
     - Between the twins
   * - NMOS cross-coupled pair, 4 um a device
     - ``cross_coupled_pair``, 4 fingers of 1 um, L 0.15 um
     - LP, LN
     - 3.930 fF
     - 0.985 fF
   * - PMOS cross-coupled pair, 2 um a device, second case only
     - ``cross_coupled_pair``, 4 fingers of 0.5 um, L 0.15 um
     - LP, LN
     - 3.307 fF
     - 0.909 fF
   * - Input pair drains, 6 um a device
     - ``diff_pair``, 4 fingers of 1.5 um, L 0.5 um
     - X1, X2
     - 2.905 fF
     - 0.671 fF
   * - Input pair gates, the preamplifier outputs
     - the same cell
     - PP, PN
     - 2.412 fF
     - 0.468 fF

Two of these cells stand in for ones that can't be drawn yet. The diff pair refuses L = 0.15 um, because the contact heads of its second and third fingers collide, so the input pair's wiring is that of the pair at L = 0.5 um. The cross-coupled pair has no PMOS form, so the PMOS pair's wiring is that of the NMOS form at the PMOS width. A capacitor between a drain and a gate of the diff pair is counted on both of its nets. The schematic draws each device as one finger, so its drain junctions are larger than the drawn ones (1.16 um² against 0.85 um² on each latch node for the NMOS pair), and the run errs on the slow side by that difference. At 4 fingers of 2 um the same generator gives 5.361 fF on each node and 1.257 fF between them, the 5.4 fF and 1.3 fF that review L2 found on ``cross_coupled_pair_l``.

.. list-table::
   :header-rows: 1

   * - Case
     - Delay at 1 mV, ss (ps)
     - Tau, ss (ps)
     - Overdrives decided, ss
     - Supply current, ff (uA)
   * - Allowed with 25 % of margin, and 10 % under the 275 uA design budget
     - 375
     - 30
     -
     - 247.5
   * - Schematic alone
     - 365.5, 26.9 % in hand
     - 28.8, 27.9 % in hand
     - 7, down to 10 uV
     - 239.4
   * - One cross-coupled instance
     - 426.2, 14.8 % in hand
     - 36.2, 9.4 % in hand
     - 5, down to 100 uV
     - 250.9
   * - Two cross-coupled instances
     - 497.2, 0.6 % in hand
     - 44.1, past the 40 ps row
     - 4, down to 316 uV
     - 257.3

The margin does not hold. With one instance the delay is 51 ps past the 375 ps that the margin allows and tau 6 ps past 30 ps, and the supply current at ff is past the 248 uA that review L5 allows before extraction. With two instances tau misses the row itself. The delay is worst after a full-scale input, 426.2 ps against 394.0 ps for the alternating inputs with one instance (365.5 ps and 357.9 ps on the schematic). Probes that added one pair of nets at a time, outside the command, put most of the loss on the latch nodes. LP and LN alone gave 406.3 ps and 38.8 ps, X1 and X2 alone 366.7 ps and 28.8 ps, and PP and PN alone 377.7 ps and 29.2 ps, their loss all after the full-scale input (355.9 ps for the alternating inputs).

The cross-coupled pairs were then resized in copies of the netlist, with the wiring drawn at each size (``--nmos-um`` and ``--pmos-um`` on the same command, folders under ``build/checks/wiring/trials``). Wider pairs are slower in every case. The narrowest pair tried, whose PMOS is the least that four fingers of 0.42 um allow, gains only 6.5 ps of delay and 0.6 ps of tau with one instance.

.. list-table::
   :header-rows: 1

   * - NMOS and PMOS pair (um a device)
     - Case
     - Delay at 1 mV, ss (ps)
     - Tau, ss (ps)
     - Supply current, ff (uA)
   * - 3.36 and 1.68
     - schematic / one / two
     - 362.3 / 419.7 / 480.3
     - 28.2 / 35.6 / 45.8
     - 236.3 / 247.2 / 253.6
   * - 4 and 2, the sizing's
     - schematic / one / two
     - 365.5 / 426.2 / 497.2
     - 28.8 / 36.2 / 44.1
     - 239.4 / 250.9 / 257.3
   * - 6 and 3
     - schematic / one / two
     - 381.3 / no decision after a full-scale input / no decision
     - 29.5 / 41.6 / two overdrives decided
     - 249.6 / 262.0 / 268.9
   * - 8 and 4
     - schematic / one / two
     - 439.9 / no decision / no decision
     - 36.0 / one overdrive decided / one overdrive decided
     - 258.8 / 273.1 / 283.0

No size of the cross-coupled pairs brings back the margin. The narrow pair would also raise the latch's own offset, by about 9 % if its area alone sets it, which would take the 2.82 mV at the input at ff past the 3.01 mV of the offset split. That estimate was not run. The margin must therefore come from another part of the sizing.

A search over the latch's other sizes, with the one-instance wiring, ran 43 candidates in copies outside the project (``build/checks/resize``, at the same commit). The output stage's switching thresholds moved the delay most. A stronger PMOS in the first inverters on LP and LN (wip) and a weaker PMOS in the second stage (wsp) let each stage switch while its input is still moving, and both shorten the delay and the fitted tau. Wider precharge switches on the latch nodes (wr) lower tau, and a narrower clocked tail (wt) costs little speed and saves supply current. A larger clock buffer, larger output drivers and any change to the cross-coupled pairs made things worse, and precharge switches under 1 um or an input pair of 8 um stopped deciding.

The second sizing step now takes the chosen attempt's sizes with these six replaced (``WIRED`` in ``snalt/sizing/comparator.py``), and simulates the latch with them when it closes its budgets. The input pair and both cross-coupled pairs are unchanged, so the wiring drawn above is exactly the wiring of the new sizes.

.. list-table::
   :header-rows: 1

   * - Size
     - Chosen attempt (um)
     - For the wiring (um)
   * - Clocked tail, wt
     - 16
     - 10
   * - Precharge switches of the latch nodes, wr
     - 1
     - 1.4
   * - First inverters on LP and LN, win and wip
     - 0.5 and 1.2
     - 0.42 and 2
   * - Second stage, wsn and wsp
     - 0.7 and 1.4
     - 1 and 0.42

With them the wiring run gives 362.8 ps at ss with one instance, 27.4 % in hand, and 243.9 uA at ff, under 247.5 uA, so the delay and the supply current keep their margins with one instance's wiring. Tau, timed at the latch nodes, is 51.2 ps there and misses the 40 ps row itself. The schematic alone gives 324.9 ps, 40.1 ps and 229.9 uA, so tau has no margin before any wiring is added, and two instances give 384.8 ps, 60.9 ps and 263.0 uA (``python3 -m snalt.benches.wiring`` at commit 20d2304). The tau figures of the tables above were read from the later output's decision times, which fall short of the latch's own regeneration by up to a half, and those runs were not repeated. The second sizing step measures the latch's own offset sigma at 9.71, 11.15 and 11.83 mV at ss, tt and ff, 2.67 mV at the input at ff against the 3.01 mV of the split, and closes every other budget (``make sizing``, run on the working tree of commit f7067bd). The first drawn layout carries much more wiring than one instance on these nets (``doc/comparator.rst``, Layout), so the margin is not held there yet.
