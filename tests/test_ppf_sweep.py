import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from sonnet_quad import description, sweep
from sonnet_quad.analysis import polyphase
from sonnet_quad.build import build_all
from sonnet_quad.compiler import polyphase as compiler

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "dqdc.yaml"
CASES = Path(__file__).resolve().parent / "cases" / "ppf_sweep"
VARIANTS = Path(__file__).resolve().parent / "cases" / "variants"

CELLS = ("irpf", "qgen")
STAGES = (1, 2, 3)
DRIVE = polyphase.Drive(sweep.SOURCE_OHM, sweep.LOAD_FARAD)

# schematic against hand and record
HAND_NULL = 5e-4
HAND_REJECTION_DB = 0.5
RECORD_NULL = 2e-3
SYNTHETIC_NULL = 1e-4


# SYNTHETIC CURVES
def dips(freq, minima):
    """Rejection in dB with a filled null at each (frequency, depth dB), on a gentle tilt."""
    freq = np.asarray(freq, float)
    power = (freq / 1e8) ** 2
    for center, depth in minima:
        power = power * (((freq - center) / (0.05 * center)) ** 2 + 10 ** (depth / 10))
    return 10 * np.log10(power)


IRPF_SWEEP = (30e6, 60e6, 1201)
IRPF_GRID = np.linspace(*IRPF_SWEEP)
MINIMA = [(55.24519e6, -95.0), (44.17213e6, -110.0), (33.13371e6, -70.0)]


def grid_around(pole, inside):
    """A grid with exactly inside points in the window of pole and one more on either side."""
    low, high = pole * (1 - sweep.WINDOW), pole * (1 + sweep.WINDOW)
    steps = (np.arange(inside) + 0.5) / inside
    return np.concatenate([[low * 0.99], low + (high - low) * steps, [high * 1.01]])


# READER
def test_reader_takes_a_written_table():
    table = sweep.read(CASES / "table.dat")
    assert table.freq.tolist() == [43.9e6, 44.0e6, 44.1e6]
    assert table.passed_db[1] == pytest.approx(-5.626107281084)
    assert table.rejection_db[1] == pytest.approx(-95.74929270720 + 5.626107281084)


@pytest.mark.parametrize("name, message", [
    ("absent.dat", "no such file"),
    ("empty.dat", "empty"),
    ("header_only.dat", "0 rows"),
    ("swapped_header.dat", "header"),
    ("garbled.dat", "line 3: .* does not parse"),
    ("short_row.dat", "line 3: 2 columns, 3 expected"),
    ("nan.dat", "line 3: .* is not finite"),
    ("repeated_frequency.dat", "does not rise at row 2"),
])
def test_a_bad_table_fails(name, message):
    with pytest.raises(sweep.SweepError, match=message):
        sweep.read(CASES / name)


# NULL FINDER
@pytest.mark.parametrize("points", [1201, 301])
def test_known_minima_are_found(points):
    freq = np.linspace(30e6, 60e6, points)
    found = sweep.nulls(freq, dips(freq, MINIMA), [55.245e6, 44.172e6, 33.134e6])
    for null, (center, _) in zip(found, MINIMA):
        assert abs(null.freq - center) / center < SYNTHETIC_NULL


@pytest.mark.parametrize("offset, edge", [(0.078, False), (0.082, True), (-0.078, False), (-0.082, True)])
def test_a_minimum_on_the_window_edge_fails(offset, edge):
    pole = 44.172e6
    rejection = dips(IRPF_GRID, [(pole * (1 + offset), -90.0)])
    if edge:
        with pytest.raises(sweep.SweepError, match="window edge"):
            sweep.nulls(IRPF_GRID, rejection, [pole])
    else:
        found = sweep.nulls(IRPF_GRID, rejection, [pole])[0]
        assert found.freq == pytest.approx(pole * (1 + offset), rel=SYNTHETIC_NULL)


# Both depths are filled well above what the grid resolves, so the sampled minima keep their order.
@pytest.mark.parametrize("first, second", [(-30.0, -40.0), (-40.0, -30.0)])
def test_the_deeper_of_two_minima_is_taken(first, second):
    pole = 44.172e6
    centers = (pole * 0.96, pole * 1.04)
    rejection = dips(IRPF_GRID, [(centers[0], first), (centers[1], second)])
    deeper = centers[0] if first < second else centers[1]
    found = sweep.nulls(IRPF_GRID, rejection, [pole])[0]
    assert found.freq == pytest.approx(deeper, rel=SYNTHETIC_NULL)


def test_a_coarse_grid_fails():
    pole = 44.172e6
    freq = grid_around(pole, sweep.MIN_POINTS - 1)
    with pytest.raises(sweep.SweepError, match="19 points in the window"):
        sweep.nulls(freq, dips(freq, [(pole, -90.0)]), [pole])


def test_the_least_grid_is_taken():
    pole = 44.172e6
    freq = grid_around(pole, sweep.MIN_POINTS)
    found = sweep.nulls(freq, dips(freq, [(pole, -90.0)]), [pole])[0]
    assert found.freq == pytest.approx(pole, rel=1e-3)


def test_a_window_past_the_sweep_fails():
    freq = np.linspace(40e6, 60e6, 801)
    with pytest.raises(sweep.SweepError, match="runs past the sweep"):
        sweep.nulls(freq, dips(freq, [(42e6, -90.0)]), [42e6])


@pytest.mark.parametrize("column", ["freq", "rejection"])
def test_a_nan_fails_the_finder(column):
    freq = IRPF_GRID.copy()
    rejection = dips(freq, MINIMA)
    (freq if column == "freq" else rejection)[400] = math.nan
    with pytest.raises(sweep.SweepError, match="NaN"):
        sweep.nulls(freq, rejection, [44.172e6])


def test_frequencies_out_of_order_fail_the_finder():
    freq = IRPF_GRID.copy()
    freq[[400, 401]] = freq[[401, 400]]
    with pytest.raises(sweep.SweepError, match="does not rise"):
        sweep.nulls(freq, dips(freq, MINIMA), [44.172e6])


# VALUE AT A FREQUENCY
def test_rejection_is_read_on_and_between_grid_points():
    freq = np.array([43.9e6, 44.0e6, 44.1e6])
    rejection = np.array([-80.0, -90.0, -84.0])
    assert sweep.rejection_at(freq, rejection, 44.0e6) == -90.0
    assert sweep.rejection_at(freq, rejection, 44.075e6) == pytest.approx(-85.5)
    assert sweep.rejection_at(freq, rejection, 43.9e6) == -80.0


@pytest.mark.parametrize("f", [43.8999e6, 44.1001e6])
def test_a_frequency_outside_the_sweep_fails(f):
    freq = np.array([43.9e6, 44.0e6, 44.1e6])
    with pytest.raises(sweep.SweepError, match="outside the sweep"):
        sweep.rejection_at(freq, np.array([-80.0, -90.0, -84.0]), f)


def test_a_nan_fails_the_value():
    freq = np.array([43.9e6, 44.0e6, 44.1e6])
    with pytest.raises(sweep.SweepError, match="NaN"):
        sweep.rejection_at(freq, np.array([-80.0, math.nan, -84.0]), 43.95e6)


# GRID
SHIPPED_POLES = {"qgen": [530.935e6, 265.36e6, 132.682e6], "irpf": [55.272e6, 44.225e6, 33.164e6]}
VARIANT_POLES = [47.353e6, 36.81e6, 30.122e6, 26.509e6]


def windows_hold_enough(grid, poles):
    freq = np.linspace(*grid)
    return all(sweep.window_points(freq, pole) >= sweep.MIN_GRID_POINTS for pole in poles)


@pytest.mark.parametrize("cell, held, expected", [
    ("qgen", None, (120e6, 580e6, 1841)),
    ("irpf", 44e6, (30e6, 60e6, 601)),
])
def test_grids_of_the_shipped_cells(cell, held, expected):
    assert sweep.grid(SHIPPED_POLES[cell], held) == expected


def test_a_window_of_exactly_80_points_keeps_its_step():
    pole = 25.0125e6
    start, stop, points = sweep.grid([pole])
    assert (stop - start) / (points - 1) == pytest.approx(50e3)
    assert sweep.window_points(np.linspace(start, stop, points), pole) == sweep.MIN_GRID_POINTS


def test_a_window_of_79_points_takes_the_next_finer_step():
    pole = 25e6
    assert sweep.window_points(np.linspace(22e6, 28e6, 121), pole) == sweep.MIN_GRID_POINTS - 1
    start, stop, points = sweep.grid([pole])
    assert (stop - start) / (points - 1) == pytest.approx(25e3)
    assert sweep.window_points(np.linspace(start, stop, points), pole) >= sweep.MIN_GRID_POINTS


def test_the_point_limit_holds_at_its_count():
    points = sweep.grid(VARIANT_POLES, 36e6)[2]
    assert sweep.grid(VARIANT_POLES, 36e6, most=points)[2] == points
    with pytest.raises(sweep.SweepError, match=f"more than {points - 1} points"):
        sweep.grid(VARIANT_POLES, 36e6, most=points - 1)


def test_poles_too_far_apart_fail():
    with pytest.raises(sweep.SweepError, match="more than"):
        sweep.grid([1e9, 1e6])


@pytest.mark.parametrize("held", [44e6, 36.1234567e6, 20e6, 70e6])
def test_the_held_frequency_is_a_grid_point(held):
    grid = sweep.grid(SHIPPED_POLES["irpf"], held)
    freq = np.linspace(*grid)
    assert np.min(np.abs(freq - held)) <= 1e-12 * held
    assert windows_hold_enough(grid, SHIPPED_POLES["irpf"])


@pytest.mark.parametrize("poles", [VARIANT_POLES, SHIPPED_POLES["qgen"]])
def test_unequal_poles_give_one_grid_in_either_order(poles):
    grid = sweep.grid(poles)
    assert sweep.grid(poles[::-1]) == grid
    assert windows_hold_enough(grid, poles)


@pytest.mark.parametrize("poles", [[], [math.nan], [44e6, -1.0], [math.inf], ["44e6x"]])
def test_poles_that_are_not_frequencies_fail(poles):
    with pytest.raises(sweep.SweepError, match="not frequencies"):
        sweep.grid(poles)


def test_a_held_frequency_that_is_not_one_fails():
    with pytest.raises(sweep.SweepError, match="not frequencies"):
        sweep.grid(SHIPPED_POLES["irpf"], -44e6)


# REJECTION FREQUENCY
def test_irpf_is_held_at_the_chain_if():
    assert sweep.rejection_hz("irpf", [55.3e6, 44.2e6, 33.2e6]) == 44e6


def test_qgen_has_no_rejection_frequency():
    assert sweep.rejection_hz("qgen", [530.5e6, 265.3e6, 132.6e6]) is None
    with pytest.raises(sweep.SweepError, match="only irpf"):
        sweep.rejection_hz("qgen", [530.5e6, 265.3e6, 132.6e6], 44e6)


@pytest.mark.parametrize("offset, taken", [(0.0199, True), (-0.0199, True), (0.0201, False), (-0.0201, False)])
@pytest.mark.parametrize("reverse", [False, True])
def test_an_asked_pole_must_sit_on_the_if(offset, taken, reverse):
    asked = [60e6, 44e6 * (1 + offset), 30e6]
    asked = asked[::-1] if reverse else asked
    if taken:
        assert sweep.rejection_hz("irpf", asked) == 44e6
    else:
        with pytest.raises(sweep.SweepError, match="give --if-mhz"):
            sweep.rejection_hz("irpf", asked)


def test_a_given_if_is_taken():
    assert sweep.rejection_hz("irpf", [47.3e6, 36.8e6, 30.1e6, 26.5e6], 36e6) == 36e6


@pytest.mark.parametrize("given", [0.0, -36e6, math.nan])
def test_a_given_if_that_is_not_a_frequency_fails(given):
    with pytest.raises(sweep.SweepError, match="not frequencies"):
        sweep.rejection_hz("irpf", [47.3e6, 36.8e6, 30.1e6, 26.5e6], given)


# RULES
@pytest.mark.parametrize("offset, meets", [(0.0099, True), (-0.0099, True), (0.0101, False), (-0.0101, False)])
def test_null_rule_at_one_percent(offset, meets):
    pole = 44.172e6
    assert sweep.null_error(pole * (1 + offset), pole) == pytest.approx(offset)
    assert sweep.null_meets(pole * (1 + offset), pole) is meets


@pytest.mark.parametrize("rejection, meets", [(-80.01, True), (-79.99, False), (math.nan, False)])
def test_rejection_rule_at_80_db(rejection, meets):
    assert sweep.rejection_meets(rejection) is meets


# BENCH INPUTS
def test_a_missing_extracted_netlist_names_the_step(tmp_path):
    with pytest.raises(sweep.SweepError, match=f"run signoff extract .* -D build={tmp_path} "):
        sweep.netlist_path("irpf", "extracted", tmp_path)


def test_a_netlist_with_other_port_order_is_refused(tmp_path):
    netlist = tmp_path / "irpf.spice"
    netlist.write_text(".subckt irpf in0 in1 in2 in3 out1 out0 out2 out3 vss\n.ends irpf\n")
    with pytest.raises(sweep.SweepError, match="no '.subckt irpf"):
        sweep.cell_include("irpf", netlist, "lag", False, sweep.SOURCE_OHM, IRPF_SWEEP)


def cells_folder(tmp_path, name):
    (tmp_path / "cells").mkdir(parents=True)
    if name:
        shutil.copy(CASES / name, tmp_path / "cells" / "irpf.json")
    return tmp_path


def test_a_record_is_read(tmp_path):
    made = sweep.record("irpf", cells_folder(tmp_path, "record.json"))
    assert made.poles == pytest.approx([55.272e6, 44.225e6, 33.164e6])
    assert made.asked == pytest.approx([55.3e6, 44.2e6, 33.2e6])
    assert made.sense == "lag"


@pytest.mark.parametrize("name, message", [
    (None, "no such file"),
    ("garbled_record.json", "realized_poles_mhz .* not a list"),
    ("truncated_record.json", "not a record"),
    ("record_list.json", "not a record"),
    ("record_without_asked.json", "asked_poles_mhz is None"),
    ("record_nan_pole.json", "realized_poles_mhz .* not a list"),
    ("record_infinite_pole.json", "asked_poles_mhz .* not a list"),
    ("record_true_pole.json", "realized_poles_mhz .* not a list"),
    ("record_no_poles.json", "realized_poles_mhz .* not a list"),
    ("record_short.json", "2 realized poles against 3 asked"),
    ("record_bad_sense.json", "sense 'both'"),
    ("record_garbled_target.json", "target_poles_mhz .* not a list"),
    ("record_short_target.json", "2 target poles against 3 asked"),
])
def test_a_bad_record_fails(tmp_path, name, message):
    with pytest.raises(sweep.SweepError, match=message):
        sweep.record("irpf", cells_folder(tmp_path, name))


def test_a_trimmed_cell_holds_its_extraction_to_the_target_poles(tmp_path):
    made = sweep.record("irpf", cells_folder(tmp_path / "trimmed", "record_trimmed.json"))
    assert made.compared(extracted=True) == pytest.approx([55.272e6, 44.225e6, 33.164e6])
    assert made.compared(extracted=False) == pytest.approx([56.994e6, 43.622e6, 33.970e6])
    # a record without targets holds both views to its realized poles
    plain = sweep.record("irpf", cells_folder(tmp_path / "plain", "record.json"))
    assert plain.compared(extracted=True) == plain.compared(extracted=False) == plain.poles


def test_a_record_of_its_own_description_passes(tmp_path):
    build = cells_folder(tmp_path, "record.json")
    made = sweep.record("irpf", build)
    assert sweep.check_built_from(made, "irpf", DESIGN, build) == pytest.approx([55.3e6, 44.2e6, 33.2e6])


@pytest.mark.parametrize("name, design, message", [
    ("record.json", VARIANTS / "irpf_4stage_240.yaml", "the build is of another description"),
    ("record_lead.json", DESIGN, "sense lead, but .* gives irpf lag"),
    ("record.json", CASES / "garbled_description.yaml", "YAML parse error"),
    ("record.json", CASES / "absent.yaml", "cannot read"),
])
def test_a_record_of_another_description_fails(tmp_path, name, design, message):
    build = cells_folder(tmp_path, name)
    with pytest.raises(sweep.SweepError, match=message):
        sweep.check_built_from(sweep.record("irpf", build), "irpf", design, build)


@pytest.mark.parametrize("name", ["truncated_record.json", "record_lead.json"])
def test_command_line_on_a_bad_record_fails(tmp_path, capsys, name):
    build = cells_folder(tmp_path, name)
    assert sweep.main(["irpf", "--build", str(build), "--runs", str(tmp_path)]) == 2
    assert "sweep: FAIL (no result)" in capsys.readouterr().out


def test_command_line_on_an_irpf_off_the_chain_if_fails(tmp_path, capsys):
    build = cells_folder(tmp_path, "record_36mhz.json")
    variant = VARIANTS / "irpf_4stage_240.yaml"
    assert sweep.main(["irpf", "--build", str(build), "--description", str(variant), "--runs", str(tmp_path)]) == 2
    assert "give --if-mhz" in capsys.readouterr().out


def test_a_negative_source_resistance_fails(tmp_path):
    with pytest.raises(sweep.SweepError, match="source resistance"):
        sweep.run("irpf", tmp_path / "irpf.spice", "lag", tmp_path, False, IRPF_SWEEP, source_ohm=-1.0)


# SIMULATION
def extracted_netlist(cell):
    try:
        return sweep.netlist_path(cell, "extracted")
    except sweep.SweepError as error:
        pytest.fail(str(error))


@pytest.fixture(scope="module")
def design():
    return description.load(DESIGN)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    build_all(DESIGN, out)
    return out


@pytest.fixture(scope="module")
def tables(design, built, tmp_path_factory):
    """Sweep of (view, cell) with its realized poles, one run each."""
    runs = tmp_path_factory.mktemp("runs")
    done = {}

    def result(view, cell):
        if (view, cell) not in done:
            if view == "extracted":
                netlist = extracted_netlist(cell)
                try:
                    made = sweep.record(cell)
                except sweep.SweepError as error:
                    pytest.fail(str(error))
            else:
                netlist = sweep.netlist_path(cell, view, built)
                made = sweep.record(cell, built)
            asked = [pole * 1e6 for pole in getattr(design, cell).poles_mhz]
            poles = made.compared(view == "extracted")
            grid = sweep.grid(poles, sweep.rejection_hz(cell, asked))
            table = sweep.run(cell, netlist, made.sense, runs, view == "extracted", grid)
            done[(view, cell)] = (table, poles)
        return done[(view, cell)]
    return result


@pytest.fixture(scope="module")
def found(tables):
    def result(view, cell):
        table, poles = tables(view, cell)
        return sweep.nulls(table.freq, table.rejection_db, poles)
    return result


@pytest.fixture(scope="module")
def hand_nulls(design, tables):
    """Nulls of the hand analysis on the sweep's own grid, inside each window."""
    done = {}

    def result(cell):
        if cell not in done:
            table, poles = tables("schematic", cell)
            circuit = compiler.circuit(getattr(design, cell))
            done[cell] = []
            for pole in poles:
                near = np.abs(table.freq - pole) <= (sweep.WINDOW + 0.005) * pole
                freq = table.freq[near]
                rejection = [polyphase.rejection(circuit, f, DRIVE) for f in freq]
                done[cell].append(sweep.nulls(freq, rejection, [pole])[0])
        return done[cell]
    return result


# HAND ANALYSIS AGAINST THE SCHEMATIC
@pytest.mark.parametrize("stage", STAGES)
@pytest.mark.parametrize("cell", CELLS)
def test_schematic_null_agrees_with_hand_analysis(found, hand_nulls, cell, stage):
    simulated = found("schematic", cell)[stage - 1].freq
    hand = hand_nulls(cell)[stage - 1].freq
    error = sweep.null_error(simulated, hand)
    assert abs(error) <= HAND_NULL, f"{cell} stage {stage}: null {simulated / 1e6:.4f} MHz, hand {hand / 1e6:.4f} MHz"


def test_schematic_irpf_rejection_at_44_mhz_agrees_with_hand_analysis(design, tables):
    table, _ = tables("schematic", "irpf")
    simulated = sweep.rejection_at(table.freq, table.rejection_db, 44e6)
    hand = polyphase.rejection(compiler.circuit(design.irpf), 44e6, DRIVE)
    assert abs(simulated - hand) <= HAND_REJECTION_DB, f"simulated {simulated:.2f} dB, hand {hand:.2f} dB"


@pytest.mark.parametrize("stage", STAGES)
@pytest.mark.parametrize("cell", CELLS)
def test_schematic_null_lies_on_its_realized_pole(tables, found, cell, stage):
    pole = tables("schematic", cell)[1][stage - 1]
    null = found("schematic", cell)[stage - 1].freq
    error = sweep.null_error(null, pole)
    assert abs(error) <= RECORD_NULL, f"{cell} stage {stage}: null {null / 1e6:.4f} MHz, pole {pole / 1e6:.4f} MHz"


def test_sources_of_zero_ohm_match_the_hand_analysis(design, built, tmp_path):
    netlist = sweep.netlist_path("irpf", "schematic", built)
    table = sweep.run("irpf", netlist, "lag", tmp_path, False, (43.9e6, 44.1e6, 3), source_ohm=0.0)
    simulated = sweep.rejection_at(table.freq, table.rejection_db, 44e6)
    hand = polyphase.rejection(compiler.circuit(design.irpf), 44e6, polyphase.Drive(0.0, sweep.LOAD_FARAD))
    assert abs(simulated - hand) <= HAND_REJECTION_DB, f"simulated {simulated:.2f} dB, hand {hand:.2f} dB"


def test_command_line_reports_the_schematic(built, tmp_path, capsys):
    code = sweep.main(["irpf", "--view", "schematic", "--build", str(built), "--runs", str(tmp_path)])
    printed = capsys.readouterr().out
    assert code == 0, printed
    assert "rejection at 44 MHz" in printed and printed.count(" ok") == 4


def test_command_line_without_a_build_fails(tmp_path, capsys):
    assert sweep.main(["qgen", "--build", str(tmp_path), "--runs", str(tmp_path)]) == 2
    assert "sweep: FAIL (no result)" in capsys.readouterr().out


# REQUIREMENTS ON THE EXTRACTED CELLS
@pytest.mark.parametrize("stage", STAGES)
@pytest.mark.parametrize("cell", CELLS)
def test_extracted_null_within_one_percent(tables, found, cell, stage):
    pole = tables("extracted", cell)[1][stage - 1]
    null = found("extracted", cell)[stage - 1].freq
    assert sweep.null_meets(null, pole), (f"{cell} stage {stage}: null {null / 1e6:.3f} MHz, realized pole "
                                          f"{pole / 1e6:.3f} MHz, {100 * sweep.null_error(null, pole):+.2f}%")


def test_extracted_irpf_rejection_at_44_mhz_from_550_ohm(tables):
    table, _ = tables("extracted", "irpf")
    rejection = sweep.rejection_at(table.freq, table.rejection_db, 44e6)
    assert sweep.rejection_meets(rejection), f"rejected over passed {rejection:.2f} dB at 44 MHz"


REJECTION_FLOOR_DB = 79.0       # the trimmed compact irpf, until the coupling of design review B3 is cut


def test_extracted_irpf_keeps_its_rejection_floor(tables):
    # The 80 dB case above is a listed miss, so this one holds what the trims reached against a loss of null depth.
    table, _ = tables("extracted", "irpf")
    rejection = sweep.rejection_at(table.freq, table.rejection_db, 44e6)
    assert rejection <= -REJECTION_FLOOR_DB, f"rejected over passed {rejection:.2f} dB at 44 MHz"
