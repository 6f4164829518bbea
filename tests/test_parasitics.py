import json
from pathlib import Path

import pytest

from sonnet_quad import description, spice
from sonnet_quad.analysis import chain, level, parasitics, polyphase
from sonnet_quad.analysis.network import Network
from sonnet_quad.compiler import polyphase as compiler

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "parasitics"
BUILD = ROOT / "build"
DECK = ROOT / "benches" / "ppf_ac.sp"
FEMTO = 1e-15
FREQUENCY = {"irpf": 44e6, "qgen": 200e6}


def summary(name="extracted.spice"):
    return parasitics.summarize(CASES / name, CASES / "schematic.spice")


# SUMMARY OF AN EXTRACTION
def test_summary_of_a_hand_made_extraction():
    found = summary()
    assert found.vss == pytest.approx({"in0": 12.5 * FEMTO, "m0_1": 4 * FEMTO, "float0": 3 * FEMTO})
    couplings = {(a, b): farad for a, b, farad in found.couplings}
    assert couplings == pytest.approx({("in0", "out1"): 2 * FEMTO, ("m0_1", "m1_1"): 0.5 * FEMTO,
                                       ("float0", "out0"): 2 * FEMTO})


def test_total_counts_vss_and_every_coupling():
    found = summary()
    assert found.total("in0") == pytest.approx(14.5 * FEMTO)
    assert found.scaled(2).total("in0") == pytest.approx(29 * FEMTO)
    assert found.scaled(2).scaled(0.5).total("m0_1") == pytest.approx(4.5 * FEMTO)


@pytest.mark.parametrize("factor", [0, -1])
def test_a_scale_that_is_not_positive_fails(factor):
    with pytest.raises(parasitics.ParasiticsError, match="positive"):
        summary().scaled(factor)


def test_stamped_network_holds_the_scaled_values():
    net = Network()
    summary().scaled(2).add_to(net, rename={"in0": "pin"})
    stamped = {tuple(sorted((a, b))): farad for a, b, farad in net.capacitors}
    assert stamped[("pin", "vss")] == pytest.approx(25 * FEMTO)
    assert stamped[("out1", "pin")] == pytest.approx(4 * FEMTO)


@pytest.mark.parametrize("case, message", [
    ("unmatched_mid.spice", "joins in0, in1"),
    ("stranger_net.spice", "inx is not in the schematic"),
    ("no_capacitance.spice", "no wiring capacitance"),
    ("garbled.spice", "'four' is not a value"),
    ("missing.spice", "no such file"),
])
def test_a_bad_extraction_fails(case, message):
    with pytest.raises(parasitics.ParasiticsError, match=message):
        summary(case)


def test_another_cell_fails(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text((CASES / "extracted.spice").read_text().replace("ring", "other"))
    with pytest.raises(parasitics.ParasiticsError, match="holds other"):
        parasitics.summarize(other, CASES / "schematic.spice")


# TABLES
def test_table_round_trip(tmp_path):
    path = tmp_path / "ring.json"
    parasitics.write(summary(), "ring", path, "hand-made case", 12.5)
    again = parasitics.read(path)
    assert again.vss == pytest.approx(summary().vss)
    assert again.array_um == 12.5 and again.source == "hand-made case"


@pytest.mark.parametrize("change, message", [
    (lambda table: table.pop("array_um"), "not a capacitance table"),
    (lambda table: table.update(array_um=0), "array_um must be positive"),
    (lambda table: table["vss_fF"].update(in0=-1), "in0 has"),
    (lambda table: table.update(coupling_fF=[["in0", "out1"]]), "not a capacitance table"),
])
def test_a_garbled_table_fails(tmp_path, change, message):
    path = tmp_path / "ring.json"
    parasitics.write(summary(), "ring", path, "hand-made case", 12.5)
    table = json.loads(path.read_text())
    change(table)
    path.write_text(json.dumps(table))
    with pytest.raises(parasitics.ParasiticsError, match=message):
        parasitics.read(path)


def test_a_table_that_is_not_json_fails(tmp_path):
    path = tmp_path / "ring.json"
    path.write_text("{ not json")
    with pytest.raises(parasitics.ParasiticsError, match="cannot read"):
        parasitics.read(path)


# THE FIRST EXTRACTION
@pytest.fixture(scope="module")
def design():
    return description.load(ROOT / "designs" / "dqdc.yaml")


def test_first_tables_fit_three_stage_cells_only(design):
    first = parasitics.first_extraction("irpf")
    assert first.fits(compiler.circuit(design.irpf))
    assert first.fits(compiler.circuit(level.irpf_section(design, level.LEVELS[0])))
    two = compiler.circuit(description.load(ROOT / "tests" / "cases" / "description" / "one_stage.yaml").qgen)
    assert not first.fits(two)
    # four phases alike
    assert {first.total(f"in{k}") for k in range(4)} == {first.total("in0")}


def passed_db(cell, wiring):
    sense = polyphase.passed(cell)
    gains = polyphase.sequence_gains(cell, FREQUENCY[cell.name], polyphase.Drive(0, chain.LOAD_FARAD),
                                     parasitics=wiring)
    return polyphase.db(gains[sense])


def extracted_passed_db(tmp_path, cell_name, sense):
    netlist = BUILD / "extracted" / f"{cell_name}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: run make extract")
    include = spice.ppf_include(cell_name, netlist, [("freq", f"{FREQUENCY[cell_name]:g}")],
                                [("sense", 1 if sense == "lead" else -1)], klu=True)
    return spice.run(DECK, ("passed_db",), tmp_path, {"ppf_cell.inc": include}).figures["passed_db"]


@pytest.mark.parametrize("name", ["qgen", "irpf"])
def test_summary_of_the_built_extraction_against_ngspice(tmp_path, design, name):
    # The summary drops the wiring resistance, which the irpf's 44 MHz figure hardly feels.
    cell = compiler.circuit(getattr(design, name))
    wiring = parasitics.summarize(BUILD / "extracted" / f"{name}.spice", BUILD / "spice" / f"{name}.spice")
    simulated = extracted_passed_db(tmp_path, name, polyphase.passed(cell))
    assert passed_db(cell, wiring) == pytest.approx(simulated, abs=0.05)
    assert passed_db(cell, None) - simulated > 0.5


def test_scaled_first_table_against_the_built_irpf(design):
    # The level study scales the first irpf's table by the array width, which assumes tracks that
    # shrink with the array. The irpf as built keeps the first irpf's strips.
    cell = compiler.circuit(design.irpf)
    built = parasitics.summarize(BUILD / "extracted" / "irpf.spice", BUILD / "spice" / "irpf.spice")
    wiring, used = level.wiring(design, level.first_parasitics())
    assert passed_db(cell, wiring["irpf"]) == pytest.approx(passed_db(cell, built), abs=0.1)


@pytest.mark.parametrize("name", ["qgen", "irpf"])
def test_committed_table_is_the_built_extraction(name):
    # the budget and the bias sizing read the committed table, so it must follow the layout
    built = parasitics.summarize(BUILD / "extracted" / f"{name}.spice", BUILD / "spice" / f"{name}.spice")
    committed = parasitics.extraction(name)
    assert set(committed.vss) == set(built.vss)
    for node, farad in built.vss.items():
        assert committed.vss[node] == pytest.approx(farad, rel=1e-3, abs=1e-19), node
    assert {(a, b) for a, b, _ in committed.couplings} == {(a, b) for a, b, _ in built.couplings}
    pairs = {(a, b): farad for a, b, farad in committed.couplings}
    for a, b, farad in built.couplings:
        assert pairs[a, b] == pytest.approx(farad, rel=1e-3, abs=1e-19), (a, b)
