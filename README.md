# SNALT

SNALT is a Python library of analog layout primitives for SKY130 and IHP SG13G2, and the clocked comparator and 9-level flash quantizer built from them. The comparator follows the preamplifier and regenerative latch of the thesis on the building blocks of a 250 MHz, 10-bit continuous-time delta-sigma ADC (chapter 4.2). Every cell is drawn by the project's own code with klayout.db, has a schematic written apart from its layout, and is judged after parasitic extraction at five corners.

All seven primitives are built on both kits, each at three sizes, from one generator each: the common-centroid differential pair, the cross-coupled pair, the cascode current mirror, the MOS array, the p-tap and n-well guard rings, and the resistor string. `signoff run signoff/primitives_sky130.toml` and `signoff run signoff/primitives_sg13g2.toml` both end in SIGNOFF PASS. The SKY130 comparator meets every binding row on its schematic but tau, which misses at ss by 0.1 ps (40.1 ps against 40 ps), and its first layout is drawn, clean in DRC and LVS, but not yet judged after extraction in CI. Its extracted rows, the SG13G2 comparator and both flash quantizers are open items in `signoff/pending`.

## Set-up

You need the tools that the flow calls: Python 3.11 or later with numpy, klayout, matplotlib and pytest, ngspice, Magic, Netgen, the klayout program, xschem, the SKY130 and IHP SG13G2 kits under `$PDK_ROOT` (default `/opt/pdk`), and the sign-off command `signoff`. Two commands do the rest.

```
make          # sizes, layouts (GDS), netlists, testbench decks, A_VT fits, gm/Id tables and the comparator sizing, under build/
make test     # the layout check on every cell, then the unit tests
```

To build one kit, name it: `make gds-sky130` or `make gds-sg13g2` draws that kit's layouts, `make check-sg13g2` runs the layout check on them, and `make build/netlist/sg13g2/.built` netlists its schematics and benches.

Nothing under `build/` is committed. `bash .ci/run` installs the Python packages, runs both commands, runs `signoff run` on every configuration, and prints the open items and the test misses, with the time of each step.

Where `python3` is externally managed (PEP 668), as Debian's own is, pip refuses to install into it, so `.ci/run` makes a virtual environment in `build/venv` (installing Debian's `python3-venv` if needed) and runs every later step with its interpreter. To do the same by hand, run `python3 -m venv build/venv`, install the packages above with `build/venv/bin/pip install`, and give make that interpreter, as in `make test PYTHON=build/venv/bin/python3` (`make clean` removes the environment too).

## Sign-off

The project needs the command `signoff`, which runs DRC, LVS and extraction on the GDS, simulates every testbench on the extracted netlist at every corner, and holds each figure against the locked limits in `signoff/*.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` failed only on rows listed in `signoff/pending`, and nothing listed there is signed off.

```
signoff run signoff/primitives_sky130.toml
signoff run signoff/primitives_sg13g2.toml
signoff sim signoff/primitives_sky130.toml diff_pair --corner ss
```

The limits files are copies of the locked specification and must not be edited. Refresh them with `rsync -rl --exclude pending ../shared/lock/ .` when the specification changes.

On both kits signoff runs LVS with Magic's extraction and Netgen. The specification names the kit's own KLayout LVS deck for SG13G2; that deck is not run, and signoff's LVS is the one that counts.

## Primitives

| Kit | Cell | Devices | W x L (um) | Gate or body area per device, unit or segment (um2) | Ring contact rows | Cell area (um2) |
|---|---|---|---|---|---|---|
| SKY130 | `diff_pair_s` | 2 NMOS, 4 fingers each | 0.5 x 0.5 | 1.0 | 1 | 35.9 |
| SKY130 | `diff_pair_m` | 2 NMOS, 4 fingers each | 1.0 x 0.5 | 2.0 | 1 | 43.5 |
| SKY130 | `diff_pair_l` | 2 NMOS, 4 fingers each | 2.5 x 0.5 | 5.0 | 1 | 66.0 |
| SKY130 | `cross_coupled_pair_s` | 2 NMOS, 4 fingers each, gates crossed | 0.5 x 0.15 | 0.3 | 1 | 30.5 |
| SKY130 | `cross_coupled_pair_m` | 2 NMOS, 4 fingers each, gates crossed | 1.0 x 0.15 | 0.6 | 1 | 35.9 |
| SKY130 | `cross_coupled_pair_l` | 2 NMOS, 4 fingers each, gates crossed | 2.0 x 0.15 | 1.2 | 1 | 46.7 |
| SKY130 | `cascode_mirror_s` | NMOS cascode mirror, reference and 1 output, 4 + 4 fingers a branch | 0.5 x 1.0, cascodes 0.5 x 0.5 | 2.0 | 1 | 104.6 |
| SKY130 | `cascode_mirror_m` | NMOS cascode mirror, reference and 1 output, 4 + 4 fingers a branch | 1.0 x 1.0, cascodes 1.0 x 0.5 | 4.0 | 1 | 121.9 |
| SKY130 | `cascode_mirror_l` | NMOS cascode mirror, reference and 8 outputs, 4 + 4 fingers a branch | 1.0 x 1.0, cascodes 1.0 x 0.5 | 4.0 | 1 | 600.2 |
| SKY130 | `mos_array_s` | 4 NMOS units, 2 fingers each | 0.5 x 0.5 | 0.5 | 1 | 38.8 |
| SKY130 | `mos_array_m` | 4 NMOS units, 2 fingers each | 1.0 x 0.5 | 1.0 | 1 | 45.0 |
| SKY130 | `mos_array_l` | 4 NMOS units, 2 fingers each | 2.0 x 0.5 | 2.0 | 1 | 57.3 |
| SKY130 | `ptap_ring_s` | 4 NMOS units in a p-tap ring | 0.5 x 0.5 | 0.5 | 1 | 38.8 |
| SKY130 | `ptap_ring_m` | 4 NMOS units in a p-tap ring | 1.0 x 0.5 | 1.0 | 2 | 56.3 |
| SKY130 | `ptap_ring_l` | 4 NMOS units in a p-tap ring | 2.0 x 0.5 | 2.0 | 3 | 82.2 |
| SKY130 | `nwell_ring_s` | 4 PMOS units in an n-well ring | 0.5 x 0.5 | 0.5 | 1 | 40.5 |
| SKY130 | `nwell_ring_m` | 4 PMOS units in an n-well ring | 1.0 x 0.5 | 1.0 | 2 | 58.2 |
| SKY130 | `nwell_ring_l` | 4 PMOS units in an n-well ring | 2.0 x 0.5 | 2.0 | 3 | 84.4 |
| SKY130 | `resistor_string_s` | 8 res_high_po segments and 2 dummies | 0.35 x 2.0 | 0.70 | 1 | 104.5 |
| SKY130 | `resistor_string_m` | 8 res_high_po segments and 2 dummies | 0.69 x 4.0 | 2.76 | 1 | 167.1 |
| SKY130 | `resistor_string_l` | 8 res_high_po segments and 2 dummies | 1.41 x 8.0 | 11.28 | 1 | 339.9 |
| SG13G2 | `diff_pair_s` | 2 NMOS, 4 fingers each | 0.5 x 0.5 | 1.0 | 1 | 35.3 |
| SG13G2 | `diff_pair_m` | 2 NMOS, 4 fingers each | 1.0 x 0.5 | 2.0 | 1 | 43.2 |
| SG13G2 | `diff_pair_l` | 2 NMOS, 4 fingers each | 2.5 x 0.5 | 5.0 | 1 | 66.7 |
| SG13G2 | `cross_coupled_pair_s` | 2 NMOS, 4 fingers each, gates crossed | 0.5 x 0.13 | 0.26 | 1 | 32.4 |
| SG13G2 | `cross_coupled_pair_m` | 2 NMOS, 4 fingers each, gates crossed | 1.0 x 0.13 | 0.52 | 1 | 35.8 |
| SG13G2 | `cross_coupled_pair_l` | 2 NMOS, 4 fingers each, gates crossed | 2.0 x 0.13 | 1.04 | 1 | 47.0 |
| SG13G2 | `cascode_mirror_s` | NMOS cascode mirror, reference and 1 output, 4 + 4 fingers a branch | 0.5 x 1.0, cascodes 0.5 x 0.5 | 2.0 | 1 | 104.2 |
| SG13G2 | `cascode_mirror_m` | NMOS cascode mirror, reference and 1 output, 4 + 4 fingers a branch | 1.0 x 1.0, cascodes 1.0 x 0.5 | 4.0 | 1 | 122.2 |
| SG13G2 | `cascode_mirror_l` | NMOS cascode mirror, reference and 8 outputs, 4 + 4 fingers a branch | 1.0 x 1.0, cascodes 1.0 x 0.5 | 4.0 | 1 | 617.2 |
| SG13G2 | `mos_array_s` | 4 NMOS units, 2 fingers each | 0.5 x 0.5 | 0.5 | 1 | 38.3 |
| SG13G2 | `mos_array_m` | 4 NMOS units, 2 fingers each | 1.0 x 0.5 | 1.0 | 1 | 44.7 |
| SG13G2 | `mos_array_l` | 4 NMOS units, 2 fingers each | 2.0 x 0.5 | 2.0 | 1 | 57.6 |
| SG13G2 | `ptap_ring_s` | 4 NMOS units in a p-tap ring | 0.5 x 0.5 | 0.5 | 1 | 38.4 |
| SG13G2 | `ptap_ring_m` | 4 NMOS units in a p-tap ring | 1.0 x 0.5 | 1.0 | 2 | 56.3 |
| SG13G2 | `ptap_ring_l` | 4 NMOS units in a p-tap ring | 2.0 x 0.5 | 2.0 | 3 | 83.1 |
| SG13G2 | `nwell_ring_s` | 4 PMOS units in an n-well ring | 0.5 x 0.5 | 0.5 | 1 | 46.1 |
| SG13G2 | `nwell_ring_m` | 4 PMOS units in an n-well ring | 1.0 x 0.5 | 1.0 | 2 | 65.3 |
| SG13G2 | `nwell_ring_l` | 4 PMOS units in an n-well ring | 2.0 x 0.5 | 2.0 | 3 | 93.6 |
| SG13G2 | `resistor_string_s` | 8 rppd segments and 2 dummies | 0.5 x 4.0 | 2.0 | 1 | 98.7 |
| SG13G2 | `resistor_string_m` | 8 rppd segments and 2 dummies | 1.0 x 8.0 | 8.0 | 1 | 199.1 |
| SG13G2 | `resistor_string_l` | 8 rppd segments and 2 dummies | 2.0 x 16.0 | 32.0 | 1 | 531.1 |

The SKY130 areas are those of `signoff run signoff/primitives_sky130.toml` at commit b1c3e2c, and the SG13G2 areas those of `signoff run signoff/primitives_sg13g2.toml` at commit 482760b, each of which ended in SIGNOFF PASS with all 21 cells of its kit.

The pairs are two rows of four fingers in the order ABBA and BAAB, so both devices share one centroid. The cross-coupled pair runs at the kit's minimum length, and its two cross wires are one wire placed twice, the second a half turn about the centre. The cascode mirror has its mirror devices in one row, each branch in two units mirrored about the reference in the middle, and its cascodes in a row above. The MOS array is a row of units with a common gate and source and a drain port for each unit, each unit on a diffusion of its own. The resistor string is a row of eight res_high_po segments in an interleaved order, with a port on each of its nine nodes. Every row ends in a dummy finger on its own diffusion, with gate, source and drain tied to the ring's rail, or in a dummy segment with both ends on it. Every cell is closed by a p-tap ring on VSS, or for PMOS an n-tap ring on VDD in its n-well, because Magic's full rules fail a cell without taps. The ring cells are signed off around a MOS array, since a cell with no device can't be matched in LVS. Ports and layouts are described in `doc/diff_pair.rst`, `doc/cross_coupled_pair.rst`, `doc/cascode_mirror.rst`, `doc/mos_array.rst` and `doc/resistor_string.rst`.

The sizes come from `snalt/sizing/primitives.py`, which writes `build/params/primitives_<kit>.json`. The layout generator reads that file, so a size is changed in one place. Sizes below the kit's minimum, sizes off the 5 nm grid and unknown kit names are refused with an error, and on SG13G2 so are fingers under 0.3 um that are not a whole number of 10 nm, for which the kit's PCells draw broken devices. The SG13G2 layouts are drawn inside the klayout program with `KLAYOUT_PATH` set to the kit's `libs.tech/klayout`, which `make` does for you.

## Comparator sizing

The comparator is sized in code from the kits' own models. `make` fits A_VT of each device type and length from 40 fixed-seed samples of a pair sweep, checks each fit against the model card and against a 40-sample run of the landed diff pair, sweeps each device into gm/Id tables at every corner, and sizes the comparator from both in two steps. Each step has its own command.

```
python3 -m snalt.sizing.avt sky130          # build/sizing/sky130/avt.json
python3 -m snalt.sizing.gmid sky130         # build/sizing/sky130/gmid.json
python3 -m snalt.sizing.comparator sky130   # build/params/comparator_sky130.json
```

The first step sizes the preamplifier from the fit and the tables. The second simulates the latch that the latch study chose behind that preamplifier, and closes the offset split, the settling after a full-scale input, the supply current, the output common mode at ss and the tail at the slow and cold crossing. The command fails, naming the budget, when one does not close. On SG13G2 two of them do not close yet, so its build runs the first step alone (`--preamplifier-only`), as `signoff/pending` says. The method, the fitted values and both cross-checks of the fit are in `doc/avt.rst`, and the second step's figures in `doc/latch_study.rst`.

## Latch study

The latch form was chosen by a study of several attempts on SG13G2 at ss, tt and ff, and the chosen form was then sized on SKY130. Each attempt is an xschem schematic under `xschem/<kit>/study/`, placed behind the sized preamplifier by `comparator_study.sch`, and the benches under `xschem/study/` measure its delay, regeneration time constant, supply current, kickback, trip point and hysteresis, and the latch's own offset over 40 fixed seeds. `make latch-study` runs the chosen form's delay, regeneration and supply benches on both kits at ss, tt and ff and prints one line a kit and corner. The whole record, with every attempt and bench, is made by one command.

```
python3 -m snalt.sizing.latch_study --attempt all --bench delay --bench regeneration --bench supply \
    --bench kickback --bench latch_offset --out build/study/results.json
```

The attempts, the bound they were sized against, the choice and the SG13G2 rows that stay out of reach are in `doc/latch_study.rst`.

## SKY130 comparator

The SKY130 comparator is a schematic, `xschem/sky130/comparator.sch`, filled with the sizes of `build/params/comparator_sky130.json` and netlisted with its six testbenches by `make`. `signoff/comparator_sky130.toml` holds every row of the specification on the schematic's netlist at the five corners, with 40 fixed seeds for the offset, and plants two faults in the schematic and one in the layout, which signoff must catch. Because its layout is not judged there yet, signoff ends in SIGNOFF OPEN with the spec rows pending. The design, the benches, the figures and the cross-checks are in `doc/comparator.rst`.

`snalt/blocks/comparator.py` draws the comparator's layout, `build/gds/sky130/comparator.gds`, which `make` builds after the primitives (`make blocks` builds it alone) and `make test` passes through the layout check. It is judged by `signoff/drawn/comparator_sky130.toml`, the same rows on its rc-extracted netlist, which you run by hand one check or bench at a time, because its full run takes about three hours on two cores (`doc/ci_budget.rst`). DRC, LVS and extraction pass there, and the layout's single extracted runs miss the delay, tau and supply rows (`doc/comparator.rst`, Layout).

```
signoff run signoff/comparator_sky130.toml
signoff sim signoff/comparator_sky130.toml noise --corner ss
signoff run signoff/drawn/comparator_sky130.toml --only drc,lvs,pex,faults
signoff sim signoff/drawn/comparator_sky130.toml delay --corner ss --samples 0
python3 -m snalt.benches.wiring               # the latch with the drawn primitives' wiring (layout review L2)
make datasheet-sky130                         # the CACE datasheet, 40 samples at every corner, about 15 minutes
python3 -m snalt.benches.crossings            # the corner crossings, outside CI
```

The benches' stimulus and measurements are in `snalt/benches/`. The cross-checks have commands of their own: `python3 -m snalt.benches.servo` (the offset against an integrating servo), `python3 -m snalt.benches.balance` (tau against C/gm) and `python3 -m snalt.benches.estimates` (delay and supply current against hand estimates). Each prints its figures and fails outside its tolerance.

## Layout check

LVS drops shorted dummies and can't see a guard ring, so the project's own check finds an opened ring or a missing dummy. `make check` runs it on every built cell, and `make test` runs `make check` first. You can run it on one cell.

```
python3 -m snalt.layout_check build/gds/sky130/mos_array_m.gds
```

It reads the rings and rows that the generator declared in `build/params/sky130/<cell>.json`, traces the layout's own connectivity, and fails with the cell and the place when a ring is not closed on its tap, li and met1, when a device lies outside a ring, or when a row of fingers or resistor segments does not end in dummies tied to the rail. Three planted faults in `signoff/primitives_sky130.toml` open the p-tap ring, remove an end dummy finger of the MOS arrays and remove an end dummy segment of the resistor strings, and signoff checks on every run that the layout check catches all three.

A block made of several guarded groups declares two more keys in its structure file. A ring may list in `guards` the boxes of the devices that it guards, each as `[left, bottom, right, top]` in um, and is then judged on the devices in those boxes alone. A ring without `guards` guards every device of the cell. One tap polygon may close several holes, as a ladder-shaped ring shared by stacked groups does, but each ring must find an opening of its own that holds no other declared hole and stays inside its outer box, and its li and met1 must close around that opening. Every gate must also lie inside a ring of its own type (NMOS in a p-tap ring, PMOS in an n-well ring). A row may give its `box`, and is then made of the gates or resistor bodies inside that box, so two arrays at the same height stay two rows.

## Testbenches

The `diff_pair` testbench (`xschem/sky130/tb_diff_pair.sch`) loads each size with equal ideal resistors and an ideal tail, searches the differential input, and prints the input at which the drains balance as `offset_uv`, once for each size.

The `cross_coupled_pair` testbench (`xschem/sky130/tb_cross_coupled_pair.sch`) holds both drains, and so both gates, at VDD/2 and the source at 0 V, reads each device's transconductance from a 1 mV step on the other drain, and prints the drain current difference divided by it as `offset_uv`, once for each size.

The `cascode_mirror` testbench (`xschem/sky130/tb_cascode_mirror.sch`) feeds an ideal reference current into IN, holds every output at VDD − 0.4 V, and prints the output furthest from the reference current as `ratio_error_pct`, once for each size.

The `resistor_string` testbench (`xschem/sky130/tb_resistor_string.sch`) holds the string's ends 0.8 V apart about VDD/2 and prints the tap furthest from its fraction of the span as `tap_error_pct`, once for each size.

The `mos_array` testbench (`xschem/sky130/tb_mos_array.sch`) biases each size's common gate from a diode-connected replica of its unit, holds every drain at VDD/2, and prints the unit current furthest from the mean as `unit_error_pct`, once for each size.

Bias points are on each schematic. The ring cells have no bench of their own.

## Repository

| Path | Contents |
|---|---|
| `snalt/kits/` | Layers, rules and grid of each kit, under drawing roles named after SKY130's layers |
| `snalt/devices/` | MOSFET rows and resistors of each kit, and the tap rings both share |
| `snalt/primitives/` | One generator for each primitive, the same for both kits |
| `snalt/pdk.py` | The kits' root, `$PDK_ROOT` or `/opt/pdk` where it is unset, and each kit's folder under it |
| `snalt/inside_klayout.py` | The SG13G2 build, run by the klayout program, which loads the kit's PCells |
| `snalt/route.py` | Straps, vias and pins |
| `snalt/blocks/` | The comparator's layout and the grid router that wires it |
| `snalt/xor.py` | XOR of two folders of GDS, layer by layer |
| `snalt/layout_check.py` | The ring and dummy check |
| `snalt/sizing/` | Sizes of each primitive, the A_VT fit and its cross-checks, the gm/Id tables, the comparator's sizing and the latch study |
| `snalt/measure.py` | Crossings, decisions, delay, the tau fit, average current and peak deviation, read from ngspice waveforms |
| `snalt/comparator_schematics.py` | Fills the comparator's schematic and testbenches and netlists them |
| `snalt/benches/` | The comparator benches' stimulus and measurements, the noise bench, the cross-checks and the corner crossings |
| `snalt/views/` | The datasheet's glue between CACE and the benches, and the layout's picture |
| `cace/` | The CACE datasheet of the SKY130 comparator and its make target |
| `xschem/sky130/`, `xschem/sg13g2/` | Schematics and testbenches of each kit, with the pair sweep of the A_VT fit (`tb_avt.sch`) and the SKY130 comparator (`comparator.sch`, `tb_<bench>.sch`) |
| `xschem/symbols/` | Symbols of the primitives, shared by both kits |
| `xschem/<kit>/study/`, `xschem/study/` | The latch study's blocks and attempts of each kit, and its symbols and benches, shared by both kits |
| `signoff/` | Configurations, the locked limits and the open items; `signoff/drawn/` holds the drawn comparator's configuration, which CI does not run yet |
| `tests/` | Unit tests, own inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | Datasheets of the primitives, the A_VT fit and sizing (`avt.rst`), the design review table and the CI time budget |
