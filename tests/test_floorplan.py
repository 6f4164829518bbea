import math
import shutil
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from sonnet_quad import build, description, kit
from sonnet_quad.analysis import floorplan
from sonnet_quad.schema import Resistor

ROOT = Path(__file__).resolve().parents[1]
SHIPPED = ROOT / "designs" / "dqdc.yaml"
CASES = ROOT / "tests" / "cases" / "floorplan"
UM = 1000


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """A scratch build of the shipped cells, so the tests never read a build that is being rewritten."""
    folder = tmp_path_factory.mktemp("floorplan_build")
    build.build_all(SHIPPED, folder)
    return folder


@pytest.fixture(scope="module")
def study(built):
    return floorplan.study(SHIPPED, built)


# fixed sections for the hand checks, apart from the shipped description, which moves
MIXER = description.Mixer(switch_w_um=20, switch_l_um=0.13, fingers=10, rf_bias_v=0.2)
COUPLING = description.Coupling(input_pf=5, buffer_pf=2, input_bias=Resistor("rhigh", 10600),
                                mixer_bias=Resistor("rhigh", 26500))
FEED = SimpleNamespace(replica_feed=Resistor("rhigh", 56400))


def small_cell(folder, record="small.json", half=5000, over_pad=True):
    """A GDS with one top cell spanning +-half nm and the record beside it, as a build lays them out."""
    (folder / "gds").mkdir(parents=True, exist_ok=True)
    (folder / "cells").mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("small")
    top.shapes(layout.layer(*kit.LAYERS["Metal1"])).insert(db.Box(-half, -half, half, half))
    if over_pad:
        top.shapes(layout.layer(*kit.LAYERS["Metal2"])).insert(db.Box(1000, 1000, 3000, 3000))
    layout.write(str(folder / "gds" / "small.gds"))
    if record:
        shutil.copy(CASES / record, folder / "cells" / "small.json")
    return folder


# PORT SIDES
OUTLINE = (-5000, -5000, 5000, 5000)


@pytest.mark.parametrize("box, side", [
    ((-5000, -1500, -4200, 1500), "left"),
    ((4200, -1500, 5000, 1500), "right"),
    ((-1500, -5000, 1500, -4200), "bottom"),
    ((-1500, 4200, 1500, 5000), "top"),
    ((2000, 2000, 2720, 2720), "inside"),
])
def test_port_side_from_its_box(box, side):
    assert floorplan.side_of(box, OUTLINE) == side


@pytest.mark.parametrize("box, reason", [
    ((-5000, -5000, -4200, -4200), "touches the left and bottom sides"),
    ((-5010, -1500, -4200, 1500), "not inside the outline"),
    ((0, 0, 0, 1000), "not inside the outline"),
])
def test_port_box_on_a_corner_or_outside_fails(box, reason):
    with pytest.raises(floorplan.FloorplanError, match=reason):
        floorplan.side_of(box, OUTLINE)


# DRAWN CELLS
def test_drawn_outline_and_ports_come_from_the_gds_and_record(tmp_path):
    cell = floorplan.drawn(small_cell(tmp_path), "small")
    assert (cell.width, cell.height, cell.facts["cap_extent"]) == (10000, 10000, 4000)
    sides = {port.name: (port.side, port.point) for port in cell.ports}
    assert sides["in0"] == ("left", (0, 5000))
    assert sides["in1"] == ("bottom", (5000, 0))
    assert sides["in2"] == ("right", (10000, 5000))
    assert sides["in3"] == ("top", (5000, 10000))
    # Metal2 covers the Metal1 pad, so the lowest free metal above it is Metal3
    vss = cell.port("vss")
    assert (vss.side, vss.layer) == ("inside", "Metal3")


def test_drawn_outline_that_disagrees_with_its_record_fails(tmp_path):
    folder = small_cell(tmp_path, record="wide.json")
    with pytest.raises(floorplan.FloorplanError, match=r"small\.gds: the top cell spans \[-5000, -5000, 5000, 5000\] "
                                                       r"nm, and .*small\.json gives half_size_nm 6000"):
        floorplan.drawn(folder, "small")


@pytest.mark.parametrize("half", [4995, 5005])
def test_drawn_outline_one_grid_step_off_its_record_fails(tmp_path, half):
    folder = small_cell(tmp_path)
    record = folder / "cells" / "small.json"
    record.write_text(record.read_text().replace('"half_size_nm": 5000', f'"half_size_nm": {half}'))
    with pytest.raises(floorplan.FloorplanError, match=f"gives half_size_nm {half}"):
        floorplan.drawn(folder, "small")


def test_missing_gds_fails_naming_it(tmp_path):
    folder = small_cell(tmp_path)
    (folder / "gds" / "small.gds").unlink()
    with pytest.raises(floorplan.FloorplanError, match=r"gds/small\.gds: missing"):
        floorplan.drawn(folder, "small")


def test_missing_record_fails_naming_it(tmp_path):
    folder = small_cell(tmp_path, record=None)
    with pytest.raises(floorplan.FloorplanError, match=r"cells/small\.json: missing"):
        floorplan.drawn(folder, "small")


@pytest.mark.parametrize("record, reason", [
    ("garbled.json", "cannot read the record"),
    ("no_layout.json", "the record lacks 'layout'"),
    ("fractional.json", "sizes and pin boxes must be whole nm"),
])
def test_garbled_record_fails_naming_it(tmp_path, record, reason):
    folder = small_cell(tmp_path, record=record)
    with pytest.raises(floorplan.FloorplanError, match=rf"cells/small\.json: {reason}"):
        floorplan.drawn(folder, "small")


def test_gds_that_is_not_gds_fails_naming_it(tmp_path):
    folder = small_cell(tmp_path)
    (folder / "gds" / "small.gds").write_text("not a layout\n")
    with pytest.raises(floorplan.FloorplanError, match=r"gds/small\.gds: cannot read"):
        floorplan.drawn(folder, "small")


# ARITHMETIC
def test_plan_budget_sums_to_its_total():
    assert floorplan.plan_total() == 65_000 + 30_000 + 9_000 + 8_000 + 3_000 + 8_000 + 4_000 + 10_000 + 8_000 + 15_000
    assert floorplan.plan_total() == 160_000


def test_polyphase_side_is_array_plus_two_strips():
    # the irpf as drawn at k = 2: a = 156.86 um, side 311.96 um
    depth = floorplan.strip_depth(311_960, 156_860)
    assert depth == 77_550
    assert ((156.86 + 2 * depth / UM) ** 2) == pytest.approx(97_319.04, abs=0.01)
    # 65,000 um2 is 254.951 um a side, which leaves (254.951 - 156.86) / 2
    assert floorplan.allowed_depth(65_000, 156_860) == pytest.approx(49_045.5, abs=1)


def test_area_table_adds_up(study):
    rows = floorplan.area_rows(study)
    figures = {part: um2 for part, um2, _, _, _ in rows}
    placed = study.plans["drawn"].placed
    bias = placed["bias_in"].outline.um2 + placed["bias_mix"].outline.um2 + placed["bias_feed"].outline.um2
    assert figures["bias resistors"] == pytest.approx(bias)
    for name in ("irpf", "qgen"):
        assert figures[name] == pytest.approx((study.cells[name].width / UM) ** 2)
    lengths = study.plans["drawn"].facts["if_lengths"]
    assert figures["IF routes"] == pytest.approx(4 * max(lengths.values()) / UM * 4.6)
    assert [budget for _, _, _, budget, _ in rows] == [65_000, 30_000, 9_000, 8_000, 3_000, 8_000, 4_000, 10_000, 8_000, 15_000]
    total = sum(figures.values())
    text = floorplan.render(study)
    assert f"   * - sum of the parts\n     - {total:,.0f}\n" in text


def test_coupling_capacitors_by_hand():
    coupling = COUPLING
    # 2.5 pF units: 1.5 fF/um2 and 0.04 fF/um round the edge give a 40.77 um side, the array's
    # 2.4 um gap a 43.17 um pitch, and the Metal5 plate 0.6 um past the MIM on each side
    cin = floorplan.coupling_caps(coupling)
    assert cin.width == 3 * 43_170 + 40_770 + 1_200
    assert cin.height == 40_770 + 1_200
    assert cin.um2 == pytest.approx(171.48 * 41.97, abs=0.01)
    # 2 pF in 16 units of 125 fF: 9.08 um, pitch 11.48 um, 10 sites a side with the ring
    cac = floorplan.buffer_caps(coupling)
    assert cac.width == cac.height == 9 * 11_480 + 9_080 + 1_200


def test_switch_and_chain_outlines_by_hand():
    mixer = MIXER
    # one 20/0.13 um switch in 10 fingers is 5.4 x 2.36 um in the kit's PCell
    dqmix = floorplan.switches(mixer)
    assert dqmix.width == 2 * (2 * (5_400 + 9_200) + 4_000) + 4 * 4_600
    assert dqmix.height == 2 * (2 * (2_360 + 9_200) + 4_000) + 4 * 4_600
    # 73.92 um of 3.78 um rows at half fill in four rows, ring of 2 um
    lochain = floorplan.lo_chain()
    assert lochain.facts["transistors"] == 70
    assert lochain.width == pytest.approx(73_920 * 3_780 / 0.5 / (4 * 3_780) + 4_000, abs=10)
    assert lochain.height == 4 * 3_780 + 4_000


def test_bias_resistor_group_by_hand():
    bias_in, _, bias_feed = floorplan.bias_groups(FEED, COUPLING)
    # a 1 um rhigh of 10.6 kohm has a 7.06 um body, 8.28 um with heads and 1.4 um wide in the kit's
    # PCell; two live and two dummies 1 um apart in a 0.77 um frame
    assert bias_in.width == 4 * 1_400 + 3 * 1_000 + 2 * 770
    assert bias_in.height == 8_280 + 2 * 770
    # 56.4 kohm is 38.045 um of body, 39.265 um with heads, laid along x with a dummy each side
    assert (bias_feed.width, bias_feed.height) == (39_265 + 2 * 770, 3 * 1_400 + 2 * 1_000 + 2 * 770)


# ROUTES
def test_ring_route_by_hand():
    # track 0 runs 1 + 2.3 um outside a 100 um cell; in from the left at y = 50, clockwise to a pin on top at x = 60
    points = floorplan.around((0, 0, 100_000, 100_000), 0, "left", (-20_000, 50_000), "top", (60_000, 100_000), -1)
    assert points == ((-20_000, 50_000), (-3_300, 50_000), (-3_300, 103_300), (60_000, 103_300), (60_000, 100_000))
    route = floorplan.Route("r", "r", "", "", "Metal3", 3000, points)
    assert route.length == 16_700 + 53_300 + 63_300 + 3_300


def test_ring_route_the_other_way_round():
    points = floorplan.around((0, 0, 100_000, 100_000), 1, "left", (-20_000, 50_000), "top", (60_000, 100_000), 1)
    # track 1 is 7.9 um out; counter-clockwise runs down, along the bottom, up the right side and back along the top
    assert points == ((-20_000, 50_000), (-7_900, 50_000), (-7_900, -7_900), (107_900, -7_900),
                      (107_900, 107_900), (60_000, 107_900), (60_000, 100_000))


def test_crossing_found_between_nets_only():
    across = floorplan.Route("a", "a", "", "", "Metal3", 3000, ((0, 0), (100, 0)))
    down = floorplan.Route("b", "b", "", "", "Metal3", 3000, ((50, 50), (50, -50)))
    same = floorplan.Route("c", "a", "", "", "Metal3", 3000, ((60, 50), (60, -50)))
    ends = floorplan.Route("d", "d", "", "", "Metal3", 3000, ((100, 50), (100, 0)))
    assert floorplan.crossings([across, down, same, ends]) == [("a", "b", (50, 0))]


@pytest.mark.parametrize("lengths", [(100, 200, 300, 400), (400, 300, 200, 100), (300, 400, 100, 200)])
def test_matched_length_is_the_longest(lengths):
    assert floorplan.matched_length(lengths) == 400
    assert floorplan.route_area([length * UM for length in lengths]) == pytest.approx(4 * 400 * 4.6)


@pytest.mark.parametrize("lengths", [(), (100, 0, 300, 400)])
def test_matched_length_of_nothing_fails(lengths):
    with pytest.raises(floorplan.FloorplanError, match="positive lengths"):
        floorplan.matched_length(lengths)


# PLACEMENT
def box_outline(name, width, height):
    return floorplan.Outline(name, width, height, "estimated", "")


def test_bounding_box_of_a_known_placement():
    placed = [floorplan.Placed(box_outline("a", 100, 50), 0, 0),
              floorplan.Placed(box_outline("b", 30, 200), 150, -20)]
    route = floorplan.Route("r", "r", "", "", "Metal3", 10, ((0, 300), (400, 300)))
    box = floorplan.bounding_box([p.box for p in placed] + [floorplan.route_box(route)])
    assert box == (-5, -20, 405, 305)


def test_outlines_that_overlap_are_refused():
    first = floorplan.Placed(box_outline("a", 100, 100), 0, 0)
    floorplan.check_apart([first, floorplan.Placed(box_outline("b", 100, 100), 100, 0)])    # abutting
    with pytest.raises(floorplan.FloorplanError, match="a .* overlaps b"):
        floorplan.check_apart([first, floorplan.Placed(box_outline("b", 100, 100), 99, 99)])


def test_turned_cell_moves_its_ports_round(tmp_path):
    cell = floorplan.drawn(small_cell(tmp_path), "small")
    turned = floorplan.Placed(cell, 1000, 2000, turns=3)
    _, side, point = turned.port("in0")
    assert (side, point) == ("top", (1000 + 5000, 2000 + 10000))
    _, side, point = floorplan.Placed(cell, 0, 0, mirror=True).port("in0")
    assert (side, point) == ("right", (10000, 5000))


def test_polyphase_cells_at_budget_keep_their_array(study):
    for name, budget in (("irpf", 65_000), ("qgen", 30_000)):
        cell = study.budget_cells[name]
        assert cell.facts["cap_extent"] == study.cells[name].facts["cap_extent"]
        assert cell.um2 <= budget
        # a cell drawn inside its budget keeps its outline
        assert cell is study.cells[name]


def test_cell_over_its_budget_is_cut_to_it(study):
    cell = study.cells["irpf"]
    budget = 0.9 * cell.um2
    cut = floorplan.at_budget(cell, budget)
    assert cut.facts["cap_extent"] == cell.facts["cap_extent"]
    # the side is snapped down to 10 nm, which loses less than two 10 nm strips
    assert budget - 2 * math.sqrt(budget) * 0.01 < cut.um2 <= budget
    assert floorplan.at_budget(cell, cell.um2) is cell


def test_every_ring_route_set_is_clear_of_the_others(study):
    for plan in study.plans.values():
        assert floorplan.overlaps(plan.routes) == []
        floorplan.check_apart(plan.placed.values())


# COMMAND
def test_command_writes_the_same_bytes_twice(built, tmp_path):
    outputs = []
    for run in ("first", "second"):
        note, picture = tmp_path / run / "floorplan.rst", tmp_path / run / "floorplan.png"
        assert floorplan.main([str(SHIPPED), str(built), str(note), "--png", str(picture)]) == 0
        outputs.append((note.read_bytes(), picture.read_bytes()))
    assert outputs[0] == outputs[1]
    text = outputs[0][0].decode()
    assert text.startswith(".. Generated by sonnet_quad/analysis/floorplan.py")
    assert str(built) not in text and str(tmp_path) not in text
    assert len(outputs[0][1]) < 100_000


def test_command_without_cells_fails(tmp_path, capsys):
    assert floorplan.main([str(SHIPPED), str(tmp_path), str(tmp_path / "floorplan.rst")]) == 2
    assert "irpf.json: missing" in capsys.readouterr().err
    assert not (tmp_path / "floorplan.rst").exists()


def test_command_without_the_chain_sections_fails(built, tmp_path, capsys):
    text = SHIPPED.read_text()
    cells_only = tmp_path / "cells_only.yaml"
    cells_only.write_text(text[:text.index("\nmixer:")] + "\n")
    assert floorplan.main([str(cells_only), str(built), str(tmp_path / "floorplan.rst")]) == 2
    assert "cells_only.yaml: mixer: missing section" in capsys.readouterr().err
