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
        array = kit.resistor_array(layout, "rarray_test", 3, 4, **options)
    else:
        array = kit.capacitor_array(layout, "carray_test", 3, 3, **options)
    return kit.assemble(layout, [(array, trans or db.Trans())], tmp_path / name, nesting=nesting, labels=labels)


def sites(findings):
    return sorted((finding.row, finding.column) for finding in findings)


# CLEAN ARRAYS

@pytest.mark.parametrize("kind, units", [("rppd", 30), ("cmim", 25)])
def test_clean_array_passes(tmp_path, capsys, kind, units):
    path = build(tmp_path, kind)
    findings, summary = check(path)
    assert findings == []
    assert summary["arrays"] == 1
    assert summary["units"] == units
    assert summary["dummies"] == summary["edge_units"] == (18 if kind == "rppd" else 16)

    assert main([str(path)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == f"edge dummies: PASS (1 arrays, {units} units)"


@pytest.mark.parametrize("nesting", [0, 1, 2])
def test_nesting_depth(tmp_path, nesting):
    findings, summary = check(build(tmp_path, "rppd", nesting=nesting))
    assert findings == []
    assert summary["arrays"] == 1


def test_instance_path_names_each_level(tmp_path):
    findings, _ = check(build(tmp_path, "rppd", nesting=2, omit={(0, 2)}))
    assert [finding.array for finding in findings] == ["block1/block2/rarray_test"]


def test_inner_dummy_passes(tmp_path):
    findings, summary = check(build(tmp_path, "rppd", dummies={(2, 2)}))
    assert findings == []
    assert summary["dummies"] == summary["edge_units"] + 1


# MISSING AND CUT DUMMIES

@pytest.mark.parametrize("kind", ["rppd", "cmim"])
@pytest.mark.parametrize("missing, exposed", [((0, 2), (1, 2)), ((2, 0), (2, 1)), ((4, 3), (3, 3))])
def test_missing_edge_dummy_fails(tmp_path, capsys, kind, missing, exposed):
    path = build(tmp_path, kind, omit={missing})
    findings, _ = check(path)
    assert sites(findings) == [exposed]
    assert "not tied as a dummy" in findings[0].message

    assert main([str(path)]) == 1
    name = "block1/rarray_test" if kind == "rppd" else "block1/carray_test"
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == f"{name} row {exposed[0]} column {exposed[1]}: {findings[0].message}"
    assert lines[-1].startswith("edge dummies: FAIL (1 findings")


@pytest.mark.parametrize("kind, terminal", [("rppd", "head 1"), ("cmim", "bottom plate")])
@pytest.mark.parametrize("site", [(0, 2), (3, 0)])
def test_cut_tie_fails(tmp_path, kind, terminal, site):
    findings, summary = check(build(tmp_path, kind, cut={site}))
    assert sites(findings) == [site]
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


@pytest.mark.parametrize("kind", ["rppd", "cmim"])
@pytest.mark.parametrize("turn", sorted(TURNS))
def test_turned_array_keeps_its_sites(tmp_path, kind, turn):
    path = build(tmp_path, kind, trans=TURNS[turn], omit={(0, 2)}, cut={(2, 0)})
    findings, _ = check(path)
    assert sites(findings) == [(1, 2), (2, 0)]


def test_array_placed_twice(tmp_path):
    layout = kit.new_layout()
    array = kit.resistor_array(layout, "rarray_pair", 1, 2, omit={(0, 1)})
    height = array.rows * kit.R_PITCH[1]
    step = height + 5000
    joint = ((10, 0), db.Box(-2000, height, -1500, step - 1000))
    path = kit.assemble(layout, [(array, db.Trans()), (array, db.Trans(0, step))], tmp_path / "pair.gds",
                        extra=[joint])
    findings, summary = check(path)
    assert summary["arrays"] == 2
    assert sorted(finding.array for finding in findings) == ["block1/rarray_pair[0]", "block1/rarray_pair[1]"]


def test_instance_array_of_arrays(tmp_path):
    layout = kit.new_layout()
    array = kit.resistor_array(layout, "rarray_pair", 1, 2, omit={(0, 1)})
    height = array.rows * kit.R_PITCH[1]
    step = height + 5000
    top = layout.create_cell("top")
    top.insert(db.CellInstArray(array.cell.cell_index(), db.Trans(), db.Vector(0, step), db.Vector(0, 0), 2, 1))
    top.shapes(layout.layer(10, 0)).insert(db.Box(-2000, height, -1500, step - 1000))
    top.shapes(layout.layer(10, 25)).insert(db.Text("vss", db.Trans(-1750, 0)))
    findings, summary = check(kit.write(layout, top, tmp_path / "pair.gds"))
    assert summary["arrays"] == 2
    assert sorted((finding.array, finding.row, finding.column) for finding in findings) == [
        ("rarray_pair[0]", 1, 1), ("rarray_pair[1]", 1, 1)]


# GRID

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
    findings, _ = check(build(tmp_path, "rppd", shift={(2, 2): offset}))
    assert [finding.message for finding in findings] == ["units do not sit on one grid"]


@pytest.mark.parametrize("length, shown", [("2.6u", "3 x 2.6 um, 3 x 2.62 um"), ("2.64u", "3 x 2.62 um, 3 x 2.64 um")])
def test_unit_of_another_size_fails(tmp_path, length, shown):
    other = dict(kit.RPPD, l=length)
    findings, _ = check(build(tmp_path, "rppd", swap={(2, 2): other}))
    messages = [finding.message for finding in findings]
    assert f"units differ in size ({shown})" in messages
    assert "units do not sit on one grid" in messages


# TERMINALS AND LABELS

@pytest.mark.parametrize("kind, floating", [("rppd", ["head 1", "head 2"]), ("cmim", ["top plate"])])
def test_terminal_on_no_metal_fails(tmp_path, kind, floating):
    findings, _ = check(build(tmp_path, kind, bare={(2, 2)}))
    assert sites(findings) == [(2, 2)] * len(floating)
    assert [finding.message for finding in findings] == [f"{name} touches no metal" for name in floating]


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
    array = kit.resistor_array(layout, "rarray_test", 1, 1)
    array.labels = [("vss", (10, 25), db.Point(-1750, -1001))]
    findings, _ = check(kit.assemble(layout, [(array, db.Trans())], tmp_path / "stray.gds", nesting=0))
    messages = [finding.message for finding in findings]
    assert "vss label at (-1.75, -1.001) um sits on no Metal2" in messages
    assert "no vss label on metal in top" in messages


def test_vss_split_in_two_fails(tmp_path):
    layout = kit.new_layout()
    array = kit.resistor_array(layout, "rarray_split", 1, 1)
    step = array.rows * kit.R_PITCH[1] + 5000
    findings, _ = check(kit.assemble(layout, [(array, db.Trans()), (array, db.Trans(0, step))], tmp_path / "split.gds"))
    assert [finding.message for finding in findings] == ["vss labels sit on 2 separate nets"]


def test_array_without_units_fails(tmp_path):
    layout = kit.new_layout()
    empty = layout.create_cell("carray_empty")
    empty.shapes(layout.layer(67, 0)).insert(db.Box(0, 0, 1000, 1000))
    array = kit.ArrayCell(empty, "cmim", 0, 0, [("vss", (67, 25), db.Point(500, 500))])
    findings, _ = check(kit.assemble(layout, [(array, db.Trans())], tmp_path / "empty.gds"))
    assert [(finding.array, finding.message) for finding in findings] == [("block1/carray_empty", "array holds no cmim unit")]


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
    array = kit.resistor_array(layout, "rarray_test", 1, 1)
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


def _exposing_dummy(arrays):
    for array in arrays:
        for (row, column), unit in sorted(array.units.items()):
            if not (unit.edge and unit.dummy):
                continue
            for site in [(row + 1, column), (row - 1, column), (row, column + 1), (row, column - 1)]:
                neighbour = array.units.get(site)
                if neighbour is not None and not neighbour.dummy:
                    return array, unit, site
    raise LookupError("no edge dummy sits next to an active unit")


@pytest.mark.parametrize("cell", ["qgen", "irpf"])
def test_block_cell_passes(built, cell):
    findings, summary = check(built[cell], top=cell)
    assert findings == []
    assert summary["arrays"] > 0
    assert summary["dummies"] >= summary["edge_units"] > 0


@pytest.mark.parametrize("cell", ["qgen", "irpf"])
def test_block_cell_without_one_edge_dummy_fails(built, tmp_path, cell):
    arrays, _ = survey(built[cell], top=cell)
    array, unit, exposed = _exposing_dummy(arrays)

    layout, top = edge_dummies.load(built[cell], top=cell)
    kit.flatten_to_units(layout, top)
    kit.delete_unit(layout, array, unit)
    findings, _ = check(kit.write(layout, top, tmp_path / f"{cell}.gds"), top=cell)

    assert findings
    assert any(finding.array.endswith(array.cell) and (finding.row, finding.column) == exposed for finding in findings)


@pytest.mark.parametrize("cell", ["qgen", "irpf"])
def test_block_cell_with_one_tie_cut_fails(built, tmp_path, cell):
    arrays, _ = survey(built[cell], top=cell)
    array, unit, _ = _exposing_dummy(arrays)

    layout, top = edge_dummies.load(built[cell], top=cell)
    kit.flatten_to_units(layout, top)
    kit.cut_tie(layout, top, array, unit)
    findings, _ = check(kit.write(layout, top, tmp_path / f"{cell}.gds"), top=cell)

    site = (unit.row, unit.column)
    assert any(finding.array.endswith(array.cell) and (finding.row, finding.column) == site
               and "not tied as a dummy" in finding.message for finding in findings)


# EDIT HELPERS ON A NESTED ARRAY

@pytest.mark.parametrize("kind", ["rppd", "cmim"])
@pytest.mark.parametrize("edit", ["delete", "cut"])
def test_edit_helpers_on_nested_array(tmp_path, kind, edit):
    path = build(tmp_path, kind, trans=TURNS["M45"], nesting=2)
    arrays, _ = survey(path)
    array, unit, exposed = _exposing_dummy(arrays)

    layout, top = edge_dummies.load(path)
    kit.flatten_to_units(layout, top)
    assert check(kit.write(layout, top, tmp_path / "flat.gds"))[0] == []
    if edit == "delete":
        kit.delete_unit(layout, array, unit)
    else:
        kit.cut_tie(layout, top, array, unit)
    findings, _ = check(kit.write(layout, top, tmp_path / "edited.gds"))

    assert sites(findings) == [exposed if edit == "delete" else (unit.row, unit.column)]
