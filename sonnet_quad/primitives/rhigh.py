from dataclasses import dataclass

import klayout.db as db

from .. import kit
from .. import layout as lay
from ..circuit import Device

MODEL = "rhigh"

# netlist parameters in order, with the unit suffix each value takes
DEVICES = {MODEL: {"w": "u", "l": "u", "b": "", "m": ""}}

# PolyRes and SalBlock also mark an rppd body. An rhigh adds nSD over the pSD of the whole device.
MARKERS = ("PolyRes", "SalBlock", "pSD", "nSD", "EXTBlock")


@dataclass
class Rhigh:
    cell: object
    first: db.Box                   # Metal1 heads, current along y
    second: db.Box
    bbox: db.Box


def draw(layout, w_um, l_um):
    """The kit's rhigh PCell, unbent, with its Metal1 heads in the cell's frame (nm)."""
    kit.rhigh_check_size(w_um, l_um)
    cell = lay.pcell(layout, MODEL, w=f"{w_um}u", l=f"{l_um}u", b="0", ps=kit.rules()["rhigh_defPS"])
    heads = [p.bbox() for p in lay.shape_boxes(layout, cell, "Metal1")]
    if len(heads) != 2:
        raise RuntimeError(f"rhigh w={w_um} l={l_um} has {len(heads)} Metal1 heads")
    first, second = sorted(heads, key=lambda box: box.bottom)
    return Rhigh(cell, first, second, cell.bbox())


def device(name, first, second, bulk, w_um, l_um, m=1):
    """An unbent rhigh for a circuit, nets in the kit's pin order (1 2 bn)."""
    return Device(name, MODEL, (first, second, bulk), {"w": w_um, "l": l_um, "b": 0, "m": m})
