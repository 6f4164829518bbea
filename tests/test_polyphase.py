import dataclasses
import json
import re
from pathlib import Path

import klayout.db as db
import yaml
import pytest

from sonnet_quad import description, kit, netlist
from sonnet_quad import layout as lay
from sonnet_quad.build import build_all, main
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
    """The devices of every arm by (phase, stage), from the circuit."""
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
        assert len(devices) == 2
        ohm = sum(kit.rppd_resistance(d.params["w"], d.params["l"]) for d in devices)
        trimmed = section.r_units[stage - 1] * section.unit_r_ohm * section.arm_trim[stage - 1]
        assert ohm == pytest.approx(trimmed, rel=0.002)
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
    size = polyphase.floorplan(section.c_units).size
    assert len([d for d in cell.devices if d.model == "cap_cmim"]) == size * size
    for device in cell.devices:
        if device.dummy:
            assert set(device.nets) == {"vss"}


def test_netlist_line_puts_the_top_plate_first(design):
    cell = polyphase.circuit(design.irpf)
    text = netlist.subcircuit(cell)
    assert text.startswith(".subckt irpf in0 in1 in2 in3 out0 out1 out2 out3 vss\n")
    line = next(l for l in text.splitlines() if l.startswith("XC0_1_1 "))
    assert re.fullmatch(r"XC0_1_1 n3_1 in0 cap_cmim w=8\.89u l=8\.89u m=1", line)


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
    assert len(record["realized_poles_mhz"]) == len(record["target_poles_mhz"]) == len(asked)
    for target, pole in zip(record["target_poles_mhz"], asked):
        assert abs(target / pole - 1) < 0.02
    # the drawn arms carry their trims, and the targets are the poles without them
    for realized, target, trim in zip(record["realized_poles_mhz"], record["target_poles_mhz"], record["arm_trim"]):
        assert realized * trim == pytest.approx(target, rel=0.002)


def test_realized_pole_is_one_over_two_pi_rc(design):
    # The first qgen stage has 4 units of 250 ohm and 3 of 100 fF, and 1 kohm with 300 fF gives 530.5 MHz.
    realized = polyphase.realized_poles(polyphase.circuit(polyphase.untrimmed(design.qgen)))[0]
    assert realized == pytest.approx(530.5, rel=0.003)
    trimmed = polyphase.realized_poles(polyphase.circuit(design.qgen))[0]
    assert trimmed == pytest.approx(530.5 / design.qgen.arm_trim[0], rel=0.003)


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
        top = polyphase.draw(polyphase.circuit(section), layout).cell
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
    # The symmetry test itself must notice one stray shape.
    _, paths = built
    layout, top, regions = flat_regions(paths["qgen"], "qgen")
    metal = regions[kit.LAYERS["Metal3"]] + db.Region(db.Box(0, 0, 1000, 1000))
    assert not (metal ^ metal.transformed(db.Trans(1, False, 0, 0))).is_empty()


# FACING UNITS ACROSS QUADRANTS
@pytest.mark.parametrize("name", ["qgen", "irpf"])
def test_no_live_unit_facing_another_quadrant_in_another_stage(design, name):
    plan = polyphase.floorplan(getattr(design, name).c_units)
    assert not polyphase._facing_groups_differ(plan.assignment, plan.size)


def test_plain_qgen_fill_would_face_other_stages(design):
    # Three units a stage fill a 3 by 3 quadrant, whose last column meets the next quadrant's first stage.
    inner = polyphase.quadrant_size(design.qgen.c_units)
    sites = iter(polyphase.fill_order(inner))
    assignment = {next(sites): stage for stage, count in enumerate(design.qgen.c_units, start=1) for _ in range(count)}
    assert polyphase._facing_groups_differ(assignment, 2 * inner + 2)
    plan = polyphase.floorplan(design.qgen.c_units)
    spares = len(polyphase.fill_order(plan.side)) - len(plan.assignment)
    assert (plan.side, plan.size, spares) == (inner + 1, 2 * inner + 4, 7)


def test_facing_units_of_one_stage_are_allowed():
    # With one stage in every quadrant, every face across quadrants joins units of one stage.
    assignment = {(i, j): 1 for i in (1, 2) for j in (1, 2)}
    assert not polyphase._facing_groups_differ(assignment, 6)
    assignment[(2, 1)] = 2          # faces the next quadrant's (1, 2), a first-stage unit
    assert polyphase._facing_groups_differ(assignment, 6)


# LIVE RESISTOR HEADS OFF VSS
def heads_on_vss(gds, cell):
    """Count of live rppd head contacts on the vss net, from the drawn poly, metal and vias."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    names = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
             "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
    layers = {name: l2n.make_layer(layout.layer(*kit.LAYERS[name]), name) for name in names}
    label = l2n.make_text_layer(layout.layer(kit.LAYERS["Metal1"][0], kit.TEXT_DATATYPE), "labels")
    for name in names:
        l2n.connect(layers[name])
    for lower, via, upper in zip(names[0::2], names[1::2], names[2::2]):
        l2n.connect(layers[lower], layers[via])
        l2n.connect(layers[via], layers[upper])
    l2n.connect(layers["Metal1"], label)

    # Dummy bodies are poly, so their inner heads reach vss through them.
    poly = l2n.make_layer(layout.layer(*kit.LAYERS["GatPoly"]), "GatPoly")
    contact = l2n.make_layer(layout.layer(*kit.LAYERS["Cont"]), "Cont")
    l2n.connect(poly)
    l2n.connect(poly, contact)
    l2n.connect(contact, layers["Metal1"])
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell)
    (vss,) = [net for net in circuit.each_net() if net.name == "vss"]
    metal = l2n.shapes_of_net(vss, layers["Metal1"], True)
    contacts = db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS["Cont"])))
    live = db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS["EXTBlock"])))
    return (contacts & live).interacting(metal).count()


@pytest.mark.parametrize("name", ["qgen", "irpf"])
def test_no_live_head_sits_on_vss(built, name):
    out, _ = built
    assert heads_on_vss(out / "gds" / f"{name}.gds", name) == 0


def test_four_stage_irpf_keeps_its_nodes_off_vss(tmp_path):
    # A fourth stage on the first irpf's units once packed the lanes so tightly that a vss patch
    # touched a landing.
    data = yaml.safe_load(DESIGN.read_text())
    data["irpf"].update(stages=4, poles_mhz=[55.3, 44.2, 33.2, 33.2], impedance_ohm=[1000, 1500, 2000, 2000],
                        unit_c_ff=240)
    data["irpf"].pop("arm_trim")
    path = tmp_path / "irpf4.yaml"
    path.write_text(yaml.safe_dump(data))
    build_all(path, tmp_path / "build")
    assert heads_on_vss(tmp_path / "build" / "gds" / "irpf.gds", "irpf") == 0


def test_probe_sees_a_head_tied_to_vss(built, tmp_path):
    out, _ = built
    layout = db.Layout()
    layout.read(str(out / "gds" / "qgen.gds"))
    top = layout.cell("qgen")
    live = db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS["EXTBlock"])))
    frames = db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS["Metal1"])))
    # live unit shorted to vss
    unit = next(live.each()).bbox()
    top.shapes(layout.layer(*kit.LAYERS["Metal1"])).insert(unit.enlarged(8000, 8000))
    path = tmp_path / "qgen.gds"
    layout.write(str(path))
    assert frames.count() > 0
    assert heads_on_vss(path, "qgen") > 0


def test_qgen_of_50_ff_units_draws(tmp_path):
    # Six units to a stage once left no room for the lanes below the taps, and the corridor now deepens for them.
    data = yaml.safe_load(DESIGN.read_text())
    data["qgen"]["unit_c_ff"] = 50
    path = tmp_path / "qgen50.yaml"
    path.write_text(yaml.safe_dump(data))
    assert main([str(path), str(tmp_path / "out")]) == 0


# SHIELDS
def shield_bars(gds, cell):
    """Lengths of the Metal3 bars as wide as a shield, which nothing else on Metal3 is."""
    layout = db.Layout()
    layout.read(str(gds))
    metal = db.Region(layout.cell(cell).begin_shapes_rec(layout.layer(*kit.LAYERS["Metal3"]))).merged()
    boxes = [p.bbox() for p in metal.each() if p.is_box()]
    return [max(b.width(), b.height()) for b in boxes if min(b.width(), b.height()) == polyphase.SHIELD_WIDTH]


@pytest.mark.parametrize("name", ["qgen", "irpf"])
def test_every_band_keeps_its_shields(design, built, name):
    # a shield above and below each of the four tracks of a band, so a dropped one changes only the extraction
    out, _ = built
    bars = shield_bars(out / "gds" / f"{name}.gds", name)
    stages = getattr(design, name).stages
    assert len(bars) == 4 * (stages + 2)
    assert min(bars) > 50_000
