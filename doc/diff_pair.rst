====================================
Differential pair (SKY130)
====================================

The differential pair is two sky130_fd_pr__nfet_01v8 devices, A on INP and B on INN, drawn in common centroid. Each device has four fingers in two crossed rows, ABBA above and BAAB below, so both devices share one centroid in x and in y. Each row ends in a dummy finger on its own diffusion, with gate, source and drain tied to VSS, and a p-tap ring on VSS closes around the cell.

Ports
=====

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - INP, INN
     - met1
     - Gates of A and B
   * - DP, DN
     - met1
     - Drains of A and B
   * - TAIL
     - met2
     - Common source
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
   * - ``diff_pair_s``
     - 0.5 x 0.5
     - 1.0
     - 35.9
     - 6.5
   * - ``diff_pair_m``
     - 1.0 x 0.5
     - 2.0
     - 43.5
     - 7.7
   * - ``diff_pair_l``
     - 2.5 x 0.5
     - 5.0
     - 66.0
     - 11.1

``diff_pair_l`` has the gate area of the comparator's input pair, at least 4.5 um2 for each device.

Layout
======

The layout is symmetric under a half turn about its centre with A and B exchanged. The gate straps run on li above, below and between the rows, and each gate reaches its pin through one met1 line over a gate of the other device, the same for both. The drains are joined on met2 tracks over the rows and on met1 connectors over the dummies, DP on the left and DN on the right. The tail columns run on met1 through both rows and meet on one met2 track between them. Gate contacts sit 0.25 um clear of the diffusion, so that the li straps keep their spacing to the source and drain columns.

Systematic offset
=================

The ``diff_pair`` testbench loads each size with 20 kOhm from VDD to each drain and sinks 40 uA from TAIL, with the inputs at a 0.9 V common mode. It prints the input INP − INN at which v(DP) = v(DN) as ``offset_uv``. The limit is ±100 uV at every size and corner.

For each size the bench first sweeps ±20 mV in 1 mV steps. A balance outside that span, which random mismatch can give ``diff_pair_s``, is found by widening the span to ±100 mV, ±500 mV and ±1.8 V in 40 steps each. The two sweep points about the crossing are then swept in 10 uV steps, after a sweep in 100 steps where they lie more than 2 mV apart. A size with no crossing within ±1.8 V prints no figure, and the run ends with exit status 1, which voids it. In ``signoff sim signoff/primitives_sky130.toml diff_pair --corner tt --samples 40`` every sample gave a figure, and the widest was one sample of ``diff_pair_s`` at −27.8 mV. The bench's own tests plant 40 mV offsets of both signs and read them back within 2 uV.

In ``signoff run signoff/primitives_sky130.toml`` at commit d1b8198, and again at commit 79ea378 after the ring moved onto the shared ``ptap_ring`` generator, the extracted netlists with wire resistance gave offsets below 0.0001 uV at all five corners and all three sizes, which is the numerical floor of the sweep. A source of 150 uV in series with one gate moves the figure by 150.000 uV in the bench's own test, so the bench does see an offset of that size.

The extraction carries wire resistance and capacitance and the drawn source and drain areas. It carries no stress from the diffusion's length or the trench, no well proximity and no process gradient, so the figure shows only that the routing keeps the two halves equal. Random mismatch is not part of this row.

SG13G2
======

The same generator draws the pair on SG13G2, where each finger is one of the kit's ``nmos`` PCells of one gate, placed inside the klayout program. The fingers of a row share one diffusion, each finger's right contact column lying on the next one's left column, and the dummies stand on diffusions of their own, 0.21 um away. The gate contact heads, the routing and the p-tap ring are drawn by the project's code, on Cont, Metal1, Via1, Metal2, Via2 and Metal3 where SKY130 uses licon, li, mcon, met1, via1 and met2. The schematic gives each device as one ``sg13_lv_nmos`` with the width of all four fingers and ``ng=4``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Finger W x L (um)
     - Gate area per device (um2)
     - Cell area (um2)
     - Wiring capacitance (fF)
   * - ``diff_pair_s``
     - 0.5 x 0.5
     - 1.0
     - 35.3
     - 7.6
   * - ``diff_pair_m``
     - 1.0 x 0.5
     - 2.0
     - 43.2
     - 8.5
   * - ``diff_pair_l``
     - 2.5 x 0.5
     - 5.0
     - 66.7
     - 13.5

Areas and wiring capacitances are those of ``signoff run signoff/primitives_sg13g2.toml`` at commit 701e799, in which DRC, LVS and extraction passed for all twelve SG13G2 cells. The SG13G2 bench holds the inputs at a 0.6 V common mode and widens its search to 1.2 V at most, with the loads and tail of the SKY130 bench. In the same run the offsets were below 0.0001 uV at all five corners and all three sizes, the largest 0.000052 uV for ``diff_pair_l`` at ss, which is the numerical floor of the sweep.

