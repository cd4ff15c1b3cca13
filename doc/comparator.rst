===========================
Clocked comparator, SKY130
===========================

The comparator amplifies the input difference in a cascoded NMOS preamplifier with poly loads, decides it in a StrongARM latch while CLK is high, and holds the decision on OUTP and OUTN for a full period in an output stage that switches both outputs together. The latch form is the one that the latch study chose (``doc/latch_study.rst``). Every size comes from ``snalt/sizing/comparator.py``, and the block holds kit devices only, with no ideal element.

This page describes the schematic, ``xschem/sky130/comparator.sch``. The layout is not drawn yet, so every figure below is that of the schematic's netlist, and a row counts as met only once its extracted netlist meets it.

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
     - Differential input, common mode 0.9 V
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
     - 16 / 0.15, 6 / 0.15
   * - Latch cross-coupled pairs
     - NMOS, PMOS
     - 4 / 0.15, 2 / 0.15
   * - Precharge switches
     - 4 PMOS
     - 1 / 0.15
   * - Output stage
     - matched inverters, inverters, drivers, keepers
     - 0.5 and 1.2, 0.7 and 1.4, 0.8 and 2, 0.42 and 0.42 / 0.15

The preamplifier's sizes come from the first sizing step: the pair's width from the fitted A_VT and its 2.5 mV share of the offset, its current from gm/Id of 15 at tt, and its loads for a gain of 4.5 from gm/Id tables at every corner. The latch's sizes are those of the chosen attempt of the latch study, which the second sizing step reads from the attempt's schematic and writes into ``build/params/comparator_sky130.json``, after checking the offset split, the settling after a full-scale input, the supply current, the output common mode at ss and the tail at the slow and cold crossing.

Testbenches
===========

Each row of the specification has one testbench, ``xschem/sky130/tb_<bench>.sch``. Every bench clocks the comparator at 500 MHz with 20 ps edges, feeds IBIAS 10 uA from a supply of its own, and loads each output with 3.678 fF, the D pin of ``sky130_fd_sc_hd__dfxtp_1`` and 2 fF of wiring. The input moves one edge after CLK falls, so the preamplifier has half a period to settle before the latch evaluates. Each bench uses ``{vdd}`` and ``{vcm}``, so the corners and the common-mode rows reach it. The stimulus is made by ``snalt/benches/stimulus.py``, and the waveforms are read by ``snalt/benches/clocked.py`` and ``snalt/benches/noise.py``.

.. list-table::
   :header-rows: 1

   * - Row
     - Bench
     - Method
   * - offset
     - ``tb_offset``
     - A successive-approximation search of the input in one transient: ten decisions over ±32 mV, one a period, each held on a capacitor just before CLK falls. The input after the tenth decision is the offset, to 31 uV. A search whose every decision had one sign prints the end of its range and ``offset_clipped = 1``. 40 fixed seeds at each corner.
   * - delay
     - ``tb_delay``
     - A trip search of 13 decisions over ±4 mV first, to 0.5 uV. The input then alternates 1 mV about the trip point for five decisions, and makes two more 1 mV decisions each right after a 200 mV input of the opposite sign (the second review's case S1). The delay runs from CLK rising through VDD/2 to the later output crossing VDD/2. The worst of both signs, both histories and both outputs is printed. A decision that is wrong, or not made before the next clock edge, counts as the whole period and is counted in ``delay_wrong``.
   * - tau
     - ``tb_regeneration``
     - The same trip search, then eight overdrives from 10 mV down by a factor of √10, each below and above the trip point. Tau is the slope of the mean decision time against −ln(overdrive), fitted over the longest run of points whose local slopes lie within 25 % of the fit.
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
