from dataclasses import dataclass

from .. import layout as lay

PLATE_GAP = 2400         # between MIM edges; TopMetal1 space is 1.64 um, Metal5 plates sit 1.2 um apart
BRIDGE = 2000            # width of the plate bridges
DUMMY = "vss"


@dataclass
class CapacitorArray:
    cell: object
    size: int                # sites per side
    pitch: int
    side: int                # MIM side in nm
    extent: int              # Metal5 outline, one side

    def centre(self, i, j):
        """Centre of site (i, j) relative to the array centre."""
        offset = (self.size - 1) * self.pitch // 2
        return i * self.pitch - offset, j * self.pitch - offset


def pitch_for(side_nm):
    return -(-(side_nm + PLATE_GAP) // 10) * 10


def draw(layout, name, side_um, groups):
    """A square grid of identical cmim units centred on the origin.

    groups maps every site (i, j) to a group key. Neighbouring units of one group share both
    plates through bridges; units keyed DUMMY also tie their plates together in the gaps.
    """
    size = max(i for i, _ in groups) + 1
    if set(groups) != {(i, j) for i in range(size) for j in range(size)}:
        raise ValueError(f"{name}: groups do not cover a square grid")
    side = round(side_um * 1000)
    pitch = pitch_for(side)
    unit = lay.pcell(layout, "cmim", w=f"{side_um}u", l=f"{side_um}u")
    cell = layout.create_cell(name)
    canvas = lay.Canvas(layout, cell)
    array = CapacitorArray(cell, size, pitch, side, (size - 1) * pitch + side + 1200)

    for (i, j) in groups:
        x, y = array.centre(i, j)
        canvas.place(unit, x - side // 2, y - side // 2)
    array.unit = unit

    # PLATE BRIDGES
    # the PCell draws TopMetal1 inside the MIM outline by a size-dependent amount
    top_plate = [p.bbox() for p in lay.shape_boxes(layout, unit, "TopMetal1")]
    if len(top_plate) != 1:
        raise RuntimeError(f"cmim unit has {len(top_plate)} TopMetal1 plates")
    top_plate = top_plate[0]
    low = -side // 2
    half = BRIDGE // 2
    for (i, j), key in groups.items():
        x, y = array.centre(i, j)
        for di, dj in ((1, 0), (0, 1)):
            if groups.get((i + di, j + dj)) != key:
                continue
            if di:
                plate = (x + low + top_plate.right, x + pitch + low + top_plate.left)
                mim = (x + side // 2, x + pitch - side // 2)
                canvas.box("TopMetal1", plate[0], y - half, plate[1], y + half)
                canvas.box("Metal5", mim[0] + 590, y - half, mim[1] - 590, y + half)
                middle = ((mim[0] + mim[1]) // 2, y)
            else:
                plate = (y + low + top_plate.top, y + pitch + low + top_plate.bottom)
                mim = (y + side // 2, y + pitch - side // 2)
                canvas.box("TopMetal1", x - half, plate[0], x + half, plate[1])
                canvas.box("Metal5", x - half, mim[0] + 590, x + half, mim[1] - 590)
                middle = (x, (mim[0] + mim[1]) // 2)
            if key == DUMMY:
                lay.via_array(canvas, "TopVia1", middle[0], middle[1], 1, 1)
    return array
