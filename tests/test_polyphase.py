import dataclasses
import json
import re
from pathlib import Path

import klayout.db as db
import pytest

from sonnet_quad import description, kit, netlist
from sonnet_quad import layout as lay
from sonnet_quad.build import build_all
from sonnet_quad.compiler import polyphase

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "dqdc.yaml"


@pytest.fixture(scope="module")
def design():
    return description.load(DESIGN)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    paths = build_all(DESIGN, out)
    return out, paths


def arms(cell_circuit):
    """Series chain of every arm as {(phase, stage): [nets]} read from the netlist view."""
    chains = {}
    for device in cell_circuit.devices:
        if device.model == "rppd" and not device.dummy:
            key = (device.tags["phase"], device.tags["stage"])
            chains.setdefault(key, []).append(device)
    return chains


def end_nets(devices):
    count = {}
    for device in devices:
        for net in device.nets[:2]:
            count[net] = count.get(net, 0) + 1
    return sorted(net for net, n in count.items() if n == 1)


# CIRCUIT
@pytest.mark.parametrize("name", ["qgen", "irpf"])
def test_every_arm_is_a_series_chain_between_its_nodes(design, name):
    section = getattr(design, name)
    cell = polyphase.circuit(section)
    for (phase, stage), devices in arms(cell).items():
        assert len(devices) == section.r_units[stage - 1]
        first = polyphase.node(phase, stage - 1, section.stages)
        last = polyphase.node(phase, stage, section.stages)
        assert end_nets(devices) == sorted([first, last])


@pytest.mark.parametrize("sense, shift", [("lead", 1), ("lag", -1)])
def test_capacitors_reach_the_neighbour_phase_of_the_sense(design, sense, shift):
    section = dataclasses.replace(design.qgen, sense=sense)
    cell = polyphase.circuit(section)
    for device in cell.devices:
        if device.model != "cap_cmim" or device.dummy:
            continue
        phase, stage = device.tags["phase"], device.tags["stage"]
        top, bottom = device.nets
        assert top == polyphase.node(phase + shift, stage, section.stages)
        assert bottom == polyphase.node(phase, stage - 1, section.stages)


@pytest.mark.parametrize("name", ["qgen", "irpf"])
def test_unit_counts_and_dummies(design, name):
    section = getattr(design, name)
    cell = polyphase.circuit(section)
    live_caps = [d for d in cell.devices if d.model == "cap_cmim" and not d.dummy]
    assert len(live_caps) == 4 * sum(section.c_units)
    size = polyphase.floorplan(section)[1]
    assert len([d for d in cell.devices if d.model == "cap_cmim"]) == size * size
    for device in cell.devices:
        if device.dummy:
            assert set(device.nets) == {"vss"}


def test_netlist_line_puts_the_top_plate_first(design):
    cell = polyphase.circuit(design.irpf)
    text = netlist.subcircuit(cell)
    assert text.startswith(".subckt irpf in0 in1 in2 in3 out0 out1 out2 out3 vss\n")
    line = next(l for l in text.splitlines() if l.startswith("XC0_1_1 "))
    assert re.fullmatch(r"XC0_1_1 n3_1 in0 cap_cmim w=12\.6u l=12\.6u m=1", line)


def test_netlist_refuses_an_unknown_model():
    from sonnet_quad.circuit import Device
    with pytest.raises(ValueError, match="no netlist form"):
        netlist.device_line(Device("X1", "nokit_res", ("a", "b"), {"w": 1, "l": 1}))


# REALIZED POLES
@pytest.mark.parametrize("name", ["qgen", "irpf"])
def test_written_poles_lie_within_two_percent_of_the_description(design, built, name):
    out, _ = built
    record = json.loads((out / "cells" / f"{name}.json").read_text())
    asked = getattr(design, name).poles_mhz
    assert len(record["realized_poles_mhz"]) == len(asked)
    for realized, pole in zip(record["realized_poles_mhz"], asked):
        assert abs(realized / pole - 1) < 0.02


def test_realized_pole_is_one_over_two_pi_rc(design):
    # first qgen stage: 4 units of 250 ohm and 3 of 100 fF make 1 kohm and 300 fF, 530.5 MHz
    realized = polyphase.realized_poles(design.qgen)[0]
    assert realized == pytest.approx(530.5, rel=0.003)


# LAYOUT
def flat_regions(gds, cell_name):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell_name)
    regions = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == kit.TEXT_DATATYPE:
            continue
        region = db.Region(top.begin_shapes_rec(index))
        if not region.is_empty():
            regions[(info.layer, info.datatype)] = region.merged()
    return layout, top, regions


def texts(layout, top):
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text.string, set()).add((info.layer, info.datatype))
    return found


@pytest.mark.parametrize("name", ["qgen", "irpf"])
def test_every_port_is_labelled_on_metal(built, name):
    _, paths = built
    layout = db.Layout()
    layout.read(str(paths[name]))
    labels = texts(layout, layout.cell(name))
    metal_layers = {kit.LAYERS[m][0] for m in lay.METALS}
    for port in polyphase.ports():
        assert port in labels, port
        assert any(layer in metal_layers for layer, _ in labels[port])


@pytest.mark.parametrize("name", ["qgen", "irpf"])
def test_drawing_turns_into_itself_by_a_quarter_turn(built, name):
    _, paths = built
    _, _, regions = flat_regions(paths[name], name)
    turn = db.Trans(1, False, 0, 0)
    for key, region in regions.items():
        assert (region ^ region.transformed(turn)).is_empty(), key


def test_lag_cell_is_the_mirror_image_of_the_lead_cell(design):
    lag = design.irpf
    lead = dataclasses.replace(lag, sense="lead")
    drawn = {}
    for section in (lead, lag):
        layout = lay.new_layout()
        top, _ = polyphase.draw(section, polyphase.circuit(section), layout)
        drawn[section.sense] = {
            key: db.Region(top.begin_shapes_rec(index)).merged()
            for index in layout.layer_indexes()
            for key in [(layout.get_info(index).layer, layout.get_info(index).datatype)]
            if key[1] != kit.TEXT_DATATYPE
        }
    mirror = db.Trans(2, True, 0, 0)
    assert set(drawn["lead"]) == set(drawn["lag"])
    for key, region in drawn["lead"].items():
        assert (region.transformed(mirror) ^ drawn["lag"][key]).is_empty(), key


def test_a_broken_quarter_turn_is_seen(built):
    # the symmetry test itself must notice one stray shape
    _, paths = built
    layout, top, regions = flat_regions(paths["qgen"], "qgen")
    metal = regions[kit.LAYERS["Metal3"]] + db.Region(db.Box(0, 0, 1000, 1000))
    assert not (metal ^ metal.transformed(db.Trans(1, False, 0, 0))).is_empty()
