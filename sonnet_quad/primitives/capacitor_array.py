from dataclasses import dataclass

from .. import layout as lay

PREFIX = "carray_"
PLATE_GAP = 2400         # between MIM edges, so the Metal5 plates sit 1.2 um apart and TopMetal1 clears 1.64 um
BRIDGE = 2000            # plate bridge width
OVERLAP = 10             # Metal5 bridge onto each plate
DUMMY = "vss"


@dataclass
class CapacitorArray:
    cell: object
    size: int                # sites per side
    pitch: int
    side: int                # MIM side in nm
    extent: int              # Metal5 outline side
    overhang: int            # Metal5 plate beyond the MIM

    def centre(self, i, j):
        """Centre of site (i, j) relative to the array centre."""
        offset = (self.size - 1) * self.pitch // 2
        return i * self.pitch - offset, j * self.pitch - offset


def pitch_for(side_nm):
    return -(-(side_nm + PLATE_GAP) // 10) * 10


def draw(layout, name, side_um, groups):
    """A square grid of identical cmim units centred on the origin.

    groups maps every site (i, j) to a group key. Neighbouring units of one group share both
    plates through bridges, and units keyed DUMMY also tie their two plates together in the gaps.
    """
    size = max(i for i, _ in groups) + 1
    if set(groups) != {(i, j) for i in range(size) for j in range(size)}:
        raise ValueError(f"{name}: groups do not cover a square grid")
    side = round(side_um * 1000)
    pitch = pitch_for(side)
    unit = lay.pcell(layout, "cmim", w=f"{side_um}u", l=f"{side_um}u")
    plates = {}
    for metal in ("Metal5", "TopMetal1"):
        found = [p.bbox() for p in lay.shape_boxes(layout, unit, metal)]
        if len(found) != 1:
            raise RuntimeError(f"cmim unit has {len(found)} {metal} plates")
        plates[metal] = found[0]

    # The PCell draws the bottom plate around the MIM and the top plate inside it.
    bottom_plate, top_plate = plates["Metal5"], plates["TopMetal1"]
    beyond = -bottom_plate.left
    cell = layout.create_cell(name)
    canvas = lay.Canvas(layout, cell)
    array = CapacitorArray(cell, size, pitch, side, (size - 1) * pitch + bottom_plate.width(), beyond)

    # UNITS
    for (i, j) in groups:
        x, y = array.centre(i, j)
        canvas.place(unit, x - side // 2, y - side // 2)

    # PLATE BRIDGES
    low = -side // 2
    inset = beyond - OVERLAP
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
                canvas.box("Metal5", mim[0] + inset, y - half, mim[1] - inset, y + half)
                middle = ((mim[0] + mim[1]) // 2, y)
            else:
                plate = (y + low + top_plate.top, y + pitch + low + top_plate.bottom)
                mim = (y + side // 2, y + pitch - side // 2)
                canvas.box("TopMetal1", x - half, plate[0], x + half, plate[1])
                canvas.box("Metal5", x - half, mim[0] + inset, x + half, mim[1] - inset)
                middle = (x, (mim[0] + mim[1]) // 2)
            if key == DUMMY:
                lay.via_array(canvas, "TopVia1", middle[0], middle[1], 1, 1)
    return array
