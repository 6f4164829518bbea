# sonnet-quad

sonnet-quad is a Python library of IHP SG13G2 layout primitives and the analog blocks compiled from them. A block is described in one YAML file. The compiler turns the description into one circuit model, and both the SPICE netlister and the layout generator read that model, so the schematic and the GDS agree by construction and LVS confirms it. Devices come from the kit's SG13_dev PCells (rppd, cmim and the others), drawn through klayout.db in plain Python.

The first block is `dqdc`, a double-quadrature down-converter for IHP SG13G2 after chapter II of the ATSC tuner dissertation (CMOS RF Front-End Design for Terrestrial and Mobile Digital Television Systems). Its RC polyphase cells are built so far:

| cell | function | state |
|---|---|---|
| qgen | three-stage RC polyphase quadrature generator, passes Q leading I | drawn, DRC, LVS and extraction in CI |
| irpf | three-stage image-reject polyphase filter, the mirror image, passes Q lagging I | drawn, DRC, LVS and extraction in CI |
| dqmix, lochain, rfbuf, dqdc | mixers, LO chain, npn13G2 buffer, top cell | not built yet (`signoff/pending`) |

## Set-up

On a fresh machine with the tools below, two commands are needed:

```
make          # every netlist and layout from designs/dqdc.yaml, into build/
make test     # the tests
```

`make signoff` then runs `signoff run signoff/dqdc.toml` on what `make` has built. `.ci/run` does all three with its own Python environment and prints `signoff/pending`.

## Tools

| tool | use |
|---|---|
| Python 3.11 with klayout, numpy, PyYAML and pytest | compiler, layout, tests (`pip install -e ".[test]"`) |
| IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`) | PCells, models and rule decks |
| ngspice | the unit value test and the benches |
| `signoff` | the project's sign-off |

`signoff` is the sign-off command installed on the machine (see `signoff help`). It runs the kit's DRC and LVS, extracts parasitics and holds the benches' figures against the locked specification in `signoff/dqdc.limits.toml`. Only a run whose last line reads `SIGNOFF PASS` is signed off. While parts of the block are missing, the run ends in `SIGNOFF OPEN`, and every item still open is a row of `signoff/pending` with its reason.

## Description

`designs/dqdc.yaml` is the shipped description:

```yaml
qgen:
  stages: 3
  poles_mhz: [530.5, 265.3, 132.6]
  impedance_ohm: [1000, 2000, 4000]
  unit_r_ohm: 250
  unit_c_ff: 100
  sense: lead

irpf:
  stages: 3
  poles_mhz: [55.3, 44.2, 33.2]
  impedance_ohm: [1000, 1500, 2000]
  unit_r_ohm: 250
  unit_c_ff: 240
  sense: lag
```

Every arm must be an even number of unit resistors, because the layout splits it into two halves at right angles, and every pole must be realized by whole unit capacitors within 2%. A load that fails names the file and the key, and nothing is written. `make` writes the realized poles of each cell into `build/cells/CELL.json`.

## Layout

- `sonnet_quad/description.py` loads and checks the description.
- `sonnet_quad/compiler/polyphase.py` builds the circuit and the layout of a polyphase cell.
- `sonnet_quad/primitives/` holds the rppd array and the cmim array.
- `sonnet_quad/checks/edge_dummies.py` checks that every R and C array has tied dummies on its edges (`python3 -m sonnet_quad.checks.edge_dummies build/gds/irpf.gds`).
- `doc/` holds the design notes, the design review table and the area report.
