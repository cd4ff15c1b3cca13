====================================
Cascode current mirror (SKY130)
====================================

The cascode mirror is an NMOS current mirror of sky130_fd_pr__nfet_01v8 devices with one reference branch and one or eight outputs. Each branch is a mirror device with a cascode device on top. The reference branch is diode-connected twice: the current you feed into IN flows down through the reference cascode, whose gate and drain are IN, into the reference mirror device, whose gate and drain are the common mirror gate G. Every output's cascode has its gate on IN and its drain on the output pin, and every output's mirror device has its gate on G. The sources and the substrate are on VSS, and a p-tap ring on VSS closes around the cell.

The flash quantizer biases each of its eight comparators from one output of ``cascode_mirror_l``.

Ports
=====

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - IN
     - met2
     - Reference current input, sunk into the cell; the cascode gates
   * - OUT1 to OUTn
     - met2
     - Output currents, sunk into the cell, one track for each output
   * - VSS
     - met1
     - Mirror sources, tap ring, dummies and substrate

The mirror gate G and each output's middle nodes are inside the cell and have no port.

Sizes
=====

Each device, mirror or cascode, has four fingers of the given W, in two units of two fingers. The mirror devices have L = 1.0 um and the cascodes L = 0.5 um.

.. list-table::
   :header-rows: 1

   * - Cell
     - Outputs
     - Finger W (um)
     - Mirror gate area per device (um2)
     - Cell area (um2)
     - Wiring capacitance (fF)
   * - ``cascode_mirror_s``
     - 1
     - 0.5
     - 2.0
     - 104.6
     - 9.0
   * - ``cascode_mirror_m``
     - 1
     - 1.0
     - 4.0
     - 121.9
     - 10.8
   * - ``cascode_mirror_l``
     - 8
     - 1.0
     - 4.0
     - 600.2
     - 76.9

The areas are those of ``signoff run signoff/primitives_sky130.toml`` at commit 3a5d587, in which DRC (KLayout and Magic), LVS and extraction passed for all three sizes. The wiring capacitance is the sum of all capacitors in the extracted netlist of that run. In ``cascode_mirror_l`` the capacitance on each pin grows with the length of its track: 15.5 fF on IN, 21.1 fF on the internal gate G, and 3.5 to 13.2 fF on OUT1 to OUT8. The sizes live in ``snalt/sizing/primitives.py`` with the output count and the cascode length of each size. A size with another output count needs a schematic of its own, ``xschem/sky130/cascode_mirror_<outputs>.sch``, and a symbol; the netlisting stops with an error when the schematic draws a different number of outputs.

Operating range
===============

With both reference devices diode-connected, IN sits two gate-source voltages above VSS. In the ``cascode_mirror`` bench on the extracted netlists of the run above, IN sat at 1.46 to 1.67 V over the five corners and the three sizes at 2.5 uA per um of device width, that is 5 uA for ``_s`` and 10 uA for ``_m`` and ``_l``. At ss, with VDD at 1.62 V, that leaves 0.07 V for whatever feeds IN from VDD, which an ideal source tolerates and a transistor current source does not. This is listed as a miss in ``tests/misses.txt``.

Each output needs about one gate-source voltage plus the cascode's saturation voltage. A dc sweep of the output of the ``cascode_mirror_m`` schematic netlist at 10 uA, made once outside CI, kept the output within 0.1 % of the input current above 0.89 to 0.90 V and within 0.5 % above 0.74 V, at tt, ss and ff alike.

The outputs sink current, as the reference does. The comparator's IBIAS pin also sinks its 10 uA, so an output can't feed it directly; the flash quantizer needs a PMOS stage between them, or a PMOS form of this mirror. This too is listed in ``tests/misses.txt``.

Layout
======

The mirror devices sit in one row at the bottom and the cascodes in a row of their own above it, each cascode unit centred over its mirror unit. Along the rows the reference's two units sit in the middle and each output's two units sit at mirrored places on either side, output 1 nearest the middle, so every branch has its centroid at the cell's centre. Each unit is two fingers on a diffusion of its own, with the drain (mirror) or the source (cascode) in the middle, and each row ends in a dummy finger on its own diffusion with gate, source and drain tied to VSS.

- The mirror gates meet on an li strap below the mirror row, and the cascode gates on an li strap between the rows.
- The middle node of each unit runs on one met1 line from the mirror drain to the cascode source. The reference's line also lands on the G strap.
- The two units of an output are joined only at the output, so the schematic draws each output as two stacks, A and B, whose middle nodes are apart. Both carry the same current by symmetry, so nothing flows between them.
- Each branch's cascode drains rise to a met2 track of its own above the cascode row, IN lowest and the outermost output highest. The reference cascode's drains also reach down to the IN strap.
- The mirror sources drop to a 1 um met2 bus below the G strap, with three via1s on each source column, and the bus runs out to both sides of the ring, with three via1s on each.

Ratio error
===========

The ``cascode_mirror`` testbench (``xschem/sky130/tb_cascode_mirror.sch``) feeds an ideal current of 2.5 uA per um of device width from VDD into IN, through a 0 V source that reads it. Every output is held at VDD − 0.4 V through its own 0 V source, which reads its current. That voltage keeps each output's cascode saturated at every corner and leaves the outputs 0.03 to 0.33 V below IN. The bench prints ``ratio_error_pct``, the output furthest from its ideal ratio of 1 to the measured input current, signed, in percent, and also ``input_v`` and ``iref_ua``. A size with an output whose current can't be read prints no figure, and the run ends with exit status 1. The limit is ±0.5 % at every size and corner.

In the same run at commit 3a5d587, on the extracted netlists with wire resistance, the figures were these.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``cascode_mirror_s``
     - ``cascode_mirror_m``
     - ``cascode_mirror_l``
   * - tt
     - −0.011 %
     - −0.012 %
     - +0.153 %
   * - ss
     - −0.032 %
     - −0.027 %
     - +0.111 %
   * - ff
     - +0.003 %
     - +0.003 %
     - +0.200 %
   * - sf
     - −0.003 %
     - −0.005 %
     - +0.160 %
   * - fs
     - −0.019 %
     - −0.019 %
     - +0.146 %

The schematic of the same bench gives −0.014, −0.016 and −0.016 % at tt, which is the outputs' lower drain voltage seen through the cascode. In ``cascode_mirror_l`` the outermost output carries the most, because the source bus is tied to the ring at both ends and sinks the current of 36 fingers along its length, so the sources at its middle, where the reference sits, rise furthest.

The figure of ``cascode_mirror_l`` was compared once with a hand calculation at tt. The VSS resistor network of the extracted netlist (2,399 resistors, ring, bus and contacts) was solved with each mirror finger's current of 2.5 uA injected at its source terminal and the VSS port held at 0 V. Each branch's source and body rises were averaged over its four fingers, and each output's current change against the reference was taken as gm/Id times the difference of the source rises, plus gmb/Id times the difference of the body-to-source changes. The small-signal values came from a schematic run of the bench (gm/Id of 12.05 /V and gmb/Id of 2.76 /V for one output half). The reference's sources rose 0.895 mV and those of OUT8 0.825 mV, which gives +0.170 % for OUT8. With the schematic's −0.016 % added, the calculation gave +0.154 % against the simulated +0.153 %, within 1 %.

The extraction carries wire and contact resistance but no process gradient or stress, so the figure shows only that the routing keeps the branches equal. Random mismatch is not part of the row. In ``signoff sim signoff/primitives_sky130.toml cascode_mirror --corner tt --samples 40`` the standard deviation of the printed figure over the samples was 6.3 % for ``_s`` and 4.0 % for ``_m``, and 6.6 % for the worst of the eight outputs of ``_l``. At gm/Id of 12 /V each mV of threshold difference moves an output by about 1.2 %, so a flash that needs its comparator currents closer than that needs longer or wider mirror devices.

SG13G2
======

The same generator draws the mirror on SG13G2 with the sizes of SKY130, each finger one of the kit's ``nmos`` PCells, placed inside the klayout program. IN sits at 0.71 to 0.83 V there, since the kit's thresholds are lower. The SG13G2 bench holds every output at its size's IN voltage through a unity voltage source, so the cascodes' drains sit where the reference's does: with the outputs at VDD − 0.4 V, as on SKY130, a first run gave −0.21 % at ss and +0.47 % at ff from the cascodes' output resistance alone, even for the one-output sizes, too close to the limit to show the layout.

.. list-table::
   :header-rows: 1

   * - Cell
     - Outputs
     - Finger W (um)
     - Cell area (um2)
     - Wiring capacitance (fF)
   * - ``cascode_mirror_s``
     - 1
     - 0.5
     - 104.2
     - 9.7
   * - ``cascode_mirror_m``
     - 1
     - 1.0
     - 122.2
     - 11.4
   * - ``cascode_mirror_l``
     - 8
     - 1.0
     - 617.2
     - 100.9

In ``signoff run signoff/primitives_sg13g2.toml`` at commit 482760b, which ended in SIGNOFF PASS, ``ratio_error_pct`` was +0.0008 to +0.0011 % for ``_s``, +0.0016 to +0.0025 % for ``_m`` and +0.059 to +0.095 % for ``_l`` over the five corners, the largest at ff, which leaves 0.405 % of margin to the ±0.5 % limit. As on SKY130, the outermost output of ``_l`` carries the most, from the source bus.

