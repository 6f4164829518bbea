import argparse
import gzip
import os
import sys
from collections import Counter
from dataclasses import dataclass, field

import klayout.db as db

from .. import compiler, kit
from ..layout import METALS as METAL_NAMES, VIAS as VIA_NAMES

# LAYERS
POLYRES = kit.LAYERS["PolyRes"]
GATPOLY = kit.LAYERS["GatPoly"]
SALBLOCK = kit.LAYERS["SalBlock"]
MARKERS = {name: kit.LAYERS[name] for name in ("EXTBlock", "HeatRes")}
CONT = kit.LAYERS["Cont"]
MIM = kit.LAYERS["MIM"]
VMIM = kit.LAYERS["Vmim"]
METALS = {name: kit.LAYERS[name] for name in METAL_NAMES}
VIAS = [  # name, layer, lower, upper
    (via, kit.LAYERS[via], METAL_NAMES[level], METAL_NAMES[level + 1]) for level, via in enumerate(VIA_NAMES)
]
LABEL_DATATYPES = (kit.TEXT_DATATYPE, kit.PIN_DATATYPE)
SUPPLY = "vss"
GDS_HEADER = b"\x00\x06\x00\x02"


class LayoutError(Exception):
    """The GDS or its top cell cannot be read."""


@dataclass(frozen=True)
class Finding:
    array: str  # instance path, empty if layout-wide
    row: int  # -1 unless about one unit
    column: int
    message: str

    def __str__(self):
        if not self.array:
            return self.message
        if self.row < 0:
            return f"{self.array}: {self.message}"
        return f"{self.array} row {self.row} column {self.column}: {self.message}"


@dataclass
class Terminal:
    name: str
    nets: list = field(default_factory=list)  # cluster id or None per piece
    floating: bool = False


@dataclass
class Unit:
    row: int
    column: int
    body: db.Polygon  # array cell frame
    terminals: list = field(default_factory=list)
    edge: bool = False
    dummy: bool = False  # tied as a dummy
    live: bool = False  # rppd body on PolyRes
    markers: tuple = ()  # markers over a GatPoly body
    heads: list = field(default_factory=list)
    contacted: list = field(default_factory=list)  # per head, same order
    along: tuple = (0, 0)  # span along the current, dbu
    across: tuple = (0, 0)


@dataclass
class Array:
    path: str
    cell: str
    kind: str
    trans: db.ICplxTrans  # array frame to top frame
    bodies: list = field(default_factory=list)
    units: dict = field(default_factory=dict)  # (row, column) to Unit
    pitch: tuple = (None, None)  # dbu, None for one site
    axis: int = None  # rppd current along x (0) or y (1)
    rows: list = field(default_factory=list)  # rppd rows, lowest first


# INPUT

def _array_kind(name):
    for prefix, kind in compiler.arrays().items():
        if name.startswith(prefix):
            return kind
    return None


def _looks_like_gds(path):
    opener = gzip.open if path.endswith(".gz") else open
    try:
        with opener(path, "rb") as stream:
            return stream.read(4) == GDS_HEADER
    except (OSError, EOFError):
        return False


def load(gds_path, top=None):
    path = os.fspath(gds_path)
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    if not _looks_like_gds(path):
        raise LayoutError(f"{path}: not a GDS stream")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: {error}") from None

    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise LayoutError(f"{path}: no cell named {top}")
        return layout, cell

    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        names = ", ".join(sorted(layout.cell(index).name for index in tops)) or "none"
        raise LayoutError(f"{path}: expected one top cell, found {len(tops)} ({names}), name one with --top")
    return layout, layout.cell(tops[0])


def _layer_index(layout, spec):
    return layout.find_layer(spec[0], spec[1])


def _region(layout, cell, spec, box=None):
    index = _layer_index(layout, spec)
    if index is None:
        return db.Region()
    if box is None:
        return db.Region(cell.begin_shapes_rec(index))
    return db.Region(cell.begin_shapes_rec_touching(index, box))


def _inner_point(polygon):
    # The bbox centre of a horizontal trapezoid always lies on its mid-height line,
    # so the largest trapezoid gives a point inside any polygon.
    pieces = sorted(polygon.decompose_trapezoids(), key=lambda piece: -piece.area())
    for piece in pieces:
        centre = piece.bbox().center()
        if polygon.inside(centre):
            return centre
    return None


# CONNECTIVITY

class Nets:
    def __init__(self, layout, top):
        self.extractor = db.LayoutToNetlist(top.name, layout.dbu)
        self.layers = {}
        self.reached = {}
        self.found = {}             # cluster id to its net

        # Poly under PolyRes is a live body and is left out, so that it does not join its two heads.
        gatpoly = _region(layout, top, GATPOLY) - _region(layout, top, POLYRES)
        self._add("poly", gatpoly)
        self._add("Cont", _region(layout, top, CONT))
        self._add("MIM", _region(layout, top, MIM))
        self._add("Vmim", _region(layout, top, VMIM))
        for name, spec in METALS.items():
            self._add(name, _region(layout, top, spec))
        for name, spec, _, _ in VIAS:
            self._add(name, _region(layout, top, spec))

        # MIM reaches TopMetal1 through Vmim only and is never joined to Metal5.
        joins = [("poly", "Cont"), ("Cont", "Metal1"), ("MIM", "Vmim"), ("Vmim", "TopMetal1")]
        for name, _, lower, upper in VIAS:
            joins += [(lower, name), (name, upper)]
        for a, b in joins:
            self.extractor.connect(self.layers[a], self.layers[b])

        self.extractor.extract_netlist()

    def _add(self, name, region):
        self.layers[name] = region
        self.extractor.register(region, name)
        self.extractor.connect(region)

    def probe(self, layer, point):
        """The cluster id of the net under the point, or None.

        Only ids leave this object. A net belongs to the extractor, and a net kept past the
        extractor's life crashes the interpreter when anything prints it."""
        net = self.extractor.probe_net(self.layers[layer], point)
        if net is None:
            return None
        self.found[net.cluster_id] = net
        return net.cluster_id

    def probe_label(self, layer, point):
        # probe_net also answers for a point one dbu off the shape, so a label must
        # be found inside or on the edge of one of the net's own polygons.
        net = self.probe(layer, point)
        if net is None:
            return None
        near = self.extractor.shapes_of_net(self.found[net], self.layers[layer]).interacting(
            db.Region(db.Box(point, point).enlarged(1, 1)))
        return net if any(polygon.inside(point) for polygon in near.each()) else None

    def reaches(self, net, layer):
        key = (net, layer)
        if key not in self.reached:
            self.reached[key] = not self.extractor.shapes_of_net(self.found[net], self.layers[layer]).is_empty()
        return self.reached[key]


def _labels(layout, top, nets):
    """Net names from the top cell's labels, and the vss labels that sit on no metal."""
    names = {}
    stray = []
    for metal, (layer, _) in METALS.items():
        for datatype in LABEL_DATATYPES:
            index = layout.find_layer(layer, datatype)
            if index is None:
                continue
            for shape in top.shapes(index).each(db.Shapes.STexts):
                text = shape.text
                point = db.Point(text.x, text.y)
                net = nets.probe_label(metal, point)
                if net is None:
                    if text.string.lower() == SUPPLY:
                        stray.append((metal, point))
                    continue
                names.setdefault(net, set()).add(text.string)
    return names, stray


# ARRAYS

def _placements(layout, top):
    # cells that hold arrays
    holders = set()
    for cell in layout.each_cell():
        if _array_kind(cell.name) is None and any(
            _array_kind(layout.cell(index).name) for index in cell.called_cells()
        ):
            holders.add(cell.cell_index())

    # array instances
    found = []

    def walk(cell, trans, path):
        for instance in cell.each_inst():
            child = instance.cell
            kind = _array_kind(child.name)
            if kind is None and child.cell_index() not in holders:
                continue
            for step in instance.cell_inst.each_cplx_trans():
                if kind:
                    found.append((path + [child.name], child, kind, trans * step))
                else:
                    walk(child, trans * step, path + [child.name])

    kind = _array_kind(top.name)
    if kind:
        found.append(([top.name], top, kind, db.ICplxTrans()))
    else:
        walk(top, db.ICplxTrans(), [])

    # paths, indexed when repeated
    counts = {}
    for path, *_ in found:
        key = "/".join(path)
        counts[key] = counts.get(key, 0) + 1
    arrays = []
    seen = {}
    for path, cell, kind, trans in found:
        key = "/".join(path)
        if counts[key] > 1:
            seen[key] = seen.get(key, 0) + 1
            key = f"{key}[{seen[key] - 1}]"
        arrays.append(Array(key, cell.name, kind, trans))
    return arrays


def _probe_all(nets, layer, polygons, trans):
    found = []
    for polygon in polygons:
        point = _inner_point(polygon)
        found.append(None if point is None else nets.probe(layer, trans * point))
    return found


def _um(dbu):
    return f"{dbu / 1000:g}"


def _common(values):
    """The most frequent value, the smallest one on a tie."""
    counts = Counter(values)
    return min(counts, key=lambda value: (-counts[value], value))


# RESISTOR ARRAYS

def _resistor_units(layout, cell):
    polyres = _region(layout, cell, POLYRES)
    gatpoly = _region(layout, cell, GATPOLY)
    salblock = _region(layout, cell, SALBLOCK)
    contacts = _region(layout, cell, CONT)
    markers = {name: _region(layout, cell, spec) for name, spec in MARKERS.items()}

    # A live body is PolyRes and a dummy body is GatPoly under SalBlock. The heads are the
    # unblocked GatPoly that touches either kind of body.
    bodies = ((gatpoly & salblock) + polyres).merged()
    heads = (gatpoly - salblock - polyres).merged()

    units = []
    for body in bodies.each():
        region = db.Region(body)
        unit = Unit(-1, -1, body, live=not (region & polyres).is_empty())
        if not unit.live:
            unit.markers = tuple(name for name, marker in markers.items() if not (marker & region).is_empty())
        unit.heads = list(heads.interacting(region).each())
        unit.contacted = [not contacts.interacting(db.Region(head)).is_empty() for head in unit.heads]
        units.append(unit)
    return units


def _current_axis(unit):
    if len(unit.heads) != 2:
        return None
    first, second = (head.bbox().center() for head in unit.heads)
    return 0 if abs(first.x - second.x) > abs(first.y - second.y) else 1


def _spans(box, axis):
    x, y = (box.left, box.right), (box.bottom, box.top)
    return (x, y) if axis == 0 else (y, x)


def _group_rows(spans):
    """Indices of spans that overlap, chained, lowest group first."""
    rows = []
    reach = None
    for index in sorted(range(len(spans)), key=lambda i: spans[i]):
        low, high = spans[index]
        if rows and low < reach:
            rows[-1].append(index)
            reach = max(reach, high)
        else:
            rows.append([index])
            reach = high
    return rows


def _covers(spans, span):
    """True when one run of overlapping or abutting spans holds span whole."""
    runs = []
    for low, high in sorted(spans):
        if runs and low <= runs[-1][1]:
            runs[-1][1] = max(runs[-1][1], high)
        else:
            runs.append([low, high])
    return any(low <= span[0] and span[1] <= high for low, high in runs)


def _rows(array, units, findings):
    axes = {_current_axis(unit) for unit in units} - {None}
    if len(axes) != 1:
        message = "units run both along x and along y" if axes else "no unit has two heads, so the current direction is unknown"
        findings.append(Finding(array.path, -1, -1, message))
        return False
    array.axis = axes.pop()

    for unit in units:
        unit.along, unit.across = _spans(unit.body.bbox(), array.axis)
    groups = _group_rows([unit.across for unit in units])
    for row, members in enumerate(groups):
        line = sorted((units[index] for index in members), key=lambda unit: unit.along)
        for column, unit in enumerate(line):
            unit.row, unit.column = row, column
            unit.edge = row in (0, len(groups) - 1) or column in (0, len(line) - 1)
            array.units[(row, column)] = unit
        array.rows.append(line)
    return True


def _check_rows(array, findings):
    # width and centre line
    width = _common([unit.across[1] - unit.across[0] for unit in array.units.values()])
    for row in array.rows:
        centre = _common([sum(unit.across) for unit in row])
        for unit in row:
            own = unit.across[1] - unit.across[0]
            if own != width:
                findings.append(Finding(array.path, unit.row, unit.column,
                                        f"unit is {_um(own)} um wide, the array's units are {_um(width)} um"))
            # Centres are doubled, so the distance is half the offset.
            offset = abs(sum(unit.across) - centre)
            if offset:
                findings.append(Finding(array.path, unit.row, unit.column,
                                        f"unit sits {_um(offset / 2)} um off its row's centre line"))

    # dummy rows above and below
    dummy_rows = [index for index, row in enumerate(array.rows)
                  if all(not unit.live and not unit.markers for unit in row)]
    for index, row in enumerate(array.rows):
        for unit in row:
            if not unit.live:
                continue
            for side, candidates in (("below", [r for r in dummy_rows if r < index]),
                                     ("above", [r for r in dummy_rows if r > index])):
                if not any(_covers([other.along for other in array.rows[r]], unit.along) for r in candidates):
                    findings.append(Finding(array.path, unit.row, unit.column,
                                            f"no dummy row {side} covers the live body along the current"))


def _resistor_terminals(unit, nets, array):
    def start(head):
        box = head.bbox()
        return (box.left, box.bottom) if array.axis == 0 else (box.bottom, box.left)

    # A dummy's body joins its heads, so its net reaches metal through either one and
    # each head's own contact is looked at as well.
    terminals = []
    ordered = sorted(zip(unit.heads, unit.contacted), key=lambda pair: start(pair[0]))
    for number, (head, contacted) in enumerate(ordered, 1):
        terminal = Terminal(f"head {number}", _probe_all(nets, "poly", [head], array.trans))
        reached = any(net is not None and nets.reaches(net, "Metal1") for net in terminal.nets)
        terminal.floating = not (contacted and reached)
        terminals.append(terminal)
    return terminals


# CAPACITOR ARRAYS

def _grid_axis(coords, extent):
    coords = sorted(set(coords))
    if len(coords) == 1:
        return coords[0], None

    # A step shorter than the unit would put two columns on top of each other, so it
    # means a unit is off the grid and never a finer grid.
    step = min(b - a for a, b in zip(coords, coords[1:]))
    if step < extent or any((c - coords[0]) % step for c in coords):
        return None
    return coords[0], step


def _grid(array, findings):
    boxes = [body.bbox() for body in array.bodies]
    sizes = sorted({(box.width(), box.height()) for box in boxes})
    if len(sizes) > 1:
        shown = ", ".join(f"{w / 1000:g} x {h / 1000:g} um" for w, h in sizes[:3])
        findings.append(Finding(array.path, -1, -1, f"units differ in size ({shown})"))

    # Centres are kept doubled so that odd widths stay on whole dbu.
    xs = [box.left + box.right for box in boxes]
    ys = [box.bottom + box.top for box in boxes]
    x_axis = _grid_axis(xs, 2 * max(width for width, _ in sizes))
    y_axis = _grid_axis(ys, 2 * max(height for _, height in sizes))
    if x_axis is None or y_axis is None:
        findings.append(Finding(array.path, -1, -1, "units do not sit on one grid"))
        return False

    (x0, pitch_x), (y0, pitch_y) = x_axis, y_axis
    array.pitch = (pitch_x and pitch_x // 2, pitch_y and pitch_y // 2)
    for body, x, y in zip(array.bodies, xs, ys):
        column = (x - x0) // pitch_x if pitch_x else 0
        row = (y - y0) // pitch_y if pitch_y else 0
        if (row, column) in array.units:
            findings.append(Finding(array.path, row, column, "two units share one grid site"))
            return False
        array.units[(row, column)] = Unit(row, column, body)

    for (row, column), unit in array.units.items():
        neighbours = [(row + 1, column), (row - 1, column), (row, column + 1), (row, column - 1)]
        unit.edge = any(site not in array.units for site in neighbours)
    return True


def _capacitor_terminals(layout, cell, unit, nets, trans):
    body = db.Region(unit.body)
    plates = (_region(layout, cell, METALS["Metal5"], unit.body.bbox()) & body).merged()

    bottom = Terminal("bottom plate", _probe_all(nets, "Metal5", list(plates.each()), trans))
    bottom.floating = not bottom.nets or None in bottom.nets

    top = Terminal("top plate", _probe_all(nets, "MIM", [unit.body], trans))
    top.floating = not any(net is not None and nets.reaches(net, "TopMetal1") for net in top.nets)
    return [bottom, top]


# UNITS

def _net_name(net, names):
    if net is None:
        return "no net"
    labels = names.get(net)
    return "net " + "/".join(sorted(labels)) if labels else "an unlabelled net"


def _check_unit(array, unit, supply, names, findings):
    expected = 2
    if len(unit.terminals) != expected:
        findings.append(Finding(
            array.path, unit.row, unit.column,
            f"{array.kind} unit has {len(unit.terminals)} terminals, expected {expected}"))

    for terminal in unit.terminals:
        if terminal.floating:
            findings.append(Finding(array.path, unit.row, unit.column, f"{terminal.name} touches no metal"))

    if unit.markers:
        markers = " and ".join(unit.markers)
        findings.append(Finding(array.path, unit.row, unit.column,
                                f"GatPoly body under {markers} is neither a live rppd nor a dummy"))
        return
    if unit.live:
        if unit.edge:
            findings.append(Finding(array.path, unit.row, unit.column, "edge unit is a live rppd (PolyRes body)"))
        return

    # supply ties
    if supply is None:
        return
    off = []
    for terminal in unit.terminals:
        if not terminal.nets:
            off.append(f"{terminal.name} missing")
        for net in terminal.nets:
            if net is None or net not in supply:
                off.append(f"{terminal.name} on {_net_name(net, names)}")
                break
    unit.dummy = len(unit.terminals) == expected and not off
    if unit.edge and not unit.dummy:
        detail = ", ".join(off) if off else "terminals missing"
        findings.append(Finding(array.path, unit.row, unit.column, f"edge unit is not tied as a dummy ({detail})"))


# CHECK

def survey(gds_path, top=None):
    """Read every array under the top cell. Returns the arrays and the findings."""
    layout, top_cell = load(gds_path, top)
    findings = []

    arrays = _placements(layout, top_cell)
    if not arrays:
        findings.append(Finding("", -1, -1, f"no {' or '.join(compiler.arrays())} cell under {top_cell.name}"))
        return arrays, findings

    # supply net
    nets = Nets(layout, top_cell)
    names, stray = _labels(layout, top_cell, nets)
    for metal, point in stray:
        findings.append(Finding("", -1, -1, f"{SUPPLY} label at ({point.x / 1000:g}, {point.y / 1000:g}) um sits on no {metal}"))
    supply = {cluster for cluster, labels in names.items() if SUPPLY in {label.lower() for label in labels}}
    if not supply:
        findings.append(Finding("", -1, -1, f"no {SUPPLY} label on metal in {top_cell.name}"))
        supply = None
    elif len(supply) > 1:
        findings.append(Finding("", -1, -1, f"{SUPPLY} labels sit on {len(supply)} separate nets"))

    # units of every array
    for array in arrays:
        cell = layout.cell(array.cell)
        if array.kind == "rppd":
            units = _resistor_units(layout, cell)
            array.bodies = [unit.body for unit in units]
        else:
            array.bodies = list(_region(layout, cell, MIM).merged().each())
        if not array.bodies:
            findings.append(Finding(array.path, -1, -1, f"array holds no {array.kind} unit"))
            continue

        if array.kind == "rppd":
            if not _rows(array, units, findings):
                continue
            _check_rows(array, findings)
        elif not _grid(array, findings):
            continue

        for site in sorted(array.units):
            unit = array.units[site]
            if array.kind == "rppd":
                unit.terminals = _resistor_terminals(unit, nets, array)
            else:
                unit.terminals = _capacitor_terminals(layout, cell, unit, nets, array.trans)
            _check_unit(array, unit, supply, names, findings)

    return arrays, findings


def check(gds_path, top: str | None = None):
    arrays, findings = survey(gds_path, top)
    units = [unit for array in arrays for unit in array.units.values()]
    summary = {
        "arrays": len(arrays),
        "units": sum(len(array.bodies) for array in arrays),
        "edge_units": sum(unit.edge for unit in units),
        "dummies": sum(unit.dummy for unit in units),
        "findings": len(findings),
    }
    return findings, summary


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m sonnet_quad.checks.edge_dummies",
        description="Check that every rppd and cmim array has vss-tied dummies on its edges.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, needed when the GDS has several")
    args = parser.parse_args(argv)

    try:
        findings, summary = check(args.gds, args.top)
    except LayoutError as error:
        print(error)
        print("edge dummies: FAIL (cannot read the layout)")
        return 2

    for finding in findings:
        print(finding)
    counts = f"{summary['arrays']} arrays, {summary['units']} units"
    if findings:
        print(f"edge dummies: FAIL ({len(findings)} findings, {counts})")
        return 1
    print(f"edge dummies: PASS ({counts})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
