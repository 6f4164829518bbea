from dataclasses import dataclass

import klayout.db as db

from .. import kit
from .. import layout as lay

PREFIX = "rarray_"
BODY_GAP = 1000          # outlines, across the current
HEAD_GAP = 600           # outlines, along the current
FRAME = 400              # frame bar and tap width
FRAME_GAP = 370          # tap to EXTBlock, 60 nm past EXTB.c
LANE = 3000              # Metal2 head lanes
LANE_GAP = 500           # unit outline to lane
PAD = 1130               # head pad, three Via1 rows
PAD_SPACE = 300          # between the two pads of a short unit

# The rppd PCell marks its body with PolyRes and HeatRes and the whole unit with EXTBlock.
# A dummy drops these, keeps every other shape and draws its body on GatPoly, so that
# extraction sees no device and the simulation carries no dummies.
MARKERS = ("PolyRes", "HeatRes", "EXTBlock")


@dataclass
class ResistorArray:
    cell: object
    lanes: list                     # lane y per live row
    outline: tuple                  # frame included


@dataclass
class Unit:
    live: object
    first: db.Box                   # Metal1 heads, current along y
    second: db.Box
    length: int
    implant: db.Box                 # pSD outline, sets the pitch


def units(layout, w_um, l_um):
    """The live rppd PCell with its Metal1 heads and its implant outline."""
    live = lay.pcell(layout, "rppd", w=f"{w_um}u", l=f"{l_um}u", b="0", ps=kit.rules()["rppd_defPS"])
    bars = [p.bbox() for p in lay.shape_boxes(layout, live, "Metal1")]
    if len(bars) != 2:
        raise RuntimeError(f"rppd unit has {len(bars)} Metal1 heads")
    first, second = sorted(bars, key=lambda b: b.bottom)
    implant = db.Region(live.begin_shapes_rec(lay.layer(layout, "pSD"))).bbox()
    if implant.empty():
        raise RuntimeError("rppd unit has no pSD outline")
    return Unit(live, first, second, round(l_um * 1000), implant)


def dummy_cell(layout, unit, width):
    """The live unit's drawing with its body on GatPoly and no device markers."""
    name = f"rppd_dummy_w{width}_l{unit.length}"
    dummy = layout.cell(name)
    if dummy is None:
        dummy = layout.create_cell(name)
        skip = {lay.layer(layout, marker) for marker in MARKERS}
        skip.add(lay.layer(layout, "Metal1", lay.kit.PIN_DATATYPE))
        for index in layout.layer_indexes():
            if index in skip:
                continue
            region = db.Region(unit.live.begin_shapes_rec(index))
            if not region.is_empty():
                dummy.shapes(index).insert(region)
        dummy.shapes(lay.layer(layout, "GatPoly")).insert(db.Box(0, 0, width, unit.length))
    return dummy


def _length(unit):
    """Implant outline of a unit along the current."""
    return unit.implant.height()


def _place(canvas, unit, width, x, y, live):
    """A unit turned a quarter, current along x, its implant outline's lower left corner at (x, y).

    Returns its (left, right) Metal1 heads."""
    cell = unit.live if live else dummy_cell(canvas.layout, unit, width)
    dx, dy = x + unit.implant.top, y - unit.implant.left
    canvas.place(cell, dx, dy, rotation=90)

    # A quarter turn takes (px, py) to (-py, px), so the PCell's top head lands on the left.
    def move(b):
        return (-b.top + dx, b.left + dy, -b.bottom + dx, b.right + dy)
    return move(unit.second), move(unit.first)


def _pad(canvas, head, side, length=PAD):
    """Metal1 and Metal2 pad on a live head, reaching into the body, filled with Via1."""
    x1, y1, x2, y2 = head
    box = (x1, y1, x1 + length, y2) if side == "left" else (x2 - length, y1, x2, y2)
    canvas.box("Metal1", *box)
    canvas.box("Metal2", *box)
    lay.via_fill(canvas, "Via1", box)
    return box


def draw(layout, name, w_um, lengths_um, dummy_um):
    """Rows of rppd along x: a dummy row, one row per live length (dummy, live, dummy) and a dummy row.

    Each live unit's heads are brought up into the channel above its row and out to the
    array's sides on Metal2 lanes, the entry to the left and the exit to the right.
    """
    width = round(w_um * 1000)
    live = [units(layout, w_um, length) for length in lengths_um]
    spare = units(layout, w_um, dummy_um)
    longest = max(live, key=lambda unit: unit.length)
    cell = layout.create_cell(name)
    canvas = lay.Canvas(layout, cell)
    row_h = max(unit.implant.width() for unit in live + [spare])
    channel = 2 * LANE_GAP + LANE

    # ROWS
    def row_units(unit):
        return [spare, unit, spare]

    rows = [row_units(longest)] + [row_units(unit) for unit in live] + [row_units(longest)]
    bottoms = []
    y = 0
    for index in range(len(rows)):
        bottoms.append(y)
        y += row_h + (channel if 1 <= index <= len(live) else BODY_GAP)
    top_edge = bottoms[-1] + row_h
    right_edge = max(sum(_length(unit) for unit in row) + 2 * HEAD_GAP for row in rows)

    # FRAME AND SUBSTRATE TAPS
    left_frame = (-FRAME_GAP - FRAME, -FRAME_GAP)
    right_frame = (right_edge + FRAME_GAP, right_edge + FRAME_GAP + FRAME)
    tap = lay.pcell(layout, "ptap1", w=f"{FRAME / 1000:g}u", l=f"{top_edge / 1000:g}u")
    for x1, x2 in (left_frame, right_frame):
        canvas.box("Metal1", x1, 0, x2, top_edge)
        canvas.place(tap, x1, 0)

    # UNITS AND TIES
    lanes = []
    for index, row in enumerate(rows):
        y = bottoms[index]
        x = 0
        heads = []
        for position, unit in enumerate(row):
            is_live = position == 1 and 1 <= index <= len(live)
            heads.append(_place(canvas, unit, width, x, y, is_live))
            x += _length(unit) + HEAD_GAP

        # row ends to the frame
        left_head, right_head = heads[0][0], heads[-1][1]
        canvas.box("Metal1", left_frame[1] - 10, left_head[1], left_head[0] + 10, left_head[3])
        canvas.box("Metal1", right_head[2] - 10, right_head[1], right_frame[0] + 10, right_head[3])

        # heads joined in dummy rows
        if not 1 <= index <= len(live):
            for (_, a), (b, _) in zip(heads, heads[1:]):
                canvas.box("Metal1", a[0], a[1], b[2], b[3])
            continue

        # live heads to lanes
        lane_y = y + row_h + LANE_GAP + LANE // 2
        # A short unit's pads stop short of each other, with fewer Via1 rows.
        span = heads[1][1][2] - heads[1][0][0]
        length = min(PAD, (span - PAD_SPACE) // 2 // 10 * 10)
        entry = _pad(canvas, heads[1][0], "left", length)
        exit_ = _pad(canvas, heads[1][1], "right", length)
        for pad, end in ((entry, left_frame[0]), (exit_, right_frame[1])):
            stub = (pad[0], pad[1], pad[2], lane_y + LANE // 2)
            lay.strap(canvas, stub, (pad[0], pad[1], pad[2], lane_y - LANE // 2 - 300))
            lay.strap(canvas, (min(end, pad[0]), lane_y - LANE // 2, max(end, pad[2]), lane_y + LANE // 2))
        lanes.append(lane_y)

    return ResistorArray(cell, lanes, (left_frame[0], 0, right_frame[1], top_edge))
