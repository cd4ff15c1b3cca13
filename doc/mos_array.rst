=====================================
MOS array and guard rings (SKY130)
=====================================

The MOS array is a row of matched unit devices with a common gate and a common source, and one drain port for each unit. It is the primitive for bias references and current sources: you tie one unit as a diode and take the others, alone or in parallel, as outputs. Each unit is two fingers on a diffusion of its own, drain in the middle and source columns at both ends, so that every unit sees the same contacts, the same diffusion length and the same neighbours. A dummy finger on its own diffusion ends the row on both sides, at the same gate pitch as the units, with gate, source and drain tied to the ring.

The guard rings are drawn by ``snalt/primitives/ptap_ring.py`` (p-tap on VSS) and ``snalt/primitives/nwell_ring.py`` (n-tap on VDD in its own n-well). Every primitive closes one of them around its devices, 0.3 um clear of the nearest shape, with licon, li, mcon and met1 on all four sides. A ring has one, two or three rows of contacts, for widths of 0.29, 0.63 and 0.97 um.

Ports
=====

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - G
     - met1
     - Common gate, on an li strap over the contact heads
   * - S
     - met2
     - Common source, a bus across the middle of the row (``mos_array`` only)
   * - D1 to D4
     - met1
     - Drain of each unit, left to right, below the row
   * - VSS
     - met1
     - P-tap ring, dummies and substrate (NMOS cells)
   * - VDD
     - met1
     - N-tap ring, n-well, dummies and sources (``nwell_ring``)

In ``ptap_ring`` and ``nwell_ring`` the source bus runs out to both sides of the ring, so those cells have no S port.

Cells
=====

The signed-off ``mos_array`` cells are NMOS. The ring cells put each ring around a four-unit array of the same unit sizes, NMOS in the p-tap ring and PMOS in the n-tap ring, because a cell with no device can't be matched in LVS.

.. list-table::
   :header-rows: 1

   * - Cell
     - Unit
     - Gate area a unit (um2)
     - Ring contact rows
     - Cell area (um2)
     - Wiring capacitance (fF)
   * - ``mos_array_s``
     - 4 units, 2 x 0.5 / 0.5 um
     - 0.5
     - 1
     - 38.8
     - 4.3
   * - ``mos_array_m``
     - 4 units, 2 x 1.0 / 0.5 um
     - 1.0
     - 1
     - 45.0
     - 5.4
   * - ``mos_array_l``
     - 4 units, 2 x 2.0 / 0.5 um
     - 2.0
     - 1
     - 57.3
     - 7.1
   * - ``ptap_ring_s``
     - 4 NMOS units, 2 x 0.5 / 0.5 um
     - 0.5
     - 1
     - 38.8
     - 3.2
   * - ``ptap_ring_m``
     - 4 NMOS units, 2 x 1.0 / 0.5 um
     - 1.0
     - 2
     - 56.3
     - 4.3
   * - ``ptap_ring_l``
     - 4 NMOS units, 2 x 2.0 / 0.5 um
     - 2.0
     - 3
     - 82.2
     - 5.7
   * - ``nwell_ring_s``
     - 4 PMOS units, 2 x 0.5 / 0.5 um
     - 0.5
     - 1
     - 40.5
     - 10.5
   * - ``nwell_ring_m``
     - 4 PMOS units, 2 x 1.0 / 0.5 um
     - 1.0
     - 2
     - 58.2
     - 13.4
   * - ``nwell_ring_l``
     - 4 PMOS units, 2 x 2.0 / 0.5 um
     - 2.0
     - 3
     - 84.4
     - 17.7

Areas and wiring capacitances are those of ``signoff run signoff/primitives_sky130.toml`` at commit 79ea378, in which DRC (KLayout and Magic), LVS and extraction passed for all twelve cells of the configuration. The sizes live in ``snalt/sizing/primitives.py``, together with the unit count of each size, and you add a size there. The schematics draw four units, and the netlisting stops with an error when a size asks for another count.

Unit current error
==================

The ``mos_array`` testbench (``xschem/sky130/tb_mos_array.sch``) sets the common gate of each size with one diode-connected replica of its unit, drawn from the kit's models outside the cell and fed 10 uA for each um of unit width (10, 20 and 40 uA). A reference current, rather than a fixed gate voltage, keeps the current density the same at every corner. Each drain is held at VDD/2 through its own 0 V source, which reads the unit's current. The bench prints ``unit_error_pct``, the unit furthest from the mean of the four, signed, in percent of the mean, and ``unit_current_ua``, the mean unit current. A size whose unit current can't be read prints no figure, and the run ends with exit status 1. The limit is ±0.5 % at every size and corner.

In the same run at commit 79ea378, on the extracted netlists with wire resistance, the figures were these.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``mos_array_s``
     - ``mos_array_m``
     - ``mos_array_l``
   * - tt
     - +0.0035 %
     - −0.0073 %
     - +0.0146 %
   * - ss
     - +0.0028 %
     - −0.0059 %
     - +0.0121 %
   * - ff
     - +0.0043 %
     - −0.0088 %
     - +0.0174 %
   * - sf
     - +0.0035 %
     - −0.0073 %
     - +0.0146 %
   * - fs
     - +0.0035 %
     - −0.0072 %
     - +0.0145 %

The mean unit currents were 9.9 to 10.1, 19.9 to 20.3 and 39.5 to 40.0 uA over the corners. The layout is symmetric about its centre, so units 1 and 4 move one way and units 2 and 3 the other by the same amount. The sign of the printed figure therefore depends only on which of two equal numbers ngspice rounds larger, and you should read the magnitude.

The figure was compared once with a hand calculation at tt. The source and drain resistor networks of each extracted netlist were solved with each finger's current injected at its terminal, and each finger's current change was taken as −(gm + gmb + gds)/Id times its source rise plus gds/Id times its drain drop. The small-signal ratios came from a schematic run of the same bench (gm/Id of 8.8, 9.0 and 9.2 /V). The calculation gave ±0.0036, ±0.0075 and ±0.0153 % against the simulated 0.0035, 0.0073 and 0.0146 %, within 5 % at every size. In both the calculation and the simulation the outer units carry slightly less current, because their sources sit further along the met2 bus from the S pin at its centre.

The extraction carries wire and contact resistance but no process gradient or stress, so the figure shows only that the routing keeps the units equal. Random mismatch is not part of the row. In ``signoff sim signoff/primitives_sky130.toml mos_array --corner tt --samples 40`` the worst unit's standard deviation over the samples was 10.8, 5.3 and 3.4 % for the three sizes.

The bench's own tests (``tests/test_mos_array_bench.py``) shift the gates of single units by known voltages and compare the figure with the hand estimate gm/Id times the shift, within 5 %. They cover the larger shift positive and negative, one shift just past the limit, a missing cell and a missing drain source.

SG13G2
======

The same generator draws the MOS array and both ring cells on SG13G2, where each unit is two of the kit's ``nmos`` or ``pmos`` PCells of one gate on a shared diffusion, placed inside the klayout program. The ring is the project's own: Activ with pSD, or Activ in NWell for the n-tap ring, under Cont, Metal1, Via1 and Metal2. Short Metal2 shapes, the gate pad and the source columns of the narrow units, are lengthened to the kit's least Metal2 area of 0.144 um2.

.. list-table::
   :header-rows: 1

   * - Cell
     - Units, fingers x W / L
     - Ring contact rows
     - Cell area (um2)
     - Wiring capacitance (fF)
   * - ``mos_array_s``
     - 4 units, 2 x 0.5 / 0.5 um
     - 1
     - 38.3
     - 5.1
   * - ``mos_array_m``
     - 4 units, 2 x 1.0 / 0.5 um
     - 1
     - 44.7
     - 5.8
   * - ``mos_array_l``
     - 4 units, 2 x 2.0 / 0.5 um
     - 1
     - 57.6
     - 8.0
   * - ``ptap_ring_s``
     - 4 NMOS units, 2 x 0.5 / 0.5 um
     - 1
     - 38.4
     - 3.8
   * - ``ptap_ring_m``
     - 4 NMOS units, 2 x 1.0 / 0.5 um
     - 2
     - 56.3
     - 4.5
   * - ``ptap_ring_l``
     - 4 NMOS units, 2 x 2.0 / 0.5 um
     - 3
     - 83.1
     - 6.4
   * - ``nwell_ring_s``
     - 4 PMOS units, 2 x 0.5 / 0.5 um
     - 1
     - 46.1
     - 6.3
   * - ``nwell_ring_m``
     - 4 PMOS units, 2 x 1.0 / 0.5 um
     - 2
     - 65.3
     - 6.9
   * - ``nwell_ring_l``
     - 4 PMOS units, 2 x 2.0 / 0.5 um
     - 3
     - 93.6
     - 8.5

Areas and wiring capacitances are those of ``signoff run signoff/primitives_sg13g2.toml`` at commit 701e799, in which DRC, LVS and extraction passed for all twelve SG13G2 cells and both planted faults were caught. In the same run ``unit_error_pct`` of the SG13G2 bench, which biases each size from an ``sg13_lv_nmos`` replica of its unit as the SKY130 bench does, was 0.0023 to 0.0036 % in magnitude for ``mos_array_s``, whose sign is set by rounding as on SKY130, −0.0045 to −0.0072 % for ``_m`` and −0.0091 to −0.0146 % for ``_l`` over the five corners, the largest at ff.

The layout check reads the SG13G2 layers from the kit module. Taps and device diffusion are both Activ there, so the check takes Activ under pSD outside NWell, and Activ in NWell without pSD, as taps. Its tests close, open and cut the rings and remove the end dummies of every SG13G2 cell as they do on SKY130.

Layout check
============

LVS drops shorted dummies and can't see a ring, so the project's own layout check is the only check that finds a missing dummy or an opened ring. The generators write each cell's declared rings and rows next to its parameters, and ``make check`` runs the check on every built cell. ``make test`` depends on it. You can run it on any cell yourself.

.. code-block:: sh

   python3 -m snalt.layout_check build/gds/sky130/mos_array_m.gds
   python3 -m snalt.layout_check my_cell.gds --structure my_cell.json

Several GDS files may follow each other, each with an optional ``--structure``. Without it, the structure of ``build/gds/<kit>/<cell>.gds`` is read from ``build/params/<kit>/<cell>.json``. The check traces the layout's own connectivity with klayout.db and prints one line for each cell that passes. It exits with status 1, naming the file, the cell and the place in um, when any of these holds.

- A ring's tap is not one closed loop around a hole, or its li or met1 is not closed around the same hole.
- A poly or diffusion shape lies outside the hole, or the ring's net carries no label of its declared rail.
- A row does not end in a dummy finger at both ends, or a dummy's gate, source or drain is not on the ring's net. A row declared with the kind resistor holds resistor segments instead, and each dummy segment needs both ends on the ring's net.
- The GDS and the declaration disagree in the number of rings, rows or fingers.
- A file is missing, empty or unreadable, the GDS has no cell of the declared name, or the structure file is garbled.

A usage error exits with status 2. Three planted faults in ``signoff/primitives_sky130.toml`` run ``make check`` on a copy of the project with the p-tap ring opened by one grid step, with the left end dummy of every MOS array row left out, and with the left dummy segment of every resistor string left out, and all three are caught in every signoff run.

The check assumes that every declared ring guards every device of its cell and that the gates of one row share their bottom and top edges. Rings side by side, or two rows at the same height, would need more in the declaration.
