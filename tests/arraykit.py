import os
import sys
from dataclasses import dataclass, field

import klayout.db as db

RPPD = {"w": "3u", "l": "2.62u", "b": "0", "ps": "0.18u"}
CMIM = {"w": "8.11u", "l": "8.11u"}
C_PITCH = 10000

# RPPD ROWS (dbu)
R_WIDTH = 3000
R_SPARE = 2625  # dummy at each row end
R_LENGTHS = (2620, 5520, 8420)  # live rows, bottom first
R_ROW_PITCH = 5000
R_END = 610  # body end to outline
R_SIDE = 180  # body side to outline
HEAD_GAP = 600
FRAME = 400
FRAME_GAP = 370

# LAYERS
GATPOLY = (5, 0)
CONT = (6, 0)
SALBLOCK = (28, 0)
HEATRES = (52, 0)
EXTBLOCK = (111, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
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
    rows: int  # dummies included
    columns: int
    labels: list = field(default_factory=list)  # (text, layer spec, point)
    height: int = 0
    frame: db.Box = None  # vss bar, array frame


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

def rppd_cell(layout, length, width=R_WIDTH):
    params = dict(RPPD, w=f"{width / 1000:g}u", l=f"{length / 1000:g}u")
    return layout.create_cell("rppd", "SG13_dev", params)


def dummy_cell(layout, live, length, width=R_WIDTH, extra=(), open_head=False):
    """The live PCell's shapes less PolyRes, HeatRes, EXTBlock and pins, body on GatPoly.

    With open_head the head beyond the body's far end, which lands on the left when the
    unit is turned by 90 degrees, has no contact.
    """
    name = f"rppd_dummy_w{width}_l{length}" + "".join(f"_{layer}_{datatype}" for layer, datatype in extra)
    name += "_open" if open_head else ""
    cell = layout.cell(name)
    if cell is not None:
        return cell
    cell = layout.create_cell(name)
    skip = {POLYRES, HEATRES, EXTBLOCK, METAL1_PIN}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in skip:
            continue
        region = db.Region(live.begin_shapes_rec(index))
        if open_head and (info.layer, info.datatype) == CONT:
            region -= db.Region(db.Box(-1000, length, width + 1000, length + 1000))
        if not region.is_empty():
            cell.shapes(index).insert(region)
    body = db.Box(0, 0, width, length)
    for spec in (GATPOLY,) + tuple(extra):
        cell.shapes(layout.layer(*spec)).insert(body)
    return cell


def _bare_unit(cell, layout, x, y, length, width, live, heads=2):
    # Body and heads are drawn without contacts, so no head reaches metal.
    body = (x, y, x + length, y + width)
    _box(cell, layout, POLYRES if live else GATPOLY, *body)
    _box(cell, layout, SALBLOCK, x, y - 200, x + length, y + width + 200)
    _box(cell, layout, GATPOLY, x - 430, y, x, y + width)
    if heads == 2:
        _box(cell, layout, GATPOLY, x + length, y, x + length + 430, y + width)


def resistor_array(layout, name, lengths=R_LENGTHS, bottom=None, top=None, omit=(), cut=(), dummies=(),
                   live=(), polyres=(), marked=None, bare=(), headless=(), open_heads=(), shift=None, widths=None,
                   turn=None):
    """Rows of rppd along x: a dummy row, one row per live length (dummy, live, dummy) and a dummy row.

    Sites are (row, position) with row 0 at the bottom. Options change single sites: dummies and
    live swap the drawn kind, polyres and marked add layers to a dummy, widths redraws a unit at
    another width about the row's centre line, cut leaves a dummy without ties, open_heads drops
    the contact of a dummy's left head, and bare and headless draw a unit with no contacts,
    headless with one head only.
    """
    marked = marked or {}
    shift = shift or {}
    widths = widths or {}
    longest = max(lengths, default=R_SPARE)
    middles = [bottom or longest] + list(lengths) + [top or longest]
    rows = len(middles)
    cell = layout.create_cell(name)
    pcells = {}

    def pcell(length, width):
        if (length, width) not in pcells:
            pcells[(length, width)] = rppd_cell(layout, length, width)
        return pcells[(length, width)]

    right_edge = max(2 * R_SPARE + middle + 3 * 2 * R_END + 2 * HEAD_GAP for middle in middles)
    height = (rows - 1) * R_ROW_PITCH + R_WIDTH + 2 * R_SIDE
    left_frame = db.Box(-FRAME_GAP - FRAME, -1400, -FRAME_GAP, height)
    right_frame = db.Box(right_edge + FRAME_GAP, -1400, right_edge + FRAME_GAP + FRAME, height)
    for bar in (left_frame, right_frame, db.Box(left_frame.left, -1400, right_frame.right, -1000)):
        cell.shapes(layout.layer(*METAL1)).insert(bar)
    labels = [("vss", (8, 25), db.Point(left_frame.center().x, 0))]

    for row, middle in enumerate(middles):
        placed = []  # (position, pads) of tied units
        x = 0
        for position, length in enumerate([R_SPARE, middle, R_SPARE]):
            site = (row, position)
            start = x
            x += length + 2 * R_END + HEAD_GAP
            if site in omit:
                continue

            live_site = position == 1 and 0 < row < rows - 1
            is_live = (live_site and site not in dummies) or site in live
            width = widths.get(site, R_WIDTH)
            dx, dy = shift.get(site, (0, 0))
            left = start + R_END + dx
            bottom_side = row * R_ROW_PITCH + R_SIDE + (R_WIDTH - width) // 2 + dy
            if site in bare or site in headless:
                _bare_unit(cell, layout, left, bottom_side, length, width, is_live, 1 if site in headless else 2)
                continue

            if is_live:
                unit = pcell(length, width)
            else:
                extra = ([POLYRES] if site in polyres else []) + ([marked[site]] if site in marked else [])
                unit = dummy_cell(layout, pcell(length, width), length, width, extra, site in open_heads)
            place = db.Trans(db.Trans.R90, left + length, bottom_side)
            cell.insert(db.CellInstArray(unit.cell_index(), place))

            pads = sorted((place * box for box in _boxes(unit, layout, METAL1)), key=lambda box: box.left)
            if site in cut:
                labels.append(("cut", (8, 25), pads[0].center()))
                continue
            if not (live_site and is_live):
                placed.append((position, pads))

        # frame and neighbour ties
        metal1 = cell.shapes(layout.layer(*METAL1))
        for position, pads in placed:
            if position == 0:
                metal1.insert(db.Box(left_frame.right - 10, pads[0].bottom, pads[0].left + 10, pads[0].top))
            if position == 2:
                metal1.insert(db.Box(pads[-1].right - 10, pads[-1].bottom, right_frame.left + 10, pads[-1].top))
        for (first, pads_a), (second, pads_b) in zip(placed, placed[1:]):
            if second == first + 1:
                a, b = pads_a[-1], pads_b[0]
                metal1.insert(db.Box(a.left, max(a.bottom, b.bottom), b.right, min(a.top, b.top)))

    if turn is not None:
        cell.transform(turn)
        labels = [(text, spec, turn * point) for text, spec, point in labels]
        left_frame = turn * left_frame
    return ArrayCell(cell, "rppd", rows, 3, labels, height, left_frame)


def _boxes(cell, layout, spec):
    index = layout.find_layer(*spec)
    return [polygon.bbox() for polygon in db.Region(cell.begin_shapes_rec(index)).merged().each()]


# CAPACITOR ARRAY

def capacitor_array(layout, name, rows, columns, omit=(), cut=(), dummies=(), bare=(), shift=None, swap=None):
    """Active grid of rows x columns cmim units inside a ring of dummies."""
    unit = layout.create_cell("cmim", "SG13_dev", CMIM)
    cell = layout.create_cell(name)
    rows, columns = rows + 2, columns + 2
    pitch = C_PITCH
    shift = shift or {}
    swap = swap or {}

    # vss spines and via stack
    height = rows * pitch
    _box(cell, layout, METAL4, -5000, -2000, -3000, height)
    _box(cell, layout, TOPMETAL2, -5000, -2000, -3000, height)
    _box(cell, layout, METAL5, -5000, -2000, -3000, 0)
    _box(cell, layout, TOPMETAL1, -5000, -2000, -3000, 0)
    _square(cell, layout, VIA4, db.Point(-4000, -1000), 190)
    _square(cell, layout, TOPVIA1, db.Point(-4000, -1000), 420)
    _square(cell, layout, TOPVIA2, db.Point(-4000, -1000), 900)

    # vss rails
    for row in range(rows):
        y = row * pitch
        _box(cell, layout, METAL4, -5000, y - 550, columns * pitch, y - 50)
        _box(cell, layout, TOPMETAL2, -5000, y + 3000, columns * pitch, y + 5000)

    # units and ties
    labels = [("vss", (134, 25), db.Point(-4000, 1000))]
    for row in range(rows):
        for column in range(columns):
            site = (row, column)
            if site in omit:
                continue
            dx, dy = shift.get(site, (0, 0))
            x, y = column * pitch + dx, row * pitch + dy

            if site in bare:
                # Plates without Vmim and TopMetal1 leave the top plate on no metal.
                _box(cell, layout, MIM, x, y, x + 8110, y + 8110)
                _box(cell, layout, METAL5, x - 600, y - 600, x + 8710, y + 8710)
                continue

            pcell = layout.create_cell("cmim", "SG13_dev", swap[site]) if site in swap else unit
            cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(x, y)))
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


def _has(layout, cell, spec):
    index = layout.find_layer(*spec)
    return index is not None and not cell.shapes(index).is_empty()


def _is_unit_leaf(layout, cell):
    if cell.child_cells():
        return False
    dummy = _has(layout, cell, GATPOLY) and _has(layout, cell, SALBLOCK)
    return dummy or _has(layout, cell, POLYRES) or _has(layout, cell, MIM)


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
    """Isolates a unit from its ties: a moat in its metal around its own pads and no via on them.

    An rppd dummy loses both heads, because its poly body joins them. A cmim unit loses its bottom plate.
    """
    cell = layout.cell(array.cell)
    instance = _unit_instance(cell, unit)
    metal, vias = (METAL1, [VIA1]) if array.kind == "rppd" else (METAL5, [VIA4, TOPVIA1])
    pieces = db.Region(instance.cell.begin_shapes_rec(layout.find_layer(*metal))).transformed(instance.cplx_trans)
    if array.kind == "rppd":
        keep = db.Region([polygon.bbox() for polygon in pieces.each()])
    else:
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
