====================================
Resistor string (SKY130)
====================================

The resistor string is eight equal sky130_fd_pr__res_high_po segments in series between a low end T0 and a high end T8, with a port on each of the nine nodes. The flash quantizer takes its thresholds from the seven taps T1 to T7. The segments stand in one row with a dummy segment at each end, both ends of each dummy tied to VSS, and a p-tap ring on VSS closes around the cell.

Ports
=====

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - T0, T8
     - met2
     - Low and high ends of the string
   * - T1 to T7
     - met2
     - Taps; segment k lies between T(k − 1) and T(k)
   * - VSS
     - met1
     - Tap ring, dummy segments and substrate

Sizes
=====

.. list-table::
   :header-rows: 1

   * - Cell
     - Segment W x L (um)
     - Body area per segment (um2)
     - Segment resistance at tt (kOhm)
     - Cell area (um2)
     - Wiring capacitance (fF)
   * - ``resistor_string_s``
     - 0.35 x 2.0
     - 0.70
     - 2.95
     - 104.5
     - 12.1
   * - ``resistor_string_m``
     - 0.69 x 4.0
     - 2.76
     - 2.41
     - 167.1
     - 13.7
   * - ``resistor_string_l``
     - 1.41 x 8.0
     - 11.28
     - 2.12
     - 339.9
     - 19.4

W is one of the kit's fixed res_high_po widths, and L is the length of the segment's body marker, which is the model's L. The segment resistance is 0.1 V over the string current of the schematic bench at tt, that is the model's body and end resistance at 0.1 V a segment. Areas and wiring capacitances are those of ``signoff run signoff/primitives_sky130.toml`` at commit b1c3e2c, which ended in SIGNOFF PASS. The wiring capacitance is the sum of all capacitors in the extracted netlist of that run. The sizes live in ``snalt/sizing/primitives.py``, and the table writes each size's body area and kit model into the parameter file.

The device
==========

``snalt/devices/sky130.py`` draws each segment with ``res_high_po``. The body is poly under the kit's resistor marker (66/13), W wide and L long. At each end a head of poly reaches 2.08 um beyond the marker and holds the kit's resistor contacts: licon slots 0.19 um wide and 2.0 um long, one for each 0.71 um of width, starting at the marker's edge. li covers the slots, a column of mcons sits on each slot, and one first-metal pad covers each head's mcons. rpm and psdm cover the poly with 0.2 um to spare and npc with 0.095 um. A width outside the kit's set (0.35, 0.69, 1.41, 2.85 and 5.73 um), a width off the 5 nm grid and a length under 0.5 um are refused with an error that names the allowed widths. Magic extracts the drawn segments as the kit's res_high_po models of their width, with the drawn L.

Layout
======

The segments stand side by side, 0.48 um apart, running along y. Odd segments run upwards and even segments downwards, so each node after an odd segment is at the top and each node after an even one at the bottom. Each head rises or drops on first metal to a met2 track of its node, with one via1, and the label of each node sits on its track. The tracks are packed three deep above and three deep below the row. The rpm covers the whole row at once, because the gap between segments is narrower than rpm's spacing, and psdm covers the whole inside of the ring. The ring keeps 0.48 um from the resistor poly.

The segments are not in slot order. Segment 1 is in slot 2, counted from the left, and segments 2 to 8 in slots 7, 1, 3, 4, 6, 0 and 5. Under a linear gradient that makes the resistance of slot s proportional to 1 + g (s − 3.5), tap k moves by g P_k / 8 of the span, where P_k is the sum of s − 3.5 over the slots of segments 1 to k.

.. list-table::
   :header-rows: 1

   * - Tap
     - T1
     - T2
     - T3
     - T4
     - T5
     - T6
     - T7
   * - P_k, slot order
     - −3.5
     - −6
     - −7.5
     - −8
     - −7.5
     - −6
     - −3.5
   * - P_k, this order
     - −1.5
     - +2
     - −0.5
     - −1
     - −0.5
     - +2
     - −1.5

In both orders each tap moves by exactly as much as its mirror tap, T(8 − k), so the thresholds stay symmetric about the middle. The chosen order, found by trying every order of eight slots, moves no tap by more than a quarter of what slot order moves its middle tap, and it needs three tracks on each side. No order with that property does better than a largest P_k of 2. The price is longer links: the wire from one segment to the next spans 5, 6, 2, 1, 2, 6 and 5 slots, where slot order needs one slot each. The extraction carries the wiring's resistance, so its effect is in the figure below.

Tap error
=========

The ``resistor_string`` testbench (``xschem/sky130/tb_resistor_string.sch``) holds T0 at VDD/2 − 0.4 V and T8 at VDD/2 + 0.4 V with ideal sources, the 0.8 V span of the flash quantizer's eight 100 mV steps, and leaves the taps open. It prints ``tap_error_pct``, the tap furthest from its ideal fraction k/8 of the span between the end ports, signed, in percent of the span, and ``current_ua``, the string current. A size whose span can't be read prints no figure, and the run ends with exit status 1. The limit is ±0.1 % at every size and corner.

In the same run at commit b1c3e2c, on the extracted netlists with wire and contact resistance, the figures were these.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``resistor_string_s``
     - ``resistor_string_m``
     - ``resistor_string_l``
   * - tt, sf, fs
     - +0.0052 %
     - +0.0079 %
     - +0.0106 %
   * - ss
     - +0.0045 %
     - +0.0067 %
     - +0.0089 %
   * - ff
     - +0.0059 %
     - +0.0093 %
     - +0.0126 %

The sf and fs corners set only the transistors, so the strings give the figures of tt there. The string current was 33.3, 40.9 and 46.6 uA at tt, 29.0 to 39.2 uA at ss and 38.4 to 55.4 uA at ff. At every size and corner the worst tap was T3, which ends the first three segments and so carries the wiring of the two long links between segments 1 and 3.

The figure was compared once with a hand calculation at tt. The extracted wiring network of each size (its resistors off VSS, 90, 104 and 107 of them) was solved by nodal analysis with each segment replaced by its resistance from the table above and the ends held at the bench's voltages. The calculation gave +0.00516, +0.00789 and +0.01063 % at T3 against the simulated +0.00516, +0.00789 and +0.01063 %, within 0.1 % of the figure at every size. The segment resistance of the table comes from the schematic run, in which the model applies its voltage and temperature coefficients. The model's nominal constants alone, a body of 230 to 1112 Ohm per um and one end of 255 to 590 Ohm, give 1.2 to 4.7 % less, which would move the calculated figures by as much.

The extraction carries no process gradient, so the order of the slots does not show in the figure. Random mismatch is not part of the row. In ``signoff sim signoff/primitives_sky130.toml resistor_string --corner tt --samples 40`` the standard deviation of the printed figure over the samples was 0.91, 0.43 and 0.17 % for the three sizes, so a flash whose thresholds must hold to 0.1 % of the span needs a larger segment than ``resistor_string_l``, or trimming.

Layout check
============

The resistor string declares its ring and its row of segments for the layout check, with the row's kind set to resistor. The check then finds the segments as poly under the resistor marker, splits the poly of the two heads at the marker, and requires both ends of each dummy segment on the ring's net, as it requires a dummy finger's gate, source and drain. Its tests remove each end dummy and lift one head of a dummy off its li, on all three sizes. A planted fault in ``signoff/primitives_sky130.toml`` leaves out the left dummy segment of every string, and signoff checks in each run that the layout check reports it.

SG13G2
======

On SG13G2 the segments are the kit's ``rppd`` PCells, placed inside the klayout program with ``b=0``, and the schematic gives each as ``rppd`` with its W and L and its body on VSS. Each PCell head's Metal1 gets a row of Via1 and a Metal2 pad, grown along the string to the kit's least Metal2 area. The bodies stand 0.36 um apart. A probe of the kit, recorded in the issue that planned this work, found that gaps from 0.40 to 0.70 um fail the pSD, SalBlock and EXTBlock rules at the heads, where those layers neither merge nor keep their spacing, while 0.30, 0.36 and 0.82 um pass. The ring keeps 0.48 um from the resistor poly, and pSD covers the whole inside of the ring. The layout check finds the segments by the kit's PolyRes layer.

.. list-table::
   :header-rows: 1

   * - Cell
     - Segment W x L (um)
     - Body area per segment (um2)
     - Cell area (um2)
     - Wiring capacitance (fF)
   * - ``resistor_string_s``
     - 0.5 x 4.0
     - 2.0
     - 98.7
     - 13.9
   * - ``resistor_string_m``
     - 1.0 x 8.0
     - 8.0
     - 199.1
     - 26.3
   * - ``resistor_string_l``
     - 2.0 x 16.0
     - 32.0
     - 531.1
     - 63.9

In ``signoff run signoff/primitives_sg13g2.toml`` at commit 482760b, which ended in SIGNOFF PASS, ``tap_error_pct`` was +0.0050 to +0.0061 % for ``_s``, +0.0064 to +0.0080 % for ``_m`` and +0.0104 to +0.0130 % for ``_l`` over the five corners, the largest at ff, which leaves 0.087 % of margin to the ±0.1 % limit. The string current was 45.0, 46.4 and 47.0 uA at tt, so each segment is about 2.1 kOhm. The sf and fs corners set only the transistors and give the figures of tt.

