# SNALT

SNALT is a Python library of analog layout primitives for SKY130 and IHP SG13G2, and the clocked comparator and 9-level flash quantizer built from them. The comparator follows the preamplifier and regenerative latch of the thesis on the building blocks of a 250 MHz, 10-bit continuous-time delta-sigma ADC (chapter 4.2). Every cell is drawn by the project's own code with klayout.db, has a schematic written apart from its layout, and is judged after parasitic extraction at five corners.

At present the SKY130 common-centroid differential pair is built, at three sizes. The other primitives, both comparators and both flash quantizers are open items in `signoff/pending`.

## Set-up

You need the tools that the flow calls: Python 3.11 with numpy and klayout, ngspice, Magic, Netgen, KLayout, xschem, the SKY130 kit under `$PDK_ROOT` (default `/opt/pdk`), and the sign-off command `signoff`. Two commands do the rest.

```
make          # sizes, layouts (GDS), schematic netlists and testbench decks, all under build/
make test     # the unit tests
```

Nothing under `build/` is committed. `bash .ci/run` installs the Python packages, runs both commands, runs `signoff run` on every configuration, and prints the open items and the test misses, with the time of each step.

## Sign-off

The project needs the command `signoff`, which runs DRC, LVS and extraction on the GDS, simulates every testbench on the extracted netlist at every corner, and holds each figure against the locked limits in `signoff/*.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` failed only on rows listed in `signoff/pending`, and nothing listed there is signed off.

```
signoff run signoff/primitives_sky130.toml
signoff sim signoff/primitives_sky130.toml diff_pair --corner ss
```

The limits files are copies of the locked specification and must not be edited. Refresh them with `rsync -rl --exclude pending ../shared/lock/ .` when the specification changes.

## Primitives

| Cell | Finger W x L (um) | Fingers per device | Gate area per device (um2) |
|---|---|---|---|
| `diff_pair_s` | 0.5 x 0.5 | 4 | 1.0 |
| `diff_pair_m` | 1.0 x 0.5 | 4 | 2.0 |
| `diff_pair_l` | 2.5 x 0.5 | 4 | 5.0 |

The pair is two rows of four fingers in the order ABBA and BAAB, so both devices share one centroid. Each row ends in a dummy finger on its own diffusion, with gate, source and drain tied to VSS. A p-tap ring on VSS surrounds the cell, because Magic's full rules fail a cell without taps.

| Port | Description |
|---|---|
| INP, INN | Gates of devices A and B |
| DP, DN | Drains of devices A and B |
| TAIL | Common source |
| VSS | Substrate, ring and dummies |

The sizes come from `snalt/sizing/primitives.py`, which writes `build/params/primitives_sky130.json`. The layout generator reads that file, so a size is changed in one place. Sizes below the kit's minimum, sizes off the 5 nm grid and unknown kit names are refused with an error.

## Testbenches

The `diff_pair` testbench (`xschem/sky130/tb_diff_pair.sch`) loads each size with equal ideal resistors and an ideal tail, sweeps the differential input, and prints the input at which the drains balance as `offset_uv`, once for each size. Its bias points are on the schematic.

## Repository

| Path | Contents |
|---|---|
| `snalt/kits/` | Layers, rules and grid of each kit |
| `snalt/devices/` | MOSFET rows and tap rings |
| `snalt/primitives/` | One generator for each primitive |
| `snalt/route.py` | Straps, vias and pins |
| `snalt/sizing/` | Sizes of each cell |
| `xschem/sky130/` | Schematics and testbenches |
| `signoff/` | Configurations, the locked limits and the open items |
| `tests/` | Unit tests, own inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | The design review table and the CI time budget |
