import math
from dataclasses import dataclass

import klayout.db as db

from .. import kit
from .. import layout as lay
from ..circuit import Circuit, Device
from ..primitives import capacitor_array, resistor_array

RES_WIDTH_UM = 3.0          # rppd width of every arm and dummy
PHASES = 4

# BAND GEOMETRY (nm)
TRACK_WIDTH = 3000          # Metal3 node tracks along the cap array
TRACK_PITCH = 4600          # room for a vss shield between neighbouring tracks
SHIELD_WIDTH = 600
PATCH_MARGIN = 1500         # vss patch beyond a crossing fan or tap
TOP_PAD = 6000              # TopMetal2 pad over the tap unit of a top plate group, 3 by 3 TopVia2
LANDING_EXTRA = 2000        # landing stack wider than its lane, for two columns of TopVia2
TRACK_TOP = 7000            # cap array edge to the first track, room for the lanes below the array
LANE_WIDTHS = (4000, 3500, 3000, 2500, 2000)   # TopMetal2 lanes to the next quadrant, widest that fits
LANE_SPACE = 3000            # a landing and the vss patch beside it under the next lane need 2.8 um
TAP_WIDTH = 3000            # Metal4 from each bottom plate group down to its track
FAN_WIDTH = 3000            # Metal2 from the resistor arrays to the tracks
FAN_PITCH = 6000
LINK_PITCH = 4000           # links between arm halves under array a and in the gap to array b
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
    res_l: float                # dummy resistor length, one unit of the description
    cap_side: float
    r_ohm: float
    c_ff: float


def units(section):
    res_l = kit.rppd_length(section.unit_r_ohm, RES_WIDTH_UM)
    side = kit.cmim_side(section.unit_c_ff)
    return Units(RES_WIDTH_UM, res_l, side,
                 kit.rppd_resistance(RES_WIDTH_UM, res_l), kit.cmim_capacitance(side, side))


def half_lengths(section):
    """Body length in um of the one rppd that makes each half-arm, stage by stage."""
    return [kit.rppd_length(count * section.unit_r_ohm / 2, RES_WIDTH_UM) for count in section.r_units]


def arm_resistances(cell):
    """Drawn arm resistance of each stage at the typical corner, from the circuit's phase 0."""
    arms = {}
    for device in cell.devices:
        if device.model == "rppd" and device.tags.get("phase") == 0:
            stage = device.tags["stage"]
            arms[stage] = arms.get(stage, 0.0) + kit.rppd_resistance(device.params["w"], device.params["l"])
    return [arms[stage] for stage in sorted(arms)]


def realized_poles(section, cell):
    """Pole frequencies in MHz of the circuit's arms and cap groups at the typical corner."""
    unit = units(section)
    return tuple(1e-6 / (2 * math.pi * ohm * count * unit.c_ff * 1e-15)
                 for ohm, count in zip(arm_resistances(cell), section.c_units))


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


def _facing_groups_differ(assignment, size):
    """True when a live unit faces a live unit of another quadrant and another stage.

    Such a pair couples nodes of neighbouring phases in different stages, which bypasses
    stages and moves the nulls."""
    grid = {}
    for quadrant in range(PHASES):
        for site, stage in assignment.items():
            grid[rotate(site, size, quadrant)] = (quadrant, stage)
    for (i, j), (quadrant, stage) in grid.items():
        for other in ((i + 1, j), (i, j + 1)):
            if other in grid and grid[other][0] != quadrant and grid[other][1] != stage:
                return True
    return False


def floorplan(section):
    inner = quadrant_size(section)
    for side in (inner, inner + 1):
        size = 2 * side + 2
        assignment = {}
        sites = iter(fill_order(inner))
        for stage, count in enumerate(section.c_units, start=1):
            for _ in range(count):
                assignment[next(sites)] = stage
        if not _facing_groups_differ(assignment, size):
            break
    # with the larger side the outer column and row of each quadrant are dummies
    spares = [site for site in fill_order(side) if site not in assignment]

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
    cap = {"w": unit.cap_side, "l": unit.cap_side}
    lengths = half_lengths(section)

    for phase in range(PHASES):
        for stage in range(1, stages + 1):
            mid = f"m{phase}_{stage}"
            ends = {"a": (node(phase, stage - 1, stages), mid), "b": (mid, node(phase, stage, stages))}
            for half, (first, last) in ends.items():
                cell.add(Device(f"R{phase}_{stage}{half}", "rppd", (first, last, "vss"),
                                {"w": unit.res_w, "l": lengths[stage - 1], "b": 0},
                                tags={"phase": phase, "stage": stage, "half": half}))
            top = node(phase + shift, stage, stages)
            bottom = node(phase, stage - 1, stages)
            for i in range(section.c_units[stage - 1]):
                cell.add(Device(f"C{phase}_{stage}_{i + 1}", "cap_cmim", (top, bottom), dict(cap),
                                tags={"phase": phase, "stage": stage, "index": i + 1}))

    side, size, assignment, spares, _, _ = floorplan(section)
    for i in range(size * size - PHASES * len(assignment)):
        cell.add(Device(f"CD{i + 1}", "cap_cmim", ("vss", "vss"), dict(cap), dummy=True))
    cell.notes["realized_poles_mhz"] = realized_poles(section, cell)
    cell.notes["sense"] = section.sense
    return cell


def _uniform(devices, model):
    params = {tuple(sorted(d.params.items())) for d in devices if d.model == model}
    if len(params) != 1:
        raise ValueError(f"{model} units are not identical")
    return dict(params.pop())


def _half_lengths(cell_circuit, stages):
    """Body length of each stage's half-arms, read from the circuit and checked to agree."""
    lengths = {}
    for device in cell_circuit.devices:
        if device.model == "rppd":
            lengths.setdefault(device.tags["stage"], set()).add((device.params["w"], device.params["l"]))
    if sorted(lengths) != list(range(1, stages + 1)) or any(len(v) != 1 for v in lengths.values()):
        raise ValueError(f"{cell_circuit.name}: half-arms of one stage differ")
    widths = {next(iter(lengths[s]))[0] for s in lengths}
    if len(widths) != 1:
        raise ValueError(f"{cell_circuit.name}: half-arms of more than one width")
    return widths.pop(), [next(iter(lengths[s]))[1] for s in sorted(lengths)]


# LAYOUT
def draw(section, cell_circuit, layout=None):
    layout = layout or lay.new_layout()
    stages = section.stages
    width, lengths = _half_lengths(cell_circuit, stages)
    cap = _uniform(cell_circuit.devices, "cap_cmim")
    side, size, assignment, _, taps, lanes = floorplan(section)
    top = layout.create_cell(section.name)
    name = section.name
    dummy_l = units(section).res_l

    # capacitor array, built in the lead frame
    groups = {(i, j): capacitor_array.DUMMY for i in range(size) for j in range(size)}
    for quadrant in range(PHASES):
        for site, stage in assignment.items():
            groups[rotate(site, size, quadrant)] = (quadrant, stage)
    caps = capacitor_array.draw(layout, f"carray_{name}", cap["w"], groups)
    array_a = resistor_array.draw(layout, f"rarray_{name}_a", width, lengths, dummy_l)
    array_b = resistor_array.draw(layout, f"rarray_{name}_b", width, lengths, dummy_l)

    # lag is the mirror image about the y axis, with phase k renamed -k
    frame = lay.Canvas(layout, top, db.Trans(2, True, 0, 0) if section.sense == "lag" else db.Trans())
    frame.place(caps.cell)

    # TRACKS
    edge = caps.extent // 2
    track_y = [-edge - TRACK_TOP - TRACK_WIDTH // 2 - n * TRACK_PITCH for n in range(stages + 1)]
    ring_x = caps.centre(1, 0)[0] + caps.pitch // 2
    lane_width, lane_y = _lanes(section, caps, taps, lanes, edge, ring_x)

    # SHIELDED TRACKS
    # every track runs between vss shields; fans cross other nodes' tracks on Metal1 over a
    # Metal2 vss patch and taps on Metal5 under a Metal4 vss patch, and only rise or drop to
    # the track of their own node, because even 1 fF from an input to an output fills the nulls
    gap = (TRACK_PITCH - TRACK_WIDTH - SHIELD_WIDTH) // 2
    shield_y = [track_y[0] + TRACK_WIDTH // 2 + gap + SHIELD_WIDTH // 2]
    shield_y += [track_y[n] - TRACK_WIDTH // 2 - gap - SHIELD_WIDTH // 2 for n in range(stages + 1)]
    cage_top = shield_y[0] + SHIELD_WIDTH // 2
    cage_bottom = shield_y[-1] - SHIELD_WIDTH // 2

    # RESISTOR BAND
    # array a is turned a quarter clockwise, so its current runs down from the entries on top;
    # array b sits to its right with its rows rising with the stage, and each link runs down
    # from a, right under it, up in the gap and into b, the first stage outermost, so none cross
    a_out = array_a.outline
    b_out = array_b.outline
    half_lane = resistor_array.LANE // 2
    a_top = cage_bottom - 4500
    a_y = a_top + a_out[0]
    a_bottom = a_y - a_out[2]
    xs_a = [row.entry[1] for row in array_a.rows]
    depth = [a_bottom - 1000 - half_lane - (stages - r) * LINK_PITCH for r in range(1, stages + 1)]
    b_y = a_top - b_out[3]
    b_bottom = b_y + b_out[1]
    if b_y + array_b.rows[0].entry[1] - half_lane < depth[0] + half_lane + 1000:
        raise ValueError(f"{name}: array b reaches below the links")
    half_cell = -min(depth[0] - half_lane - 1000, b_bottom) + EDGE
    left = -half_cell
    a_width = a_out[3] - a_out[1]
    gap = 1000 + stages * LINK_PITCH
    b_width = b_out[2] - b_out[0]
    # fans from the band's left edge: the entries of a, then the exits of b, the first stage outermost
    entries = [xs_a[r] - a_out[1] for r in range(stages)]
    exits = [a_width + gap + b_width + 1000 + FAN_WIDTH // 2 + (stages - r) * FAN_PITCH
             for r in range(1, stages + 1)]
    offsets = entries + exits
    band = exits[0] + FAN_WIDTH // 2

    # the band sits under the taps and landings it serves, so that the tracks stay short,
    # and no fan passes under a tap or a landing of another node
    taps_x = [caps.centre(*site)[0] for site in taps.values()]
    served = taps_x + list(lane_y.values())
    keep_out = [(x, FAN_WIDTH) for x in taps_x] + [(y, lane_width + LANDING_EXTRA) for y in lane_y.values()]
    wanted = (min(served) + max(served)) // 2 - band // 2
    lowest, highest = left + EDGE, edge - band

    def clear(start):
        return all(abs(start + offset - x) >= (FAN_WIDTH + wide) // 2 + PATCH_MARGIN + 1000
                   for offset in offsets for x, wide in keep_out)

    candidates = sorted(range(lowest, highest + 1, 500), key=lambda start: abs(start - wanted))
    start = next((c for c in candidates if clear(c)), None)
    if start is None:
        raise ValueError(f"{name}: no place for the resistor band clear of the taps and landings")
    start = start // kit.GRID_NM * kit.GRID_NM
    a_x = start - a_out[1]
    a_right = a_x + a_out[3]
    rises = [a_right + 1000 + half_lane + (stages - r) * LINK_PITCH for r in range(1, stages + 1)]
    b_x = a_right + gap - b_out[0]
    b_right = b_x + b_out[2]
    fans = [start + offset for offset in exits]
    switch_low = cage_bottom - 2000          # fans go down to Metal1 here
    switch_high = cage_top + 2500            # taps go up to Metal5 here

    def track_box(x, n, width):
        return (x - width // 2, track_y[n] - TRACK_WIDTH // 2, x + width // 2, track_y[n] + TRACK_WIDTH // 2)

    for quadrant in range(PHASES):
        phase = phase_of(quadrant, section.sense)
        canvas = frame.moved(db.Trans(quadrant, False, 0, 0))
        reach = {n: [] for n in range(stages + 1)}
        crossings = []                       # (patch metal, x, width, track passed)
        canvas.place(array_a.cell, a_x, a_y, rotation=270)
        canvas.place(array_b.cell, b_x, b_y)

        def fan(x, y_from, n):
            """Metal2 and Metal3 up to the tracks, Metal1 under the tracks it passes, then up onto track n."""
            half = FAN_WIDTH // 2
            lay.strap(canvas, (x - half, y_from, x + half, switch_low - 1500),
                      (x - half, y_from + 600, x + half, switch_low - 1500))
            pad = (x - half, switch_low - 1500, x + half, switch_low + 1500)
            canvas.box("Metal2", *pad)
            canvas.box("Metal1", *pad)
            lay.via_fill(canvas, "Via1", pad)
            canvas.box("Metal1", x - half, switch_low - 1500, x + half, track_y[n] + TRACK_WIDTH // 2)
            land = track_box(x, n, FAN_WIDTH)
            canvas.box("Metal2", *land)
            lay.via_fill(canvas, "Via1", land)
            lay.via_fill(canvas, "Via2", land)
            crossings.extend(("Metal2", x, FAN_WIDTH, m) for m in range(n + 1, stages + 1))
            reach[n].append(x)

        for r in range(1, stages + 1):
            x = a_x + xs_a[r - 1]
            half = resistor_array.LANE // 2

            # entry: up to the track of the node before
            fan(x, a_top - 10, r - 1)

            # link: down from a, right under it, up in the gap and into b
            y = b_y + array_b.rows[r - 1].entry[1]
            low, rise = depth[r - 1], rises[r - 1]
            lay.strap(canvas, (x - half, low - half, x + half, a_bottom), (x - half, low + half + 300, x + half, a_bottom))
            lay.strap(canvas, (x - half, low - half, rise + half, low + half))
            lay.strap(canvas, (rise - half, low - half, rise + half, y + half),
                      (rise - half, low + half + 300, rise + half, y - half - 300))
            lay.strap(canvas, (rise - half, y - half, b_x + b_out[0] + 10, y + half))

            # exit: right, then up to the track of the node after
            lay.strap(canvas, (b_right - 10, y - half, fans[r - 1] + FAN_WIDTH // 2, y + half),
                      (b_right + 600, y - half, fans[r - 1] - FAN_WIDTH // 2 - 300, y + half))
            fan(fans[r - 1], y - half, r)

        # cap groups: bottom plates down on Metal4 and over the cage on Metal5, top plates out on TopMetal2
        for stage, (i, j) in taps.items():
            x, y = caps.centre(i, j)
            plate = caps.side // 2 - 1000
            lay.via_fill(canvas, "Via4", (x - plate, y - plate, x + plate, y + plate))
            canvas.box("Metal4", x - plate, y - plate, x + plate, y + plate)
            canvas.box("Metal4", x - TAP_WIDTH // 2, switch_high - 1500, x + TAP_WIDTH // 2, y)
            pad = (x - FAN_WIDTH // 2, switch_high - 1500, x + FAN_WIDTH // 2, switch_high + 1500)
            canvas.box("Metal4", *pad)
            canvas.box("Metal5", *pad)
            lay.via_fill(canvas, "Via4", pad)
            land = track_box(x, stage - 1, FAN_WIDTH)
            canvas.box("Metal5", land[0], land[1], land[2], switch_high + 1500)
            canvas.box("Metal4", *land)
            lay.via_fill(canvas, "Via4", land)
            lay.via_fill(canvas, "Via3", land)
            crossings.extend(("Metal4", x, FAN_WIDTH, m) for m in range(stage - 1))
            reach[stage - 1].append(x)

            ly = lane_y[stage]
            land = edge + TRACK_TOP + TRACK_WIDTH // 2 + (stage) * TRACK_PITCH
            top_pad = (x - TOP_PAD // 2, y - TOP_PAD // 2, x + TOP_PAD // 2, y + TOP_PAD // 2)
            lay.via_fill(canvas, "TopVia2", top_pad)
            canvas.box("TopMetal2", *top_pad)
            canvas.box("TopMetal2", x - lane_width // 2, ly - lane_width // 2, x + lane_width // 2,
                       y + lane_width // 2)
            canvas.box("TopMetal2", x - lane_width // 2, ly - lane_width // 2, land + TRACK_WIDTH // 2,
                       ly + lane_width // 2)

        # landings of the previous quadrant's lanes
        for stage in range(1, stages + 1):
            box = track_box(lane_y[stage], stage, lane_width + LANDING_EXTRA)
            lay.stack_box(canvas, box, "Metal3", "TopMetal2")
            crossings.extend(("Metal4", lane_y[stage], lane_width, m) for m in range(stage))
            reach[stage].append(lane_y[stage])

        # tracks, shields, patches and pins
        spans = [(left if n in (0, stages) else min(reach[n]) - 3000, max(reach[n]) + 3000)
                 for n in range(stages + 1)]
        for n, (x1, x2) in enumerate(spans):
            canvas.box("Metal3", x1, track_y[n] - TRACK_WIDTH // 2, x2, track_y[n] + TRACK_WIDTH // 2)
        right = max(x2 for _, x2 in spans) + 1000
        for y in shield_y:
            canvas.box("Metal3", left, y - SHIELD_WIDTH // 2, right, y + SHIELD_WIDTH // 2)
            lay.via_fill(canvas, "Via3", (ring_x - 500, y - SHIELD_WIDTH // 2, ring_x + 500, y + SHIELD_WIDTH // 2))
        for metal, x, wide, m in crossings:
            x1, x2 = x - wide // 2 - PATCH_MARGIN, x + wide // 2 + PATCH_MARGIN
            low, high = shield_y[m + 1], shield_y[m]
            canvas.box(metal, x1, low - SHIELD_WIDTH // 2, x2, high + SHIELD_WIDTH // 2)
            via = "Via2" if metal == "Metal2" else "Via3"
            for y in (low, high):
                lay.via_fill(canvas, via, (x1, y - SHIELD_WIDTH // 2, x2, y + SHIELD_WIDTH // 2))
        for n, pin in ((0, f"in{phase}"), (stages, f"out{phase}")):
            y = track_y[n]
            canvas.label("Metal3", pin, left + 400, y,
                         box=(left, y - TRACK_WIDTH // 2, left + 800, y + TRACK_WIDTH // 2))

        # vss: ring to the resistor frames
        ring_y = caps.centre(1, 0)[1]
        tie_x, tie_y = a_x + a_out[1] + 200, a_top - 200
        below = a_top - 700
        lay.via_array(canvas, "Via4", ring_x, ring_y, 2, 2)
        canvas.wire("Metal4", ring_x, ring_y, ring_x, below, 1000)
        canvas.wire("Metal4", ring_x, below, tie_x, below, 1000)
        canvas.wire("Metal4", tie_x, below, tie_x, tie_y, 1000)
        lay.stack(canvas, tie_x, tie_y, "Metal1", "Metal4")
        canvas.box("Metal1", a_right - 400, a_top - 400, b_x + b_out[0] + 400, a_top)
        canvas.label("Metal1", "vss", tie_x, tie_y)

    layout.cleanup()
    return top, {"half_size_nm": half_cell, "cap_extent_nm": caps.extent, "cap_pitch_nm": caps.pitch,
                 "quadrant_side": side, "array_size": size}


def _lanes(section, caps, taps, lanes, edge, ring_x):
    """Width and height of the top plate lanes, which are also where they land on the next quadrant's track.

    The lanes run below every tap, so that the next quadrant's lanes, which rise at the tap
    abscissas, never cross them, and over the dummy ring only, so that they couple to vss
    and to no live plate. A landing stack holds Metal4, so it keeps clear of the vss line
    from the dummy ring.
    """
    ceiling = min(caps.centre(*site)[0] for site in taps.values()) - FAN_WIDTH // 2 - PATCH_MARGIN - 1000
    ring_top = caps.centre(0, 0)[1] + caps.side // 2 + 600      # Metal5 edge of the dummy ring row
    order = sorted(lanes, key=lambda s: lanes[s])
    # neighbouring lanes carry consecutive nodes of one phase, so they are spread as far as fits
    for space in (8000, 6000, 4000, LANE_SPACE):
        for width in LANE_WIDTHS:
            heights = {}
            y = -edge - TRACK_TOP + 1500 + width // 2
            for stage in order:
                while abs(y - ring_x) < 500 + width // 2 + 400:
                    y += 500
                heights[stage] = y
                y += width + space
            top = max(heights.values()) + width // 2
            if top + width // 2 + LANE_SPACE // 2 <= ceiling and top <= ring_top:
                return width, heights
    raise ValueError(f"{section.name}: no room for the top plate lanes below the taps")
