import dataclasses
import importlib.util
import json
import tomllib
from pathlib import Path

import klayout.db as db
import pytest
import yaml

from sonnet_quad import compiler, description, kit, netlist
from sonnet_quad import layout as lay
from sonnet_quad.build import build_all
from sonnet_quad.checks import edge_dummies
from sonnet_quad.circuit import Circuit, Device
from sonnet_quad.compiler import polyphase

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "dqdc.yaml"
CASES = Path(__file__).resolve().parent / "cases" / "registry"
SHIPPED = description.load(DESIGN)
CELLS = [(kind, section.name) for kind, section in SHIPPED.cells()]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    build_all(DESIGN, out)
    return out


def pins_and_labels(gds, cell):
    """Pin boxes and label texts of the top cell by layer name, in the cell's frame."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    pins, labels = {}, {}
    for name, (number, _) in kit.LAYERS.items():
        shapes = db.Region(top.begin_shapes_rec(layout.layer(number, kit.PIN_DATATYPE)))
        pins[name] = {(b.left, b.bottom, b.right, b.top) for b in (p.bbox() for p in shapes.each())}
        texts = db.Texts(top.begin_shapes_rec(layout.layer(number, kit.TEXT_DATATYPE)))
        labels[name] = {(t.string, t.x, t.y) for t in texts.each()}
    return pins, labels


# EVERY REGISTERED CELL
def test_every_cell_of_the_shipped_description_comes_from_the_registry():
    assert [name for _, name in CELLS] == [name for _, name in compiler.cell_sections()]
    assert set(description.sections()) >= {name for _, name in CELLS}


@pytest.mark.parametrize("kind, name", CELLS, ids=[name for _, name in CELLS])
def test_netlister_knows_every_device_of_the_cell(kind, name):
    cell = kind.circuit(getattr(SHIPPED, name))
    assert {device.model for device in cell.devices} <= set(compiler.device_parameters())
    assert len(netlist.subcircuit(cell).splitlines()) == len(cell.devices) + 2


@pytest.mark.parametrize("kind, name", CELLS, ids=[name for _, name in CELLS])
def test_ports_are_the_drawn_pins(built, kind, name):
    record = json.loads((built / "cells" / f"{name}.json").read_text())
    pins, labels = pins_and_labels(built / "gds" / f"{name}.gds", name)
    ports = [lay.Port(p["name"], p["layer"], tuple(p["box_nm"]), p["width_nm"]) for p in record["ports"]]
    assert {port.name for port in ports} == set(kind.circuit(getattr(SHIPPED, name)).ports)
    for port in ports:
        assert port.box in pins[port.layer], port
        assert (port.name, *port.centre) in labels[port.layer], port


@pytest.mark.parametrize("name", ["qgen", "irpf"])
def test_polyphase_ports_one_per_pin_with_the_route_width(built, name):
    # each input and output meets its 3 um track once, and vss is tied in each of the four bands
    record = json.loads((built / "cells" / f"{name}.json").read_text())
    counts = {}
    for port in record["ports"]:
        counts[port["name"]] = counts.get(port["name"], 0) + 1
        if port["name"] != "vss":
            assert (port["layer"], port["width_nm"]) == ("Metal3", polyphase.TRACK_WIDTH)
        else:
            assert (port["layer"], port["width_nm"]) == ("Metal1", 720)
    assert counts == {**{f"in{k}": 1 for k in range(4)}, **{f"out{k}": 1 for k in range(4)}, "vss": 4}


def test_edge_dummy_check_reads_the_registry_when_it_runs(monkeypatch):
    stub = stub_kind()
    assert edge_dummies._array_kind("sarray_x") is None
    monkeypatch.setattr(stub, "ARRAYS", {"sarray_": "rppd"})
    monkeypatch.setattr(compiler, "KINDS", compiler.KINDS + (stub,))
    assert edge_dummies._array_kind("sarray_x") == "rppd"
    assert edge_dummies._array_kind("carray_qgen") == "cmim"


def test_signoff_and_make_list_the_registered_cells():
    # signoff/dqdc.toml and the extract target list the cells apart from the registry, so they are held to it
    config = tomllib.loads((ROOT / "signoff" / "dqdc.toml").read_text())
    drawn = {cell["name"]: cell["ports"] for cell in config["cell"] if "ports" in cell}
    assert drawn == {name: " ".join(kind.circuit(getattr(SHIPPED, name)).ports) for kind, name in CELLS}
    extract = next(line for line in (ROOT / "Makefile").read_text().splitlines() if "signoff extract" in line)
    names = [word for word in extract.split()[3:] if not word.startswith("-D") and "=" not in word]
    assert sorted(names) == sorted(name for _, name in CELLS)


# ONE MODULE AND ONE LINE
def stub_kind():
    spec = importlib.util.spec_from_file_location("stub_kind", CASES / "stub_kind.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_a_new_kind_is_one_module_and_one_registry_line(tmp_path, monkeypatch):
    data = yaml.safe_load(DESIGN.read_text())
    data["stub"] = {"length_um": 2.0}
    path = tmp_path / "stub.yaml"
    path.write_text(yaml.safe_dump(data))
    with pytest.raises(description.DescriptionError, match="stub: unknown section"):
        description.load(path)

    stub = stub_kind()
    monkeypatch.setattr(compiler, "KINDS", compiler.KINDS + (stub,))
    build_all(path, tmp_path / "out")
    text = (tmp_path / "out" / "spice" / "stub.spice").read_text()
    assert "XR1 a b vss rsil w=0.5u l=2u m=1" in text
    ports = json.loads((tmp_path / "out" / "cells" / "stub.json").read_text())["ports"]
    assert [port["name"] for port in ports] == ["a", "b"]
    pins, labels = pins_and_labels(tmp_path / "out" / "gds" / "stub.gds", "stub")
    assert {text for text, _, _ in labels["Metal1"]} == {"a", "b"}
    assert (tmp_path / "out" / "gds" / "qgen.gds").is_file()


def test_an_optional_kind_leaves_descriptions_without_it_alone(monkeypatch):
    monkeypatch.setattr(compiler, "KINDS", compiler.KINDS + (stub_kind(),))
    design = description.load(DESIGN)
    assert [section.name for _, section in design.cells()] == ["qgen", "irpf"]


def test_two_kinds_may_not_give_one_device_two_forms():
    clash = stub_kind()
    clash.DEVICES = {"rppd": {"l": "u", "w": "u", "b": "", "m": ""}}
    with pytest.raises(ValueError, match="rppd parameters differ"):
        compiler.device_parameters((polyphase, clash))
    with pytest.raises(ValueError, match="rppd parameters differ"):
        compiler.device_parameters((clash, polyphase))


def test_two_kinds_may_not_give_one_section():
    twin = stub_kind()
    twin.SECTIONS = ("irpf",)
    with pytest.raises(ValueError, match="section irpf is given by another kind"):
        compiler.cell_sections((polyphase, twin))


def test_a_kind_may_not_take_a_chain_section(monkeypatch):
    mixer = stub_kind()
    mixer.SECTIONS = ("mixer",)
    monkeypatch.setattr(compiler, "KINDS", compiler.KINDS + (mixer,))
    with pytest.raises(ValueError, match="mixer is a chain section"):
        description.sections()


def test_a_kind_must_give_every_part():
    partial = stub_kind()
    del partial.record
    with pytest.raises(ValueError, match="a cell kind needs record"):
        compiler.cell_sections((polyphase, partial))


def test_netlister_refuses_a_parameter_outside_the_form():
    forms = {"rsil": {"w": "u", "l": "u", "m": ""}}
    line = netlist.device_line(Device("R1", "rsil", ("a", "b", "vss"), {"w": 0.5, "l": 2.0}), forms)
    assert line == "XR1 a b vss rsil w=0.5u l=2u m=1"
    with pytest.raises(ValueError, match="rsil takes no le"):
        netlist.device_line(Device("R1", "rsil", ("a", "b", "vss"), {"w": 0.5, "le": 2.0}), forms)


# THE LAYOUT READS THE CIRCUIT
def polyres_lengths(cell_circuit):
    """Lengths in nm of every live rppd body the drawing of a circuit holds, along its current."""
    layout = lay.new_layout()
    cell = polyphase.draw(cell_circuit, layout).cell
    bodies = db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS["PolyRes"])))
    return sorted(max(b.width(), b.height()) for b in (p.bbox() for p in bodies.each()))


def test_draw_places_the_lengths_the_circuit_holds():
    cell = polyphase.circuit(SHIPPED.irpf)
    before = polyres_lengths(cell)
    longer = Circuit(cell.name, cell.ports, notes=dict(cell.notes), devices=[
        dataclasses.replace(d, params=dict(d.params, l=d.params["l"] + 1.0))
        if d.model == "rppd" and d.tags["stage"] == 2 else d for d in cell.devices])
    after = polyres_lengths(longer)
    stage_two = round(polyphase.half_lengths(SHIPPED.irpf)[1] * 1000)
    assert before.count(stage_two) == 8 and after.count(stage_two) == 0
    assert after.count(stage_two + 1000) == 8


def test_draw_refuses_a_circuit_whose_phases_differ():
    cell = polyphase.circuit(SHIPPED.irpf)
    first = next(d for d in cell.devices if d.model == "rppd" and d.tags["phase"] == 2)
    first.params["l"] += 0.5
    with pytest.raises(ValueError, match="half-arms of one stage differ"):
        polyphase.draw(cell, lay.new_layout())


def test_draw_refuses_a_circuit_short_of_dummies():
    cell = polyphase.circuit(SHIPPED.qgen)
    cell.devices.remove(next(d for d in cell.devices if d.dummy))
    with pytest.raises(ValueError, match="dummy cmim units"):
        polyphase.draw(cell, lay.new_layout())


def test_sense_comes_from_the_capacitor_nets():
    lead = polyphase.circuit(dataclasses.replace(SHIPPED.irpf, sense="lead"))
    lag = polyphase.circuit(SHIPPED.irpf)
    assert (polyphase.sense_of(lead), polyphase.sense_of(lag)) == ("lead", "lag")
    stray = next(d for d in lag.devices if d.model == "cap_cmim" and not d.dummy)
    stray.nets = (polyphase.node(stray.tags["phase"] + 1, stray.tags["stage"], 3), stray.nets[1])
    with pytest.raises(ValueError, match="shift both ways"):
        polyphase.sense_of(lag)


@pytest.mark.parametrize("change, message", [
    ("cap", "phase 2 stage 1: 11 cmim units for 12"),
    ("half", "phase 1 stage 2 is not two half-arms"),
    ("bent", "phase 3 stage 3: a bent half-arm"),
    ("wired", "phase 1 stage 1: half-arms on"),
])
def test_draw_refuses_a_phase_unlike_phase_0(change, message):
    cell = polyphase.circuit(SHIPPED.irpf)
    if change == "cap":
        cell.devices.remove(next(d for d in cell.devices if d.model == "cap_cmim" and d.tags.get("phase") == 2))
    elif change == "half":
        cell.devices.remove(next(d for d in cell.devices if d.name == "R1_2b"))
    elif change == "bent":
        next(d for d in cell.devices if d.name == "R3_3a").params["b"] = 1
    else:
        device = next(d for d in cell.devices if d.name == "R1_1a")
        device.nets = ("in2",) + device.nets[1:]
    with pytest.raises(ValueError, match=message):
        polyphase.draw(cell, lay.new_layout())
