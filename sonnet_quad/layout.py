from dataclasses import dataclass

import klayout.db as db

from . import kit

# METAL STACK
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
MIN_WIDTH = {"Metal1": 160, "Metal2": 200, "Metal3": 200, "Metal4": 200, "Metal5": 200,
             "TopMetal1": 1640, "TopMetal2": 2000}


@dataclass(frozen=True)
class ViaRule:
    size: int
    space: int
    below: int      # enclosure by the lower metal
    above: int      # enclosure by the upper metal
    array_space: int = 0    # in one direction, for arrays of more than 3 by 3 cuts


VIA_RULES = {
    "Via1": ViaRule(190, 220, 60, 60, 290),
    "Via2": ViaRule(190, 220, 60, 60, 290),
    "Via3": ViaRule(190, 220, 60, 60, 290),
    "Via4": ViaRule(190, 220, 60, 60, 290),
    "TopVia1": ViaRule(420, 420, 100, 420),
    "TopVia2": ViaRule(900, 1060, 500, 500),
}


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    kit.pcell_library()
    return layout


def pcell(layout, name, **params):
    cell = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    if cell is None:
        raise kit.KitError(f"PCell {name} did not build")
    return cell


def layer(layout, name, datatype=None):
    number, default = kit.LAYERS[name]
    return layout.layer(number, default if datatype is None else datatype)


def shape_boxes(layout, cell, name):
    index = layer(layout, name)
    region = db.Region(cell.begin_shapes_rec(index))
    return sorted((box for box in region.merged().each()), key=lambda p: (p.bbox().bottom, p.bbox().left))


class Canvas:
    """Draws into one cell through a fixed transformation, in nm."""

    def __init__(self, layout, cell, trans=None):
        self.layout = layout
        self.cell = cell
        self.trans = trans if trans is not None else db.Trans()

    def moved(self, trans):
        return Canvas(self.layout, self.cell, self.trans * trans)

    def box(self, name, x1, y1, x2, y2):
        if x1 > x2:
            x1, x2 = x2, x1
        if y1 > y2:
            y1, y2 = y2, y1
        if x1 == x2 or y1 == y2:
            raise ValueError(f"empty {name} box at {x1},{y1}")
        shape = db.Box(int(x1), int(y1), int(x2), int(y2)).transformed(self.trans)
        self.cell.shapes(layer(self.layout, name)).insert(shape)

    def region(self, name, region):
        self.cell.shapes(layer(self.layout, name)).insert(region.transformed(self.trans))

    def centred(self, name, x, y, width, height):
        self.box(name, x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)

    def wire(self, name, x1, y1, x2, y2, width):
        half = width // 2
        if x1 == x2:
            self.box(name, x1 - half, min(y1, y2) - half, x1 + width - half, max(y1, y2) + width - half)
        elif y1 == y2:
            self.box(name, min(x1, x2) - half, y1 - half, max(x1, x2) + width - half, y1 + width - half)
        else:
            raise ValueError("wires are horizontal or vertical")

    def label(self, name, text, x, y, box=None):
        point = db.Trans(int(x), int(y))
        self.cell.shapes(layer(self.layout, name, kit.TEXT_DATATYPE)).insert(
            db.Text(text, self.trans * point))
        if box is not None:
            x1, y1, x2, y2 = box
            shape = db.Box(int(x1), int(y1), int(x2), int(y2)).transformed(self.trans)
            self.cell.shapes(layer(self.layout, name, kit.PIN_DATATYPE)).insert(shape)

    def place(self, child, x=0, y=0, rotation=0, mirror=False):
        local = db.Trans(rotation // 90, mirror, int(x), int(y))
        self.cell.insert(db.CellInstArray(child.cell_index(), self.trans * local))


def via_array(canvas, via, x, y, columns, rows, pitch_y=None):
    rule = VIA_RULES[via]
    pitch = rule.size + rule.space
    pitch_y = pitch_y or pitch
    x0 = x - ((columns - 1) * pitch + rule.size) // 2
    y0 = y - ((rows - 1) * pitch_y + rule.size) // 2
    for i in range(columns):
        for j in range(rows):
            canvas.box(via, x0 + i * pitch, y0 + j * pitch_y, x0 + i * pitch + rule.size, y0 + j * pitch_y + rule.size)
    return (columns - 1) * pitch + rule.size, (rows - 1) * pitch_y + rule.size


def via_fill(canvas, via, box):
    """As many cuts as the box holds inside the enclosure of both metals."""
    rule = VIA_RULES[via]
    x1, y1, x2, y2 = box
    margin = max(rule.below, rule.above) + 5       # room to snap the centre to the grid
    pitch = rule.size + rule.space
    columns = (x2 - x1 - 2 * margin + rule.space) // pitch
    rows = (y2 - y1 - 2 * margin + rule.space) // pitch
    if columns < 1 or rows < 1:
        raise ValueError(f"{via}: box {box} holds no cut")
    pitch_y = pitch
    if columns > 3 and rows > 3 and rule.array_space > rule.space:
        pitch_y = rule.size + rule.array_space
        rows = max(3, (y2 - y1 - 2 * margin + rule.array_space) // pitch_y)
        if rows == 3:
            pitch_y = pitch
    step = kit.GRID_NM
    via_array(canvas, via, (x1 + x2) // 2 // step * step, (y1 + y2) // 2 // step * step, columns, rows, pitch_y)
    return columns * rows


STRAP_INSET = 600


def strap(canvas, box, joined=None):
    """A Metal2 route doubled on Metal3, joined by Via2 over the joined part (all of it by default)."""
    canvas.box("Metal2", *box)
    canvas.box("Metal3", *box)
    # cuts keep clear of the ends, where the route meets other straps and their cuts
    x1, y1, x2, y2 = joined or box
    x1, y1, x2, y2 = min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)
    long_x = x2 - x1 >= y2 - y1
    inset = (STRAP_INSET, 0) if long_x else (0, STRAP_INSET)
    x1, y1, x2, y2 = x1 + inset[0], y1 + inset[1], x2 - inset[0], y2 - inset[1]
    pad = VIA_RULES["Via2"].size + 2 * VIA_RULES["Via2"].below + 10
    if x2 - x1 >= pad and y2 - y1 >= pad:
        via_fill(canvas, "Via2", (x1, y1, x2, y2))


def stack_box(canvas, box, lower, upper):
    """Via stack filling a box, with the box drawn on every metal it passes."""
    first, last = METALS.index(lower), METALS.index(upper)
    if first >= last:
        raise ValueError(f"stack from {lower} to {upper}")
    for metal in METALS[first:last + 1]:
        canvas.box(metal, *box)
    for via in VIAS[first:last]:
        via_fill(canvas, via, box)


def via_pad(via, count):
    rule = VIA_RULES[via]
    span = (count - 1) * (rule.size + rule.space) + rule.size
    return span + 2 * rule.below, span + 2 * rule.above


def stack(canvas, x, y, lower, upper, count=2, pads=True):
    """Via stack between two metals with a pad on every metal it passes."""
    first, last = METALS.index(lower), METALS.index(upper)
    if first >= last:
        raise ValueError(f"stack from {lower} to {upper}")
    for level in range(first, last):
        via = VIAS[level]
        n = 1 if via == "TopVia2" else count
        via_array(canvas, via, x, y, n, n)
        below, above = via_pad(via, n)
        if pads:
            for metal, size in ((METALS[level], below), (METALS[level + 1], above)):
                size = max(size, MIN_WIDTH[metal])
                canvas.centred(metal, x, y, size, size)
