import cmath
import math
from pathlib import Path

import pytest

from sonnet_quad import description, spice
from sonnet_quad.analysis import polyphase
from sonnet_quad.build import build_all
from sonnet_quad.compiler import polyphase as compiler

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "dqdc.yaml"
DECK = ROOT / "benches" / "ppf_ac.sp"
EXTRACTED = ROOT / "build" / "extracted"
CASES = Path(__file__).resolve().parent / "cases" / "ppf_ac"

FREQUENCY = {"irpf": 44e6, "qgen": 200e6}
LOAD_FARAD = 0.25e-12
TOLERANCE_DB = 0.2
TOLERANCE_DEG = 1.0
FIGURES = ("passed_db", "passed_deg", "rejected_db", "rejected_deg")


# BENCH
def cell_include(cell, netlist, sense, extracted):
    """Text of ppf_cell.inc for one cell."""
    try:
        return spice.ppf_include(cell, netlist, [("freq", f"{FREQUENCY[cell]:g}")],
                                 [("sense", 1 if sense == "lead" else -1)], extracted)
    except spice.SpiceError as error:
        raise AssertionError(str(error)) from None


def extracted_netlist(cell, folder=EXTRACTED):
    path = folder / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make extract (signoff extract signoff/dqdc.toml irpf qgen)")
    return path


@pytest.fixture(scope="module")
def design():
    return description.load(DESIGN)


@pytest.fixture(scope="module")
def schematics(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    build_all(DESIGN, out)
    return out / "spice"


@pytest.fixture(scope="module")
def bench(design, schematics, tmp_path_factory):
    """Printed figures of the deck for (view, cell), one run each."""
    runs = tmp_path_factory.mktemp("runs")
    done = {}

    def result(view, cell, sense=None):
        sense = sense or getattr(design, cell).sense
        key = (view, cell, sense)
        if key not in done:
            extracted = view == "extracted"
            netlist = extracted_netlist(cell) if extracted else schematics / f"{cell}.spice"
            files = {"ppf_cell.inc": cell_include(cell, netlist, sense, extracted)}
            done[key] = spice.run(DECK, FIGURES, runs, files)
        return done[key]
    return result


# COMPARISON
def expected(gains, sense):
    """Hand-analysis figures under the deck's names."""
    roles = {"passed": gains[sense], "rejected": gains[polyphase.other(sense)]}
    figures = {}
    for role, gain in roles.items():
        figures[f"{role}_db"] = polyphase.db(gain)
        figures[f"{role}_deg"] = math.degrees(cmath.phase(gain))
    return figures


def difference(name, printed, hand):
    delta = printed - hand
    if name.endswith("_deg"):
        delta = (delta + 180) % 360 - 180
    return delta


def misses(printed, hand):
    """{figure: printed minus hand} for every figure outside its tolerance."""
    found = {}
    for name in FIGURES:
        delta = difference(name, printed[name], hand[name])
        limit = TOLERANCE_DB if name.endswith("_db") else TOLERANCE_DEG
        if not abs(delta) <= limit:
            found[name] = delta
    return found


def hand_figures(design, cell, errors=None):
    section = getattr(design, cell)
    gains = polyphase.sequence_gains(compiler.circuit(section), FREQUENCY[cell],
                                     polyphase.Drive(0.0, LOAD_FARAD), errors=errors)
    return expected(gains, section.sense)


# SIMULATION AGAINST HAND ANALYSIS
@pytest.mark.parametrize("figure", FIGURES)
@pytest.mark.parametrize("cell", ["irpf", "qgen"])
@pytest.mark.parametrize("view", ["schematic", "extracted"])
def test_deck_agrees_with_hand_analysis(design, bench, view, cell, figure):
    printed = bench(view, cell).figures[figure]
    hand = hand_figures(design, cell)[figure]
    delta = difference(figure, printed, hand)
    limit = TOLERANCE_DB if figure.endswith("_db") else TOLERANCE_DEG
    assert abs(delta) <= limit, f"{view} {cell} {figure}: printed {printed:.4f}, hand {hand:.4f}, difference {delta:+.4f}"


@pytest.mark.parametrize("cell", ["irpf", "qgen"])
def test_swapped_sequences_in_the_hand_analysis_are_caught(design, bench, cell):
    section = getattr(design, cell)
    gains = polyphase.sequence_gains(compiler.circuit(section), FREQUENCY[cell], polyphase.Drive(0.0, LOAD_FARAD))
    swapped = expected({"lead": gains["lag"], "lag": gains["lead"]}, section.sense)
    found = misses(bench("schematic", cell).figures, swapped)
    assert abs(found["passed_db"]) > 30 and abs(found["rejected_db"]) > 30


def test_deck_run_with_the_wrong_sense_is_caught(design, bench):
    printed = bench("schematic", "irpf", sense="lead").figures
    found = misses(printed, hand_figures(design, "irpf"))
    assert abs(found["passed_db"]) > 80


@pytest.mark.parametrize("cell", ["irpf", "qgen"])
def test_one_arm_at_twice_its_resistance_is_caught(design, bench, cell):
    doubled = polyphase.Errors(resistance={(1, 1): 1.0})
    found = misses(bench("schematic", cell).figures, hand_figures(design, cell, doubled))
    assert "passed_db" in found and "rejected_db" in found


# TOLERANCES
def clean():
    return {"passed_db": -1.75, "passed_deg": 179.6, "rejected_db": -90.0, "rejected_deg": 34.6}


@pytest.mark.parametrize("figure, offset", [
    ("passed_db", 0.21), ("passed_db", -0.21), ("rejected_db", 0.21),
    ("passed_deg", 1.01), ("rejected_deg", -1.01),
])
def test_just_past_a_tolerance_is_a_miss(figure, offset):
    printed = clean()
    printed[figure] += offset
    assert list(misses(printed, clean())) == [figure]


@pytest.mark.parametrize("figure, offset", [
    ("passed_db", 0.19), ("rejected_db", -0.19), ("passed_deg", 0.99), ("rejected_deg", -0.99),
])
def test_just_inside_a_tolerance_passes(figure, offset):
    printed = clean()
    printed[figure] += offset
    assert misses(printed, clean()) == {}


def test_phase_difference_wraps_at_half_a_turn():
    printed = clean()
    printed["passed_deg"] = -179.9
    assert misses(printed, clean()) == {}
    assert difference("passed_deg", -179.9, 179.6) == pytest.approx(0.5)
    assert difference("passed_deg", 179.6, -179.9) == pytest.approx(-0.5)


def test_a_missing_figure_fails_the_comparison():
    printed = clean()
    del printed["rejected_deg"]
    with pytest.raises(KeyError):
        misses(printed, clean())


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="run make extract"):
        extracted_netlist("irpf", tmp_path)


def test_netlist_with_other_port_order_is_refused(tmp_path):
    netlist = tmp_path / "irpf.spice"
    netlist.write_text(".subckt irpf in0 in1 in2 in3 out1 out0 out2 out3 vss\n.ends irpf\n")
    with pytest.raises(AssertionError, match="no '.subckt irpf"):
        cell_include("irpf", netlist, "lag", False)


# RUN HELPER
def test_run_prints_figures_with_one_thread(tmp_path):
    result = spice.run(CASES / "figures.sp", ["gain", "phase_error"], tmp_path)
    assert result.figures == {"gain": pytest.approx(0.75), "phase_error": 1.5}
    assert result.folder.parent == tmp_path
    assert (result.folder / ".spiceinit").read_text().splitlines()[-1] == "set num_threads=1"
    assert not (CASES / ".spiceinit").exists()


def test_each_run_has_its_own_folder(tmp_path):
    first = spice.run(CASES / "figures.sp", ["gain"], tmp_path)
    second = spice.run(CASES / "figures.sp", ["gain"], tmp_path)
    assert first.folder != second.folder


def test_a_figure_not_printed_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="figures.sp: rejection_db was not printed"):
        spice.run(CASES / "figures.sp", ["gain", "rejection_db"], tmp_path)


def test_a_deck_that_errors_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match=r"unknown_cell.sp: ngspice exit status 1(.|\n)*unknown subckt"):
        spice.run(CASES / "unknown_cell.sp", ["gain"], tmp_path)


def test_an_error_line_fails_despite_a_clean_exit(tmp_path):
    with pytest.raises(spice.SpiceError, match=r"bad_expression.sp: ngspice reported an error(.|\n)*invalid"):
        spice.run(CASES / "bad_expression.sp", ["phase_error"], tmp_path)


def test_a_complex_figure_is_garbled(tmp_path):
    with pytest.raises(spice.SpiceError, match="complex_figure.sp: gain = .* is not a number"):
        spice.run(CASES / "complex_figure.sp", ["gain"], tmp_path)


def test_a_time_out_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="endless.sp: no result within 2 s"):
        spice.run(CASES / "endless.sp", ["count"], tmp_path, timeout=2)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="figures.sp: ngspice is not on PATH"):
        spice.run(CASES / "figures.sp", ["gain"], tmp_path)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="figures.sp: no kit"):
        spice.run(CASES / "figures.sp", ["gain"], tmp_path)


@pytest.mark.parametrize("text, message", [
    ("gain = 1.2.3\n", "is not a number"),
    ("gain = nan\n", "gain = nan"),
    ("gain = \n", "is not a number"),
    ("gain = 1.0\ngain = 2.0\n", "different values"),
    ("gains = 1.0\n", "gain was not printed"),
])
def test_garbled_or_ambiguous_output_fails(text, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.parse(text, ["gain"], "deck.sp")


def test_a_figure_printed_twice_alike_is_taken():
    assert spice.parse("gain = 1.0\nother = x\ngain = 1.0\n", ["gain"], "deck.sp") == {"gain": 1.0}
