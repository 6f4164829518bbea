import math
from dataclasses import dataclass

import klayout.db as db

from .. import kit
from .. import layout as lay
from ..circuit import Circuit, Device
from ..primitives import capacitor_array, resistor_array

RES_WIDTH_UM = 3.0          # rppd unit width; 4 units make a 31 um2 arm
PHASES = 4

# BAND GEOMETRY (nm)
TRACK_WIDTH = 800
TRACK_PITCH = 1500
TRACK_TOP = 3500            # cap array edge to the first track
LANE_PITCH = 4000
LANE_WIDTH = 2000
FAN_PITCH = 700
ARRAY_GAP = 3000            # between the two resistor arrays of a band
EDGE = 600                  # outline margin


def node(phase, stage, stages):
    phase %= PHASES
    if stage == 0:
        return f"in{phase}"
    if stage == stages:
        return f"out{phase}"
    return f"n{phase}_{stage}"


def ports():
    return [f"in{k}" for k in range(PHASES)] + [f"out{k}" for k in range(PHASES)] + ["vss"]


@dataclass
class Units:
    res_w: float
    res_l: float
    cap_side: float
    r_ohm: float
    c_ff: float


def units(section):
    res_l = kit.rppd_length(section.unit_r_ohm, RES_WIDTH_UM)
    side = kit.cmim_side(section.unit_c_ff)
    return Units(RES_WIDTH_UM, res_l, side,
                 kit.rppd_resistance(RES_WIDTH_UM, res_l), kit.cmim_capacitance(side, side))


def realized_poles(section):
    """Pole frequencies in MHz from the drawn unit values at the typical corner."""
    unit = units(section)
    return tuple(1e-6 / (2 * math.pi * r * unit.r_ohm * c * unit.c_ff * 1e-15)
                 for r, c in zip(section.r_units, section.c_units))


# FLOORPLAN
def quadrant_size(section):
    total = sum(section.c_units)
    return math.isqrt(total - 1) + 1


def rotate(site, size, turns):
    i, j = site
    for _ in range(turns % 4):
        i, j = size - 1 - j, i
    return i, j


def fill_order(side):
    """Sites of the lower left quadrant, column by column, the last column running down."""
    order = []
    for column in range(side):
        rows = range(1, side + 1)
        if (side - 1 - column) % 2 == 0:
            rows = reversed(rows)
        order += [(column + 1, row) for row in rows]
    return order


def floorplan(section):
    side = quadrant_size(section)
    size = 2 * side + 2
    assignment = {}
    sites = iter(fill_order(side))
    for stage, count in enumerate(section.c_units, start=1):
        for _ in range(count):
            assignment[next(sites)] = stage
    spares = list(sites)

    # tap unit of each group: its fullest column, one column per group
    taps = {}
    used = set()
    for stage in range(1, section.stages + 1):
        own = [s for s, g in assignment.items() if g == stage]
        columns = sorted({i for i, _ in own}, key=lambda i: (-sum(1 for s in own if s[0] == i), -i))
        column = next((i for i in columns if i not in used), None)
        if column is None:
            raise ValueError(f"{section.name}: no free tap column for stage {stage}")
        used.add(column)
        taps[stage] = min((s for s in own if s[0] == column), key=lambda s: s[1])
    lanes = {stage: rank for rank, stage in enumerate(sorted(taps, key=lambda s: taps[s][0]))}
    return side, size, assignment, spares, taps, lanes


def phase_of(quadrant, sense):
    return quadrant % PHASES if sense == "lead" else (-quadrant) % PHASES


# CIRCUIT
def circuit(section):
    unit = units(section)
    stages = section.stages
    cell = Circuit(section.name, ports())
    shift = 1 if section.sense == "lead" else -1
    res = {"w": unit.res_w, "l": unit.res_l, "b": 0}
    cap = {"w": unit.cap_side, "l": unit.cap_side}
    halves = [r // 2 for r in section.r_units]
    columns = max(halves) + 2

    for phase in range(PHASES):
        for stage in range(1, stages + 1):
            mid = f"m{phase}_{stage}"
            ends = {"a": (node(phase, stage - 1, stages), mid), "b": (mid, node(phase, stage, stages))}
            for half, (first, last) in ends.items():
                count = halves[stage - 1]
                chain = [first] + [f"{half}{phase}_{stage}_{i}" for i in range(1, count)] + [last]
                for i in range(count):
                    cell.add(Device(f"R{phase}_{stage}{half}{i + 1}", "rppd",
                                    (chain[i], chain[i + 1], "vss"), dict(res),
                                    tags={"phase": phase, "stage": stage, "half": half, "index": i + 1}))
            top = node(phase + shift, stage, stages)
            bottom = node(phase, stage - 1, stages)
            for i in range(section.c_units[stage - 1]):
                cell.add(Device(f"C{phase}_{stage}_{i + 1}", "cap_cmim", (top, bottom), dict(cap),
                                tags={"phase": phase, "stage": stage, "index": i + 1}))

        # resistor array dummies
        for half in "ab":
            dummies = columns * (stages + 2) - sum(halves)
            for i in range(dummies):
                cell.add(Device(f"RD{phase}{half}{i + 1}", "rppd", ("vss", "vss", "vss"), dict(res),
                                dummy=True, tags={"phase": phase, "half": half}))

    side, size, assignment, spares, _, _ = floorplan(section)
    for i in range(size * size - PHASES * len(assignment)):
        cell.add(Device(f"CD{i + 1}", "cap_cmim", ("vss", "vss"), dict(cap), dummy=True))
    cell.notes["realized_poles_mhz"] = realized_poles(section)
    cell.notes["sense"] = section.sense
    return cell


def _uniform(devices, model):
    params = {tuple(sorted(d.params.items())) for d in devices if d.model == model}
    if len(params) != 1:
        raise ValueError(f"{model} units are not identical")
    return dict(params.pop())


# LAYOUT
def draw(section, cell_circuit, layout=None):
    layout = layout or lay.new_layout()
    stages = section.stages
    res = _uniform(cell_circuit.devices, "rppd")
    cap = _uniform(cell_circuit.devices, "cap_cmim")
    halves = [r // 2 for r in section.r_units]
    side, size, assignment, _, taps, lanes = floorplan(section)
    top = layout.create_cell(section.name)
    name = section.name

    # capacitor array, built in the lead frame
    groups = {(i, j): capacitor_array.DUMMY for i in range(size) for j in range(size)}
    for quadrant in range(PHASES):
        for site, stage in assignment.items():
            groups[rotate(site, size, quadrant)] = (quadrant, stage)
    caps = capacitor_array.draw(layout, f"carray_{name}", cap["w"], groups)
    array_a = resistor_array.draw(layout, f"rarray_{name}_a", res["w"], res["l"], halves, horizontal=False)
    array_b = resistor_array.draw(layout, f"rarray_{name}_b", res["w"], res["l"], halves, horizontal=True)

    # lag is the mirror image about the y axis, with phase k renamed -k
    frame = lay.Canvas(layout, top, db.Trans(2, True, 0, 0) if section.sense == "lag" else db.Trans())
    frame.place(caps.cell)

    # TRACKS
    edge = caps.extent // 2
    track_y = [-edge - TRACK_TOP - n * TRACK_PITCH for n in range(stages + 1)]
    lane_y = {s: -edge + 1600 + lanes[s] * LANE_PITCH for s in lanes}
    array_top = track_y[-1] - TRACK_WIDTH // 2 - 1500
    half_cell = -array_top + max(array_a.height, array_b.height) + EDGE
    left = -half_cell
    a_x = left + EDGE + 1000 + (stages - 1) * FAN_PITCH + 600 - array_a.outline[0]
    a_y = array_top - array_a.height
    b_x = a_x + array_a.outline[2] + ARRAY_GAP - array_b.outline[0]
    b_y = a_y
    if b_x + array_b.outline[2] + 1000 + stages * FAN_PITCH > edge:
        raise ValueError(f"{name}: resistor band longer than its side")

    for quadrant in range(PHASES):
        phase = phase_of(quadrant, section.sense)
        canvas = frame.moved(db.Trans(quadrant, False, 0, 0))
        reach = {n: [] for n in range(stages + 1)}

        # resistor arrays and their fans
        canvas.place(array_a.cell, a_x, a_y)
        canvas.place(array_b.cell, b_x, b_y)
        for r, (row_a, row_b) in enumerate(zip(array_a.rows, array_b.rows), start=1):
            sx, sy = row_a.start[0] + a_x, row_a.start[1] + a_y
            fan = a_x + array_a.outline[0] - 600 - (stages - r) * FAN_PITCH
            _via_m1_m2(canvas, sx, sy)
            canvas.wire("Metal2", sx, sy, fan, sy, 310)
            canvas.wire("Metal2", fan, sy, fan, track_y[r - 1], 310)
            canvas.centred("Metal2", fan, track_y[r - 1], 310, TRACK_WIDTH)
            lay.via_array(canvas, "Via2", fan, track_y[r - 1], 1, 2)
            reach[r - 1].append(fan)

            ex, ey = row_a.end[0] + a_x, row_a.end[1] + a_y
            tx, ty = row_b.start[0] + b_x, row_b.start[1] + b_y
            middle = (a_x + array_a.outline[2] + b_x + array_b.outline[0]) // 2
            _via_m1_m2(canvas, ex, ey)
            _via_m1_m2(canvas, tx, ty)
            canvas.wire("Metal2", ex, ey, middle, ey, 310)
            canvas.wire("Metal2", middle, ey, middle, ty, 310)
            canvas.wire("Metal2", middle, ty, tx, ty, 310)

            fx, fy = row_b.end[0] + b_x, row_b.end[1] + b_y
            fan = b_x + array_b.outline[2] + 600 + (stages - r) * FAN_PITCH
            _via_m1_m2(canvas, fx, fy)
            canvas.wire("Metal2", fx, fy, fan, fy, 310)
            canvas.wire("Metal2", fan, fy, fan, track_y[r], 310)
            canvas.centred("Metal2", fan, track_y[r], 310, TRACK_WIDTH)
            lay.via_array(canvas, "Via2", fan, track_y[r], 1, 2)
            reach[r].append(fan)

        # cap groups: bottom plates down on Metal4, top plates out on TopMetal2
        for stage, (i, j) in taps.items():
            x, y = caps.centre(i, j)
            lay.via_array(canvas, "Via4", x, y, 2, 2)
            canvas.wire("Metal4", x, y, x, track_y[stage - 1], 1000)
            lay.via_array(canvas, "Via3", x, track_y[stage - 1], 2, 2)
            reach[stage - 1].append(x)

            lay.via_array(canvas, "TopVia2", x, y, 1, 1)
            ly = lane_y[stage]
            land = edge + TRACK_TOP + stage * TRACK_PITCH
            canvas.wire("TopMetal2", x, y, x, ly, LANE_WIDTH)
            canvas.wire("TopMetal2", x, ly, land, ly, LANE_WIDTH)
            lay.stack(canvas, land, ly, "Metal3", "TopMetal2")

        # landings of the previous quadrant's lanes
        for stage in range(1, stages + 1):
            reach[stage].append(lane_y[stage])

        # tracks and pins
        for n in range(stages + 1):
            xs = reach[n]
            start = left if n in (0, stages) else min(xs) - 600
            canvas.box("Metal3", start, track_y[n] - TRACK_WIDTH // 2, max(xs) + 600, track_y[n] + TRACK_WIDTH // 2)
        for n, pin in ((0, f"in{phase}"), (stages, f"out{phase}")):
            y = track_y[n]
            canvas.label("Metal3", pin, left + 400, y,
                         box=(left, y - TRACK_WIDTH // 2, left + 800, y + TRACK_WIDTH // 2))

        # vss: ring to the resistor frames
        ring_x, ring_y = caps.centre(1, 0)
        ring_x += caps.pitch // 2
        tie_x, tie_y = a_x + array_a.tie[0], a_y + array_a.tie[1]
        below = track_y[-1] - 1500
        lay.via_array(canvas, "Via4", ring_x, ring_y, 2, 2)
        canvas.wire("Metal4", ring_x, ring_y, ring_x, below, 1000)
        canvas.wire("Metal4", ring_x, below, tie_x, below, 1000)
        canvas.wire("Metal4", tie_x, below, tie_x, tie_y, 1000)
        lay.stack(canvas, tie_x, tie_y, "Metal1", "Metal4")
        gap_left = a_x + array_a.outline[2] - 400
        gap_right = b_x + array_b.outline[0] + 400
        canvas.box("Metal1", gap_left, a_y, gap_right, a_y + 400)
        canvas.label("Metal1", "vss", tie_x, tie_y - 1500)

    return top, {"half_size_nm": half_cell, "cap_extent_nm": caps.extent, "cap_pitch_nm": caps.pitch,
                 "quadrant_side": side, "array_size": size}


def _via_m1_m2(canvas, x, y):
    lay.via_array(canvas, "Via1", x, y, 1, 1)
    canvas.centred("Metal1", x, y, 310, 310)
    canvas.centred("Metal2", x, y, 450, 450)
