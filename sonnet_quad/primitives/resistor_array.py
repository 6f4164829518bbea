from dataclasses import dataclass, field

from .. import layout as lay

BODY_GAP = 1000          # between unit bodies across the current
HEAD_GAP = 600           # between implant outlines along the current
FRAME = 400              # width of the vss frame bar and its substrate tap
FRAME_GAP = 370          # tap implant to the units' EXTBlock (EXTB.c is 310)
ROUND = 10


def _up(value, step=ROUND):
    return -(-int(value) // step) * step


@dataclass
class Row:
    live: int = 0                       # series units from column 1; 0 for a dummy row
    start: tuple = None                 # via point of the chain start (array coordinates)
    end: tuple = None


@dataclass
class ResistorArray:
    cell: object
    columns: int
    rows: list
    width: int                          # outline, frame included
    height: int
    left: int                           # outline origin (negative, the frame)
    bottom: int
    tie: tuple = None                   # a point on the vss frame, Metal1
    sites: dict = field(default_factory=dict)   # (column, row) -> site origin


def draw(layout, name, w_um, l_um, live_counts, horizontal):
    """Rows of identical rppd units, dummies at the row ends and a dummy row below and above.

    live_counts lists the series units of each live row, bottom first. Vertical units run
    the chain as a serpentine through their end bars, horizontal units straight through.
    """
    W = round(w_um * 1000)
    L = round(l_um * 1000)
    unit = lay.pcell(layout, "rppd", w=f"{w_um}u", l=f"{l_um}u", b="0", ps="0.18u")
    bars = [p.bbox() for p in lay.shape_boxes(layout, unit, "Metal1")]
    if len(bars) != 2:
        raise RuntimeError(f"rppd unit has {len(bars)} Metal1 heads")
    low_bar, high_bar = sorted(bars, key=lambda b: b.bottom)
    columns = max(live_counts) + 2
    counts = [0] + list(live_counts) + [0]
    cell = layout.create_cell(name)
    canvas = lay.Canvas(layout, cell)

    # SITE GEOMETRY
    # vertical: PCell as drawn, shifted so its implant outline starts at 0,0
    # horizontal: PCell turned by 90 degrees, the top head to the left
    site_w = W + 360
    site_h = L + 1220
    pitch_y = _up(max(L + 1220 + HEAD_GAP, W + 360 + BODY_GAP))
    if horizontal:
        pitch_x = _up(L + 1220 + HEAD_GAP)
        outline_w, outline_h = site_h, site_w
    else:
        pitch_x = _up(W + 360 + BODY_GAP)
        outline_w, outline_h = site_w, site_h

    def origin(column, row):
        return column * pitch_x, row * pitch_y

    def heads(column, row):
        """(first, second) Metal1 head boxes in array coordinates; first is the chain entry side."""
        x, y = origin(column, row)
        if horizontal:
            # (px, py) -> (-py + L + 610 + x, px + 180 + y)
            def turn(b):
                return (-b.top + L + 610 + x, b.left + 180 + y, -b.bottom + L + 610 + x, b.right + 180 + y)
            return turn(high_bar), turn(low_bar)          # left head, right head
        def shift(b):
            return (b.left + 180 + x, b.bottom + 610 + y, b.right + 180 + x, b.top + 610 + y)
        return shift(low_bar), shift(high_bar)            # bottom head, top head

    for row, live in enumerate(counts):
        for column in range(columns):
            x, y = origin(column, row)
            if horizontal:
                canvas.place(unit, x + L + 610, y + 180, rotation=90)
            else:
                canvas.place(unit, x + 180, y + 610)

    result = ResistorArray(cell, columns, [], 0, 0, 0, 0)

    # FRAME AND SUBSTRATE TAPS
    right_edge = (columns - 1) * pitch_x + outline_w
    top_edge = (len(counts) - 1) * pitch_y + outline_h
    left_frame = (-FRAME_GAP - FRAME, -FRAME_GAP)
    right_frame = (right_edge + FRAME_GAP, right_edge + FRAME_GAP + FRAME)
    tap = lay.pcell(layout, "ptap1", w="0.4u", l=f"{top_edge / 1000:g}u")
    for x1, x2 in (left_frame, right_frame):
        canvas.box("Metal1", x1, 0, x2, top_edge)
        canvas.place(tap, x1, 0)

    def to_frame(box, side):
        x1, y1, x2, y2 = box
        if side == "left":
            canvas.box("Metal1", left_frame[1] - 10, y1, x1 + 10, y2)
        else:
            canvas.box("Metal1", x2 - 10, y1, right_frame[0] + 10, y2)

    def strap(a, b):
        # join two facing heads of neighbouring units
        canvas.box("Metal1", min(a[0], b[0]), max(a[1], b[1]) if horizontal else min(a[1], b[1]),
                   max(a[2], b[2]), min(a[3], b[3]) if horizontal else max(a[3], b[3]))

    def short(column, row):
        # horizontal dummies: tie both heads over the body on Metal2, near the top of the heads
        first, second = heads(column, row)
        y = first[3] - 250
        xa = (first[0] + first[2]) // 2
        xb = (second[0] + second[2]) // 2
        for xv in (xa, xb):
            lay.via_array(canvas, "Via1", xv, y, 1, 1)
        canvas.box("Metal2", xa - 155, y - 155, xb + 155, y + 155)

    for row, live in enumerate(counts):
        dummies = [c for c in range(columns) if not (1 <= c <= live)]
        if horizontal:
            for column in dummies:
                short(column, row)

        # neighbouring dummies share their heads
        for column in range(columns - 1):
            if column in dummies and column + 1 in dummies:
                a = heads(column, row)
                b = heads(column + 1, row)
                if horizontal:
                    strap(a[1], b[0])
                else:
                    strap(a[0], b[0])
                    strap(a[1], b[1])

        # outer dummies to the frame
        first, second = heads(0, row)
        to_frame(first, "left")
        if not horizontal:
            to_frame(second, "left")
        first, second = heads(columns - 1, row)
        to_frame(second, "right")
        if not horizontal:
            to_frame(first, "right")

        if live == 0:
            continue

        # SERIES CHAIN
        for column in range(1, live):
            a = heads(column, row)
            b = heads(column + 1, row)
            if horizontal:
                strap(a[1], b[0])
            else:
                side = 1 if column % 2 == 1 else 0    # odd units leave through the top head
                strap(a[side], b[side])
        entry = heads(1, row)[0]
        if horizontal:
            exit_box = heads(live, row)[1]
        else:
            exit_box = heads(live, row)[1 if live % 2 == 1 else 0]
        if horizontal:
            start = ((entry[0] + entry[2]) // 2, (entry[1] + entry[3]) // 2)
            end = ((exit_box[0] + exit_box[2]) // 2, (exit_box[1] + exit_box[3]) // 2)
        else:
            start = (entry[0] + 300, (entry[1] + entry[3]) // 2)
            end = (exit_box[2] - 300, (exit_box[1] + exit_box[3]) // 2)
        result.rows.append(Row(live, start, end))

    result.width = right_frame[1] - left_frame[0]
    result.height = top_edge
    result.left = left_frame[0]
    result.bottom = 0
    result.tie = ((left_frame[0] + left_frame[1]) // 2, top_edge - 600)
    result.pitch = (pitch_x, pitch_y)
    result.outline = (left_frame[0], 0, right_frame[1], top_edge)
    return result
