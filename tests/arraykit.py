import os
import sys
from dataclasses import dataclass, field

import klayout.db as db

RPPD = {"w": "3u", "l": "2.62u", "b": "0", "ps": "0.18u"}
CMIM = {"w": "8.11u", "l": "8.11u"}
R_PITCH = (4000, 4500)  # dbu
C_PITCH = 10000

# LAYERS
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
MIM = (36, 0)
POLYRES = (128, 0)
ARRAY_PREFIXES = ("rarray_", "carray_")


@dataclass
class ArrayCell:
    cell: db.Cell
    kind: str
    rows: int  # grid rows, dummies included
    columns: int
    labels: list = field(default_factory=list)  # (text, (layer, datatype), point in the array frame)


def new_layout():
    root = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
    for path in (os.path.join(root, "pycell4klayout-api", "source", "python"), root):
        if path not in sys.path:
            sys.path.insert(0, path)
    import pya  # noqa: F401
    import sg13g2_pycell_lib  # noqa: F401

    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def _box(cell, layout, spec, left, bottom, right, top):
    cell.shapes(layout.layer(*spec)).insert(db.Box(left, bottom, right, top))


def _square(cell, layout, spec, centre, size):
    half = size // 2
    _box(cell, layout, spec, centre.x - half, centre.y - half, centre.x + half, centre.y + half)


def _is_edge(site, rows, columns):
    row, column = site
    return row in (0, rows - 1) or column in (0, columns - 1)


# RESISTOR ARRAY

def resistor_array(layout, name, rows, columns, omit=(), cut=(), dummies=(), bare=(), shift=None, swap=None):
    """Active grid of rows x columns rppd units inside one dummy on each row end and a dummy row on each side."""
    unit = layout.create_cell("rppd", "SG13_dev", RPPD)
    cell = layout.create_cell(name)
    rows, columns = rows + 2, columns + 2
    pitch_x, pitch_y = R_PITCH
    bars = ((-430, -130), (2750, 3050))
    shift = shift or {}
    swap = swap or {}

    # vss spine and row straps on Metal2
    _box(cell, layout, METAL2, -2000, -1000, -1500, rows * pitch_y)
    for row in range(rows):
        for bottom, top in bars:
            _box(cell, layout, METAL2, -2000, row * pitch_y + bottom, columns * pitch_x, row * pitch_y + top)

    labels = [("vss", (10, 25), db.Point(-1750, 0))]
    for row in range(rows):
        for column in range(columns):
            site = (row, column)
            if site in omit:
                continue
            dx, dy = shift.get(site, (0, 0))
            x, y = column * pitch_x + dx, row * pitch_y + dy

            if site in bare:
                # body and heads with no contact, so neither head reaches metal
                _box(cell, layout, POLYRES, x, y, x + 3000, y + 2620)
                _box(cell, layout, GATPOLY, x, y - 430, x + 3000, y)
                _box(cell, layout, GATPOLY, x, y + 2620, x + 3000, y + 3050)
                continue

            pcell = layout.create_cell("rppd", "SG13_dev", swap[site]) if site in swap else unit
            cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(x, y)))
            if not (_is_edge(site, rows, columns) or site in dummies):
                continue
            for number, (bottom, top) in enumerate(bars):
                centre = db.Point(x + 1500, y + (bottom + top) // 2)
                if site in cut and number == 0:
                    labels.append(("cut", (8, 25), centre))
                    continue
                _square(cell, layout, VIA1, centre, 190)

    return ArrayCell(cell, "rppd", rows, columns, labels)


# CAPACITOR ARRAY

def capacitor_array(layout, name, rows, columns, omit=(), cut=(), dummies=(), bare=(), shift=None):
    """Active grid of rows x columns cmim units inside a ring of dummies."""
    unit = layout.create_cell("cmim", "SG13_dev", CMIM)
    cell = layout.create_cell(name)
    rows, columns = rows + 2, columns + 2
    pitch = C_PITCH
    shift = shift or {}

    # vss spines on Metal4 and TopMetal2, joined by a via stack
    height = rows * pitch
    _box(cell, layout, METAL4, -5000, -2000, -3000, height)
    _box(cell, layout, TOPMETAL2, -5000, -2000, -3000, height)
    _box(cell, layout, METAL5, -5000, -2000, -3000, 0)
    _box(cell, layout, TOPMETAL1, -5000, -2000, -3000, 0)
    _square(cell, layout, VIA4, db.Point(-4000, -1000), 190)
    _square(cell, layout, TOPVIA1, db.Point(-4000, -1000), 420)
    _square(cell, layout, TOPVIA2, db.Point(-4000, -1000), 900)

    for row in range(rows):
        y = row * pitch
        _box(cell, layout, METAL4, -5000, y - 550, columns * pitch, y - 50)
        _box(cell, layout, TOPMETAL2, -5000, y + 3000, columns * pitch, y + 5000)

    labels = [("vss", (134, 25), db.Point(-4000, 1000))]
    for row in range(rows):
        for column in range(columns):
            site = (row, column)
            if site in omit:
                continue
            dx, dy = shift.get(site, (0, 0))
            x, y = column * pitch + dx, row * pitch + dy

            if site in bare:
                # plates with no Vmim and no TopMetal1, so the top plate reaches no metal
                _box(cell, layout, MIM, x, y, x + 8110, y + 8110)
                _box(cell, layout, METAL5, x - 600, y - 600, x + 8710, y + 8710)
                continue

            cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(x, y)))
            if not (_is_edge(site, rows, columns) or site in dummies):
                continue
            if site in cut:
                labels.append(("cut", (67, 25), db.Point(x + 4000, y - 300)))
            else:
                _square(cell, layout, VIA4, db.Point(x + 4000, y - 300), 190)
            _square(cell, layout, TOPVIA2, db.Point(x + 4050, y + 4050), 900)

    return ArrayCell(cell, "cmim", rows, columns, labels)


# ASSEMBLY

def assemble(layout, placements, path, nesting=1, outer=None, labels=True, extra=None):
    """Places each (ArrayCell, Trans) nesting levels below a new top cell and writes the GDS."""
    top = layout.create_cell("top")
    holder, to_top = top, db.Trans()
    for level in range(nesting):
        child = layout.create_cell(f"block{level + 1}")
        step = outer if (outer is not None and level == 0) else db.Trans(1000 * (level + 1), 2000)
        holder.insert(db.CellInstArray(child.cell_index(), step))
        to_top = to_top * step
        holder = child

    for array, trans in placements:
        holder.insert(db.CellInstArray(array.cell.cell_index(), trans))
        full = to_top * trans
        if not labels:
            continue
        for text, spec, point in array.labels:
            spot = full * point
            top.shapes(layout.layer(*spec)).insert(db.Text(text, db.Trans(spot.x, spot.y)))

    for spec, box in extra or []:
        top.shapes(layout.layer(*spec)).insert(to_top * box)

    options = db.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    layout.write(str(path), options)
    return path


# EDITS ON A BUILT GDS

def _is_array(cell):
    return cell.name.startswith(ARRAY_PREFIXES)


def _unit_layers(layout):
    return [index for index in (layout.find_layer(*POLYRES), layout.find_layer(*MIM)) if index is not None]


def _is_unit_leaf(layout, cell):
    if cell.child_cells():
        return False
    return any(not cell.shapes(index).is_empty() for index in _unit_layers(layout))


def _flatten_except(layout, cell, keep):
    kept = []

    def walk(parent, trans):
        for instance in parent.each_inst():
            for step in instance.cell_inst.each_cplx_trans():
                if keep(instance.cell):
                    kept.append((instance.cell_index, trans * step))
                else:
                    walk(instance.cell, trans * step)

    walk(cell, db.ICplxTrans())
    kept_cells = sorted({index for index, _ in kept})

    shapes = []
    for layer in layout.layer_indexes():
        iterator = cell.begin_shapes_rec(layer)
        iterator.unselect_cells(kept_cells)
        while not iterator.at_end():
            shapes.append((layer, iterator.shape(), iterator.trans()))
            iterator.next()
    staged = layout.create_cell(cell.name + "__staged")
    for layer, shape, trans in shapes:
        staged.shapes(layer).insert(shape, trans)

    cell.clear_insts()
    cell.clear_shapes()
    for layer in layout.layer_indexes():
        cell.shapes(layer).insert(staged.shapes(layer))
    staged.delete()
    for index, trans in kept:
        cell.insert(db.CellInstArray(index, trans))


def flatten_to_units(layout, top):
    """Leaves the array cells under top and the unit cells under them, and flattens everything else."""
    arrays = {index for index in top.called_cells() if _is_array(layout.cell(index))}
    for index in arrays:
        _flatten_except(layout, layout.cell(index), lambda cell: _is_unit_leaf(layout, cell))
    _flatten_except(layout, top, _is_array)


def _unit_instance(cell, unit):
    body = unit.body.bbox()
    for instance in cell.each_inst():
        if instance.bbox().contains(body.p1) and instance.bbox().contains(body.p2):
            return instance
    raise LookupError(f"no instance holds the unit at row {unit.row} column {unit.column}")


def delete_unit(layout, array, unit):
    _unit_instance(layout.cell(array.cell), unit).delete()


def _clip(cell, layout, spec, region):
    index = layout.find_layer(*spec)
    if index is None:
        return
    shapes = cell.shapes(index)
    texts = [shape.text for shape in shapes.each(db.Shapes.STexts)]
    kept = db.Region(shapes) - region
    shapes.clear()
    shapes.insert(kept)
    for text in texts:
        shapes.insert(text)


def cut_tie(layout, top, array, unit, moat=400):
    """Isolates one terminal of a unit: a moat in its metal around the unit's own plate or bar and no via on it."""
    cell = layout.cell(array.cell)
    instance = _unit_instance(cell, unit)
    metal, vias = (METAL1, [VIA1]) if array.kind == "rppd" else (METAL5, [VIA4, TOPVIA1])
    pieces = db.Region(instance.cell.begin_shapes_rec(layout.find_layer(*metal))).transformed(instance.cplx_trans)
    pad = min(pieces.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
    keep = db.Region(pad.bbox())

    for target, trans in ((cell, db.ICplxTrans()), (top, array.trans)):
        local = keep.transformed(trans)
        _clip(target, layout, metal, local.sized(moat) - local)
        for via in vias:
            _clip(target, layout, via, local)


def write(layout, top, path):
    options = db.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    layout.write(str(path), options)
    return path
