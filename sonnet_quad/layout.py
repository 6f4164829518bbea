import functools
from dataclasses import dataclass

import klayout.db as db

from . import kit

# METAL STACK
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
ENDCAP_MARGIN = 10          # added to end-cap enclosure


@dataclass(frozen=True)
class ViaRule:
    size: int
    space: int
    below: int                  # lower metal enclosure
    above: int                  # upper metal enclosure
    array_space: int = 0        # between rows of crowded arrays
    array_count: int = 0


@functools.lru_cache(maxsize=None)
def via_rules():
    """Cut rules of the kit's technology file in nm, by via name."""
    nm = kit.rule_nm
    rules = {}
    for via in VIAS[:4]:
        prefix = "V1" if via == "Via1" else "Vn"
        rules[via] = ViaRule(nm(f"{prefix}_a"), nm(f"{prefix}_b"),
                             nm(f"{prefix}_c1") + ENDCAP_MARGIN, nm("Mn_c1") + ENDCAP_MARGIN,
                             nm(f"{prefix}_b1"), int(kit.rule(f"{prefix}_b1_nr")))
    rules["TopVia1"] = ViaRule(nm("TV1_a"), nm("TV1_b"), nm("TV1_c"), nm("TV1_d"))
    rules["TopVia2"] = ViaRule(nm("TV2_a"), nm("TV2_b"), nm("TV2_c"), nm("TV2_d"))
    return rules


@functools.lru_cache(maxsize=None)
def min_widths():
    names = {"Metal1": "M1_a", "TopMetal1": "TM1_a", "TopMetal2": "TM2_a"}
    return {metal: kit.rule_nm(names.get(metal, "Mn_a")) for metal in METALS}



@dataclass(frozen=True)
class Port:
    name: str
    layer: str
    box: tuple                  # nm, cell frame
    width: int                  # nm, of the route that meets the pin

    @property
    def centre(self):
        x1, y1, x2, y2 = self.box
        return (x1 + x2) // 2, (y1 + y2) // 2

    def record(self):
        return {"name": self.name, "layer": self.layer, "box_nm": list(self.box), "width_nm": self.width}


@dataclass(frozen=True)
class Drawn:
    cell: object                # top cell in its layout
    ports: list                 # every pin, cell frame
    facts: dict                 # sizes for the record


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

    def pin(self, name, text, box, width=None):
        """A pin box with its label at the centre, returned as a Port in the cell's frame.

        width is that of the route meeting the pin, by default the box's shorter side."""
        x1, y1, x2, y2 = box
        self.label(name, text, (x1 + x2) // 2, (y1 + y2) // 2, box=box)
        moved = db.Box(int(x1), int(y1), int(x2), int(y2)).transformed(self.trans)
        width = width or min(moved.width(), moved.height())
        return Port(text, name, (moved.left, moved.bottom, moved.right, moved.top), width)

    def place(self, child, x=0, y=0, rotation=0, mirror=False):
        local = db.Trans(rotation // 90, mirror, int(x), int(y))
        self.cell.insert(db.CellInstArray(child.cell_index(), self.trans * local))


def via_array(canvas, via, x, y, columns, rows, pitch_y=None):
    rule = via_rules()[via]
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
    rule = via_rules()[via]
    x1, y1, x2, y2 = box
    margin = max(rule.below, rule.above) + kit.grid_nm()      # room for grid snapping
    pitch = rule.size + rule.space
    columns = (x2 - x1 - 2 * margin + rule.space) // pitch
    rows = (y2 - y1 - 2 * margin + rule.space) // pitch
    if columns < 1 or rows < 1:
        raise ValueError(f"{via}: box {box} holds no cut")

    # crowded arrays space their rows
    pitch_y = pitch
    crowded = rule.array_count
    if columns > crowded and rows > crowded and rule.array_space > rule.space:
        pitch_y = rule.size + rule.array_space
        rows = max(crowded, (y2 - y1 - 2 * margin + rule.array_space) // pitch_y)
        if rows == crowded:
            pitch_y = pitch
    step = kit.grid_nm()
    via_array(canvas, via, (x1 + x2) // 2 // step * step, (y1 + y2) // 2 // step * step, columns, rows, pitch_y)
    return columns * rows


STRAP_INSET = 600


def strap(canvas, box, joined=None):
    """A Metal2 route doubled on Metal3, joined by Via2 over the joined part (all of it by default)."""
    canvas.box("Metal2", *box)
    canvas.box("Metal3", *box)
    # Cuts keep clear of the ends, where the route meets other straps and their cuts.
    x1, y1, x2, y2 = joined or box
    x1, y1, x2, y2 = min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)
    long_x = x2 - x1 >= y2 - y1
    inset = (STRAP_INSET, 0) if long_x else (0, STRAP_INSET)
    x1, y1, x2, y2 = x1 + inset[0], y1 + inset[1], x2 - inset[0], y2 - inset[1]
    rule = via_rules()["Via2"]
    pad = rule.size + 2 * (max(rule.below, rule.above) + kit.grid_nm())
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
    rule = via_rules()[via]
    span = (count - 1) * (rule.size + rule.space) + rule.size
    return span + 2 * rule.below, span + 2 * rule.above


def stack(canvas, x, y, lower, upper, count=2):
    """Via stack between two metals with a square pad on every metal it passes. Returns the lowest pad's side."""
    first, last = METALS.index(lower), METALS.index(upper)
    if first >= last:
        raise ValueError(f"stack from {lower} to {upper}")
    sides = []
    for level in range(first, last):
        via = VIAS[level]
        n = 1 if via == "TopVia2" else count
        via_array(canvas, via, x, y, n, n)
        below, above = via_pad(via, n)
        for metal, size in ((METALS[level], below), (METALS[level + 1], above)):
            size = max(size, min_widths()[metal])
            canvas.centred(metal, x, y, size, size)
            sides.append(size)
    return sides[0]
