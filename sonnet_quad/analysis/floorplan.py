import argparse
import functools
import json
import math
import re
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import klayout.db as db

from .. import description, kit
from .. import layout as lay
from ..compiler import polyphase as compiler
from ..primitives import capacitor_array, resistor_array, rhigh
from ..schema import DescriptionError
from . import buffer
from .note import _table

TARGET_UM2 = 170_000        # the plan, with room for the top routing and late changes
ROW_UM2 = 200_000           # signoff's area row
SIDES = ("left", "right", "bottom", "top")


class FloorplanError(RuntimeError):
    pass


# THE PLAN'S BUDGET
@dataclass(frozen=True)
class Budget:
    part: str
    um2: int
    lever: str


PLAN = (
    Budget("irpf", 65_000, "k = 2, array width a of 150 to 158 µm, the resistor band beside the shielded "
                           "tracks and the long half-arms folded, so that d ≤ 47 µm"),
    Budget("qgen", 30_000, "the same strip change and narrower rppd, so that d ≤ 34 µm"),
    Budget("Cin", 9_000, "none"),
    Budget("Cac", 8_000, "at most 2.5 pF each, which k = 2 allows because Cac follows the mixer's RF-side "
                         "impedance (13,000 µm² at 4 × 4 pF)"),
    Budget("bias resistors", 3_000, "rhigh wherever a value only sets a bias point or a settling time "
                                    "(15,000 µm² in 3 µm rppd)"),
    Budget("dqmix", 8_000, ""),
    Budget("lochain", 4_000, ""),
    Budget("rfbuf", 10_000, "rings, header and tails included"),
    Budget("IF routes", 8_000, "four matched routes from dqmix to the irpf inputs"),
    Budget("other routing", 15_000, "top routing, pins and shields"),
)
PLAN_BEFORE_UM2 = 263_000
PLAN_STRIP_UM = {"irpf": 47, "qgen": 34}


def plan_total():
    return sum(item.um2 for item in PLAN)


# ROUTES AND CLEARANCES (nm)
TRACK = compiler.TRACK_WIDTH        # Metal3 signal track, as inside the polyphase cells
PITCH = compiler.TRACK_PITCH        # one track with its vss shield
CLEAR = compiler.CLEARANCE          # cell outline to the first track
GAP = 2000                          # between neighbouring parts
SIGNAL_LAYER = "Metal3"
LO_LAYER = "Metal2"
LO_WIDTH = 1000
SUPPLY_LAYER = "TopMetal2"
SUPPLY_WIDTH = 10000

# ESTIMATE ALLOWANCES
GUARD = 2000                # p+ tap ring and its space, each side
NPN_GAP = 1000              # between npn13G2 devices in a row
FINGER_UM = buffer.HEADER_FINGER_UM
PACKING = 0.7               # device outlines over the rfbuf outline
ROW_FILL = 0.5              # standard-cell area over the lochain rows
LOCHAIN_ROWS = 4            # one per LO phase, so the drivers end at one height
LOCHAIN_CELLS = (           # cell, count
    ("sg13g2_dlhq_1", 2),   # the divider's two latches
    ("sg13g2_inv_2", 1),    # inverted clock
    ("sg13g2_nor2_1", 4),   # 25% pulses
    ("sg13g2_inv_4", 4),    # tapered drivers
    ("sg13g2_inv_16", 4),
)
STDCELL_LEF = Path("libs.ref") / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
STDCELL_CDL = Path("libs.ref") / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl"


# OUTLINES
@dataclass(frozen=True)
class Port:
    name: str
    side: str                   # left, right, bottom, top or inside
    layer: str
    point: tuple                # nm, outline frame with the lower left corner at 0, 0
    width: int


@dataclass(frozen=True)
class Outline:
    name: str
    width: int                  # nm
    height: int
    source: str                 # measured or estimated
    basis: str
    ports: tuple = ()
    facts: dict = field(default_factory=dict)

    @property
    def um2(self):
        return self.width * self.height / 1e6

    def port(self, name):
        found = [port for port in self.ports if port.name == name]
        if len(found) != 1:
            raise FloorplanError(f"{self.name} has {len(found)} ports named {name}")
        return found[0]


def side_of(box, outline):
    """The side of an outline (x1, y1, x2, y2) that a pin box touches, or inside."""
    x1, y1, x2, y2 = box
    left, bottom, right, top = outline
    if x1 < left or y1 < bottom or x2 > right or y2 > top or x1 >= x2 or y1 >= y2:
        raise FloorplanError(f"pin box {list(box)} is not inside the outline {list(outline)}")
    touched = [side for side, edge in (("left", x1 == left), ("right", x2 == right),
                                       ("bottom", y1 == bottom), ("top", y2 == top)) if edge]
    if len(touched) > 1:
        raise FloorplanError(f"pin box {list(box)} touches the {' and '.join(touched)} sides")
    return touched[0] if touched else "inside"


def edge_point(box, side, outline):
    """Where a pin meets its side, in the outline's frame from its lower left corner."""
    x1, y1, x2, y2 = box
    left, bottom, right, top = outline
    x, y = (x1 + x2) // 2, (y1 + y2) // 2
    x, y = {"left": (left, y), "right": (right, y), "bottom": (x, bottom), "top": (x, top)}.get(side, (x, y))
    return x - left, y - bottom


# DRAWN CELLS
def _record(path):
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        raise FloorplanError(f"{path}: missing, build the cells first") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise FloorplanError(f"{path}: cannot read the record: {error}") from None
    try:
        sizes = record["layout"]
        half, extent = sizes["half_size_nm"], sizes["cap_extent_nm"]
        ports = [(p["name"], p["layer"], tuple(p["box_nm"]), p["width_nm"]) for p in record["ports"]]
    except (KeyError, TypeError) as error:
        raise FloorplanError(f"{path}: the record lacks {error}") from None
    numbers = [half, extent] + [v for port in ports for v in port[2] + (port[3],)]
    if any(isinstance(v, bool) or not isinstance(v, int) for v in numbers) or any(len(p[2]) != 4 for p in ports):
        raise FloorplanError(f"{path}: sizes and pin boxes must be whole nm")
    if half <= 0 or not 0 < extent <= 2 * half:
        raise FloorplanError(f"{path}: half_size_nm {half} and cap_extent_nm {extent} do not make a cell")
    return half, extent, ports


def _gds_box(path, name):
    if not path.is_file():
        raise FloorplanError(f"{path}: missing, build the cells first")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise FloorplanError(f"{path}: cannot read: {error}") from None
    tops = [cell.name for cell in layout.top_cells()]
    if tops != [name]:
        raise FloorplanError(f"{path}: top cells {tops}, expected {name}")
    if abs(layout.dbu - 0.001) > 1e-12:
        raise FloorplanError(f"{path}: database unit {layout.dbu} um, expected 0.001")
    box = layout.top_cell().bbox()
    return (box.left, box.bottom, box.right, box.top), layout


def _free_metal(layout, box, below):
    """The lowest metal above a pin's layer with nothing drawn over the pin."""
    cell = layout.top_cell()
    probe = db.Region(db.Box(*box))
    for metal in lay.METALS[lay.METALS.index(below) + 1:]:
        index = layout.find_layer(*kit.LAYERS[metal])
        if index is None or (db.Region(cell.begin_shapes_rec(index)) & probe).is_empty():
            return metal
    raise FloorplanError(f"every metal above {below} covers the pin at {list(box)}")


def drawn(build, name):
    """A built cell's outline from its GDS, held against its record, with the record's ports."""
    gds = Path(build) / "gds" / f"{name}.gds"
    record = Path(build) / "cells" / f"{name}.json"
    half, extent, pins = _record(record)
    box, layout = _gds_box(gds, name)
    if box != (-half, -half, half, half):
        raise FloorplanError(f"{gds}: the top cell spans {list(box)} nm, and {record} gives half_size_nm {half}")
    ports = []
    for pin, layer, pin_box, width in pins:
        side = side_of(pin_box, box)
        above = _free_metal(layout, pin_box, layer) if side == "inside" else layer
        ports.append(Port(pin, side, above, edge_point(pin_box, side, box), width))
    return Outline(name, 2 * half, 2 * half, "measured", "bounding box of the top cell in its GDS",
                   tuple(ports), {"cap_extent": extent})


def at_budget(cell, budget_um2):
    """A polyphase cell redrawn to its budget: the same array, a shallower strip, pins at the same fraction of the side."""
    side = math.isqrt(int(budget_um2 * 1e6)) // 10 * 10
    if cell.width <= side and cell.height <= side:
        return cell
    if side < cell.facts["cap_extent"]:
        raise FloorplanError(f"{cell.name}: {budget_um2} µm² is smaller than its capacitor array")
    scale = side / cell.width
    ports = tuple(replace(p, point=(round(p.point[0] * scale), round(p.point[1] * scale))) for p in cell.ports)
    basis = "the drawn array with the strip depth that the budget allows, pins at the same fraction of the side"
    return Outline(cell.name, side, side, "budget", basis, ports, dict(cell.facts))


def strip_depth(side_nm, extent_nm):
    """d in (a + 2d)², nm."""
    return (side_nm - extent_nm) / 2


def allowed_depth(budget_um2, extent_nm):
    """The strip depth in nm that a budget leaves round an array of width a."""
    return strip_depth(math.sqrt(budget_um2) * 1000, extent_nm)


# KIT FOOTPRINTS
@functools.lru_cache(maxsize=None)
def _scratch():
    return lay.new_layout()


@functools.lru_cache(maxsize=None)
def device_size(name, **params):
    """Width and height in nm of one kit PCell."""
    box = lay.pcell(_scratch(), name, **params).bbox()
    return box.width(), box.height()


def resistor_size(spec):
    """Width and height in nm of one bias resistor, body and heads."""
    if spec.device == "rhigh":
        box = rhigh.draw(_scratch(), buffer.RHIGH_WIDTH_UM, kit.rhigh_length(spec.ohm, buffer.RHIGH_WIDTH_UM)).bbox
        return box.width(), box.height()
    return rppd_size(spec.ohm)


def rppd_size(ohm):
    length = kit.rppd_length(ohm, buffer.RES_WIDTH_UM)
    return device_size("rppd", w=f"{buffer.RES_WIDTH_UM}u", l=f"{length}u", b="0", ps=kit.rules()["rppd_defPS"])


@functools.lru_cache(maxsize=None)
def cmim_overhang():
    """Metal5 plate of the kit's cmim beyond its MIM, nm."""
    side = 10.0
    box = lay.pcell(_scratch(), "cmim", w=f"{side}u", l=f"{side}u").bbox()
    return (box.width() - round(side * 1000)) // 2


@functools.lru_cache(maxsize=None)
def stdcells():
    """Width and height in nm of every cell in the kit's standard-cell LEF, and its transistor count from the CDL."""
    root = kit.pdk_root()
    try:
        lef = (root / STDCELL_LEF).read_text()
        cdl = (root / STDCELL_CDL).read_text()
    except OSError as error:
        raise FloorplanError(f"cannot read the kit's standard cells: {error}") from None
    sizes = {name: (round(float(w) * 1000), round(float(h) * 1000))
             for name, w, h in re.findall(r"^MACRO\s+(\S+).*?^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", lef, re.M | re.S)}
    counts = {}
    for name, body in re.findall(r"^\.SUBCKT\s+(\S+)[^\n]*\n(.*?)^\.ENDS", cdl, re.M | re.S | re.I):
        counts[name] = len(re.findall(r"^M", body, re.M))
    return sizes, counts


# ESTIMATES
def _um(nm):
    return f"{nm / 1000:.1f}"


def _snap(nm):
    return -(-int(math.ceil(nm)) // 10) * 10


def coupling_caps(coupling, per_pin=2):
    """Cin, each pin's capacitor as equal cmim units, all in one row on the cmim array's pitch."""
    unit_pf = coupling.input_pf / per_pin
    side = round(kit.cmim_side(unit_pf * 1000) * 1000)
    largest = round(math.sqrt(kit.rule("Mim_g")) * 1000)
    if side > largest:
        raise FloorplanError(f"Cin units of {unit_pf:g} pF need a cmim {_um(side)} µm square, above the kit's {_um(largest)} µm")
    plate = side + 2 * cmim_overhang()
    pitch = capacitor_array.pitch_for(side)
    count = 2 * per_pin
    width, height = (count - 1) * pitch + plate, plate
    basis = (f"2 × {coupling.input_pf:g} pF as {count} cmim of {unit_pf:g} pF ({_um(side)} µm) in one row on the "
             f"{_um(pitch)} µm pitch of the cmim array, no dummy ring, because the two pins need no matching "
             f"beyond their common mode")
    ports = (Port("rf_p", "left", SIGNAL_LAYER, (0, height * 3 // 4), TRACK),
             Port("rf_n", "left", SIGNAL_LAYER, (0, height // 4), TRACK),
             Port("p", "top", SIGNAL_LAYER, (width // 4, height), TRACK),
             Port("n", "top", SIGNAL_LAYER, (width * 3 // 4, height), TRACK))
    return Outline("Cin", width, height, "estimated", basis, ports, {"side": side})


def mim_array(farad_pf, groups):
    """Unit, count per group and outline of a common-centroid cmim array with one dummy ring, least area."""
    best = None
    for quads in range(1, 9):
        inner = 2 * quads
        per_group = inner * inner // groups
        side = round(kit.cmim_side(farad_pf * 1000 / per_group) * 1000)
        if side < 1000 * max(kit.rule_um("Mim_a"), math.sqrt(kit.rule("Mim_f"))) or side > 1000 * math.sqrt(kit.rule("Mim_g")):
            continue
        pitch = capacitor_array.pitch_for(side)
        sites = inner + 2
        extent = (sites - 1) * pitch + side + 2 * cmim_overhang()
        if best is None or extent < best[-1]:
            best = (per_group, side, pitch, sites, extent)
    if best is None:
        raise FloorplanError(f"{farad_pf:g} pF in {groups} groups fits no common-centroid cmim array")
    return best


def buffer_caps(coupling, ring=True):
    """Cac, four groups common-centroid in a cmim array with its dummy ring, or four single units without."""
    facts = {}
    if ring:
        per_group, side, pitch, sites, extent = mim_array(coupling.buffer_pf, 4)
        width = height = extent
        unit_ff = coupling.buffer_pf * 1000 / per_group
        basis = (f"4 × {coupling.buffer_pf:g} pF as {per_group} units of {unit_ff:.0f} fF ({_um(side)} µm) each, "
                 f"common-centroid, {sites} × {sites} sites with the dummy ring of the cmim array on its "
                 f"{_um(pitch)} µm pitch")
    else:
        side = round(kit.cmim_side(coupling.buffer_pf * 1000) * 1000)
        pitch = capacitor_array.pitch_for(side)
        width = height = pitch + side + 2 * cmim_overhang()
        basis = f"4 × {coupling.buffer_pf:g} pF as four single {_um(side)} µm cmim, 2 × 2 on a {_um(pitch)} µm pitch"
        facts = {"side": side, "pf": coupling.buffer_pf}
    ports = tuple(Port(f"in{k}", "top", SIGNAL_LAYER, (width * (2 * k + 1) // 8, height), TRACK) for k in range(4))
    ports += tuple(Port(f"out{k}", "bottom", SIGNAL_LAYER, (width * (2 * k + 1) // 8, 0), TRACK) for k in range(4))
    return Outline("Cac", width, height, "estimated", basis, ports, facts)


def resistor_group(name, specs, ports, lying=False):
    """Bias resistors side by side with a dummy at each end, framed like the rppd arrays, standing or lying."""
    sizes = [resistor_size(spec) for spec in specs]
    width = max(w for w, _ in sizes)
    length = max(h for _, h in sizes)
    frame = resistor_array.FRAME + resistor_array.FRAME_GAP
    count = len(specs) + 2
    outline_w = count * width + (count - 1) * resistor_array.BODY_GAP + 2 * frame
    outline_h = length + 2 * frame
    if lying:
        outline_w, outline_h = outline_h, outline_w
    spec = specs[0]
    body = kit.rhigh_length(spec.ohm, buffer.RHIGH_WIDTH_UM) if spec.device == "rhigh" else \
        kit.rppd_length(spec.ohm, buffer.RES_WIDTH_UM)
    wide = buffer.RHIGH_WIDTH_UM if spec.device == "rhigh" else buffer.RES_WIDTH_UM
    basis = (f"{len(specs)} × {spec.device} {spec.ohm / 1000:g} kΩ, {wide:g} µm wide, {body:g} µm body and "
             f"{_um(length)} µm with heads, a dummy at each end, {_um(resistor_array.BODY_GAP)} µm apart, framed")
    return Outline(name, outline_w, outline_h, "estimated", basis, tuple(ports(outline_w, outline_h)))


def bias_groups(buffer_section, coupling):
    """The bias resistors in three groups, each beside what it biases."""
    bias_in = resistor_group("bias_in", [coupling.input_bias] * 2, lambda w, h: (
        Port("p", "left", "Metal1", (0, h // 2), TRACK), Port("n", "right", "Metal1", (w, h // 2), TRACK),
        Port("node", "top", "Metal2", (w // 2, h), TRACK)))
    bias_mix = resistor_group("bias_mix", [coupling.mixer_bias] * 4, lambda w, h: tuple(
        Port(f"rf{k}", "bottom", "Metal1", (w * (2 * k + 1) // 8, 0), TRACK) for k in range(4)) + (
        Port("bias", "top", "Metal2", (w // 2, h), TRACK),))
    bias_feed = resistor_group("bias_feed", [buffer_section.replica_feed], lambda w, h: (
        Port("node", "left", "Metal1", (0, h // 2), TRACK), Port("base", "right", "Metal1", (w, h // 2), TRACK)),
        lying=True)
    return bias_in, bias_mix, bias_feed


def switches(mixer):
    """dqmix: 16 switches in four common-centroid quads around a cross of LO, RF and IF trunks."""
    params = dict(w=f"{mixer.switch_w_um:g}u", l=f"{mixer.switch_l_um:g}u", ng=str(mixer.fingers))
    device_w, device_h = device_size("nmos", **params)
    slot_w, slot_h = device_w + 2 * PITCH, device_h + 2 * PITCH
    quad_w, quad_h = 2 * slot_w + 2 * GUARD, 2 * slot_h + 2 * GUARD
    cross = 4 * PITCH
    width, height = 2 * quad_w + cross, 2 * quad_h + cross
    basis = (f"16 sg13_lv_nmos {mixer.switch_w_um:g}/{mixer.switch_l_um:g} µm in {mixer.fingers} fingers, "
             f"{_um(device_w)} × {_um(device_h)} µm each, grown by one shielded track a side, four 2 × 2 quads "
             f"in {_um(GUARD)} µm p+ rings around a cross of four tracks")
    ports = tuple(Port(f"rf{k}", "top", SIGNAL_LAYER, (width // 2 + (2 * k - 3) * PITCH // 2, height), TRACK)
                  for k in range(4))
    # IF outputs in the order the irpf ring takes them, from the top
    ports += tuple(Port(f"if{k}", "right", SIGNAL_LAYER, (width, height // 2 + (3 - 2 * rank) * PITCH // 2), TRACK)
                   for rank, k in enumerate((1, 2, 3, 0)))
    ports += tuple(Port(f"lo{k}", "bottom", LO_LAYER, (width // 2 + (2 * k - 3) * PITCH // 2, 0), LO_WIDTH)
                   for k in range(4))
    return Outline("dqmix", width, height, "estimated", basis, ports)


def lo_chain():
    """lochain sized as the kit's standard cells of the same functions would be.

    The cell itself is drawn from its own transistors, and only the footprints serve the estimate."""
    sizes, counts = stdcells()
    missing = [name for name, _ in LOCHAIN_CELLS if name not in sizes or name not in counts]
    if missing:
        raise FloorplanError(f"the kit's standard cells lack {', '.join(missing)}")
    row_h = {sizes[name][1] for name, _ in LOCHAIN_CELLS}
    if len(row_h) != 1:
        raise FloorplanError("the lochain cells are not one row height")
    row_h = row_h.pop()
    cells = sum(sizes[name][0] * row_h * count for name, count in LOCHAIN_CELLS)
    transistors = sum(counts[name] * count for name, count in LOCHAIN_CELLS)
    row_w = _snap(cells / ROW_FILL / (LOCHAIN_ROWS * row_h))
    width, height = row_w + 2 * GUARD, LOCHAIN_ROWS * row_h + 2 * GUARD
    listed = ", ".join(f"{count} {name}" for name, count in LOCHAIN_CELLS)
    basis = (f"the footprints of {listed} from the kit's standard cells ({transistors} transistors), for a "
             f"cell drawn from its own transistors, at "
             f"{ROW_FILL:.0%} fill in {LOCHAIN_ROWS} rows, {_um(GUARD)} µm p+ ring")
    ports = tuple(Port(f"lo{k}", "top", LO_LAYER, (width // 2 + (2 * k - 3) * PITCH // 2, height), LO_WIDTH)
                  for k in range(4))
    ports += (Port("clk", "bottom", LO_LAYER, (width // 4, 0), LO_WIDTH),
              Port("vdd", "bottom", SUPPLY_LAYER, (width * 3 // 4, 0), SUPPLY_WIDTH))
    return Outline("lochain", width, height, "estimated", basis, ports, {"transistors": transistors})


def buffer_cell(section):
    """rfbuf: npn13G2 rows in their rings, rppd, hv nMOS mirror, hv pMOS header."""
    npn_w, npn_h = device_size("npn13G2", Nx="1")
    pair = (4 * npn_w + 3 * NPN_GAP + 2 * GUARD) * (npn_h + 2 * GUARD)
    replica = (npn_w + 2 * GUARD) * (npn_h + 2 * GUARD)

    fingers = max(1, math.ceil(section.mirror_w_um / FINGER_UM))
    unit_w, unit_h = device_size("nmosHV", w=f"{section.mirror_w_um:g}u", l=f"{section.mirror_l_um:g}u", ng=str(fingers))
    units = 1 + 2 * section.mirror_ratio + section.mirror_ratio / 4
    header_fingers = max(1, math.ceil(section.header_w_um / FINGER_UM))
    header_w, header_h = device_size("pmosHV", w=f"{section.header_w_um:g}u", l=f"{section.header_l_um:g}u",
                                     ng=str(header_fingers))
    mirror_p = 2 * unit_w * unit_h

    resistors = [(section.load_ohm, 4), (section.degeneration_ohm, 6), (section.replica_tail_ohm, 1),
                 (section.reference_ohm, 1)]
    rppd = 0
    for ohm, count in resistors:
        w, h = rppd_size(ohm)
        rppd += count * (w + resistor_array.BODY_GAP) * (h + resistor_array.HEAD_GAP)

    devices = 2 * pair + replica + units * unit_w * unit_h + mirror_p + header_w * header_h + rppd
    area = devices / PACKING
    width = _snap(max(header_w, 2 * (4 * npn_w + 3 * NPN_GAP + 2 * GUARD)) + 2 * GUARD)
    height = _snap(area / width)
    # at least one row each of header, npn rings, mirror units and rppd
    lowest = _snap(header_h + npn_h + 2 * GUARD + unit_h + max(rppd_size(section.load_ohm)) + 2 * GUARD)
    basis = (f"two pairs of 4 npn13G2 (A B B A) and the replica in {_um(GUARD)} µm p+ rings, "
             f"{units:g} hv nMOS units of {section.mirror_w_um:g}/{section.mirror_l_um:g} µm (reference, two tails of "
             f"{section.mirror_ratio}, the replica branch), the {section.header_w_um:g}/{section.header_l_um:g} µm "
             f"hv pMOS header in {header_fingers} fingers, a pMOS mirror of two reference units and "
             f"{sum(count for _, count in resistors)} rppd at {buffer.RES_WIDTH_UM:g} µm, with "
             f"{devices / 1e6:,.0f} µm² of device outlines at {PACKING:.0%} of the cell")
    ports = tuple(Port(base, "bottom", SIGNAL_LAYER, (width * (2 * rank + 1) // 16, 0), TRACK)
                  for rank, base in enumerate(RFBUF_BASES))
    ports += tuple(Port(f"c{k}", "bottom", SIGNAL_LAYER, (width * (2 * k + 9) // 16, 0), TRACK) for k in range(4))
    ports += (Port("vddbuf", "top", SUPPLY_LAYER, (width // 2, height), SUPPLY_WIDTH),
              Port("node", "left", "Metal2", (0, height // 2), TRACK),
              Port("base", "left", "Metal1", (0, height // 4), TRACK))
    return Outline("rfbuf", width, height, "estimated", basis, ports, {"devices": devices, "lowest": lowest})


# ROUTES
@dataclass(frozen=True)
class Route:
    name: str
    net: str
    start: str                  # part.port
    end: str
    layer: str
    width: int
    points: tuple               # nm, block frame

    @property
    def length(self):
        return sum(abs(x2 - x1) + abs(y2 - y1) for (x1, y1), (x2, y2) in zip(self.points, self.points[1:]))


def matched_length(lengths):
    """The length every route of a matched set is drawn to: the longest."""
    lengths = list(lengths)
    if not lengths or any(not length > 0 for length in lengths):
        raise FloorplanError(f"matched routes need positive lengths, got {lengths}")
    return max(lengths)


def route_area(lengths):
    """Area in µm² of a matched set: each route at the set's length and one shielded track's pitch."""
    lengths = list(lengths)
    return len(lengths) * matched_length(lengths) * PITCH / 1e6


def ring(box, track):
    """The rectangle a ring track follows around a cell box."""
    offset = CLEAR + track * PITCH + PITCH // 2
    x1, y1, x2, y2 = box
    return x1 - offset, y1 - offset, x2 + offset, y2 + offset


def _perimeter(rect, point):
    x1, y1, x2, y2 = rect
    x, y = point
    w, h = x2 - x1, y2 - y1
    if y == y1 and x1 <= x <= x2:
        return x - x1
    if x == x2 and y1 <= y <= y2:
        return w + y - y1
    if y == y2 and x1 <= x <= x2:
        return w + h + x2 - x
    if x == x1 and y1 <= y <= y2:
        return 2 * w + h + y2 - y
    raise FloorplanError(f"{point} is not on the track {rect}")


def _project(rect, side, point):
    x1, y1, x2, y2 = rect
    x, y = point
    return {"left": (x1, y), "right": (x2, y), "bottom": (x, y1), "top": (x, y2)}[side]


def around(box, track, entry_side, start, pin_side, pin, turn):
    """Points from start, onto a ring track on entry_side, around the cell (turn +1 counter-clockwise,
    -1 clockwise) to the pin's side, and in to the pin."""
    rect = ring(box, track)
    x1, y1, x2, y2 = rect
    reach = _project(rect, entry_side, start)
    enter = (min(max(reach[0], x1), x2), min(max(reach[1], y1), y2))      # a start past a corner joins there
    leave = _project(rect, pin_side, pin)
    total = 2 * (x2 - x1) + 2 * (y2 - y1)
    here, there = _perimeter(rect, enter), _perimeter(rect, leave)
    travel = (there - here) % total if turn > 0 else (here - there) % total
    corners = []
    for corner in ((x1, y1), (x2, y1), (x2, y2), (x1, y2)):
        step = (_perimeter(rect, corner) - here) % total if turn > 0 else (here - _perimeter(rect, corner)) % total
        if 0 < step < travel:
            corners.append((step, corner))
    points = [start, reach, enter] + [corner for _, corner in sorted(corners)] + [leave, pin]
    return tuple(p for i, p in enumerate(points) if i == 0 or p != points[i - 1])


def _segments(route):
    for a, b in zip(route.points, route.points[1:]):
        if a != b:
            yield a, b


def _segment_pairs(routes):
    """Every pair of segments of two routes of different nets, with the routes."""
    for i, first in enumerate(routes):
        for second in routes[i + 1:]:
            if first.net == second.net:
                continue
            for a, b in _segments(first):
                for c, d in _segments(second):
                    yield first, second, (a, b), (c, d)


def crossings(routes):
    """Pairs of routes of different nets that cross, with the point."""
    found = []
    for first, second, (a, b), (c, d) in _segment_pairs(routes):
        point = _cross(a, b, c, d) or _cross(c, d, a, b)
        if point:
            found.append((first.name, second.name, point))
    return found


def _cross(a, b, c, d):
    """A horizontal a-b crossing a vertical c-d inside both."""
    if a[1] != b[1] or c[0] != d[0]:
        return None
    x, y = c[0], a[1]
    if min(a[0], b[0]) < x < max(a[0], b[0]) and min(c[1], d[1]) < y < max(c[1], d[1]):
        return x, y
    return None


def overlaps(routes):
    """Routes of different nets that run along one line over a common stretch."""
    found = [(first.name, second.name) for first, second, (a, b), (c, d) in _segment_pairs(routes)
             if _collinear(a, b, c, d)]
    return sorted(set(found))


def _collinear(a, b, c, d):
    if a[1] == b[1] == c[1] == d[1]:
        low, high = max(min(a[0], b[0]), min(c[0], d[0])), min(max(a[0], b[0]), max(c[0], d[0]))
        return high > low
    if a[0] == b[0] == c[0] == d[0]:
        low, high = max(min(a[1], b[1]), min(c[1], d[1])), min(max(a[1], b[1]), max(c[1], d[1]))
        return high > low
    return False


# PLACEMENT
VECTORS = {"left": (-1, 0), "right": (1, 0), "bottom": (0, -1), "top": (0, 1)}


@dataclass(frozen=True)
class Placed:
    outline: Outline
    x: int                      # lower left corner, block frame
    y: int
    turns: int = 0              # quarter turns counter-clockwise about the centre
    mirror: bool = False        # x to -x about the centre, before turning

    @property
    def box(self):
        return self.x, self.y, self.x + self.outline.width, self.y + self.outline.height

    def _turn(self, x, y):
        if self.mirror:
            x = -x
        for _ in range(self.turns % 4):
            x, y = -y, x
        return x, y

    def ports(self, name=None):
        """(port, side, point) in the block frame."""
        found = []
        for port in self.outline.ports:
            if name is not None and port.name != name:
                continue
            cx, cy = self.outline.width / 2, self.outline.height / 2
            x, y = self._turn(port.point[0] - cx, port.point[1] - cy)
            side = port.side
            if side in VECTORS:
                vector = self._turn(*VECTORS[side])
                side = next(key for key, value in VECTORS.items() if value == vector)
            found.append((port, side, (round(self.x + cx + x), round(self.y + cy + y))))
        if name is not None and not found:
            raise FloorplanError(f"{self.outline.name} has no port {name}")
        return found

    def port(self, name):
        found = self.ports(name)
        if len(found) != 1:
            raise FloorplanError(f"{self.outline.name} has {len(found)} ports named {name}")
        return found[0]


def bounding_box(boxes):
    boxes = list(boxes)
    if not boxes:
        raise FloorplanError("nothing placed")
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def check_apart(placed):
    """Refuse outlines that overlap."""
    items = list(placed)
    for i, first in enumerate(items):
        for second in items[i + 1:]:
            a, b = first.box, second.box
            if a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]:
                raise FloorplanError(f"{first.outline.name} {_box_um(a)} overlaps {second.outline.name} {_box_um(b)}")


def _box_um(box):
    return "(" + ", ".join(_um(v) for v in box) + ") µm"


def route_box(route):
    half = route.width // 2
    xs = [p[0] for p in route.points]
    ys = [p[1] for p in route.points]
    return min(xs) - half, min(ys) - half, max(xs) + half, max(ys) + half


# ARRANGEMENT
# irpf input, ring track, turn (+1 counter-clockwise) from dqmix on the irpf's left side
IF_RING = (("in1", 1, -1), ("in2", 0, -1), ("in3", 0, 1), ("in0", 1, 1))
# qgen inputs from Cin, net, Cin port, qgen pin, turn; outputs to rfbuf, rfbuf port, qgen pin, turn
QGEN_TURNS, QGEN_MIRROR = 3, False
QGEN_IN = (("rf_p", "p", "in0", -1), ("rf_p", "p", "in1", -1), ("rf_n", "n", "in2", 1), ("rf_n", "n", "in3", 1))
QGEN_OUT = (("b0", "out0", 1), ("b1", "out1", 1), ("b2", "out2", -1), ("b3", "out3", -1))
RFBUF_BASES = ("b1", "b3", "b0", "b2")     # left to right, the Q pair then the I pair
STEP = compiler.PLACE_STEP


@dataclass
class Floorplan:
    name: str
    placed: dict                # part name to Placed
    routes: list
    pins: list                  # (block port, side, point, route name)
    box: tuple
    facts: dict
    links: list = field(default_factory=list)

    @property
    def um2(self):
        x1, y1, x2, y2 = self.box
        return (x2 - x1) * (y2 - y1) / 1e6


def _grown(box, widths):
    x1, y1, x2, y2 = box
    return x1 - widths["left"], y1 - widths["bottom"], x2 + widths["right"], y2 + widths["top"]


def reshape(outline, width):
    """An estimated outline of the same area at another width."""
    height = _snap(outline.width * outline.height / width)
    ports = []
    for port in outline.ports:
        x, y = port.point
        x = round(x * width / outline.width)
        y = round(y * height / outline.height)
        ports.append(replace(port, point=(x, y)))
    return replace(outline, width=width, height=height, ports=tuple(ports))


def _buffer_place(outline, start, strip, column_a, column_b, above_b):
    """rfbuf at the width that keeps its top lowest: over column A alone, or over both and above Cac."""
    widest = outline.width * outline.height // outline.facts["lowest"]
    best = None
    for width in range(outline.width, min(widest, column_b - start) + 1, STEP):
        shaped = reshape(outline, width)
        y = strip if start + width <= column_a else max(strip, above_b)
        if best is None or y + shaped.height < best.box[3]:
            best = Placed(shaped, start, y)
    if best is None:
        raise FloorplanError("rfbuf does not fit above qgen")
    return best


def _ring_routes(cell, specs):
    """Ring routes from (name, net, start, start part.port, pin, turn, entry side); the shortest take the inner tracks."""
    trial = []
    for name, net, start, origin, pin, turn, entry in specs:
        _, side, point = cell.port(pin)
        points = around(cell.box, 0, entry, start, side, point, turn)
        trial.append((Route(name, net, origin, f"{cell.outline.name}.{pin}", SIGNAL_LAYER, TRACK, points).length,
                      name, net, start, origin, pin, turn, entry, side, point))
    routes, tracks = [], {}
    for _, name, net, start, origin, pin, turn, entry, side, point in sorted(trial):
        for track in range(16):
            route = Route(name, net, origin, f"{cell.outline.name}.{pin}", SIGNAL_LAYER, TRACK,
                          around(cell.box, track, entry, start, side, point, turn))
            if not overlaps(routes + [route]):
                break
        else:
            raise FloorplanError(f"no free ring track for {name}")
        routes.append(route)
        tracks[name] = track
    return routes, tracks


def ring_use(box, routes, tracks):
    """Tracks each side of a cell carries."""
    used = dict.fromkeys(SIDES, 0)
    for route in routes:
        rect = ring(box, tracks[route.name])
        for (x1, y1), (x2, y2) in _segments(route):
            for side, on in (("left", x1 == x2 == rect[0]), ("right", x1 == x2 == rect[2]),
                             ("bottom", y1 == y2 == rect[1]), ("top", y1 == y2 == rect[3])):
                if on:
                    used[side] = max(used[side], tracks[route.name] + 1)
    return used


def _ring_width(tracks):
    return CLEAR + tracks * PITCH if tracks else 0


def arrange(name, cells, parts):
    """The block's floorplan from the outlines of its parts."""
    irpf, qgen = cells["irpf"], cells["qgen"]
    dqmix, lochain, cac, bias_mix = parts["dqmix"], parts["lochain"], parts["Cac"], parts["bias_mix"]
    cin, bias_in, bias_feed = parts["Cin"], parts["bias_in"], parts["bias_feed"]

    # IF RING
    # dqmix faces the irpf's left side, and two tracks a side carry the four routes round the cell
    ring_side = _ring_width(2)
    cell_x, cell_y = 0, ring_side
    filter_cell = Placed(irpf, cell_x, cell_y)
    entry_x = cell_x - _ring_width(2)
    port_offsets = {port.name: port.point[1] - dqmix.height // 2 for port in dqmix.ports if port.side == "right"}

    def if_routes(centre, x):
        found = []
        for pin, track, turn in IF_RING:
            port = f"if{pin[2:]}"
            _, side, point = filter_cell.port(pin)
            points = around(filter_cell.box, track, "left", (x, centre + port_offsets[port]), side, point, turn)
            found.append(Route(port, port, f"dqmix.{port}", f"irpf.{pin}", SIGNAL_LAYER, TRACK, points))
        return found

    lowest = lochain.height + GAP + dqmix.height // 2
    highest = cell_y + irpf.height - dqmix.height // 2
    if highest < lowest:
        raise FloorplanError("dqmix and lochain do not fit beside the irpf")
    centre = min(range(lowest - lowest % STEP + STEP, highest, STEP),
                 key=lambda y: (matched_length(r.length for r in if_routes(y, entry_x)), y))

    # The two routes that end nearest dqmix are folded in a band beside the tracks, under the lane that
    # takes out2 round to the top edge.
    short = if_routes(centre, entry_x)
    longest = matched_length(r.length for r in short)
    extra = sum(longest - r.length for r in short)
    out2 = filter_cell.port("out2")[2]
    band_height = out2[1] - PITCH
    band = max(PITCH, _snap(extra * PITCH / band_height))
    left_width = _ring_width(2) + band
    entry_x = cell_x - left_width
    if_ring = if_routes(centre, entry_x)

    # COLUMN B
    column_right = entry_x
    mixer = Placed(dqmix, column_right - dqmix.width, centre - dqmix.height // 2)
    chain = Placed(lochain, mixer.x + (dqmix.width - lochain.width) // 2, mixer.y - GAP - lochain.height)
    mix_bias = Placed(bias_mix, mixer.x + dqmix.width // 2 - 2 * PITCH - bias_mix.width, mixer.y + dqmix.height + GAP)
    coupling = Placed(cac, column_right - cac.width, mix_bias.y + bias_mix.height + GAP)
    column_left = min(p.x for p in (mixer, chain, mix_bias, coupling))

    # COLUMN A
    # Cin sits under qgen and rfbuf over it, so the inputs and the outputs enter the ring from opposite sides.
    def qgen_routes(generator, inputs, buffer_cell):
        specs = []
        for net, port, pin, turn in QGEN_IN:
            _, _, start = inputs.port(port)
            specs.append((f"{net}_{pin}", net, start, f"Cin.{port}", pin, turn, "bottom"))
        for port, pin, turn in QGEN_OUT:
            _, _, start = buffer_cell.port(port)
            specs.append((f"q{pin[3:]}", f"q{pin[3:]}", start, f"rfbuf.{port}", pin, turn, "top"))
        return _ring_routes(generator, specs)

    widths = dict.fromkeys(SIDES, _ring_width(4))
    for _ in range(4):
        right = column_left - GAP
        left = right - widths["right"] - qgen.width - widths["left"]
        inputs = Placed(cin, left, 0)
        in_bias = Placed(bias_in, inputs.box[2] + GAP, 0)
        generator = Placed(qgen, left + widths["left"], inputs.box[3] + GAP + widths["bottom"], QGEN_TURNS, QGEN_MIRROR)
        strip = generator.y + qgen.height + widths["top"] + GAP
        feed = Placed(bias_feed, left, strip)
        amplifier = _buffer_place(parts["rfbuf"], feed.box[2] + GAP, strip, right, column_right, coupling.box[3] + GAP)
        routes, tracks = qgen_routes(generator, inputs, amplifier)
        used = {side: _ring_width(count) for side, count in ring_use(generator.box, routes, tracks).items()}
        if used == widths:
            break
        widths = used
    else:
        raise FloorplanError("the qgen ring did not settle")

    placed = {p.outline.name: p for p in (filter_cell, mixer, chain, mix_bias, coupling, generator, inputs,
                                          in_bias, feed, amplifier)}
    check_apart(placed.values())

    # BLOCK PINS AND IF OUTPUTS
    filter_ring = _grown(filter_cell.box, {"left": left_width, "right": ring_side, "bottom": ring_side, "top": ring_side})
    core = bounding_box([p.box for p in placed.values()] + [route_box(r) for r in routes + if_ring] +
                        [filter_ring, _grown(generator.box, widths)])
    x1, y1, x2, y2 = core
    lane = cell_x - _ring_width(2) - band // 2
    outputs = []
    for pin, net, side in (("out0", "if_ip", "right"), ("out1", "if_qp", "top"), ("out2", "if_in", "top"),
                           ("out3", "if_qn", "bottom")):
        _, _, (x, y) = filter_cell.port(pin)
        # the wire ends flush with the block edge
        inset = TRACK // 2
        if pin == "out2":
            points = ((x, y), (lane, y), (lane, y2 - inset))
        else:
            points = ((x, y), {"right": (x2 - inset, y), "top": (x, y2 - inset), "bottom": (x, y1 + inset)}[side])
        outputs.append(Route(f"{net}", net, f"irpf.{pin}", net, SIGNAL_LAYER, TRACK, points))

    pins = []
    for port, net in (("rf_p", "rf_p"), ("rf_n", "rf_n")):
        _, _, (x, y) = inputs.port(port)
        pins.append((net, "left", (x1, y), f"Cin.{port}"))
    _, _, (x, y) = chain.port("clk")
    pins.append(("clk", "bottom", (x, y1), "lochain.clk"))
    for route, side in zip(outputs, ("right", "top", "top", "bottom")):
        x, y = route.points[-1]
        pins.append((route.net, side, {"right": (x2, y), "top": (x, y2), "bottom": (x, y1)}[side], route.start))
    _, _, (x, y) = chain.port("vdd")
    pins.append(("vdd", "bottom", (x, y1), "lochain.vdd"))
    _, _, (x, y) = amplifier.port("vddbuf")
    pins.append(("vddbuf", "top", (x, y2), "rfbuf.vddbuf"))
    pins.append(("vss", "left", (x1, generator.y + qgen.height // 2), "the vss grid"))

    # SHORT ROUTES
    # named for the ports table only, without points
    links = [Route(f"{net}_in", net, net, f"Cin.{net}", SIGNAL_LAYER, TRACK, ()) for net in ("rf_p", "rf_n")]
    links += [Route(f"c{k}", f"c{k}", f"rfbuf.c{k}", f"Cac.in{k}", SIGNAL_LAYER, TRACK, ()) for k in range(4)]
    links += [Route(f"rf{k}", f"rf{k}", f"Cac.out{k}", f"dqmix.rf{k}", SIGNAL_LAYER, TRACK, ()) for k in range(4)]
    links += [Route(f"bias_rf{k}", f"rf{k}", f"bias_mix.rf{k}", f"dqmix.rf{k}", "Metal1", TRACK, ()) for k in range(4)]
    links += [Route(f"lo{k}", f"lo{k}", f"lochain.lo{k}", f"dqmix.lo{k}", LO_LAYER, LO_WIDTH, ()) for k in range(4)]
    links += [Route("clk", "clk", "clk", "lochain.clk", LO_LAYER, LO_WIDTH, ()),
              Route("vdd", "vdd", "vdd", "lochain.vdd", SUPPLY_LAYER, SUPPLY_WIDTH, ()),
              Route("vddbuf", "vddbuf", "vddbuf", "rfbuf.vddbuf", SUPPLY_LAYER, SUPPLY_WIDTH, ()),
              Route("bias_p", "rf_p", "bias_in.p", "Cin.p", "Metal1", TRACK, ()),
              Route("bias_n", "rf_n", "bias_in.n", "Cin.n", "Metal1", TRACK, ()),
              Route("replica", "replica", "rfbuf.node", "bias_in.node", "Metal2", TRACK, ()),
              Route("feed", "replica", "rfbuf.node", "bias_feed.node", "Metal2", TRACK, ()),
              Route("feed_base", "replica_base", "bias_feed.base", "rfbuf.base", "Metal1", TRACK, ()),
              Route("mixer_bias", "mixer_bias", "the mixer bias level", "bias_mix.bias", "Metal2", TRACK, ())]
    links.append(Route("vss", "vss", "vss", "the vss grid", SUPPLY_LAYER, SUPPLY_WIDTH, ()))
    for cell in (filter_cell, generator):
        port, _, _ = cell.ports("vss")[0]
        links.append(Route(f"{cell.outline.name}_vss", "vss", "the vss grid", f"{cell.outline.name}.vss", port.layer,
                           port.width, ()))

    box = bounding_box([core] + [route_box(r) for r in outputs])
    facts = {"centre": centre, "band": band, "qgen_ring": widths, "irpf_left": left_width,
             "if_lengths": {r.name: r.length for r in if_ring}, "qgen_tracks": tracks}
    return Floorplan(name, placed, if_ring + outputs + routes, pins, box, facts, links)


# STUDY
@dataclass
class Study:
    design: str                 # description file name
    cells: dict                 # drawn polyphase cells
    budget_cells: dict
    parts: dict                 # estimated outlines
    plans: dict                 # drawn, budget and lever floorplans
    cac_plain: Outline


def study(description_path, build):
    design = description.load(description_path)
    mixer, section, coupling = design.chain()
    cells = {name: drawn(build, name) for name in ("irpf", "qgen")}
    budgets = {item.part: item.um2 for item in PLAN}
    at = {name: at_budget(cell, budgets[name]) for name, cell in cells.items()}
    bias_in, bias_mix, bias_feed = bias_groups(section, coupling)
    parts = {"Cin": coupling_caps(coupling), "Cac": buffer_caps(coupling), "bias_in": bias_in,
             "bias_mix": bias_mix, "bias_feed": bias_feed, "dqmix": switches(mixer), "lochain": lo_chain(),
             "rfbuf": buffer_cell(section)}
    plain = buffer_caps(coupling, ring=False)
    plans = {"drawn": arrange("as drawn", cells, parts), "budget": arrange("at budget", at, parts)}
    if plans["budget"].um2 > TARGET_UM2:
        plans["lever"] = arrange("at budget, Cac without its ring", at, {**parts, "Cac": plain})
    return Study(Path(description_path).name, cells, at, parts, plans, plain)


# NOTE
def _area(um2):
    return f"{um2:,.0f}"


def _size(outline):
    return f"{_um(outline.width)} × {_um(outline.height)}"


def _place(plan, name):
    x, y = plan.placed[name].x - plan.box[0], plan.placed[name].y - plan.box[1]
    return f"{_um(x)}, {_um(y)}"


def _box_size(box):
    return f"{_um(box[2] - box[0])} × {_um(box[3] - box[1])}"


def _ring_sets(plan):
    """The matched sets of ring routes: name, routes."""
    return [("IF, dqmix to irpf", [r for r in plan.routes if r.start.startswith("dqmix.")]),
            ("RF, Cin to qgen", [r for r in plan.routes if r.start.startswith("Cin.")]),
            ("qgen to rfbuf", [r for r in plan.routes if r.start.startswith("rfbuf.")])]


def area_rows(study, key="drawn"):
    """Part, figure in µm², source, budget and lever of each row of the area table."""
    plan = study.plans[key]
    parts = {name: plan.placed[name].outline for name in plan.placed}
    sets = dict(_ring_sets(plan))
    outputs = [r for r in plan.routes if r.start.startswith("irpf.")]
    other = route_area([r.length for r in sets["RF, Cin to qgen"]]) + route_area([r.length for r in sets["qgen to rfbuf"]]) \
        + sum(r.length for r in outputs) * PITCH / 1e6
    figures = {
        "irpf": (parts["irpf"].um2, parts["irpf"].source),
        "qgen": (parts["qgen"].um2, parts["qgen"].source),
        "Cin": (parts["Cin"].um2, "estimated"),
        "Cac": (parts["Cac"].um2, "estimated"),
        "bias resistors": (sum(parts[n].um2 for n in ("bias_in", "bias_mix", "bias_feed")), "estimated"),
        "dqmix": (parts["dqmix"].um2, "estimated"),
        "lochain": (parts["lochain"].um2, "estimated"),
        "rfbuf": (parts["rfbuf"].um2, "estimated"),
        "IF routes": (route_area([r.length for r in sets["IF, dqmix to irpf"]]), "estimated"),
        "other routing": (other, "estimated"),
    }
    if set(figures) != {item.part for item in PLAN}:
        raise FloorplanError("the area table and the plan's budget name different parts")
    return [(item.part, *figures[item.part], item.um2, item.lever) for item in PLAN]


def polyphase_rows(study):
    rows = []
    for name in ("irpf", "qgen"):
        cell = study.cells[name]
        extent = cell.facts["cap_extent"]
        budget = next(item.um2 for item in PLAN if item.part == name)
        allowed = allowed_depth(budget, extent)
        rows.append((name, cell.width, extent, strip_depth(cell.width, extent), allowed, PLAN_STRIP_UM[name]))
    return rows


def _ring_tracks(widths):
    counts = sorted({(width - CLEAR) // PITCH for width in widths.values()})
    return " to ".join(str(count) for count in (counts[0], counts[-1])) if len(counts) > 1 else str(counts[0])


def _route_table(study):
    rows = []
    at_budget_sets = dict(_ring_sets(study.plans["budget"]))
    for label, drawn_set in _ring_sets(study.plans["drawn"]):
        budget_set = {r.name: r for r in at_budget_sets[label]}
        for route in sorted(drawn_set, key=lambda r: r.end):
            rows.append([label, route.start, route.end, _um(route.length), _um(budget_set[route.name].length)])
        rows.append([label, "matched", "", _um(matched_length(r.length for r in drawn_set)),
                     _um(matched_length(r.length for r in budget_set.values()))])
    return rows


def _qgen_crossings(plan):
    sets = dict(_ring_sets(plan))
    names = {r.name for r in sets["RF, Cin to qgen"] + sets["qgen to rfbuf"]}
    return [c for c in crossings(plan.routes) if c[0] in names and c[1] in names]


def _patches(plan, names):
    """vss patches each route of a set passes where another net crosses it."""
    count = dict.fromkeys(names, 0)
    for first, second, _ in crossings(plan.routes):
        for name in (first, second):
            if name in count:
                count[name] += 1
    return count


def _met(found):
    """The far ends of the routes meeting a port, grouped by layer and width."""
    groups = {}
    for other, route in found:
        groups.setdefault((route.layer, route.width), set()).add(other)
    return ", ".join(f"{' and '.join(sorted(others))} ({layer}, {_um(width)} µm)"
                     for (layer, width), others in sorted(groups.items()))


def port_rows(study):
    plan = study.plans["drawn"]
    pins = {net for net, _, _, _ in plan.pins}
    meets = {}
    for route in plan.routes + plan.links:
        start, end = (f"block {name}" if name in pins else name for name in (route.start, route.end))
        meets.setdefault(end, []).append((start, route))
        meets.setdefault(start, []).append((end, route))
    rows = []
    for net, side, _, _ in plan.pins:
        found = meets.get(f"block {net}")
        if not found:
            raise FloorplanError(f"no route meets the block pin {net}")
        rows.append(["block", net, side, _met(found)])
    order = ("Cin", "bias_in", "qgen", "rfbuf", "bias_feed", "Cac", "bias_mix", "dqmix", "lochain", "irpf")
    for name in order:
        placed = plan.placed[name]
        seen = set()
        for port, side, _ in placed.ports():
            if port.name in seen:
                continue
            seen.add(port.name)
            found = meets.get(f"{name}.{port.name}")
            if not found:
                raise FloorplanError(f"no route meets {name}.{port.name}")
            count = len(placed.ports(port.name))
            label = port.name if count == 1 else f"{port.name} ({count} pads)"
            if placed.turns % 4 or placed.mirror:
                side = f"{side} ({port.side} in the record)"
            rows.append([name, label, side, _met(found)])
    return rows


def render(study):
    drawn_plan, budget_plan = study.plans["drawn"], study.plans["budget"]
    lever = study.plans.get("lever")
    rows = area_rows(study)
    total = sum(row[1] for row in rows)
    rf_pin = next(point for net, _, point, _ in drawn_plan.pins if net == "rf_p")
    clock = next(point for net, _, point, _ in drawn_plan.pins if net == "clk")
    apart = abs(rf_pin[0] - clock[0]) + abs(rf_pin[1] - clock[1])
    command = f"python3 -m sonnet_quad.analysis.floorplan designs/{study.design} build doc/floorplan.rst --png doc/floorplan.png"

    lines = [
        ".. Generated by sonnet_quad/analysis/floorplan.py; edit the generator, not this file.",
        "",
        "Down-converter floorplan",
        "========================",
        "",
        "The block is placed in three columns that follow the signal from left to right. The first holds "
        "``qgen`` with ``Cin`` below it and ``rfbuf`` above it, so the RF inputs enter the ring round ``qgen`` "
        "from below and its four outputs leave it from above. The middle column holds ``Cac``, the mixer bias "
        "resistors, ``dqmix`` and ``lochain`` from the top down, and ``dqmix`` faces the left side of ``irpf``, "
        "which fills the third column. The RF pins are on the left edge beside ``Cin`` and the clock enters "
        f"under ``lochain`` on the bottom edge, {_um(apart)} µm away along the edges. ``lochain`` sits directly "
        "under ``dqmix``, so its four drivers end at one height under the LO tree. Each group of bias "
        "resistors sits beside the nodes it biases: the RF pins, the mixer RF nodes and the replica in ``rfbuf``.",
        "",
        f"Every figure below was printed by ``{command}`` from the cells built into ``build/``. The drawn "
        "cells take their outline from the bounding box of the top cell in their GDS, which agrees with "
        "``half_size_nm`` of each record, and their ports from the record. The other parts are estimated from "
        "the description and the kit as listed under Estimates.",
        "",
        ".. figure:: floorplan.png",
        "",
        "   The block as drawn today (left) and with the polyphase cells at their budgets (right). Routes are "
        "the matched ring routes and the IF outputs, and the short marks on ``qgen`` and ``irpf`` are their "
        "signal pins.",
        "",
        "Floorplan",
        "---------",
        "",
        "Places are lower left corners in the block frame, whose origin is the lower left corner of the "
        "block's bounding box. The polyphase cells at budget keep their capacitor arrays and take the strip "
        "depth that their budgets allow, with the pins at the same fraction of the side.",
        "",
    ]
    table = []
    for name in ("Cin", "bias_in", "qgen", "bias_feed", "rfbuf", "Cac", "bias_mix", "dqmix", "lochain", "irpf"):
        table.append([f"``{name}``", drawn_plan.placed[name].outline.source, _size(drawn_plan.placed[name].outline),
                      _place(drawn_plan, name), _size(budget_plan.placed[name].outline), _place(budget_plan, name)])
    table.append(["block", "bounding box", _box_size(drawn_plan.box), "0.0, 0.0", _box_size(budget_plan.box), "0.0, 0.0"])
    lines += _table(["part", "outline", "as drawn (µm)", "place as drawn (µm)", "at budget (µm)",
                     "place at budget (µm)"], table)
    turn = {0: "unturned", 1: "turned a quarter counter-clockwise", 2: "turned half round",
            3: "turned a quarter clockwise"}[QGEN_TURNS % 4]
    lines += [
        "",
        f"``qgen`` is placed {turn}{', mirrored' if QGEN_MIRROR else ''} and ``irpf`` unturned. ``rfbuf`` "
        "keeps its estimated area and takes the width that keeps the block lowest, at least as high as one row "
        f"each of header, npn rings, mirror units and rppd ({_um(study.parts['rfbuf'].facts['lowest'])} µm). That "
        f"makes it {_size(drawn_plan.placed['rfbuf'].outline)} µm as drawn and "
        f"{_size(budget_plan.placed['rfbuf'].outline)} µm at budget.",
        "",
        "Estimates",
        "---------",
        "",
    ]
    for name in ("Cin", "Cac", "bias_in", "bias_mix", "bias_feed", "dqmix", "lochain", "rfbuf"):
        outline = drawn_plan.placed[name].outline
        lines.append(f"- ``{name}``, {_area(outline.um2)} µm²: {outline.basis}.")
    lines += [
        "",
        "The bias resistor bodies come from ``kit.rhigh_length`` at 1 µm and the outlines from the kit's rhigh "
        "PCell. The transistor footprints are the kit's PCells and standard-cell LEF, and the counts come from its CDL.",
        "",
        "Polyphase cells",
        "---------------",
        "",
        "A polyphase cell measures (a + 2d)², where a is the width of its capacitor array (``cap_extent_nm`` of "
        "the record) and d the depth of the strip of lanes, tracks and resistor band on each side.",
        "",
    ]
    poly = [[f"``{name}``", _um(side), _area(side * side / 1e6), _um(extent), _um(depth), _um(allowed), f"{plan_d:g}"]
            for name, side, extent, depth, allowed, plan_d in polyphase_rows(study)]
    lines += _table(["cell", "side (µm)", "area (µm²)", "a (µm)", "d drawn (µm)", "d the budget allows (µm)",
                     "d in the plan (µm)"], poly)
    lines += [""]

    # ROUTES
    sets = dict(_ring_sets(drawn_plan))
    if_set = sets["IF, dqmix to irpf"]
    if_budget = dict(_ring_sets(budget_plan))["IF, dqmix to irpf"]
    longest = matched_length(r.length for r in if_set)
    longest_budget = matched_length(r.length for r in if_budget)
    patches = _patches(drawn_plan, [r.name for r in if_set])
    outputs = [r for r in drawn_plan.routes if r.start.startswith("irpf.")]
    crossed_outputs = {name for pair in crossings(drawn_plan.routes) for name in pair[:2]} & {r.name for r in outputs}
    qgen_crossings = _qgen_crossings(drawn_plan)
    lines += [
        "Routes",
        "------",
        "",
        "The IF outputs of ``dqmix`` enter a ring of two tracks round ``irpf``. Two routes turn up its left "
        "side, to in2 on that side and round the upper corner to in1, and two turn down, round the lower corner "
        "to in3 and along the whole bottom and up the right side to in0. Every route is "
        f"Metal3, {_um(TRACK)} µm wide between ``vss`` shields on a {_um(PITCH)} µm pitch, as the tracks inside "
        f"the polyphase cells. ``dqmix`` is placed at the height that makes the longest route shortest, and all "
        f"four are drawn to that length, {_um(longest)} µm as drawn and {_um(longest_budget)} µm at budget. The "
        f"two short routes are folded in a band of {_um(drawn_plan.facts['band'])} µm beside the tracks. The set "
        f"takes 4 × {_um(longest)} µm × {_um(PITCH)} µm = {_area(route_area([r.length for r in if_set]))} µm² as "
        f"drawn and {_area(route_area([r.length for r in if_budget]))} µm² at budget.",
        "",
        f"The ``irpf`` outputs sit beside its inputs, so {len(crossed_outputs)} of the four IF outputs cross the "
        "input ring on their way to the block edge. Each crossing drops the output to Metal1 under a Metal2 "
        f"``vss`` patch, as inside the cells. The input routes pass {', '.join(str(patches[r.name]) for r in sorted(if_set, key=lambda r: r.name))} "
        f"such patches ({', '.join(r.name for r in sorted(if_set, key=lambda r: r.name))}), and dummy patches bring "
        f"each to {max(patches.values())} so the four keep the same neighbours.",
        "",
        "The inputs and outputs of ``qgen`` alternate round its four sides in the same way, and each RF pin "
        "drives two inputs on neighbouring sides with an output between them. Its four inputs and its four "
        "outputs are therefore matched in sets as well, in a ring of "
        f"{_ring_tracks(drawn_plan.facts['qgen_ring'])} tracks a side. With the inputs entering from below and "
        f"the outputs from above, the two sets cross {len(qgen_crossings)} times as drawn and "
        f"{len(_qgen_crossings(budget_plan))} times at budget, each crossing made the same way.",
        "",
    ]
    lines += _table(["set", "from", "to", "as drawn (µm)", "at budget (µm)"], _route_table(study))
    lines += ["", "Ports", "-----", "",
              "Every signal route is Metal3 at the width of the polyphase pins. The ``vss`` pads of the polyphase "
              "cells lie inside them, and the layer given is the lowest metal with nothing drawn over the pad.", ""]
    lines += _table(["part", "port", "side", "route (from or to, layer, width)"], port_rows(study))

    # AREA
    lines += ["", "Area", "----", "",
              "Signoff measures the block's bounding box, so the table gives the sum of the parts and the box "
              "apart. Other routing counts the two ``qgen`` sets and the IF outputs at one track's pitch.", ""]
    table = [[part, f"{_area(um2)} ({source})", _area(budget), lever] for part, um2, source, budget, lever in rows]
    table.append(["sum of the parts", _area(total), _area(plan_total()), f"{_area(PLAN_BEFORE_UM2)} estimated before"])
    table.append(["bounding box", _area(drawn_plan.um2), _area(TARGET_UM2), f"the row allows {_area(ROW_UM2)}"])
    lines += _table(["part", "measured or estimated (µm²)", "budget (µm²)", "lever"], table)

    # CLOSURE
    budget_rows = {part: um2 for part, um2, _, _, _ in area_rows(study, "budget")}
    budget_total = sum(budget_rows.values())
    irpf_cut = study.cells["irpf"].um2 - study.budget_cells["irpf"].um2
    qgen_cut = study.cells["qgen"].um2 - study.budget_cells["qgen"].um2
    lines += [
        "",
        "Closure",
        "-------",
        "",
        f"As drawn, the box is {_box_size(drawn_plan.box)} µm, {_area(drawn_plan.um2)} µm², which is "
        f"{_against(drawn_plan.um2, TARGET_UM2)} the plan's {_area(TARGET_UM2)} µm² and "
        f"{_against(drawn_plan.um2, ROW_UM2)} the row. "
        + (f"Both polyphase cells are drawn inside their budgets (``irpf`` {_area(study.cells['irpf'].um2)} against "
           f"{_area(budgets_of(study)['irpf'])} µm², ``qgen`` {_area(study.cells['qgen'].um2)} against "
           f"{_area(budgets_of(study)['qgen'])} µm²), so they keep their drawn outlines at budget."
           if irpf_cut <= 0 and qgen_cut <= 0 else
           f"The lever is the compact redraw of the polyphase cells. "
           f"``irpf`` at {_area(study.budget_cells['irpf'].um2)} µm² and ``qgen`` at "
           f"{_area(study.budget_cells['qgen'].um2)} µm² take {_area(irpf_cut)} and {_area(qgen_cut)} µm² off the "
           f"parts, and the box becomes {_box_size(budget_plan.box)} µm, {_area(budget_plan.um2)} µm²."),
        "",
    ]
    if lever is None:
        lines += [f"With the polyphase cells at their budgets the box closes with {_area(TARGET_UM2 - budget_plan.um2)} µm² "
                  f"to spare against the plan, and the parts sum to {_area(budget_total)} µm².", ""]
    else:
        column = study.parts["Cac"].width - max(study.cac_plain.width, study.parts["dqmix"].width)
        lines += [
            f"That leaves {_area(budget_plan.um2 - TARGET_UM2)} µm² over the plan. The parts then sum to "
            f"{_area(budget_total)} µm² against the plan's {_area(plan_total())} µm², with the IF routes at "
            f"{_area(budget_rows['IF routes'])} and the other routing at {_area(budget_rows['other routing'])} µm², "
            f"and the box holds {_area(budget_plan.um2 - budget_total)} µm² that no part or modelled route fills. "
            "``Cac`` sets the width of the "
            f"middle column, because its dummy ring makes it {_um(study.parts['Cac'].width)} µm wide against "
            f"{_um(study.parts['dqmix'].width)} µm for ``dqmix``, and it is "
            f"{_area(study.parts['Cac'].um2 - next(item.um2 for item in PLAN if item.part == 'Cac'))} µm² over its "
            f"budget. Four single {_um(study.cac_plain.facts['side'])} µm cmim of "
            f"{study.cac_plain.facts['pf']:g} pF, 2 × 2 on the cmim array's pitch, take "
            f"{_area(study.cac_plain.um2)} µm², so the column narrows by {_um(column)} µm and the box becomes "
            f"{_box_size(lever.box)} µm, {_area(lever.um2)} µm², "
            + (f"{_area(TARGET_UM2 - lever.um2)} µm² inside the plan." if lever.um2 <= TARGET_UM2 else
               f"still {_area(lever.um2 - TARGET_UM2)} µm² over the plan.")
            + " The four units then match through their common surroundings instead of a dummy ring.",
            "",
        ]
    return "\n".join(lines).rstrip() + "\n"


def _against(um2, limit):
    """How far an area lies over or inside a limit, in words."""
    return f"{_area(um2 - limit)} µm² over" if um2 > limit else f"{_area(limit - um2)} µm² inside"


def budgets_of(study):
    return {name: next(item.um2 for item in PLAN if item.part == name) for name in ("irpf", "qgen")}


# PICTURE
PICTURE_PX = (1400, 520)
PICTURE_LAYERS = (          # layer, colour, dither pattern (0 solid, 1 hollow), line width
    ((1, 0), 0x3060a0, 1, 2),           # estimated parts
    ((2, 0), 0x202020, 1, 2),           # polyphase cells
    ((3, 0), 0xc02020, 0, 1),           # IF ring
    ((4, 0), 0x2080c0, 0, 1),           # RF into qgen
    ((5, 0), 0x20a040, 0, 1),           # qgen to rfbuf
    ((6, 0), 0xe08000, 0, 1),           # IF outputs
    ((7, 0), 0x000000, 0, 1),           # signal pins
    ((8, 0), 0x909090, 1, 1),           # block box
    ((10, 0), 0x000000, 1, 1),          # names
)
PICTURE_SPACE = 80000
PIN_MARK = 8000


def picture(study, path):
    """The floorplans as drawn and at budget side by side, saved through KLayout's layout view."""
    # Imported here so that the note renders where the klayout module comes without its view.
    try:
        import klayout.lay as klay
    except ImportError as error:
        raise FloorplanError(f"cannot draw the picture: {error}") from None

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("floorplan")
    shift = 0
    for key in ("drawn", "budget"):
        plan = study.plans[key]
        x0, y0 = shift - plan.box[0], -plan.box[1]

        def moved(box):
            return db.Box(box[0] + x0, box[1] + y0, box[2] + x0, box[3] + y0)

        def text(string, x, y, size):
            label = db.Text(string, db.Trans(int(x), int(y)))
            label.size, label.halign, label.valign = size, 1, 1
            top.shapes(layout.layer(10, 0)).insert(label)

        top.shapes(layout.layer(8, 0)).insert(moved(plan.box))
        for name, placed in plan.placed.items():
            drawn_cell = name in ("irpf", "qgen")
            top.shapes(layout.layer(2 if drawn_cell else 1, 0)).insert(moved(placed.box))
            x1, y1, x2, y2 = placed.box
            small = min(x2 - x1, y2 - y1) < 30000
            text(name, (x1 + x2) // 2 + x0, (y1 + y2) // 2 + y0, 24000 if drawn_cell else 6000 if small else 12000)
            if drawn_cell:
                for _, side, (x, y) in placed.ports():
                    if side in VECTORS:
                        top.shapes(layout.layer(7, 0)).insert(db.Box(x + x0 - PIN_MARK // 4, y + y0 - PIN_MARK // 4,
                                                                      x + x0 + PIN_MARK // 4, y + y0 + PIN_MARK // 4))
        for route in plan.routes:
            layer = 3 if route.start.startswith("dqmix.") else 4 if route.start.startswith("Cin.") else \
                5 if route.start.startswith("rfbuf.") else 6
            points = [db.Point(x + x0, y + y0) for x, y in route.points]
            top.shapes(layout.layer(layer, 0)).insert(db.Path(points, route.width))
        x1, y1, x2, y2 = plan.box
        title = f"{plan.name}, {(x2 - x1) / 1000:.1f} x {(y2 - y1) / 1000:.1f} um, {_area(plan.um2)} um2"
        text(title, (plan.box[0] + plan.box[2]) // 2 + x0, plan.box[3] + y0 + 25000, 16000)
        shift += plan.box[2] - plan.box[0] + PICTURE_SPACE

    view = klay.LayoutView()
    view.show_layout(layout, False)
    for name, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-font", "2"),
                        ("apply-text-trans", "true"), ("text-color", "#000000")):
        view.set_config(name, value)
    view.max_hier()
    view.clear_layers()
    for (number, datatype), colour, pattern, width in PICTURE_LAYERS:
        props = klay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}"
        props.fill_color = props.frame_color = colour
        props.dither_pattern = pattern
        props.width = width
        view.insert_layer(view.end_layers(), props)
    box = top.bbox()
    view.zoom_box(db.DBox(box.left * 0.001 - 20, box.bottom * 0.001 - 20, box.right * 0.001 + 20, box.top * 0.001 + 40))
    view.save_image(str(path), *PICTURE_PX)


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sonnet_quad.analysis.floorplan")
    parser.add_argument("description")
    parser.add_argument("build", help="folder holding cells/ and gds/")
    parser.add_argument("output")
    parser.add_argument("--png", help="also write the floorplan picture here")
    args = parser.parse_args(argv)
    try:
        found = study(args.description, args.build)
        text = render(found)
    except (DescriptionError, FloorplanError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    print(f"wrote {args.output}")
    if args.png:
        Path(args.png).parent.mkdir(parents=True, exist_ok=True)
        try:
            picture(found, args.png)
        except FloorplanError as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
        print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
