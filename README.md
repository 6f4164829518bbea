# sonnet-quad

sonnet-quad is a Python library of IHP SG13G2 layout primitives and the analog blocks compiled from them. A block is described in one YAML file. For each cell the compiler builds one circuit from the description. The SPICE netlister writes that circuit, and the layout generator draws it from its devices alone, taking counts, sizes and sense from the circuit, so the schematic and the GDS come from one model. LVS confirms that they agree. Devices come from the kit's SG13_dev PCells (rppd, cmim and the others), drawn through klayout.db in plain Python, and the design rules come from the PCell library's technology file.

The first block is `dqdc`, a double-quadrature down-converter for IHP SG13G2 after chapter II of the ATSC tuner dissertation (CMOS RF Front-End Design for Terrestrial and Mobile Digital Television Systems). Its RC polyphase cells are built so far:

| cell | function | state |
|---|---|---|
| qgen | three-stage RC polyphase quadrature generator, passes Q leading I | drawn, DRC, LVS and extraction in CI |
| irpf | three-stage image-reject polyphase filter, the mirror image, passes Q lagging I | drawn, DRC, LVS and extraction in CI |
| dqmix, lochain, rfbuf, dqdc | mixers, LO chain, npn13G2 buffer, top cell | not built yet (`signoff/pending`) |

## Set-up

On a fresh machine with the tools below, two commands are needed:

```
make          # the Python environment where it is missing, then every netlist and layout from designs/dqdc.yaml, into build/
make test     # the tests
```

`make` makes the project's Python environment in `build/venv` where it is missing, with the packages that `pyproject.toml` names (klayout, numpy, PyYAML, psutil for the kit's PCell library, and pytest), and runs everything in it. A command line that gives `PYTHON=...` uses that interpreter instead and makes no environment. After a change of the packages in `pyproject.toml`, remove `build/venv`.

`make` also writes the hand-analysis note into `build/doc/budget.rst` and the block floorplan into `build/doc/floorplan.rst`, and `make note` copies both to `doc/`, where signoff holds them equal to the built ones. `make test` first runs `signoff extract` on the polyphase cells, because the phase-symmetry check and the ac bench read the extracted netlists. `make signoff` then runs `signoff run signoff/dqdc.toml` on what `make` has built. `make check-cells` runs the tests that hold each built cell's record, target poles and sense against its own netlist, and `make check-dummies` runs the edge-dummy check on every built cell; the planted faults in `tests/faults/` must break them. `.ci/run` installs the system packages it needs, runs the same two commands and prints `signoff/pending`.

Another description is compiled with `make DESIGN=path/to/design.yaml`, and `BUILD=folder` puts it in a folder of its own. The build records the path and the content of the description it was made from (`BUILD/description.id`), and a change of either rebuilds the cells and the notes, so `build/` never holds one description while the next command judges another. `make check-cells` and `make check-dummies` judge the cells of `BUILD`. A description that loads but whose strip cannot hold its resistor band, lanes or routes is refused before anything is written, in one line naming the file and the key that would make room (see Description).

Tests that fail today stay in the suite and are listed with their reasons in `tests/misses.txt`. pytest reports them at the end of its run, and they do not fail CI.

## Tools

| tool | use |
|---|---|
| Python 3.11 with its venv module | compiler, layout, tests, in the environment that `make` makes |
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
  rppd_w_um: 1.0
  arm_trim: [0.980, 0.990, 0.987]

irpf:
  stages: 3
  poles_mhz: [55.3, 44.2, 33.2]
  impedance_ohm: [2000, 3000, 4000]
  unit_r_ohm: 250
  unit_c_ff: 120
  sense: lag
  arm_trim: [0.970, 1.010, 0.980]

mixer:
  switch_w_um: 20
  switch_l_um: 0.13
  fingers: 10
  rf_bias_v: 0.2

buffer:
  current_ma: 1.0
  load_ohm: 450
  degeneration_ohm: 110
  reference_ohm: 9050
  mirror_ratio: 20
  mirror_w_um: 50
  mirror_l_um: 1.0
  replica_tail_ohm: 600
  header_w_um: 1000
  header_l_um: 0.45
  replica_feed: {device: rhigh, ohm: 53200}

coupling:
  input_pf: 5
  buffer_pf: 2
  input_bias: {device: rhigh, ohm: 9800}
  mixer_bias: {device: rhigh, ohm: 20300}
```

Every arm must be an even number of unit resistors, because the layout splits it into two halves at right angles, and every pole must be realized within 2% by whole unit capacitors and half-arms of whole unit counts (the record's `target_poles_mhz`, before any trim). Each half-arm is drawn as one rppd of the needed length, and one unit must give an rppd body of at least the kit's 0.5 µm. `rppd_w_um` sets the width of every arm (1 to 3 µm, 3 µm when left out). The shipped `qgen` takes 1 µm, because the band of its 3 µm arms is too long for the strip its area budget allows. `arm_trim` scales each stage's drawn arm (within ±5%, 1 when left out), so that the nulls of the extracted cell land on the poles of the whole unit counts despite the coupling and wiring that the layout adds. The loader judges the poles without the trims, the record keeps them as `target_poles_mhz` beside the drawn `realized_poles_mhz`, and the sweep holds an extracted cell's nulls to the targets. A unit capacitor must be a cmim between 2.32 and 75 µm square (the smallest that holds one tap cut on each plate), a quadrant holds at most 4096 of them, and each stage needs a column of the quadrant for its tap. The loader also draws each polyphase cell once, and a section whose strip cannot hold its resistor band, lanes or routes is refused with the key that would make room (`rppd_w_um`, `unit_c_ff` or `stages`). A load that fails names the file and the key, and nothing is written. Numbers are plain decimals, so YAML 1.1's `4:10`, `0xFA` and `2_50` are refused and `0250` is 250. YAML aliases are read, but a message quotes only the first levels of a value.

`make` writes each cell's record into `build/cells/CELL.json`: the asked and realized poles, the unit counts, the drawn arm values and the ports, each with its name, layer, box in nm in the cell's frame and the width of the route that meets it.

The `mixer`, `buffer` and `coupling` sections describe the rest of the chain. A description of the polyphase cells alone may leave all three out, but one of them calls for the other two, and the hand analysis of the chain needs them. Every value is a positive number, and `fingers` and `mirror_ratio` are whole numbers. A bias resistor names its kit device (`rhigh` or `rppd`) and its value at the typical corner, as `{device: rhigh, ohm: 9800}`.

| key | meaning |
|---|---|
| mixer.switch_w_um, switch_l_um, fingers | one lv nMOS switch, total width |
| mixer.rf_bias_v | DC level of the mixer RF nodes, so a switch sees vdd less this as gate drive |
| buffer.current_ma | per transistor at 1.8 V and the typical corner |
| buffer.load_ohm, degeneration_ohm | collector load and emitter resistor, rppd |
| buffer.reference_ohm | rppd from `vddbuf` into the hv nMOS diode that sets the bias |
| buffer.mirror_ratio, mirror_w_um, mirror_l_um | tail over reference current, and the reference diode |
| buffer.replica_tail_ohm | resistor below the replica's emitter, which sets the tail node |
| buffer.header_w_um, header_l_um | hv pMOS header that feeds the collector loads |
| buffer.replica_feed | resistor from the replica node into the replica's base, which copies the drop that the pair bases' current makes across the input bias and the qgen path |
| coupling.input_pf, buffer_pf | Cin per RF pin and Cac per phase |
| coupling.input_bias | replica node to each RF pin (with Cin it must settle within 85 ns at every corner of the full set) |
| coupling.mixer_bias | each mixer RF node to its bias (with Cac, the same 85 ns) |

`python3 -m sonnet_quad.analysis.budget [designs/dqdc.yaml]` prints the gain, IIP3, current and headroom budgets of the chain at the CI corners and says which of them close.

## Variants

`tests/cases/variants/` holds descriptions that differ from the shipped one in one polyphase section, so that the compiler is tried away from the shipped values. `make variants` builds each into `build/variants/NAME/` (`make -k variants` goes on past one that cannot be drawn), and `make variants-signoff` runs signoff's drc and lvs on each one built:

```
signoff run signoff/dqdc.toml -D build=build/variants/NAME -D variant=-NAME --only drc,lvs
```

The run is named `dqdc-NAME` and reports into `build/signoff/dqdc-NAME/`, which leaves the block's own report in `build/signoff/dqdc/`. Both entries must be given, because a run given only the build reports into the block's folder. `tests/test_variants.py` makes the same build and run for every variant. It is marked `variants`, so `pytest -m "not variants"` leaves it out of a quick run.

The sweep takes its grid from the cell's record. The grid is linear, with the coarsest step of 1, 2, 2.5 or 5 times a power of ten that leaves 80 points in the window of ±8% around every realized pole, and at most 4001 points. Its ends lie a whole number of 40 steps from the frequency at which the rejection is read, so that frequency is a grid point. For `irpf` that is the chain's 44 MHz IF, taken only when an asked pole lies within 2% of it, since the description has no IF of its own. Any other `irpf` needs `--if-mhz`. The record must come from the description given, which is checked against its asked poles and sense:

```
python3 -m sonnet_quad.sweep irpf --view schematic --build build/variants/irpf_4stage_240 \
    --description tests/cases/variants/irpf_4stage_240.yaml --if-mhz 36
```

The extracted view of a variant needs `signoff extract signoff/dqdc.toml -D build=build/variants/NAME -D variant=-NAME --to build/variants/NAME/extracted CELL` first.

## Layout

- `sonnet_quad/description.py` loads the description, and each section is checked by the cell kind that owns it.
- `sonnet_quad/compiler/` holds one module per cell kind and the registry (`compiler/__init__.py`) that the loader, the build, the netlister and the edge-dummy check iterate. A kind gives its sections' keys and checks, its circuit, a layout drawn from that circuit with its ports, and its record, so a new cell is one module and one registry line. `compiler/polyphase.py` is the kind of `qgen` and `irpf`.
- `sonnet_quad/primitives/` holds the rppd array, the cmim array and the rhigh resistor, which the netlister writes too.
- `sonnet_quad/checks/edge_dummies.py` checks that every R and C array has tied dummies on its edges (`python3 -m sonnet_quad.checks.edge_dummies build/gds/irpf.gds`).
- `sonnet_quad/analysis/` holds the hand analysis: the nodal solve of the polyphase cells from their circuit, the time-domain chain with the commutator, the image-rejection equations, the buffer and budget analysis, the mismatch Monte Carlo, the rhigh bias network (`bias.py`), the noise estimate (`noise.py`), the irpf impedance-level study (`level.py`) and the block floorplan (`floorplan.py`). `parasitics.py` summarises an extracted polyphase cell into a per-node capacitance table, and `analysis/extracted/` holds the tables of the first extraction of both cells, which the budget scales to the drawn array (`python3 -m sonnet_quad.analysis.parasitics build/extracted/irpf.spice build/spice/irpf.spice OUT.json --array-um A --source TEXT` writes one).
- `sonnet_quad/checks/phase_symmetry.py` compares the four phases of an extracted polyphase cell under the ring's rotation (`python3 -m sonnet_quad.checks.phase_symmetry build/extracted/irpf.spice --order 0 3 2 1`).
- `benches/ppf_ac.sp` is the ac bench of the polyphase cells. `benches/ppf_sweep.sp` sweeps them for their nulls and their image rejection (`python3 -m sonnet_quad.sweep irpf --view extracted`), and `benches/ppf_tran.sp` times their transients (`python3 -m sonnet_quad.timing OUT.rst`). `benches/studies/` holds the buffer ramp studies of the design review.
- `doc/` holds the design notes, the design review table, the extracted figures of the polyphase cells (`doc/polyphase.rst`) and the generated hand-analysis note.
