====================================
Cross-coupled pair (SKY130)
====================================

The cross-coupled pair is two sky130_fd_pr__nfet_01v8 devices at the kit's minimum length of 0.15 um, each with its gate on the other's drain, for a regenerative latch. Device A drains DP and has its gate on DN, and device B drains DN and has its gate on DP. Both share the source S. The devices are drawn in common centroid as in the differential pair, each with four fingers in two crossed rows, ABBA above and BAAB below. Each row ends in a dummy finger on its own diffusion, with gate, source and drain tied to VSS, and a p-tap ring on VSS closes around the cell.

Ports
=====

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - DP
     - met1
     - Drain of A and gate of B, on the connector at the left
   * - DN
     - met1
     - Drain of B and gate of A, on the connector at the right
   * - S
     - met2
     - Common source, on the track between the rows
   * - VSS
     - met1
     - Tap ring, dummies and substrate

Sizes
=====

.. list-table::
   :header-rows: 1

   * - Cell
     - Finger W x L (um)
     - Gate area per device (um2)
     - Cell area (um2)
     - Wiring capacitance (fF)
   * - ``cross_coupled_pair_s``
     - 0.5 x 0.15
     - 0.3
     - 30.5
     - 5.9
   * - ``cross_coupled_pair_m``
     - 1.0 x 0.15
     - 0.6
     - 35.9
     - 7.0
   * - ``cross_coupled_pair_l``
     - 2.0 x 0.15
     - 1.2
     - 46.7
     - 9.6

The sizes live in ``snalt/sizing/primitives.py``. Every size keeps L at 0.15 um, ``cross_coupled_pair_l`` has at least four times the gate area of ``cross_coupled_pair_s``, and it has at least 4 um of total width for each device.

Areas and wiring capacitances are those of ``signoff run signoff/primitives_sky130.toml`` at commit 8015ed4, in which DRC (KLayout and Magic), LVS and extraction passed for the three cells. The wiring capacitance is the sum of every capacitor in the cell's extracted netlist from that run, which is the figure that signoff reports as ``wiring_fF``. The same sum over the netlists of the differential pair and the MOS array gives the figures on their pages. The capacitors that touch DP add up to 3.31, 3.93 and 5.36 fF for the three sizes, the same as those that touch DN to 0.0001 fF, and 0.91, 0.98 and 1.26 fF of each lies between DP and DN.

Layout
======

At 0.15 um a gate contact head, 0.33 um wide, is wider than its gate, and the heads of neighbouring fingers on one side would come within the poly spacing of each other. The outer fingers of each row therefore take their heads on the row's outer side, A above the upper row and B below the lower row. The two inner fingers of each row share one head in the middle gap, on a poly bar across both gates, which ``mos_row`` draws for the fingers listed in its ``joined`` argument. Every head sits 0.42 um clear of the diffusion, so that it keeps the poly spacing to the neighbouring gates' endcaps.

The gates of A reach DN through one cross wire. Its upper part lands an mcon on the li strap of A's outer heads above the upper row and runs on met1 to the DN connector. Its lower part takes A's shared head in the middle gap up through mcon and via1 and runs on met2 across the gap to the same connector. The wire is drawn once, in a cell of its own, and placed twice. The second placement is turned half a turn about the centre of the rows, where it ties the gates of B to DP, so both gate nets are routed with the same layers, lengths and cuts. The cell is flattened before the ring is drawn.

The drains are joined on met2 tracks over the rows and on met1 connectors over the dummies, DP on the left and DN on the right. The source columns run on met1 through both rows and meet on one met2 track in the middle gap, between the two shared heads. The whole cell maps onto itself under a half turn about the centre of its bounding box, with A and B exchanged, on every drawn layer. Only the VSS pin, on the lower side of the ring, has no image. DP and DN carry the same number of cuts, 5, 11 and 20 mcon and 7 via1 for the three sizes.

The layout tests (``tests/test_cross_coupled_pair.py``) read every finger's gate, source and drain from the layout check's extraction, compare each layer with its half-turn image, and count the cuts of both drain nets. Each check also runs on copies of the cells with one shape changed, such as one cross wire cut by one grid step, a drain connector one grid step wider, or one more via1 on one drain, and must fail there.

Systematic imbalance
====================

The ``cross_coupled_pair`` testbench (``xschem/sky130/tb_cross_coupled_pair.sch``) holds each size at its balance point. Both drains are held at VDD/2 from the node MID through their own 0 V sources, ``VA_<size>`` on DP and ``VB_<size>`` on DN, which read the drain currents. S is held at 0 V by ``VS_<size>`` and VSS is on ground. Each gate sits on the other device's drain, so both devices have VGS = VDS = VDD/2. One dc sweep of nine points steps both drain sources by −0.5, 0 and +0.5 mV. The transconductance of A is read from the 1 mV step of DN, which is its gate, and that of B from the step of DP. The bench prints these figures under the line ``cell cross_coupled_pair_<size>``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``offset_uv``
     - (I_A − I_B) / gm at the balance point, in uV
   * - ``gm_us``
     - gm, the mean transconductance of A and B, in uS
   * - ``current_ua``
     - The mean drain current of A and B, in uA

The figure is positive when A, which drains DP, carries more current, as if its gate sat that far above the gate of B. A size with a device whose transconductance is not positive prints no figure, and the run ends with exit status 1, which voids it. The limit is ±100 uV at every size and corner.

In the same run at commit 8015ed4, on the extracted netlists with wire resistance, the figures were these, in uV.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``cross_coupled_pair_s``
     - ``cross_coupled_pair_m``
     - ``cross_coupled_pair_l``
   * - tt
     - −9.5e−7
     - −4.6e−5
     - +2.2e−3
   * - ss
     - −1.8e−5
     - −1.5e−5
     - +7.3e−4
   * - ff
     - −2.6e−7
     - −1.4e−4
     - +6.5e−3
   * - sf
     - +3.6e−7
     - −7.6e−5
     - +3.3e−3
   * - fs
     - −6.8e−6
     - −2.2e−5
     - +1.3e−3

The largest, +0.0065 uV for ``cross_coupled_pair_l`` at ff, lies more than 15,000 times inside the limit. At tt the transconductance was 467, 1016 and 2315 uS and the mean drain current 57.9, 124.5 and 304.2 uA for the three sizes. Over the corners the current ran from 20.6 uA (``cross_coupled_pair_s`` at ss) to 678 uA (``cross_coupled_pair_l`` at ff).

Second simulation
=================

Because every extracted figure is close to zero, the bench was checked against a second simulation in which the imbalance is known. The bench's own tests (``tests/test_cross_coupled_pair_bench.py``) netlist the schematics from source, put a voltage source in series with the gate of one device of one size in a copy of its cell netlist, and run the bench at tt. A shift of the gate of A must move the figure by the same amount, and a shift of the gate of B by the same amount with the opposite sign, within 5 %. The figures were these.

.. list-table::
   :header-rows: 1

   * - Cell
     - Gate shifted
     - Shift (uV)
     - ``offset_uv``
   * - ``cross_coupled_pair_s``
     - A
     - +150
     - +150.000
   * - ``cross_coupled_pair_m``
     - A
     - −150
     - −150.000
   * - ``cross_coupled_pair_l``
     - B
     - +150
     - −150.000
   * - ``cross_coupled_pair_s``
     - A
     - +105
     - +105.000
   * - ``cross_coupled_pair_m``
     - A
     - −105
     - −105.000
   * - ``cross_coupled_pair_l``
     - B
     - −105
     - +105.000

Every shift came back to within 0.001 uV, and the 105 uV shifts read past the limit on their own side. The sizes left unshifted, and the schematic with no source added, read below 1e−8 uV. The same tests show that a deck without one size's cell netlist, or with that netlist cut in half, fails and prints no figure. A size with the gate of A or of B tied to S, or with the gate of A driven against its own net, prints no figure, and the run ends with exit status 1. A gate that follows its net at a hundredth of the step still prints.

The schematic run gave 481, 1036 and 2392 uS and 60.2, 128.0 and 317.8 uA at tt, 2 to 5 % above the extracted netlists. With every wiring resistor of the extracted netlists set to 1 mOhm, the bench at tt on those netlists gave 62.0, 131.6 and 327.1 uA, about 3 % above the schematic run, so the wiring resistance lowers the extracted currents by 5 to 7 %.

What the extraction leaves out
==============================

The extraction carries wire and contact resistance, wire capacitance and the drawn source and drain areas. It carries no stress from the diffusion's length or the trench, no well proximity and no process gradient, so the figure shows only that the routing and the two placements of the cross wire keep the halves equal. Random mismatch is not part of this row. At this length it is large. In ``signoff sim signoff/primitives_sky130.toml cross_coupled_pair --corner tt --samples 40`` the figure's standard deviation over the samples was 33.6, 15.5 and 8.0 mV for the three sizes.

SG13G2
======

The same generator draws the pair on SG13G2 at the kit's minimum length of 0.13 um, with the kit's ``nmos`` PCells of one gate as fingers, placed inside the klayout program. The heads keep 0.275 um from the diffusion, and 0.375 um at the s size, where the drain tracks stand beyond the 0.5 um row, so that the cross wires' Metal2 keeps its spacing to the drain columns. The middle gap also holds both shared heads' Metal2 pads, grown towards each other to the kit's least Metal2 area of 0.144 um2.

.. list-table::
   :header-rows: 1

   * - Cell
     - Finger W x L (um)
     - Gate area per device (um2)
     - Cell area (um2)
     - Wiring capacitance (fF)
   * - ``cross_coupled_pair_s``
     - 0.5 x 0.13
     - 0.26
     - 32.4
     - 7.1
   * - ``cross_coupled_pair_m``
     - 1.0 x 0.13
     - 0.52
     - 35.8
     - 7.9
   * - ``cross_coupled_pair_l``
     - 2.0 x 0.13
     - 1.04
     - 47.0
     - 11.7

Areas, wiring capacitances and figures are those of ``signoff run signoff/primitives_sg13g2.toml`` at commit 482760b, which ended in SIGNOFF PASS with all 21 SG13G2 cells. The imbalance was −0.64 to −1.10 uV over the five corners and three sizes, the largest −1.10 uV for ``cross_coupled_pair_s`` at ss, which leaves 98.9 uV of margin to the ±100 uV limit. It is not at the numerical floor as on SKY130, because the PCells are placed unturned: the project's own shapes map onto each other under the half turn, but the inside of each PCell does not. The transconductance at tt was 344, 749 and 1653 uS at 32, 72 and 165 uA.

