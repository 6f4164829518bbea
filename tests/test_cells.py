import contextlib
import json
import math
import os
import re
from pathlib import Path

import numpy as np
import pytest
import yaml

from sonnet_quad import kit

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "cells" / "one_stage.spice"
CELLS = ("qgen", "irpf")
PHASES = 4
POLE_TOLERANCE_MHZ = 0.001      # the record's rounding
BAND_HZ = {"qgen": 200e6, "irpf": 44e6}
LOAD_F = 0.25e-12

# Sequence s puts phase k at exp(j*s*k*pi/2), I is phase 0 and Q phase 1, so s = +1 is Q leading I.
# The architecture has qgen pass Q leading I and irpf the opposite sequence.
PASSED = {"qgen": +1, "irpf": -1}
LEAST_REJECTION_DB = {"qgen": 30.0, "irpf": 80.0}     # the ideal solve gives 37.8 and 90.2 dB

DEVICE = re.compile(r"X\S+\s+(?:(\S+)\s+(\S+)\s+(\S+)\s+rppd|(\S+)\s+(\S+)\s+cap_cmim)((?:\s+\w+=\S+)+)")
PARAMETERS = {"rppd": {"w", "l", "b", "m"}, "cap_cmim": {"w", "l", "m"}}
LENGTH = re.compile(r"(\d+(?:\.\d+)?)u")


# NETLIST
def parse(text):
    """Live devices of one polyphase subcircuit as (kind, node, node, ohm or fF)."""
    devices, ports, ended = [], None, False
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0] == ".subckt" and ports is None:
            ports = set(words[2:])
            continue
        if words[0] == ".ends" and ports is not None and not ended:
            ended = True
            continue
        match = DEVICE.fullmatch(line)
        if not match or ports is None or ended:
            raise ValueError(f"line {number}: cannot read {line!r}")
        kind = "rppd" if match[1] else "cap_cmim"
        params = dict(word.split("=", 1) for word in match[6].split())
        sizes = [LENGTH.fullmatch(params.get(key, "")) for key in ("w", "l")]
        if set(params) != PARAMETERS[kind] or params.get("b", "0") != "0" or params["m"] != "1" or not all(sizes):
            raise ValueError(f"line {number}: unexpected parameters in {line!r}")
        w, l = (float(size[1]) for size in sizes)
        if kind == "rppd":
            if match[3] != "vss":
                raise ValueError(f"line {number}: rppd body not on vss")
            devices.append((kind, match[1], match[2], kit.rppd_resistance(w, l)))
        elif {match[4], match[5]} != {"vss"}:
            devices.append((kind, match[4], match[5], kit.cmim_capacitance(w, l)))
    if ports != {f"{side}{k}" for side in ("in", "out") for k in range(PHASES)} | {"vss"} or not ended:
        raise ValueError("no complete polyphase subcircuit")
    return devices


def stages(devices):
    """Stage nodes and arm resistances of every phase, following the rppd chain from in_k to out_k."""
    resistors, capped = {}, set()
    for kind, a, b, value in devices:
        if kind == "rppd":
            resistors.setdefault(a, []).append((b, value))
            resistors.setdefault(b, []).append((a, value))
        else:
            capped |= {a, b}
    nodes, arms = [], []
    for phase in range(PHASES):
        chain, ohms, previous, node, ohm = [f"in{phase}"], [], None, f"in{phase}", 0.0
        for _ in range(len(devices)):
            onward = [(b, value) for b, value in resistors.get(node, []) if b != previous]
            if len(onward) != 1:
                raise ValueError(f"phase {phase}: the chain branches or ends at {node}")
            previous, (node, value) = node, onward[0]
            ohm += value
            if node in capped:
                chain, ohms, ohm = chain + [node], ohms + [ohm], 0.0
            if node == f"out{phase}":
                break
        else:
            raise ValueError(f"phase {phase}: no chain from in{phase} to out{phase}")
        nodes.append(chain)
        arms.append(ohms)
    if len({len(chain) for chain in nodes}) != 1:
        raise ValueError("phases with unequal stage counts")
    return nodes, np.array(arms)


def poles_mhz(devices):
    """Pole of every phase and stage from its arm and the caps from its input to a neighbour's output."""
    nodes, arms = stages(devices)
    caps = {}
    for kind, a, b, value in devices:
        if kind == "cap_cmim":
            caps[frozenset((a, b))] = caps.get(frozenset((a, b)), 0.0) + value
    poles, used = np.zeros(arms.shape), set()
    for phase, stage in np.ndindex(*arms.shape):
        pairs = [frozenset((nodes[phase][stage], nodes[(phase + step) % PHASES][stage + 1])) for step in (1, -1)]
        found = [pair for pair in pairs if pair in caps]
        if len(found) != 1:
            raise ValueError(f"phase {phase}, stage {stage + 1}: caps to {len(found)} neighbours")
        used |= set(found)
        poles[phase, stage] = 1 / (2 * math.pi * arms[phase, stage] * caps[found[0]] * 1e-15) / 1e6
    if used != set(caps):
        raise ValueError(f"caps outside the stages: {sorted(map(sorted, set(caps) - used))}")
    return poles


def compare_poles(netlist, record, tolerance=POLE_TOLERANCE_MHZ):
    netlist, record = np.asarray(netlist, float), np.asarray(record, float)
    if netlist.shape != record.shape:
        raise AssertionError(f"{netlist.size} poles against {record.size}")
    worst = np.abs(netlist - record).max()
    if worst > tolerance:
        raise AssertionError(f"poles differ by {worst:.4f} MHz: {netlist} against {record}")


# NODAL SOLVE
def sequence_output(devices, frequency, sign, load=0.0):
    """Output of sequence s for a unit input of the same sequence, ideal R and C, vss as ground."""
    names = sorted({node for _, a, b, _ in devices for node in (a, b)} - {"vss"})
    index = {name: i for i, name in enumerate(names)}
    omega = 2 * math.pi * frequency
    matrix = np.zeros((len(names), len(names)), complex)
    for kind, a, b, value in devices:
        admittance = 1 / value if kind == "rppd" else 1j * omega * value * 1e-15
        for node, other in ((a, b), (b, a)):
            if node != "vss":
                matrix[index[node], index[node]] += admittance
                if other != "vss":
                    matrix[index[node], index[other]] -= admittance
    outputs = [index[f"out{k}"] for k in range(PHASES)]
    matrix[outputs, outputs] += 1j * omega * load
    turns = np.exp(1j * sign * np.arange(PHASES) * math.pi / 2)
    driven = [index[f"in{k}"] for k in range(PHASES)]
    free = [i for i in range(len(names)) if i not in driven]
    volts = np.zeros(len(names), complex)
    volts[driven] = turns
    volts[free] = np.linalg.solve(matrix[np.ix_(free, free)], -matrix[np.ix_(free, driven)] @ turns)
    return np.mean(volts[outputs] / turns)


def rejection_db(devices, frequency, sign, load=0.0):
    """Output of sequence s over that of sequence -s, in dB."""
    return 20 * math.log10(abs(sequence_output(devices, frequency, sign, load))
                           / abs(sequence_output(devices, frequency, -sign, load)))


def move_caps(devices, phases):
    """Caps of the given phases moved to the other neighbour in the next stage."""
    nodes, _ = stages(devices)
    place = {node: (phase, stage) for phase, chain in enumerate(nodes) for stage, node in enumerate(chain)}
    moved = []
    for kind, a, b, value in devices:
        if kind == "cap_cmim":
            (phase, stage), (other, _) = sorted((place[a], place[b]), key=lambda where: where[1])
            if phase in phases:
                a, b = nodes[phase][stage], nodes[(2 * phase - other) % PHASES][stage + 1]
        moved.append((kind, a, b, value))
    return moved


# BUILT CELLS
@pytest.fixture(scope="module")
def built_folder():
    """The cells that make built, in SONNET_BUILD or build/, which make check-cells passes on."""
    out = Path(os.environ.get("SONNET_BUILD") or ROOT / "build")
    if not out.is_absolute():
        out = ROOT / out
    missing = [str(out / view / f"{cell}.{suffix}") for cell in CELLS
               for view, suffix in (("spice", "spice"), ("cells", "json")) if not (out / view / f"{cell}.{suffix}").is_file()]
    if missing:
        pytest.fail(f"no built cells ({', '.join(missing)}): run make")
    return out


@pytest.fixture(scope="module")
def built_description(built_folder):
    """The description the built cells were made from, as make recorded it."""
    record = built_folder / "description.id"
    if not record.is_file():
        pytest.fail(f"{record}: no record of the description, run make")
    path = Path(record.read_text().splitlines()[0])
    path = path if path.is_absolute() else ROOT / path
    return yaml.safe_load(path.read_text())


@pytest.fixture(scope="module")
def built(built_folder):
    return {cell: (parse((built_folder / "spice" / f"{cell}.spice").read_text()),
                   json.loads((built_folder / "cells" / f"{cell}.json").read_text())) for cell in CELLS}


@pytest.mark.parametrize("cell", CELLS)
def test_phases_have_equal_poles(built, cell):
    poles = poles_mhz(built[cell][0])
    np.testing.assert_allclose(poles, np.broadcast_to(poles[0], poles.shape), rtol=1e-9, atol=0)


@pytest.mark.parametrize("cell", CELLS)
def test_record_holds_the_netlist_poles(built, cell):
    devices, record = built[cell]
    poles = poles_mhz(devices)[0]
    compare_poles(poles, record["realized_poles_mhz"])
    assert np.abs(poles - np.asarray(record["asked_poles_mhz"])).max() > 10 * POLE_TOLERANCE_MHZ
    with pytest.raises(AssertionError):
        compare_poles(poles, record["asked_poles_mhz"])


def whole_unit_poles(devices, width_um, section):
    """Poles of the netlist's cap groups with arms of whole unit counts, which the target poles must be."""
    _, arms = stages(devices)
    drawn = poles_mhz(devices)[0]
    found = []
    for stage, (ohm, pole) in enumerate(zip(arms[0], drawn)):
        farad = 1 / (2 * math.pi * ohm * pole * 1e6)
        count = round(section["impedance_ohm"][stage] / section["unit_r_ohm"])
        half = kit.rppd_resistance(width_um, kit.rppd_length(count * section["unit_r_ohm"] / 2, width_um))
        found.append(1 / (2 * math.pi * 2 * half * farad) / 1e6)
    return found


@pytest.mark.parametrize("cell", CELLS)
def test_record_holds_the_target_poles(built, built_folder, built_description, cell):
    devices, record = built[cell]
    section = built_description[cell]
    text = (built_folder / "spice" / f"{cell}.spice").read_text()
    widths = {float(width) for width in re.findall(r" rppd .*?\bw=(\d+(?:\.\d+)?)u", text)}
    assert len(widths) == 1, widths
    assert record["arm_trim"] == pytest.approx(section.get("arm_trim", [1.0] * section["stages"]))
    compare_poles(whole_unit_poles(devices, widths.pop(), section), record["target_poles_mhz"])
    # the drawn poles carry the trims, so a record that gives them as targets is caught
    if any(trim != 1 for trim in record["arm_trim"]):
        with pytest.raises(AssertionError):
            compare_poles(record["realized_poles_mhz"], record["target_poles_mhz"])


@pytest.mark.parametrize("load", [0.0, LOAD_F])
@pytest.mark.parametrize("cell", CELLS)
def test_cell_passes_its_sequence(built, cell, load):
    assert rejection_db(built[cell][0], BAND_HZ[cell], PASSED[cell], load) > LEAST_REJECTION_DB[cell]


@pytest.mark.parametrize("cell", CELLS)
def test_caps_on_the_other_neighbour_flip_the_sense(built, cell):
    moved = move_caps(built[cell][0], range(PHASES))
    assert rejection_db(moved, BAND_HZ[cell], -PASSED[cell]) > LEAST_REJECTION_DB[cell]


@pytest.mark.parametrize("cell", CELLS)
def test_caps_of_one_phase_moved_fail(built, cell):
    moved = move_caps(built[cell][0], [0])
    assert rejection_db(moved, BAND_HZ[cell], PASSED[cell]) < LEAST_REJECTION_DB[cell]


# HELPERS
def test_lead_stage_nulls_q_lagging_i_at_its_pole():
    devices = parse(CASE.read_text())
    poles = poles_mhz(devices)
    assert poles.shape == (PHASES, 1)
    assert rejection_db(devices, poles[0, 0] * 1e6, +1) > 200


@pytest.mark.parametrize("line", [
    "XR0_1a in0 m0_1 vss rppd w=3u l=five b=0 m=1",
    "XR0_1a in0 m0_1 vss rppd w=3 l=5.52u b=0 m=1",
    "XR0_1a in0 m0_1 rppd w=3u l=5.52u b=0 m=1",
    "XR0_1a in0 m0_1 vss rppd w=3u l=5.52u b=1 m=1",
    "XC0_1_1 n1_1 in0 cap_cmim w=8.11u l=8.11u m=2",
    "XC0_1_1 n1_1 in0 cap_cmim w=8.11u",
    "+ l=5.52u",
    "XQ0 c b e npn13G2",
])
def test_garbled_line_fails(line):
    with pytest.raises(ValueError):
        parse(CASE.read_text().replace(".ends", line + "\n.ends"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        parse((tmp_path / "qgen.spice").read_text())


@pytest.mark.parametrize("old, new", [
    ("XR2a in2 m2 vss rppd w=3u l=5.52u b=0 m=1\n", ""),
    (".ends", "XC9 in0 out2 cap_cmim w=8.11u l=8.11u m=1\n.ends"),
    ("XC1_2 out2 in1", "XC1_2 out0 in1"),
    (".ends one_stage", ""),
])
def test_broken_network_fails(old, new):
    text = CASE.read_text()
    assert old in text
    with pytest.raises(ValueError):
        poles_mhz(parse(text.replace(old, new)))


@pytest.mark.parametrize("step, fails", [(1.01, True), (-1.01, True), (0.99, False), (-0.99, False)])
@pytest.mark.parametrize("stage", [0, 2])
def test_pole_comparison_at_the_tolerance(step, fails, stage):
    netlist = np.array([530.935, 265.36, 132.682])
    record = netlist.copy()
    record[stage] += step * POLE_TOLERANCE_MHZ
    for first, second in ((netlist, record), (record, netlist)):
        with pytest.raises(AssertionError) if fails else contextlib.nullcontext():
            compare_poles(first, second)


def test_record_of_another_length_fails():
    with pytest.raises(AssertionError):
        compare_poles([530.935, 265.36], [530.935, 265.36, 132.682])
