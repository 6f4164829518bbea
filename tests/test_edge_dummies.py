import gc
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

import arraykit as kit
from sonnet_quad.checks import edge_dummies
from sonnet_quad.checks.edge_dummies import LayoutError, check, main, survey

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).resolve().parent / "cases" / "edge_dummies"

TURNS = {
    "R90": db.Trans(db.Trans.R90, 50000, -3000),
    "R180": db.Trans(db.Trans.R180, 0, 0),
    "R270": db.Trans(db.Trans.R270, -7000, 1000),
    "M0": db.Trans(db.Trans.M0, 0, 9000),
    "M45": db.Trans(db.Trans.M45, 2000, 0),
    "M90": db.Trans(db.Trans.M90, 0, 0),
    "M135": db.Trans(db.Trans.M135, 300, 300),
}


def build(tmp_path, kind, trans=None, nesting=1, name="array.gds", labels=True, **options):
    layout = kit.new_layout()
    if kind == "rppd":
        array = kit.resistor_array(layout, "rarray_test", **options)
    else:
        array = kit.capacitor_array(layout, "carray_test", 3, 3, **options)
    return kit.assemble(layout, [(array, trans or db.Trans())], tmp_path / name, nesting=nesting, labels=labels)


def sites(findings):
    return sorted((finding.row, finding.column) for finding in findings)


def messages(findings):
    return [finding.message for finding in findings]


def lengths(array):
    return [[unit.along[1] - unit.along[0] for unit in row] for row in array.rows]


LIVE_AT_EDGE = "edge unit is a live rppd (PolyRes body)"
NOT_COVERED = "no dummy row {} covers the live body along the current"


# CLEAN ARRAYS

@pytest.mark.parametrize("kind, units, edges", [("rppd", 15, 12), ("cmim", 25, 16)])
def test_clean_array_passes(tmp_path, capsys, kind, units, edges):
    path = build(tmp_path, kind)
    findings, summary = check(path)
    assert findings == []
    assert summary["arrays"] == 1
    assert summary["units"] == units
    assert summary["dummies"] == summary["edge_units"] == edges

    assert main([str(path)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == f"edge dummies: PASS (1 arrays, {units} units)"


@pytest.mark.parametrize("nesting", [0, 1, 2])
def test_nesting_depth(tmp_path, nesting):
    findings, summary = check(build(tmp_path, "rppd", nesting=nesting))
    assert findings == []
    assert summary["arrays"] == 1


def test_instance_path_names_each_level(tmp_path):
    findings, _ = check(build(tmp_path, "rppd", nesting=2, omit={(2, 2)}))
    assert [finding.array for finding in findings] == ["block1/block2/rarray_test"]


def test_inner_dummy_passes(tmp_path):
    findings, summary = check(build(tmp_path, "rppd", dummies={(2, 1)}))
    assert findings == []
    assert summary["dummies"] == summary["edge_units"] + 1


@pytest.mark.parametrize("live", [(2620, 5520, 8420), (22900, 5520, 11315), (8420, 2620)])
def test_rows_of_unequal_lengths_pass(tmp_path, live):
    path = build(tmp_path, "rppd", lengths=live)
    findings, _ = check(path)
    assert findings == []

    arrays, _ = survey(path)
    spare, longest = kit.R_SPARE, max(live)
    assert lengths(arrays[0]) == [[spare, length, spare] for length in (longest, *live, longest)]
    assert [[unit.live for unit in row] for row in arrays[0].rows][1:-1] == [[False, True, False]] * len(live)


@pytest.mark.parametrize("turn", [db.Trans.R90, db.Trans.R270, db.Trans.M45])
def test_rows_along_y_pass(tmp_path, turn):
    path = build(tmp_path, "rppd", turn=db.Trans(turn))
    findings, _ = check(path)
    assert findings == []
    assert survey(path)[0][0].axis == 1


def test_rows_along_y_keep_their_sites(tmp_path):
    findings, _ = check(build(tmp_path, "rppd", turn=db.Trans(db.Trans.R90), omit={(2, 2)}))
    assert sites(findings) == [(2, 1)]
    assert messages(findings) == [LIVE_AT_EDGE]


# RESISTOR EDGES

@pytest.mark.parametrize("site", [(1, 0), (2, 0), (3, 2)])
def test_live_unit_at_row_end_fails(tmp_path, site):
    findings, summary = check(build(tmp_path, "rppd", live={site}))
    assert sites(findings) == [site]
    assert messages(findings) == [LIVE_AT_EDGE]
    assert summary["dummies"] == summary["edge_units"] - 1


@pytest.mark.parametrize("row, side", [(0, "below"), (4, "above")])
def test_live_unit_in_dummy_row_fails(tmp_path, row, side):
    findings, _ = check(build(tmp_path, "rppd", live={(row, 1)}))
    assert sorted((finding.row, finding.column, finding.message) for finding in findings) == sorted(
        [(row, 1, LIVE_AT_EDGE), (row, 1, NOT_COVERED.format(side))]
        + [(live, 1, NOT_COVERED.format(side)) for live in (1, 2, 3)])


@pytest.mark.parametrize("site", [(1, 0), (3, 2)])
def test_polyres_dummy_at_edge_fails(tmp_path, site):
    findings, _ = check(build(tmp_path, "rppd", polyres={site}))
    assert sites(findings) == [site]
    assert messages(findings) == [LIVE_AT_EDGE]


@pytest.mark.parametrize("marker, name", [(kit.EXTBLOCK, "EXTBlock"), (kit.HEATRES, "HeatRes")])
@pytest.mark.parametrize("site, options", [((1, 0), {}), ((2, 1), {"dummies": {(2, 1)}})])
def test_marked_dummy_fails(tmp_path, marker, name, site, options):
    findings, _ = check(build(tmp_path, "rppd", marked={site: marker}, **options))
    assert sites(findings) == [site]
    assert messages(findings) == [f"GatPoly body under {name} is neither a live rppd nor a dummy"]


@pytest.mark.parametrize("options, expected", [
    ({"top": kit.R_SPARE}, [(2, 1, "above"), (3, 1, "above")]),
    ({"bottom": kit.R_SPARE}, [(2, 1, "below"), (3, 1, "below")]),
    ({"top": 8415}, [(3, 1, "above")]),
    ({"bottom": 8415}, [(3, 1, "below")]),
    ({"shift": {(4, 1): (1, 0)}}, [(1, 1, "above"), (2, 1, "above"), (3, 1, "above")]),
    ({"shift": {(4, 1): (-1, 0)}}, [(3, 1, "above")]),
    ({"shift": {(2, 1): (-1, 0)}}, [(2, 1, "above"), (2, 1, "below")]),
    ({"omit": {(0, 1)}}, [(1, 1, "below"), (2, 1, "below"), (3, 1, "below")]),
])
def test_live_row_without_dummy_row_fails(tmp_path, options, expected):
    findings, _ = check(build(tmp_path, "rppd", **options))
    assert sorted((finding.row, finding.column, finding.message) for finding in findings) == [
        (row, column, NOT_COVERED.format(side)) for row, column, side in expected]


@pytest.mark.parametrize("options", [{"top": 8420}, {"bottom": 8420}, {"top": 9000, "bottom": 22900}])
def test_dummy_row_just_long_enough_passes(tmp_path, options):
    assert check(build(tmp_path, "rppd", **options))[0] == []


def test_live_row_without_top_row_fails(tmp_path):
    findings, _ = check(build(tmp_path, "rppd", omit={(4, 0), (4, 1), (4, 2)}))
    assert sorted((finding.row, finding.column, finding.message) for finding in findings) == [
        (1, 1, NOT_COVERED.format("above")), (2, 1, NOT_COVERED.format("above")),
        (3, 1, LIVE_AT_EDGE), (3, 1, NOT_COVERED.format("above"))]


@pytest.mark.parametrize("site, width", [((2, 1), 3200), ((2, 1), 2800), ((0, 0), 3200), ((3, 2), 2990)])
def test_unit_of_another_width_fails(tmp_path, site, width):
    findings, _ = check(build(tmp_path, "rppd", widths={site: width}))
    assert sites(findings) == [site]
    assert messages(findings) == [f"unit is {width / 1000:g} um wide, the array's units are 3 um"]


@pytest.mark.parametrize("offset", [(0, 1), (0, -1)])
def test_unit_off_its_row_fails(tmp_path, offset):
    findings, _ = check(build(tmp_path, "rppd", shift={(2, 1): offset}))
    assert sites(findings) == [(2, 1)]
    assert messages(findings) == ["unit sits 0.001 um off its row's centre line"]


@pytest.mark.parametrize("site, offset", [((2, 1), (1, 0)), ((2, 1), (7, 0)), ((2, 0), (-1, 0)), ((2, 2), (3, 0))])
def test_unit_moved_along_its_row_passes(tmp_path, site, offset):
    assert check(build(tmp_path, "rppd", shift={site: offset}))[0] == []


# MISSING AND CUT DUMMIES

@pytest.mark.parametrize("missing, exposed", [((1, 0), (1, 0)), ((3, 2), (3, 1)), ((2, 0), (2, 0))])
def test_missing_resistor_dummy_fails(tmp_path, capsys, missing, exposed):
    path = build(tmp_path, "rppd", omit={missing})
    findings, _ = check(path)
    assert sites(findings) == [exposed]
    assert messages(findings) == [LIVE_AT_EDGE]

    assert main([str(path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == f"block1/rarray_test row {exposed[0]} column {exposed[1]}: {LIVE_AT_EDGE}"
    assert lines[-1].startswith("edge dummies: FAIL (1 findings")


@pytest.mark.parametrize("missing, exposed", [((0, 2), (1, 2)), ((2, 0), (2, 1)), ((4, 3), (3, 3))])
def test_missing_capacitor_dummy_fails(tmp_path, capsys, missing, exposed):
    path = build(tmp_path, "cmim", omit={missing})
    findings, _ = check(path)
    assert sites(findings) == [exposed]
    assert "not tied as a dummy" in findings[0].message

    assert main([str(path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == f"block1/carray_test row {exposed[0]} column {exposed[1]}: {findings[0].message}"
    assert lines[-1].startswith("edge dummies: FAIL (1 findings")


@pytest.mark.parametrize("kind, terminal, site", [
    ("rppd", "head 1", (0, 1)), ("rppd", "head 1", (1, 0)), ("rppd", "head 2", (4, 2)),
    ("cmim", "bottom plate", (0, 2)), ("cmim", "bottom plate", (3, 0)),
])
def test_cut_tie_fails(tmp_path, kind, terminal, site):
    findings, summary = check(build(tmp_path, kind, cut={site}))
    assert sites(findings) == [site]
    assert "not tied as a dummy" in findings[0].message
    assert f"{terminal} on net cut" in findings[0].message
    assert summary["dummies"] == summary["edge_units"] - 1


def test_hole_exposes_its_neighbours(tmp_path):
    findings, _ = check(build(tmp_path, "cmim", omit={(2, 2)}))
    assert sites(findings) == [(1, 2), (2, 1), (2, 3), (3, 2)]


def test_hole_ringed_by_dummies_passes(tmp_path):
    ring = {(1, 2), (2, 1), (2, 3), (3, 2)}
    findings, _ = check(build(tmp_path, "cmim", omit={(2, 2)}, dummies=ring))
    assert findings == []


# PLACEMENT

@pytest.mark.parametrize("kind", ["rppd", "cmim"])
@pytest.mark.parametrize("turn", sorted(TURNS))
def test_turned_clean_array_passes(tmp_path, kind, turn):
    findings, summary = check(build(tmp_path, kind, trans=TURNS[turn], nesting=2))
    assert findings == []
    assert summary["dummies"] == summary["edge_units"]


@pytest.mark.parametrize("kind, edits, expected", [
    ("rppd", {"omit": {(2, 2)}, "cut": {(0, 0)}}, [(0, 0), (2, 1)]),
    ("cmim", {"omit": {(0, 2)}, "cut": {(2, 0)}}, [(1, 2), (2, 0)]),
])
@pytest.mark.parametrize("turn", sorted(TURNS))
def test_turned_array_keeps_its_sites(tmp_path, kind, edits, expected, turn):
    findings, _ = check(build(tmp_path, kind, trans=TURNS[turn], **edits))
    assert sites(findings) == expected


def _pair(layout):
    array = kit.resistor_array(layout, "rarray_pair", lengths=(2620,), omit={(1, 2)})
    step = array.height + 5000
    frame = array.frame
    return array, step, db.Box(frame.left, frame.top, frame.right, step + frame.bottom)


def test_array_placed_twice(tmp_path):
    layout = kit.new_layout()
    array, step, joint = _pair(layout)
    path = kit.assemble(layout, [(array, db.Trans()), (array, db.Trans(0, step))], tmp_path / "pair.gds",
                        extra=[(kit.METAL1, joint)])
    findings, summary = check(path)
    assert summary["arrays"] == 2
    assert sorted(finding.array for finding in findings) == ["block1/rarray_pair[0]", "block1/rarray_pair[1]"]
    assert sites(findings) == [(1, 1), (1, 1)]


def test_instance_array_of_arrays(tmp_path):
    layout = kit.new_layout()
    array, step, joint = _pair(layout)
    top = layout.create_cell("top")
    top.insert(db.CellInstArray(array.cell.cell_index(), db.Trans(), db.Vector(0, step), db.Vector(0, 0), 2, 1))
    top.shapes(layout.layer(*kit.METAL1)).insert(joint)
    top.shapes(layout.layer(8, 25)).insert(db.Text("vss", db.Trans(array.frame.center().x, 0)))
    findings, summary = check(kit.write(layout, top, tmp_path / "pair.gds"))
    assert summary["arrays"] == 2
    assert sorted((finding.array, finding.row, finding.column) for finding in findings) == [
        ("rarray_pair[0]", 1, 1), ("rarray_pair[1]", 1, 1)]


# RESISTOR ROWS

@pytest.mark.parametrize("spans, rows", [
    ([(0, 10), (20, 30), (5, 12)], [[0, 2], [1]]),
    ([(20, 30), (0, 10)], [[1], [0]]),
    ([(0, 10), (10, 20)], [[0], [1]]),
    ([(0, 10), (9, 20), (19, 30)], [[0, 1, 2]]),
    ([(0, 30), (5, 10), (20, 25)], [[0, 1, 2]]),
])
def test_group_rows(spans, rows):
    assert edge_dummies._group_rows(spans) == rows


@pytest.mark.parametrize("spans, span, covered", [
    ([(0, 20)], (0, 20), True),
    ([(0, 20)], (-1, 20), False),
    ([(0, 20)], (0, 21), False),
    ([(10, 20), (0, 10)], (5, 15), True),
    ([(0, 10), (11, 20)], (5, 15), False),
    ([(0, 10), (11, 20)], (12, 19), True),
    ([], (0, 1), False),
])
def test_covers(spans, span, covered):
    assert edge_dummies._covers(spans, span) is covered


@pytest.mark.parametrize("values, common", [
    ([3000, 3200, 3000], 3000),
    ([3200, 3000, 3200], 3200),
    ([3000, 3200], 3000),
    ([3200, 3000], 3000),
])
def test_common(values, common):
    assert edge_dummies._common(values) == common


def _loose_units(layout, placements):
    cell = layout.create_cell("rarray_loose")
    live = kit.rppd_cell(layout, 2620)
    dummy = kit.dummy_cell(layout, live, 2620)
    for trans in placements:
        cell.insert(db.CellInstArray(dummy.cell_index(), trans))
    cell.shapes(layout.layer(*kit.METAL1)).insert(db.Box(-3000, -3000, -2000, 3000))
    return kit.ArrayCell(cell, "rppd", 1, len(placements), [("vss", (8, 25), db.Point(-2500, 0))])


def test_units_in_both_directions_fail(tmp_path):
    layout = kit.new_layout()
    array = _loose_units(layout, [db.Trans(0, 0), db.Trans(db.Trans.R90, 20000, 0)])
    findings, _ = check(kit.assemble(layout, [(array, db.Trans())], tmp_path / "loose.gds"))
    assert messages(findings) == ["units run both along x and along y"]


def test_unit_with_one_head_fails(tmp_path):
    findings, _ = check(build(tmp_path, "rppd", headless={(2, 1)}))
    assert sites(findings) == [(2, 1), (2, 1)]
    assert messages(findings) == ["rppd unit has 1 terminals, expected 2", "head 1 touches no metal"]


def test_no_unit_with_two_heads_fails(tmp_path):
    layout = kit.new_layout()
    cell = layout.create_cell("rarray_headless")
    cell.shapes(layout.layer(*kit.POLYRES)).insert(db.Box(0, 0, 3000, 2620))
    cell.shapes(layout.layer(*kit.GATPOLY)).insert(db.Box(0, -430, 3000, 0))
    cell.shapes(layout.layer(*kit.METAL1)).insert(db.Box(-3000, -3000, -2000, 3000))
    array = kit.ArrayCell(cell, "rppd", 1, 1, [("vss", (8, 25), db.Point(-2500, 0))])
    findings, _ = check(kit.assemble(layout, [(array, db.Trans())], tmp_path / "headless.gds"))
    assert [(finding.array, finding.message) for finding in findings] == [
        ("block1/rarray_headless", "no unit has two heads, so the current direction is unknown")]


# CAPACITOR GRID

@pytest.mark.parametrize("coords, extent, axis", [
    ([0, 10, 30], 10, (0, 10)),
    ([0, 20, 30], 10, (0, 10)),
    ([30, 0, 10], 10, (0, 10)),
    ([0, 10, 30], 11, None),
    ([0, 10, 21], 10, None),
    ([0, 11, 21], 10, None),
    ([7, 7], 10, (7, None)),
])
def test_grid_axis(coords, extent, axis):
    assert edge_dummies._grid_axis(coords, extent) == axis


@pytest.mark.parametrize("offset", [(1, 0), (0, 1), (0, -1)])
def test_unit_one_dbu_off_grid_fails(tmp_path, offset):
    findings, _ = check(build(tmp_path, "cmim", shift={(2, 2): offset}))
    assert messages(findings) == ["units do not sit on one grid"]


@pytest.mark.parametrize("length, shown", [("8.1u", "8.11 x 8.1 um, 8.11 x 8.11 um"), ("8.12u", "8.11 x 8.11 um, 8.11 x 8.12 um")])
def test_capacitor_of_another_size_fails(tmp_path, length, shown):
    other = dict(kit.CMIM, l=length)
    findings, _ = check(build(tmp_path, "cmim", swap={(2, 2): other}))
    assert f"units differ in size ({shown})" in messages(findings)
    assert "units do not sit on one grid" in messages(findings)


# TERMINALS AND LABELS

@pytest.mark.parametrize("kind, site, floating", [("rppd", (2, 1), ["head 1", "head 2"]), ("cmim", (2, 2), ["top plate"])])
def test_terminal_on_no_metal_fails(tmp_path, kind, site, floating):
    findings, _ = check(build(tmp_path, kind, bare={site}))
    assert sites(findings) == [site] * len(floating)
    assert messages(findings) == [f"{name} touches no metal" for name in floating]


@pytest.mark.parametrize("site, expected", [
    ((0, 1), ["head 1 touches no metal"]),
    ((1, 0), ["head 1 touches no metal", "edge unit is not tied as a dummy (head 1 on an unlabelled net, head 2 on an unlabelled net)"]),
])
def test_dummy_head_without_contact_fails(tmp_path, site, expected):
    findings, _ = check(build(tmp_path, "rppd", open_heads={site}))
    assert sites(findings) == [site] * len(expected)
    assert messages(findings) == expected


def test_bare_edge_dummy_fails(tmp_path):
    findings, _ = check(build(tmp_path, "rppd", bare={(1, 0)}))
    assert sites(findings) == [(1, 0)] * 3
    assert messages(findings) == [
        "head 1 touches no metal", "head 2 touches no metal",
        "edge unit is not tied as a dummy (head 1 on an unlabelled net, head 2 on an unlabelled net)"]


def test_floating_edge_unit_fails_twice(tmp_path):
    findings, _ = check(build(tmp_path, "cmim", bare={(0, 2)}))
    messages = [finding.message for finding in findings]
    assert sites(findings) == [(0, 2), (0, 2)]
    assert "top plate touches no metal" in messages
    assert any("not tied as a dummy" in message and "top plate" in message for message in messages)


def test_missing_vss_label_fails(tmp_path, capsys):
    path = build(tmp_path, "rppd", labels=False)
    findings, _ = check(path)
    assert [finding.message for finding in findings] == ["no vss label on metal in top"]
    assert main([str(path)]) == 1


def test_vss_label_off_metal_fails(tmp_path):
    layout = kit.new_layout()
    array = kit.resistor_array(layout, "rarray_test", lengths=(2620,))
    array.labels = [("vss", (8, 25), db.Point(array.frame.center().x, array.frame.bottom - 1))]
    findings, _ = check(kit.assemble(layout, [(array, db.Trans())], tmp_path / "stray.gds", nesting=0))
    assert "vss label at (-0.57, -1.401) um sits on no Metal1" in messages(findings)
    assert "no vss label on metal in top" in messages(findings)


def test_vss_split_in_two_fails(tmp_path):
    layout = kit.new_layout()
    array = kit.resistor_array(layout, "rarray_split", lengths=(2620,))
    step = array.height + 5000
    findings, _ = check(kit.assemble(layout, [(array, db.Trans()), (array, db.Trans(0, step))], tmp_path / "split.gds"))
    assert messages(findings) == ["vss labels sit on 2 separate nets"]


@pytest.mark.parametrize("name, kind, metal", [("carray_empty", "cmim", (67, 0)), ("rarray_empty", "rppd", (8, 0))])
def test_array_without_units_fails(tmp_path, name, kind, metal):
    layout = kit.new_layout()
    empty = layout.create_cell(name)
    empty.shapes(layout.layer(*metal)).insert(db.Box(0, 0, 1000, 1000))
    # GatPoly outside SalBlock is wiring, not a unit.
    empty.shapes(layout.layer(*kit.GATPOLY)).insert(db.Box(2000, 0, 5000, 3000))
    array = kit.ArrayCell(empty, kind, 0, 0, [("vss", (metal[0], 25), db.Point(500, 500))])
    findings, _ = check(kit.assemble(layout, [(array, db.Trans())], tmp_path / "empty.gds"))
    assert [(finding.array, finding.message) for finding in findings] == [(f"block1/{name}", f"array holds no {kind} unit")]


# INPUT

def test_layout_without_arrays_fails(tmp_path, capsys):
    layout = kit.new_layout()
    top = layout.create_cell("top")
    unit = layout.create_cell("rppd", "SG13_dev", kit.RPPD)
    top.insert(db.CellInstArray(unit.cell_index(), db.Trans()))
    top.shapes(layout.layer(8, 25)).insert(db.Text("vss", db.Trans(1500, -300)))
    path = kit.write(layout, top, tmp_path / "bare.gds")

    findings, summary = check(path)
    assert [finding.message for finding in findings] == ["no rarray_ or carray_ cell under top"]
    assert summary["arrays"] == 0
    assert main([str(path)]) == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith("edge dummies: FAIL")


def test_missing_file_fails(tmp_path, capsys):
    with pytest.raises(LayoutError, match="no such file"):
        check(tmp_path / "absent.gds")
    assert main([str(tmp_path / "absent.gds")]) == 2
    assert capsys.readouterr().out.splitlines()[-1] == "edge dummies: FAIL (cannot read the layout)"


@pytest.mark.parametrize("name", ["not_gds.txt", "empty.txt"])
def test_not_a_gds_fails(name):
    with pytest.raises(LayoutError, match="not a GDS stream"):
        check(CASES / name)
    assert main([str(CASES / name)]) == 2


def test_garbage_after_gds_header_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(edge_dummies.GDS_HEADER + b"\x02\x58" + bytes(range(256)) * 4)
    with pytest.raises(LayoutError):
        check(path)
    assert main([str(path)]) == 2


def test_truncated_gds_fails(tmp_path):
    whole = build(tmp_path, "rppd").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    with pytest.raises(LayoutError):
        check(path)
    assert main([str(path)]) == 2


def test_unknown_top_cell_fails(tmp_path):
    path = build(tmp_path, "rppd")
    with pytest.raises(LayoutError, match="no cell named nocell"):
        check(path, top="nocell")
    assert main([str(path), "--top", "nocell"]) == 2


def test_two_top_cells_need_a_name(tmp_path):
    layout = kit.new_layout()
    array = kit.resistor_array(layout, "rarray_test", lengths=(2620,))
    kit.assemble(layout, [(array, db.Trans())], tmp_path / "unused.gds")
    layout.create_cell("stray").shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 100, 100))
    path = tmp_path / "two_tops.gds"
    layout.write(str(path))

    with pytest.raises(LayoutError, match="expected one top cell, found 2"):
        check(path)
    findings, _ = check(path, top="top")
    assert findings == []


def test_command_line(tmp_path):
    path = build(tmp_path, "cmim", omit={(0, 2)})
    run = subprocess.run([sys.executable, "-m", "sonnet_quad.checks.edge_dummies", str(path), "--top", "top"],
                         cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert run.returncode == 1
    lines = run.stdout.splitlines()
    assert lines[0].startswith("block1/carray_test row 1 column 2: edge unit is not tied as a dummy")
    assert lines[-1] == "edge dummies: FAIL (1 findings, 1 arrays, 24 units)"


# BLOCK CELLS

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    from sonnet_quad.build import build_all

    return build_all(ROOT / "designs" / "dqdc.yaml", tmp_path_factory.mktemp("build"))


def _exposing_dummy(arrays, kind):
    """An edge dummy next to a live unit, and the site that loses its dummy when it goes."""
    for array in arrays:
        if array.kind != kind:
            continue
        if kind == "rppd":
            for row in array.rows[1:-1]:
                last = row[-1]
                if len(row) > 1 and last.edge and last.dummy and row[-2].live:
                    return array, last, (last.row, last.column - 1)
            continue
        for (row, column), unit in sorted(array.units.items()):
            if not (unit.edge and unit.dummy):
                continue
            for site in [(row + 1, column), (row - 1, column), (row, column + 1), (row, column - 1)]:
                neighbour = array.units.get(site)
                if neighbour is not None and not neighbour.dummy:
                    return array, unit, site
    raise LookupError(f"no {kind} edge dummy sits next to a live unit")


def _cell_of(finding):
    return finding.array.split("/")[-1].split("[")[0]


def _edited(path, cell):
    layout, top = edge_dummies.load(path, top=cell)
    kit.flatten_to_units(layout, top)
    return layout, top


@pytest.mark.parametrize("cell", ["qgen", "irpf"])
def test_block_cell_passes(built, cell):
    findings, summary = check(built[cell], top=cell)
    assert findings == []
    assert summary["arrays"] == 9
    assert summary["dummies"] >= summary["edge_units"] > 0


@pytest.mark.parametrize("cell", ["qgen", "irpf"])
def test_block_cell_resistor_rows(built, cell):
    arrays, _ = survey(built[cell], top=cell)
    resistors = [array for array in arrays if array.kind == "rppd"]
    assert len(resistors) == 8
    for array in resistors:
        assert [[unit.live for unit in row] for row in array.rows][1:-1] == [[False, True, False]] * (len(array.rows) - 2)
        assert len({length for row in lengths(array)[1:-1] for length in row}) > 2


@pytest.mark.parametrize("kind", ["rppd", "cmim"])
@pytest.mark.parametrize("cell", ["qgen", "irpf"])
def test_block_cell_without_one_edge_dummy_fails(built, tmp_path, cell, kind):
    arrays, _ = survey(built[cell], top=cell)
    array, unit, exposed = _exposing_dummy(arrays, kind)

    layout, top = _edited(built[cell], cell)
    kit.delete_unit(layout, array, unit)
    findings, _ = check(kit.write(layout, top, tmp_path / f"{cell}.gds"), top=cell)

    placements = sum(other.cell == array.cell for other in arrays)
    assert findings
    assert [(_cell_of(finding), finding.row, finding.column) for finding in findings] == [
        (array.cell, *exposed)] * placements
    if kind == "rppd":
        assert {finding.message for finding in findings} == {LIVE_AT_EDGE}
    else:
        assert all("not tied as a dummy" in finding.message for finding in findings)


@pytest.mark.parametrize("kind", ["rppd", "cmim"])
@pytest.mark.parametrize("cell", ["qgen", "irpf"])
def test_block_cell_with_one_tie_cut_fails(built, tmp_path, cell, kind):
    arrays, _ = survey(built[cell], top=cell)
    array, unit, _ = _exposing_dummy(arrays, kind)

    layout, top = _edited(built[cell], cell)
    kit.cut_tie(layout, top, array, unit)
    findings, _ = check(kit.write(layout, top, tmp_path / f"{cell}.gds"), top=cell)

    placements = sum(other.cell == array.cell for other in arrays)
    assert findings
    assert [(_cell_of(finding), finding.row, finding.column) for finding in findings] == [
        (array.cell, unit.row, unit.column)] * placements
    assert all("not tied as a dummy" in finding.message for finding in findings)


@pytest.mark.parametrize("cell", ["qgen", "irpf"])
def test_block_cell_without_bottom_row_middle_fails(built, tmp_path, cell):
    arrays, _ = survey(built[cell], top=cell)
    array = next(array for array in arrays if array.kind == "rppd")

    layout, top = _edited(built[cell], cell)
    kit.delete_unit(layout, array, array.rows[0][1])
    findings, _ = check(kit.write(layout, top, tmp_path / f"{cell}.gds"), top=cell)

    live = [(unit.row, unit.column) for row in array.rows for unit in row if unit.live]
    assert findings
    assert {_cell_of(finding) for finding in findings} == {array.cell}
    assert sorted({(finding.row, finding.column) for finding in findings}) == live
    assert {finding.message for finding in findings} == {NOT_COVERED.format("below")}


@pytest.mark.parametrize("cell", ["qgen", "irpf"])
def test_block_cell_dummy_on_polyres_fails(built, tmp_path, cell):
    arrays, _ = survey(built[cell], top=cell)
    array, unit, _ = _exposing_dummy(arrays, "rppd")

    layout, top = _edited(built[cell], cell)
    layout.cell(array.cell).shapes(layout.layer(*kit.POLYRES)).insert(unit.body)
    findings, _ = check(kit.write(layout, top, tmp_path / f"{cell}.gds"), top=cell)

    assert len(findings) == 4
    assert {(_cell_of(finding), finding.row, finding.column, finding.message) for finding in findings} == {
        (array.cell, unit.row, unit.column, LIVE_AT_EDGE)}


# EDITS ON A NESTED ARRAY

@pytest.mark.parametrize("kind", ["rppd", "cmim"])
@pytest.mark.parametrize("edit", ["delete", "cut"])
def test_edit_helpers_on_nested_array(tmp_path, kind, edit):
    path = build(tmp_path, kind, trans=TURNS["M45"], nesting=2)
    arrays, _ = survey(path)
    array, unit, exposed = _exposing_dummy(arrays, kind)

    layout, top = edge_dummies.load(path)
    kit.flatten_to_units(layout, top)
    assert check(kit.write(layout, top, tmp_path / "flat.gds"))[0] == []
    if edit == "delete":
        kit.delete_unit(layout, array, unit)
    else:
        kit.cut_tie(layout, top, array, unit)
    findings, _ = check(kit.write(layout, top, tmp_path / "edited.gds"))

    assert sites(findings) == [exposed if edit == "delete" else (unit.row, unit.column)]


@pytest.mark.parametrize("cell", ["qgen", "irpf"])
def test_survey_keeps_no_net_of_its_extractor(built, cell):
    # A net belongs to the extractor that survey drops, and printing one afterwards crashed pytest.
    arrays, _ = survey(built[cell], top=cell)
    pieces = [net for array in arrays for unit in array.units.values() for terminal in unit.terminals
              for net in terminal.nets]
    assert pieces and all(net is None or type(net) is int for net in pieces)
    gc.collect()
    assert "Terminal(" in repr(arrays)
