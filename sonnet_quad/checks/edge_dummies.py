import argparse
import gzip
import os
import sys
from dataclasses import dataclass, field

import klayout.db as db

from .. import kit
from ..layout import METALS as METAL_NAMES, VIAS as VIA_NAMES

# LAYERS
POLYRES = kit.LAYERS["PolyRes"]
GATPOLY = kit.LAYERS["GatPoly"]
CONT = kit.LAYERS["Cont"]
MIM = kit.LAYERS["MIM"]
VMIM = kit.LAYERS["Vmim"]
METALS = {name: kit.LAYERS[name] for name in METAL_NAMES}
VIAS = [  # via, lower metal, upper metal
    (via, kit.LAYERS[via], METAL_NAMES[level], METAL_NAMES[level + 1]) for level, via in enumerate(VIA_NAMES)
]
LABEL_DATATYPES = (kit.TEXT_DATATYPE, kit.PIN_DATATYPE)
SUPPLY = "vss"
ARRAY_KINDS = {"rarray_": "rppd", "carray_": "cmim"}
GDS_HEADER = b"\x00\x06\x00\x02"


class LayoutError(Exception):
    """The GDS or its top cell cannot be read."""


@dataclass(frozen=True)
class Finding:
    array: str  # instance path of the array, empty for the whole layout
    row: int  # -1 when the finding is not about one unit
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
    nets: list = field(default_factory=list)  # one entry per probed piece, None when nothing was hit
    floating: bool = False


@dataclass
class Unit:
    row: int
    column: int
    body: db.Polygon  # in the array cell's own frame
    terminals: list = field(default_factory=list)
    edge: bool = False
    dummy: bool = False


@dataclass
class Array:
    path: str
    cell: str
    kind: str
    trans: db.ICplxTrans  # array frame to top frame
    bodies: list = field(default_factory=list)
    units: dict = field(default_factory=dict)  # (row, column) to Unit
    pitch: tuple = (None, None)  # x and y in dbu, None along an axis with one site


# INPUT

def _array_kind(name):
    for prefix, kind in ARRAY_KINDS.items():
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

        gatpoly = _region(layout, top, GATPOLY) - _region(layout, top, POLYRES)
        self._add("poly", gatpoly)
        self._add("Cont", _region(layout, top, CONT))
        self._add("MIM", _region(layout, top, MIM))
        self._add("Vmim", _region(layout, top, VMIM))
        for name, spec in METALS.items():
            self._add(name, _region(layout, top, spec))
        for name, spec, _, _ in VIAS:
            self._add(name, _region(layout, top, spec))

        # MIM reaches TopMetal1 through Vmim only and is never joined to Metal5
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
        return self.extractor.probe_net(self.layers[layer], point)

    def probe_label(self, layer, point):
        # probe_net also answers for a point one dbu off the shape, so a label must
        # be found inside or on the edge of one of the net's own polygons.
        net = self.probe(layer, point)
        if net is None:
            return None
        near = self.extractor.shapes_of_net(net, self.layers[layer]).interacting(
            db.Region(db.Box(point, point).enlarged(1, 1)))
        return net if any(polygon.inside(point) for polygon in near.each()) else None

    def reaches(self, net, layer):
        key = (net.cluster_id, layer)
        if key not in self.reached:
            self.reached[key] = not self.extractor.shapes_of_net(net, self.layers[layer]).is_empty()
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
                names.setdefault(net.cluster_id, set()).add(text.string)
    return names, stray


# ARRAYS

def _placements(layout, top):
    holders = set()
    for cell in layout.each_cell():
        if _array_kind(cell.name) is None and any(
            _array_kind(layout.cell(index).name) for index in cell.called_cells()
        ):
            holders.add(cell.cell_index())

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

    # Centres are kept doubled so that odd widths stay on whole dbu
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


def _probe_all(nets, layer, polygons, trans):
    found = []
    for polygon in polygons:
        point = _inner_point(polygon)
        found.append(None if point is None else nets.probe(layer, trans * point))
    return found


def _resistor_terminals(layout, cell, unit, nets, trans):
    box = unit.body.bbox().enlarged(1, 1)
    body = db.Region(unit.body)
    heads = (_region(layout, cell, GATPOLY, box) - _region(layout, cell, POLYRES, box)).merged()
    heads = sorted(heads.interacting(body).each(), key=lambda head: (head.bbox().bottom, head.bbox().left))

    terminals = []
    for number, head in enumerate(heads, 1):
        terminal = Terminal(f"head {number}", _probe_all(nets, "poly", [head], trans))
        terminal.floating = not any(net is not None and nets.reaches(net, "Metal1") for net in terminal.nets)
        terminals.append(terminal)
    return terminals


def _capacitor_terminals(layout, cell, unit, nets, trans):
    body = db.Region(unit.body)
    plates = (_region(layout, cell, METALS["Metal5"], unit.body.bbox()) & body).merged()

    bottom = Terminal("bottom plate", _probe_all(nets, "Metal5", list(plates.each()), trans))
    bottom.floating = not bottom.nets or None in bottom.nets

    top = Terminal("top plate", _probe_all(nets, "MIM", [unit.body], trans))
    top.floating = not any(net is not None and nets.reaches(net, "TopMetal1") for net in top.nets)
    return [bottom, top]


def _net_name(net, names):
    if net is None:
        return "no net"
    labels = names.get(net.cluster_id)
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

    if supply is None:
        return
    off = []
    for terminal in unit.terminals:
        if not terminal.nets:
            off.append(f"{terminal.name} missing")
        for net in terminal.nets:
            if net is None or net.cluster_id not in supply:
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
        findings.append(Finding("", -1, -1, f"no rarray_ or carray_ cell under {top_cell.name}"))
        return arrays, findings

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

    for array in arrays:
        cell = layout.cell(array.cell)
        layer = POLYRES if array.kind == "rppd" else MIM
        array.bodies = list(_region(layout, cell, layer).merged().each())
        if not array.bodies:
            findings.append(Finding(array.path, -1, -1, f"array holds no {array.kind} unit"))
            continue
        if not _grid(array, findings):
            continue

        terminals = _resistor_terminals if array.kind == "rppd" else _capacitor_terminals
        for site in sorted(array.units):
            unit = array.units[site]
            unit.terminals = terminals(layout, cell, unit, nets, array.trans)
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
