=====================
Threshold mismatch fit
=====================

The comparator is sized from A_VT values that the project fits from the kits' own mismatch models, never from a planning value. ``make`` runs the fit for both kits, so every build fits A_VT again from the models under ``$PDK_ROOT``.

.. code-block:: sh

   python3 -m snalt.sizing.avt sky130
   python3 -m snalt.sizing.avt sg13g2

Each command writes ``build/sizing/<kit>/avt.json``, which the sizing code reads, and ``build/sizing/<kit>/avt_samples.json``, the raw figures of every sample.

Pair sweep
==========

The testbench ``xschem/<kit>/tb_avt.sch`` holds twelve instances of ``avt_pairs``, each an NMOS pair and a PMOS pair of one size. The sizes are finger widths of 0.5, 1 and 2 um with 1 to 8 fingers, at L = 0.5 um and at the kit's minimum length (0.15 um on SKY130, 0.13 um on SG13G2). One device spans 0.5 to 16 um of W, which is a factor of 32 in gate area at each length.

Every drain is held at VDD/2, and one dc sweep takes V_GS of every device from 0.1 VDD to 0.8 VDD in 2 mV steps. For each pair the bench prints these figures of one mismatch draw.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``dvgs_mv``
     - V_GS of device A minus V_GS of device B at equal drain currents, in moderate inversion
   * - ``vgs_a``, ``vgs_a_step``
     - V_GS of A at that current and at 1.01 times it, for gm/Id
   * - ``di_pct``
     - (I_A − I_B) over their mean at V_GS = 0.75 VDD, in strong inversion
   * - ``id_a``, ``id_a_step``
     - I_D of A there and 1 mV higher, for gm/Id

The moderate-inversion current is 1 uA per square of W/L for the NMOS of both kits, 0.2 uA per square for the SKY130 PMOS and 0.3 uA per square for the SG13G2 PMOS, which puts gm/Id near 15 /V at tt. For a PMOS the bench uses V_SG, so the signs of both types agree. The fit runs the bench at tt with 40 fixed seeds (1 to 40), one ngspice thread a run and as many runs at once as the machine has cores (``SNALT_JOBS`` sets fewer). A sample that fails or prints no figure stops the fit with its seed named.

A first form of the bench servoed each gate to the current with a controlled source. On SG13G2 it settled in 9 of the 240 short NMOS pair-samples on a second balance near −10 V, where the drain leaks through the gate, so the bench now reads each device's V_GS off a sweep. A test keeps the servo as a second simulation of one pair: at seed 7 the sweep gives 20.8015 mV for the smallest SKY130 NMOS pair at L = 0.5 um and the servo 20.7973 mV, and the two must agree within 0.01 mV.

Fit
===

Each device type and length is fitted on its own as in the thesis's equation 4.8,

.. math::

   \sigma^2(\Delta V_T) = \frac{A_{VT}^2 F^2}{W L} + B^2

with W L the gate area of one device of the pair. The variances are weighted by the fitted variance, 2σ⁴/(n − 1) at the fitted σ, because weighting by each size's own sample variance pulls A_VT low. F is 1 except where the kit's card needs a term that the plain form lacks.

SKY130's ``nfet_01v8`` multiplies its threshold mismatch by (0.035·7/w + 0.965)(0.001·56/(w l) + 0.999), with w and l those of one finger, so a narrow finger matches worse than its area says. The landed cross-coupled pair shows it: its sigma falls as 1/W at L = 0.15 um. The fit reads that factor from the card, divides it by its value for a wide finger, and uses it as F, so A_VT is the figure of a wide finger. Without it the SKY130 NMOS at L = 0.15 um fits a floor below zero, and a test keeps that case. A free scale (1 + k/w) was tried first and traded off against B. The PMOS card and the SG13G2 cards have no such factor.

A fit fails when its chi-square lies beyond the 99.9 % point of its degrees of freedom, when a variance term lies below zero by more than 3.09 standard errors (the 99.9 % point), when A_VT fits to zero, and on fewer than four sizes, an area span under 16, any sample count but 40, or a missing, garbled or non-numeric figure. A floor that fits below zero by less than that is what a true zero floor gives about half the time, so it is held at zero and the fit is made again. The interval of A_VT is the 90 % interval from the fit's covariance. Note that the floor's estimate has a heavier lower tail than a normal one: in 4000 synthetic fits of a correct model with a small floor, 0.25 to 0.65 % of groups failed as below zero, not the 0.1 % that the limit implies.

A_β comes from the same samples. At equal currents ΔV_GS = ΔVT − δβ/g₁ and at equal V_GS ΔI/I = δβ − g₂ ΔVT, with g₁ and g₂ the gm/Id of the moderate and strong points, so each sample gives δβ = (ΔI/I + g₂ ΔV_GS)/(1 − g₂/g₁). It is fitted in the same form without F. Nothing downstream reads A_β, so a poor fit of it is written as a note rather than failed.

Results
=======

These figures are those of the build at commit 9c7fb0b, 40 samples a size at tt.

.. list-table::
   :header-rows: 1

   * - Kit
     - Device
     - L (um)
     - A_VT (mV um)
     - 90 % interval
     - B (mV)
     - Extra term
     - Chi-square (dof, 99.9 % point)
     - A_β (% um)
   * - SKY130
     - nfet
     - 0.15
     - 5.95
     - 5.30 to 6.53
     - 4.57
     - narrow-finger factor
     - 2.84 (4, 18.47)
     - 0.36, see below
   * - SKY130
     - nfet
     - 0.5
     - 5.10
     - 4.69 to 5.47
     - 0
     - narrow-finger factor
     - 1.13 (5, 20.52)
     - 0.20
   * - SKY130
     - pfet
     - 0.15
     - 6.91
     - 6.37 to 7.42
     - 0
     - none
     - 2.10 (5, 20.52)
     - 0.13, see below
   * - SKY130
     - pfet
     - 0.5
     - 8.43
     - 7.50 to 9.26
     - 0.34
     - none
     - 2.40 (4, 18.47)
     - 0.10
   * - SG13G2
     - nfet
     - 0.13
     - 5.05
     - 4.32 to 5.69
     - 4.90
     - none
     - 10.54 (4, 18.47)
     - 0.61
   * - SG13G2
     - nfet
     - 0.5
     - 5.13
     - 4.73 to 5.51
     - 0
     - none
     - 3.80 (5, 20.52)
     - 0.83
   * - SG13G2
     - pfet
     - 0.13
     - 3.19
     - 2.84 to 3.51
     - 0.16
     - none
     - 3.13 (4, 18.47)
     - 0.43
   * - SG13G2
     - pfet
     - 0.5
     - 3.16
     - 2.91 to 3.39
     - 0
     - none
     - 10.31 (5, 20.52)
     - 0.55

A floor of 0 was held at zero. On SKY130 the NMOS A_VT is that of a wide finger, and a 2 um finger at L = 0.5 um, as the input pair uses, matches as A_VT = 6.07 mV um. The SG13G2 NMOS floor of 4.9 mV at L = 0.13 um does not shrink with area, so it sets a lower limit to any latch sigma at that length. The card's absolute spreads of length and width (2 nm and 4 nm a device) are the terms that do not scale with area, but the run did not separate which of them sets the floor.

SKY130's card has no current-factor term, so its A_β is only what the threshold term leaves in the two-point separation. Two of its fits miss the 99.9 % point (the NMOS at L = 0.15 um also fits a floor below zero, so it is fitted without one), and the fit's notes in ``avt.json`` say so. SG13G2's card gives each device a current-factor spread of 0.5 % um (NMOS) and 0.33 % um (PMOS) over the square root of W L, so a pair has 0.71 and 0.47 % um, near the fitted 0.61 to 0.83 and 0.43 to 0.55 % um.

.. figure:: figures/avt_sky130.png

   Sigma of ΔVT against 1/sqrt(W L) on SKY130, with the fitted line of each length and finger width.

.. figure:: figures/avt_sg13g2.png

   The same on SG13G2.

Both plots are drawn by the fit with matplotlib from the samples of the last build: ``make avt-plots``.

Cross-checks
============

The fit command runs both cross-checks after every fit and fails when one misses.

**Hand calculation from the card.** At one size for each device type (8 fingers of 1 um at L = 0.5 um), the card's threshold term alone gives a pair sigma that must agree with the fit within 3.29 of the fit's own standard errors. On SG13G2 each device has ``sg13g2_lv_nmos_delvto_mm`` (3.9 mV um) or ``sg13g2_lv_pmos_delvto_mm`` (2.2 mV um) over the square root of W L, and a pair √2 times that. The installed SKY130 card carries threshold mismatch only: ``sw_mm_vth0`` of each device (3.356 mV um NMOS, 5.856 mV um PMOS) over the square root of W L, which on the NMOS is multiplied by the length factor 0.008·8/l + 0.992 and the narrow-finger factor. The card's oxide thickness mismatch line is commented out, and no other parameter is drawn per device. The SKY130 hand value is therefore exact for the threshold term, but it is approximate as a figure of ΔV_GS, because the measured ΔV_GS also carries what a threshold shift does to mobility in the model. Both hand values leave out the current factor, which adds about 1 % to ΔV_GS in moderate inversion on SG13G2.

.. list-table::
   :header-rows: 1

   * - Kit
     - Device
     - Card (mV)
     - Fit (mV)
     - Allowed difference (mV)
   * - SKY130
     - nfet
     - 3.573
     - 3.554
     - 0.541
   * - SKY130
     - pfet
     - 4.141
     - 4.227
     - 0.882
   * - SG13G2
     - nfet
     - 2.758
     - 2.566
     - 0.390
   * - SG13G2
     - pfet
     - 1.556
     - 1.581
     - 0.241

**The landed diff pair.** A separate run of 40 samples (seeds 1001 to 1040) of ``diff_pair_s``, ``_m`` and ``_l`` from their schematic netlists, in ``xschem/<kit>/tb_avt_diff_pair.sch`` at the same current density, must give sigmas within the two-sided 99.9 % band of a 40-sample sigma about what the fit gives at each size. That band runs from 0.65 to 1.38 times the fitted sigma, so it catches a factor of 2, while a 90 % band would fail a correct fit one time in ten.

.. list-table::
   :header-rows: 1

   * - Kit
     - Cell
     - Measured (mV)
     - Fit (mV)
     - 99.9 % band (mV)
   * - SKY130
     - ``diff_pair_s``
     - 10.51
     - 9.41
     - 6.08 to 13.02
   * - SKY130
     - ``diff_pair_m``
     - 6.03
     - 5.03
     - 3.25 to 6.96
   * - SKY130
     - ``diff_pair_l``
     - 2.39
     - 2.62
     - 1.70 to 3.63
   * - SG13G2
     - ``diff_pair_s``
     - 5.33
     - 5.13
     - 3.32 to 7.11
   * - SG13G2
     - ``diff_pair_m``
     - 4.05
     - 3.63
     - 2.35 to 5.02
   * - SG13G2
     - ``diff_pair_l``
     - 2.28
     - 2.30
     - 1.48 to 3.18

gm/Id tables
============

``python3 -m snalt.sizing.gmid <kit>`` sweeps one device of each type, 1 um wide with one finger, at L = 0.5 um and the kit's minimum length, at every corner of the locked comparator limits, with V_DS = VDD/2. It writes ``build/sizing/<kit>/gmid.json`` with drain current, current density, gm/Id, Cgg and gds a um of width, and the threshold, against V_GS (V_SG for a PMOS). Cgg includes the overlaps, which neither model counts in its own ``cgg``. Note that BSIM4 gives gm between its internal nodes, so on SKY130 gm/Id at the terminals is about 1 % lower at 12 /V. A test compares one point of each table with a separate ``.op`` run.

Preamplifier
============

``python3 -m snalt.sizing.comparator <kit>`` sizes the preamplifier alone and writes ``build/params/comparator_<kit>.json``. It reads the fit at L = 0.5 um, the gm/Id tables, and the load resistor's resistance at every corner from one long resistor of the kit, and no operating point of the comparator's schematic.

1. The input pair takes the fewest quads of 2 um fingers at L = 0.5 um whose pair sigma is at most 2.5 mV, its share of the total 3.7 mV.
2. Its current a side is the current density at gm/Id = 15 /V (SKY130) or 13 /V (SG13G2) at tt, times its width.
3. Each load is a poly resistor (res_high_po 1.41 um wide, rppd 1 um wide) for the middle of the gain band at tt, 4.5 or 3.3.
4. The tail current is held over corners by its mirror, so the gain and output common mode at each corner follow from gm/Id at the same current density and the resistor's corner.
5. The cascode has half the pair's fingers, to keep drain overlap off the outputs, and the headroom left at ss above both saturation voltages (the larger of 2/(gm/Id) and 4 kT/q) must be at least 50 mV.

The command fails naming the first budget that does not close, and a value that is not a number fails its budget. Only the gain at tt is budgeted, and note that the SG13G2 gain falls to 2.84 at ss, below the band, which the latch's offset split must carry. The latch's budgets (offset split, settling, supply current, the tail at the slow and cold crossing) come with the latch study.

.. list-table::
   :header-rows: 1

   * - Quantity
     - SKY130
     - SG13G2
     - Budget
   * - Input pair
     - 8 × 2 um / 0.5 um
     - 8 × 2 um / 0.5 um
     -
   * - Input pair sigma
     - 2.14 mV
     - 1.81 mV
     - at most 2.5 mV
   * - Current a side
     - 41.4 uA
     - 75.2 uA
     -
   * - Load at tt
     - 7.25 kOhm
     - 3.38 kOhm
     -
   * - Gain at tt
     - 4.50
     - 3.30
     - 4 to 5, 3 to 3.6
   * - Output common mode at ss
     - 1.261 V
     - 0.796 V
     - at least 1.1 V, 0.7 V
   * - Cascode
     - 4 × 2 um / 0.5 um
     - 4 × 2 um / 0.5 um
     -
   * - Pair's common source at ss
     - 0.196 V
     - 0.199 V
     - above 0 V
   * - Cascode headroom at ss
     - 0.70 V
     - 0.14 V
     - at least 0.05 V

The figures are those of the build at commit 9c7fb0b.
