import dataclasses
import functools
import math
from dataclasses import dataclass

import klayout.db as db

from .. import kit
from .. import layout as lay
from ..circuit import Circuit, Device
from ..primitives import capacitor_array, resistor_array
from ..schema import DescriptionError, Field

RES_WIDTH_UM = 3.0          # every arm and dummy unless the section names another
PHASES = 4
POLE_TOLERANCE = 0.02
MOST_TRIM = 0.05            # arm trim either way
WHOLE_TOLERANCE = 1e-9
MIN_WIDTH_UM = 1.0          # narrowest arm the band's lanes and pads are drawn for
MOST_UNITS = 4096           # 64 by 64 per quadrant
SENSES = ("lead", "lag")

# BAND GEOMETRY (nm)
TRACK_WIDTH = 3000          # Metal3 node tracks
TRACK_PITCH = 4600          # room for a vss shield
SHIELD_WIDTH = 600
PATCH_MARGIN = 1500         # patch beyond a crossing route
TOP_PAD = 6000              # TopMetal2 pad for 3x3 TopVia2, smaller on a smaller plate
TAP_INSET = 1000            # bottom plate tap inside the MIM edge
LANDING_EXTRA = 2000        # room for two TopVia2 columns
TRACK_TOP = 7000            # least corridor under the array, which holds the lanes
MOST_CORRIDOR = 30000       # deepest corridor tried for the lanes
LANE_WIDTHS = (4000, 3500, 3000, 2500, 2000)   # TopMetal2 lanes, widest first
LANE_SPACES = (8000, 6000, 4000, 3500)          # between lanes, widest first; a landing reaches 1 um past its lane
LANE_SPACE = LANE_SPACES[-1]  # a landing and the vss patch beside it need 2.8 um
TAP_WIDTH = 3000            # Metal4 bottom plate taps
CROSSING_WIDTH = 3000       # taps and their patches across the tracks
LINK_WIDTH = 1500           # links between arm halves
LINK_PITCH = 2300            # under array a
LINK_RISE_PITCH = 3000       # in the gap between the arrays
LINK_ENTRY_WIDTH = 600
ROUTE_WIDTH = 1500          # corridor routes from the rises to array a
ROUTE_PITCH = 4000          # widest, which keeps the same-phase coupling between routes low
ROUTE_SPACE = 800
RISE_WIDTH = 1500           # Metal2 rises from the tracks
RISE_PITCH = 2300
JOG_WIDTH = 2000            # Metal3 jogs from the tracks into array b
JOG_PITCH = 2800
EDGE = 600                  # outline margin
CLEARANCE = 1000            # between band routes and arrays
SWITCH_PAD = 1500           # half height of layer-change pads
TRACK_OVERHANG = 3000       # past the last connection
VSS_WIDTH = 1000            # Metal4 ring to frame line
PLACE_STEP = 500            # band placement search step
TAP_SWITCH = 2500           # highest shield to the taps' rise to Metal5
JOINT = 300                 # strap cuts clear of a joint
TIE_INSET = 200             # vss tie inside array b's frame corner
LANE_START = 1500           # first lane above the track room
PIN_LENGTH = 800            # in and out pins

# REGISTRY ENTRY
SECTIONS = ("qgen", "irpf")
OPTIONAL = False            # every description names both cells

FIELDS = {
    "stages": Field("count"),
    "poles_mhz": Field("numbers", per="stages", noun="poles"),
    "impedance_ohm": Field("numbers", per="stages", noun="impedances"),
    "unit_r_ohm": Field("number"),
    "unit_c_ff": Field("number"),
    "sense": Field("choice", choices=SENSES),
    "rppd_w_um": Field("number", default=RES_WIDTH_UM),
    "arm_trim": Field("numbers", per="stages", noun="trims", default=()),
}

# netlist parameters in order, with the unit suffix each value takes
DEVICES = {
    "rppd": {"w": "u", "l": "u", "b": "", "m": ""},
    "cap_cmim": {"w": "u", "l": "u", "m": ""},
}

ARRAYS = {resistor_array.PREFIX: "rppd", capacitor_array.PREFIX: "cmim"}


class DrawError(ValueError):
    """A checked section that the strip cannot hold, with the description key that would make room."""

    def __init__(self, key, message):
        super().__init__(message)
        self.key = key


@dataclass(frozen=True)
class Polyphase:
    name: str
    stages: int
    poles_mhz: tuple[float, ...]
    impedance_ohm: tuple[float, ...]
    unit_r_ohm: float
    unit_c_ff: float
    sense: str
    rppd_w_um: float
    arm_trim: tuple[float, ...]
    r_units: tuple[int, ...]
    c_units: tuple[int, ...]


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
    res_l: float                # one unit resistor
    cap_side: float
    r_ohm: float
    c_ff: float


def units(section):
    width = section.rppd_w_um
    res_l = kit.rppd_length(section.unit_r_ohm, width)
    side = kit.cmim_side(section.unit_c_ff)
    return Units(width, res_l, side, kit.rppd_resistance(width, res_l), kit.cmim_capacitance(side, side))


def half_lengths(section):
    """Body length in um of the one rppd that makes each half-arm, stage by stage, with the stage's trim."""
    return [kit.rppd_length(count * section.unit_r_ohm / 2 * trim, section.rppd_w_um)
            for count, trim in zip(section.r_units, section.arm_trim)]


def untrimmed(section):
    """The section with every arm at its whole unit count, whose poles the extracted cell must show."""
    return dataclasses.replace(section, arm_trim=(1.0,) * section.stages)


def dummy_length():
    """Body of the row-end dummies, the kit's shortest rppd, which keeps the vertical band shallow."""
    return kit.rule_um("rppd_minL")


# SECTION
def section(name, values, path):
    """The checked section, whose whole even resistor counts and cap counts realize each pole and fit a floorplan."""
    where = f"{path}: {name}"
    values = {**{key: field.default for key, field in FIELDS.items() if field.default is not None}, **values}

    # arm trims
    trims = values["arm_trim"] or (1.0,) * values["stages"]
    for stage, trim in enumerate(trims):
        if not abs(trim - 1) <= MOST_TRIM:
            raise DescriptionError(
                f"{where}.arm_trim[{stage}]: {trim:g} scales the arm by more than {MOST_TRIM:.0%}")
    values = {**values, "arm_trim": tuple(trims)}

    # unit resistor and capacitor
    unit_r = values["unit_r_ohm"]
    width = values["rppd_w_um"]
    _check_width(width, f"{where}.rppd_w_um")
    _check_unit_resistor(unit_r, width, f"{where}.unit_r_ohm")
    _check_unit_capacitor(values["unit_c_ff"], f"{where}.unit_c_ff")

    # stage counts
    r_units, c_units = [], []
    for stage, (pole_mhz, impedance) in enumerate(zip(values["poles_mhz"], values["impedance_ohm"])):
        ratio = impedance / unit_r
        count = round(ratio)
        if abs(ratio - count) > WHOLE_TOLERANCE * ratio:
            raise DescriptionError(
                f"{where}.impedance_ohm[{stage}]: {impedance:.12g} ohm is {ratio:.12g} "
                f"units of {unit_r:g} ohm, not a whole number")
        if count % 2:
            raise DescriptionError(
                f"{where}.impedance_ohm[{stage}]: {impedance:g} ohm is {count} "
                f"unit{'s' if count > 1 else ''} of {unit_r:g} ohm, an odd count, and every arm is split into two halves")
        half = count * unit_r / 2 * values["arm_trim"][stage]
        longest = kit.rule_um("rppd_maxL")
        if kit.rppd_length(half, width) > longest:
            raise DescriptionError(
                f"{where}.impedance_ohm[{stage}]: {impedance:g} ohm needs half-arms of {half:g} ohm, "
                f"longer than the kit's {longest:g} um rppd")
        r_units.append(count)

        # Refuse a huge count before rounding it, because the ratio can be infinite.
        needed = 1 / (2 * math.pi * count * unit_r * pole_mhz * 1e6) / (values["unit_c_ff"] * 1e-15)
        if not needed <= MOST_UNITS - sum(c_units):
            raise DescriptionError(
                f"{where}.poles_mhz[{stage}]: {pole_mhz:g} MHz needs {needed:.3g} unit capacitors, and a "
                f"quadrant holds at most {MOST_UNITS}")
        c_units.append(max(1, round(needed)))

    # floorplan fits
    try:
        floorplan(c_units)
    except ValueError as error:
        raise DescriptionError(f"{where}.stages: {error}") from None

    # realized poles
    checked = Polyphase(name=name, r_units=tuple(r_units), c_units=tuple(c_units), **values)
    realized = realized_poles(circuit(untrimmed(checked)))
    for stage, (asked, pole) in enumerate(zip(checked.poles_mhz, realized)):
        error = (pole - asked) / asked
        if abs(error) > POLE_TOLERANCE:
            raise DescriptionError(
                f"{where}.poles_mhz[{stage}]: {c_units[stage]} x {values['unit_c_ff']:g} fF "
                f"with {r_units[stage]} x {unit_r:g} ohm gives {pole:.4g} MHz for {asked:g} MHz "
                f"({error:+.2%}), outside {POLE_TOLERANCE:.0%}")
    return checked


def check_drawable(checked, path):
    """Refuses, naming the key, a checked section whose strip cannot be drawn."""
    try:
        _drawable(checked)
    except DrawError as error:
        raise DescriptionError(f"{path}: {checked.name}.{error.key}: cannot be drawn: {error}") from None


@functools.lru_cache(maxsize=64)
def _drawable(checked):
    draw(circuit(checked), lay.new_layout())


def _check_width(width, where):
    """The arms' rppd width, between the kit's narrowest and the width the band was laid out for."""
    narrowest = max(kit.rule_um("rppd_minW"), MIN_WIDTH_UM)
    if not narrowest <= width <= RES_WIDTH_UM:
        raise DescriptionError(
            f"{where}: {width:g} um is outside the {narrowest:g} to {RES_WIDTH_UM:g} um the resistor band is drawn for")
    grid = kit.grid_nm()
    if round(width * 1000) % (2 * grid):
        raise DescriptionError(f"{where}: {width:g} um is not a whole number of {2 * grid} nm steps")


def _check_unit_resistor(unit_r, width, where):
    """One unit must give an rppd of at least the kit's shortest body."""
    shortest = kit.rule_um("rppd_minL")
    try:
        length = kit.rppd_length(unit_r, width)
    except kit.KitError:
        length = 0.0
    if length < shortest:
        ends = kit.rppd_resistance(width, 0.0)
        raise DescriptionError(
            f"{where}: {unit_r:g} ohm leaves a {width:g} um rppd a body of {length:g} um, "
            f"shorter than the kit's {shortest:g} um (its two ends alone are {ends:.1f} ohm)")


def _check_unit_capacitor(unit_c, where):
    """A unit must be a cmim the kit allows, and wide enough for the taps of its group."""
    side = kit.cmim_side(unit_c)
    narrowest = max(kit.rule_um("Mim_a"), math.sqrt(kit.rule("Mim_f")))
    largest = math.sqrt(kit.rule("Mim_g"))
    if not narrowest <= side <= largest:
        raise DescriptionError(
            f"{where}: {unit_c:g} fF needs a cmim {side:g} um square, outside the kit's "
            f"{narrowest:g} to {largest:g} um")
    tapped = _narrowest_tapped_unit()
    if side * 1000 < tapped:
        raise DescriptionError(
            f"{where}: {unit_c:g} fF needs a cmim {side:g} um square, narrower than the "
            f"{tapped / 1000:g} um that holds one Via4 of the bottom plate tap and one TopVia2 of the top")


def _narrowest_tapped_unit():
    """Side in nm of the least cmim whose plates hold one tap cut each, with the cut's enclosures."""
    grid = kit.grid_nm()
    via4, top_via2 = lay.via_rules()["Via4"], lay.via_rules()["TopVia2"]
    bottom = 2 * TAP_INSET + via4.size + 2 * (max(via4.below, via4.above) + grid)
    top = top_via2.size + 2 * (max(top_via2.below, top_via2.above) + grid)
    return max(bottom, top)


# CIRCUIT VALUES
def _phase_zero(cell, model):
    """Live devices of one model in phase 0, by stage in stage order."""
    stages = {}
    for device in cell.devices:
        if device.model == model and not device.dummy and device.tags.get("phase") == 0:
            stages.setdefault(device.tags["stage"], []).append(device)
    return dict(sorted(stages.items()))


def arm_resistances(cell):
    """Arm resistance of each stage at the typical corner, from the circuit's phase 0."""
    return [sum(kit.rppd_resistance(d.params["w"], d.params["l"]) for d in arm)
            for arm in _phase_zero(cell, "rppd").values()]


def group_capacitances(cell):
    """Capacitance in fF of each stage's group at the typical corner, from the circuit's phase 0."""
    return [sum(kit.cmim_capacitance(d.params["w"], d.params["l"]) for d in group)
            for group in _phase_zero(cell, "cap_cmim").values()]


def realized_poles(cell):
    """Pole frequencies in MHz of the circuit's arms and cap groups at the typical corner."""
    arms, groups = arm_resistances(cell), group_capacitances(cell)
    if len(arms) != len(groups) or not arms:
        raise ValueError(f"{cell.name}: {len(arms)} arms for {len(groups)} cap groups")
    return tuple(1e-6 / (2 * math.pi * ohm * farad * 1e-15) for ohm, farad in zip(arms, groups))


def stage_counts(cell):
    """Live cmim units of each stage in one phase, from the circuit."""
    groups = _phase_zero(cell, "cap_cmim")
    if list(groups) != list(range(1, len(groups) + 1)):
        raise ValueError(f"{cell.name}: cap groups of stages {list(groups)}")
    return [len(group) for group in groups.values()]


def sense_of(cell):
    """lead when every group's top plate sits on the next phase's node, lag when on the previous one's."""
    stages = len(stage_counts(cell))
    shifts = set()
    for device in cell.devices:
        if device.model != "cap_cmim" or device.dummy:
            continue
        phase, stage = device.tags["phase"], device.tags["stage"]
        if device.nets[1] != node(phase, stage - 1, stages):
            raise ValueError(f"{cell.name}: {device.name} bottom plate on {device.nets[1]}")
        found = [shift for shift in (1, -1) if device.nets[0] == node(phase + shift, stage, stages)]
        if len(found) != 1:
            raise ValueError(f"{cell.name}: {device.name} top plate on {device.nets[0]}")
        shifts.update(found)
    if len(shifts) != 1:
        raise ValueError(f"{cell.name}: cap groups shift both ways")
    return "lead" if shifts.pop() == 1 else "lag"


# FLOORPLAN
@dataclass
class Floorplan:
    side: int                   # sites per quadrant side
    size: int                   # array side, ring included
    assignment: dict            # quadrant site to stage
    taps: dict                  # stage to its tap site
    lanes: dict                 # stage to lane rank


def quadrant_size(c_units):
    return math.isqrt(sum(c_units) - 1) + 1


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


def floorplan(c_units):
    """Sites of every stage's cap group, tap and lane. A ValueError says why none fits."""
    stages = len(c_units)
    inner = quadrant_size(c_units)
    if stages > inner:
        raise ValueError(f"{stages} stages need a tap column each, and their {sum(c_units)} unit "
                         f"capacitors fill only {inner} columns of a quadrant")

    # When the plain fill puts two stages face to face across quadrants, the quadrant grows by
    # a dummy column and row next to the array's centre lines.
    for side in (inner, inner + 1):
        size = 2 * side + 2
        assignment = {}
        sites = iter(fill_order(inner))
        for stage, count in enumerate(c_units, start=1):
            for _ in range(count):
                assignment[next(sites)] = stage
        if not _facing_groups_differ(assignment, size):
            break

    # TAPS
    # one column per tap
    taps = {}
    used = set()
    for stage in range(1, stages + 1):
        own = [s for s, g in assignment.items() if g == stage]
        columns = sorted({i for i, _ in own}, key=lambda i: (-sum(1 for s in own if s[0] == i), i))
        column = next((i for i in columns if i not in used), None)
        if column is None:
            counts = ", ".join(str(count) for count in c_units)
            raise ValueError(f"no free tap column for stage {stage} among {inner} columns "
                             f"filled by {counts} unit capacitors")
        used.add(column)
        taps[stage] = min((s for s in own if s[0] == column), key=lambda s: s[1])
    lanes = {stage: rank for rank, stage in enumerate(sorted(taps, key=lambda s: taps[s][0]))}
    return Floorplan(side, size, assignment, taps, lanes)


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

    # arms and cap groups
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

    # dummy cmim units
    plan = floorplan(section.c_units)
    for i in range(plan.size * plan.size - PHASES * len(plan.assignment)):
        cell.add(Device(f"CD{i + 1}", "cap_cmim", ("vss", "vss"), dict(cap), dummy=True))

    # Resistor dummies are drawn on GatPoly and are not devices, so only their length is kept.
    cell.notes["dummy_rppd_l_um"] = dummy_length()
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
        raise ValueError("half-arms of one stage differ")
    widths = {next(iter(lengths[s]))[0] for s in lengths}
    if len(widths) != 1:
        raise ValueError("half-arms of more than one width")
    return widths.pop(), [next(iter(lengths[s]))[1] for s in sorted(lengths)]


def _check_phases(cell_circuit, c_units):
    """Every phase holds what phase 0 holds, so that the drawing, which repeats phase 0, is the circuit."""
    stages = len(c_units)
    seen = {}
    for device in cell_circuit.devices:
        if device.dummy:
            continue
        key = (device.tags.get("phase"), device.tags.get("stage"))
        if key[0] not in range(PHASES) or key[1] not in range(1, stages + 1):
            raise ValueError(f"{device.name} is in no phase and stage of the cell")
        seen.setdefault(key, []).append(device)

    for phase in range(PHASES):
        for stage in range(1, stages + 1):
            devices = seen.get((phase, stage), [])
            halves = {d.tags.get("half"): d for d in devices if d.model == "rppd"}
            caps = [d for d in devices if d.model == "cap_cmim"]
            if len(halves) + len(caps) != len(devices) or sorted(halves) != ["a", "b"] or \
                    sum(d.model == "rppd" for d in devices) != 2:
                raise ValueError(f"phase {phase} stage {stage} is not two half-arms and a cap group")
            first, last = halves["a"].nets, halves["b"].nets
            mid = first[1]
            if (first[0], first[2], last[0], last[1], last[2]) != \
                    (node(phase, stage - 1, stages), "vss", mid, node(phase, stage, stages), "vss"):
                raise ValueError(f"phase {phase} stage {stage}: half-arms on {first} and {last}")
            if any(d.params.get("b", 0) != 0 for d in halves.values()):
                raise ValueError(f"phase {phase} stage {stage}: a bent half-arm")
            if len(caps) != c_units[stage - 1]:
                raise ValueError(f"phase {phase} stage {stage}: {len(caps)} cmim units for {c_units[stage - 1]}")


# LAYOUT
def array_extent_nm(section):
    """Width of the capacitor array alone, which the strip cannot change."""
    groups = _array_groups(floorplan(section.c_units))
    layout = lay.new_layout()
    return capacitor_array.draw(layout, f"{capacitor_array.PREFIX}{section.name}", units(section).cap_side, groups).extent


def _array_groups(plan):
    """Every site of the capacitor array, keyed by its quadrant and stage or as a dummy."""
    groups = {(i, j): capacitor_array.DUMMY for i in range(plan.size) for j in range(plan.size)}
    for quadrant in range(PHASES):
        for site, stage in plan.assignment.items():
            groups[rotate(site, plan.size, quadrant)] = (quadrant, stage)
    return groups


def draw(cell_circuit, layout=None):
    """The cell's layout, drawn from its circuit alone."""
    layout = layout or lay.new_layout()

    # circuit facts
    name = cell_circuit.name
    c_units = stage_counts(cell_circuit)
    stages = len(c_units)
    width, lengths = _half_lengths(cell_circuit, stages)
    cap = _uniform([d for d in cell_circuit.devices if not d.dummy], "cap_cmim")
    sense = sense_of(cell_circuit)
    _check_phases(cell_circuit, c_units)
    plan = floorplan(c_units)
    side, size, assignment, taps, lanes = plan.side, plan.size, plan.assignment, plan.taps, plan.lanes
    dummies = [d for d in cell_circuit.devices if d.model == "cap_cmim" and d.dummy]
    if len(dummies) != size * size - PHASES * len(assignment) or any(d.params != cap for d in dummies):
        raise ValueError(f"{len(dummies)} dummy cmim units in the circuit for "
                         f"{size * size - PHASES * len(assignment)} sites")
    dummy_l = cell_circuit.notes["dummy_rppd_l_um"]
    top = layout.create_cell(name)
    ports = []

    # arrays, in the lead frame
    caps = capacitor_array.draw(layout, f"{capacitor_array.PREFIX}{name}", cap["w"], _array_groups(plan))
    array_a = resistor_array.draw(layout, f"{resistor_array.PREFIX}{name}_a", width, lengths, dummy_l)
    array_b = resistor_array.draw(layout, f"{resistor_array.PREFIX}{name}_b", width, lengths, dummy_l)

    # A lag cell is the lead cell mirrored about the y axis, with phase k renamed -k.
    frame = lay.Canvas(layout, top, db.Trans(2, True, 0, 0) if sense == "lag" else db.Trans())
    frame.place(caps.cell)

    # TRACKS AND LANES
    edge = caps.extent // 2
    ring_x = caps.centre(1, 0)[0] + caps.pitch // 2
    corridor, lane_width, lane_y = _lanes(caps, taps, lanes, edge, ring_x)
    track_y = [-edge - corridor - TRACK_WIDTH // 2 - n * TRACK_PITCH for n in range(stages + 1)]

    # SHIELDED TRACKS
    # Every track runs between vss shields. Taps and landings cross the tracks of other nodes on
    # Metal5 under a Metal4 vss patch and change layer only at the track of their own node,
    # because even 1 fF from an input to an output fills the nulls.
    gap = (TRACK_PITCH - TRACK_WIDTH - SHIELD_WIDTH) // 2
    shield_y = [track_y[0] + TRACK_WIDTH // 2 + gap + SHIELD_WIDTH // 2]
    shield_y += [track_y[n] - TRACK_WIDTH // 2 - gap - SHIELD_WIDTH // 2 for n in range(stages + 1)]
    cage_top = shield_y[0] + SHIELD_WIDTH // 2
    cage_bottom = shield_y[-1] - SHIELD_WIDTH // 2
    switch_high = cage_top + TAP_SWITCH            # taps rise to Metal5

    taps_x = [caps.centre(*site)[0] for site in taps.values()]
    cage_end = max(taps_x) + CROSSING_WIDTH // 2 + PATCH_MARGIN + CLEARANCE
    cage_end = max(cage_end, max(lane_y.values()) + (lane_width + LANDING_EXTRA) // 2 + PATCH_MARGIN + CLEARANCE)
    band = _band(array_a, array_b, stages, edge, corridor, caps.side, track_y, cage_end, cage_bottom)
    half_cell = -min(cage_bottom, band.lowest) + EDGE
    left = -half_cell

    def track_box(x, n, wide):
        return (x - wide // 2, track_y[n] - TRACK_WIDTH // 2, x + wide // 2, track_y[n] + TRACK_WIDTH // 2)

    for quadrant in range(PHASES):
        phase = phase_of(quadrant, sense)
        canvas = frame.moved(db.Trans(quadrant, False, 0, 0))
        reach = {n: [] for n in range(stages + 1)}
        crossings = []                       # (x, width, track) of each Metal4 patch

        for stage, (i, j) in taps.items():
            x, y = caps.centre(i, j)

            # bottom plate to its track
            # Metal4 wider than the kit's slit limit would need slits, so a large plate's tap stays below it.
            plate = min(caps.side // 2 - TAP_INSET, kit.rule_nm("Slt_c") // 2 - kit.grid_nm())
            lay.via_fill(canvas, "Via4", (x - plate, y - plate, x + plate, y + plate))
            canvas.box("Metal4", x - plate, y - plate, x + plate, y + plate)
            canvas.box("Metal4", x - TAP_WIDTH // 2, switch_high - SWITCH_PAD, x + TAP_WIDTH // 2, y)
            pad = (x - CROSSING_WIDTH // 2, switch_high - SWITCH_PAD, x + CROSSING_WIDTH // 2, switch_high + SWITCH_PAD)
            canvas.box("Metal4", *pad)
            canvas.box("Metal5", *pad)
            lay.via_fill(canvas, "Via4", pad)
            land = track_box(x, stage - 1, CROSSING_WIDTH)
            canvas.box("Metal5", land[0], land[1], land[2], switch_high + SWITCH_PAD)
            canvas.box("Metal4", *land)
            lay.via_fill(canvas, "Via4", land)
            lay.via_fill(canvas, "Via3", land)
            crossings.extend((x, CROSSING_WIDTH, m) for m in range(stage - 1))
            reach[stage - 1].append(x)

            # top plate onto its lane
            ly = lane_y[stage]
            land = edge + corridor + TRACK_WIDTH // 2 + (stage) * TRACK_PITCH
            pad_side = min(TOP_PAD, caps.side)
            top_pad = (x - pad_side // 2, y - pad_side // 2, x + pad_side // 2, y + pad_side // 2)
            lay.via_fill(canvas, "TopVia2", top_pad)
            canvas.box("TopMetal2", *top_pad)
            canvas.box("TopMetal2", x - lane_width // 2, ly - lane_width // 2, x + lane_width // 2,
                       y + lane_width // 2)
            canvas.box("TopMetal2", x - lane_width // 2, ly - lane_width // 2, land + TRACK_WIDTH // 2,
                       ly + lane_width // 2)

        # previous quadrant's lane landings
        for stage in range(1, stages + 1):
            box = track_box(lane_y[stage], stage, lane_width + LANDING_EXTRA)
            lay.stack_box(canvas, box, "Metal3", "TopMetal2")
            crossings.extend((lane_y[stage], lane_width, m) for m in range(stage))
            reach[stage].append(lane_y[stage])

        # tracks, shields, patches and pins
        for n in range(stages + 1):
            start = left if n in (0, stages) else min(reach[n]) - TRACK_OVERHANG
            canvas.box("Metal3", start, track_y[n] - TRACK_WIDTH // 2, band.track_end[n], track_y[n] + TRACK_WIDTH // 2)
        for y in shield_y:
            canvas.box("Metal3", left, y - SHIELD_WIDTH // 2, cage_end, y + SHIELD_WIDTH // 2)
            lay.via_fill(canvas, "Via3", (ring_x - VSS_WIDTH // 2, y - SHIELD_WIDTH // 2, ring_x + VSS_WIDTH // 2, y + SHIELD_WIDTH // 2))
        for x, wide, m in crossings:
            x1, x2 = x - wide // 2 - PATCH_MARGIN, x + wide // 2 + PATCH_MARGIN
            low, high = shield_y[m + 1], shield_y[m]
            canvas.box("Metal4", x1, low - SHIELD_WIDTH // 2, x2, high + SHIELD_WIDTH // 2)
            for y in (low, high):
                lay.via_fill(canvas, "Via3", (x1, y - SHIELD_WIDTH // 2, x2, y + SHIELD_WIDTH // 2))
        for n, pin in ((0, f"in{phase}"), (stages, f"out{phase}")):
            y = track_y[n]
            box = (left, y - TRACK_WIDTH // 2, left + PIN_LENGTH, y + TRACK_WIDTH // 2)
            ports.append(canvas.pin("Metal3", pin, box, width=TRACK_WIDTH))

        # resistor band
        _draw_band(canvas, band, array_a, array_b, track_y)

        # vss from ring to frames
        ring_y = caps.centre(1, 0)[1]
        tie_x, tie_y = band.tie
        lay.via_array(canvas, "Via4", ring_x, ring_y, 2, 2)
        canvas.wire("Metal4", ring_x, ring_y, ring_x, band.vss_y, VSS_WIDTH)
        canvas.wire("Metal4", ring_x, band.vss_y, tie_x, band.vss_y, VSS_WIDTH)
        canvas.wire("Metal4", tie_x, band.vss_y, tie_x, tie_y, VSS_WIDTH)
        pad = lay.stack(canvas, tie_x, tie_y, "Metal1", "Metal4")
        ports.append(canvas.pin("Metal1", "vss", (tie_x - pad // 2, tie_y - pad // 2, tie_x + pad // 2, tie_y + pad // 2)))

    layout.cleanup()
    facts = {"half_size_nm": half_cell, "cap_extent_nm": caps.extent, "cap_pitch_nm": caps.pitch,
             "quadrant_side": side, "array_size": size, "strip_depth_nm": half_cell - edge, "corridor_nm": corridor}
    return lay.Drawn(top, ports, facts)


# RESISTOR BAND
@dataclass
class Band:
    """Places of the resistor band beside the tracks, in the lead frame of quadrant 0."""
    b_at: tuple                     # array b turned a half, its row 1 on top
    a_at: tuple                     # array a turned and mirrored, current along y, row 1 on the right
    b_lanes: list                   # array b's lane heights, row by row
    a_lanes: list                   # array a's lane abscissas, row by row
    b_box: tuple
    a_box: tuple
    top: int                        # band top, under the corridor routes
    rises: list                     # x of the rise from track n to its corridor route, n < stages
    routes: list                    # y of the corridor route of node n, n < stages
    jogs: dict                      # x of the jog from track n into array b, n >= 1
    links: list                     # (depth, x of the rise) of each stage's link under array a
    track_end: list                 # right end of each track
    lowest: int
    vss_y: int                      # vss line under the tracks
    tie: tuple                      # vss tie in array b's frame


def _band(array_a, array_b, stages, edge, corridor, ring_unit, track_y, cage_end, cage_bottom):
    """Where the band goes: rises, jogs, array b, the links' gap, array a, all right of the cage.

    Track 0 rises to the highest corridor route and each later node to a lower one, so the
    routes reach array a's entries, row 1 rightmost, without crossing. Tracks 1 to S jog into
    array b's exits, the deeper ones further left. Each rise crosses the tracks of the earlier
    nodes on Metal2, and each link into array b crosses the rises of the earlier links on
    Metal2, so the only couplings are between inner nodes of one phase."""
    a_out, b_out = array_a.outline, array_b.outline

    # corridor routes, node 0 highest
    # They may reach halfway up the dummy ring, which keeps them clear of the live units.
    grid = 2 * kit.grid_nm()
    lowest_route = -edge - corridor + ROUTE_WIDTH // 2
    pitch = min(ROUTE_PITCH, (corridor + ring_unit // 2 - ROUTE_WIDTH) // max(1, stages - 1) // grid * grid)
    if pitch < ROUTE_WIDTH + ROUTE_SPACE:
        raise DrawError("stages", f"no room for {stages} corridor routes under the dummy ring")
    routes = [lowest_route + (stages - 1 - n) * pitch for n in range(stages)]
    top = lowest_route - ROUTE_WIDTH // 2 - CLEARANCE

    # rises, then jogs
    rises = [cage_end + CLEARANCE + RISE_WIDTH // 2 + n * RISE_PITCH for n in range(stages)]
    first_jog = rises[-1] + RISE_WIDTH // 2 + CLEARANCE + JOG_WIDTH // 2
    jogs = {n: first_jog + (stages - n) * JOG_PITCH for n in range(1, stages + 1)}
    b_left = jogs[1] + JOG_WIDTH // 2 + CLEARANCE

    # Array b turned a half: its exits face the jogs and its row 1 lies highest.
    b_top = min(top, track_y[1] + array_b.lanes[0])
    b_x, b_y = b_left + b_out[2], b_top + b_out[1]
    b_lanes = [b_y - y for y in array_b.lanes]
    b_box = (b_left, b_y - b_out[3], b_x - b_out[0], b_top)

    # links' gap, then array a
    links_x = [b_box[2] + CLEARANCE + LINK_WIDTH // 2 + (r - 1) * LINK_RISE_PITCH for r in range(1, stages + 1)]
    a_left = links_x[-1] + LINK_WIDTH // 2 + CLEARANCE
    a_x, a_y = a_left + a_out[3], top + a_out[0]
    a_lanes = [a_x - y for y in array_a.lanes]
    a_box = (a_left, a_y - a_out[2], a_x - a_out[1], top)
    if a_box[2] > edge - CLEARANCE:
        raise DrawError("rppd_w_um", f"the resistor band beside the tracks ends {(a_box[2] - edge + CLEARANCE) / 1000:g} um "
                        f"past the strip of a {2 * edge / 1000:g} um array; narrower arms or a wider array make room")
    # The links pass under array a and under the lowest entry of array b, which lies deeper when
    # narrow rows make array a the shorter.
    under = min(a_box[1], min(b_lanes) - resistor_array.LANE // 2)
    depths = [under - CLEARANCE - LINK_WIDTH // 2 - (stages - r) * LINK_PITCH for r in range(1, stages + 1)]
    links = list(zip(depths, links_x))

    track_end = [rises[0] + RISE_WIDTH // 2] + [jogs[n] + JOG_WIDTH // 2 for n in range(1, stages + 1)]
    vss_y = cage_bottom - VSS_WIDTH
    tie = (b_left + TIE_INSET, b_box[1] + TIE_INSET)
    lowest = min(b_box[1], depths[0] - LINK_WIDTH // 2, vss_y - VSS_WIDTH // 2)
    return Band((b_x, b_y), (a_x, a_y), b_lanes, a_lanes, b_box, a_box, top, rises, routes, jogs, links,
                track_end, lowest, vss_y, tie)


def _draw_band(canvas, band, array_a, array_b, track_y):
    """Both arrays, their links, the jogs from the tracks and the corridor routes to array a."""
    canvas.place(array_b.cell, *band.b_at, rotation=180)
    canvas.place(array_a.cell, *band.a_at, rotation=270, mirror=True)
    lane = resistor_array.LANE
    b_left, _, b_right, b_top = band.b_box
    a_left, a_bottom, _, a_top = band.a_box

    # frames joined over the links' gap
    bar = resistor_array.FRAME
    if b_top < band.top:
        canvas.box("Metal1", b_right - bar, b_top - bar, b_right, band.top)
    canvas.box("Metal1", b_right - bar, band.top - bar, a_left + bar, band.top)

    # tracks into array b's exits
    for n, x in band.jogs.items():
        y = band.b_lanes[n - 1]
        canvas.box("Metal3", x - JOG_WIDTH // 2, y - JOG_WIDTH // 2, x + JOG_WIDTH // 2, track_y[n] + TRACK_WIDTH // 2)
        canvas.box("Metal3", x - JOG_WIDTH // 2, y - JOG_WIDTH // 2, b_left + 10, y + JOG_WIDTH // 2)

    # rises from the tracks to the corridor routes, which run to array a's entries
    for n, (x, y) in enumerate(zip(band.rises, band.routes)):
        via = (x - RISE_WIDTH // 2, track_y[n] - TRACK_WIDTH // 2, x + RISE_WIDTH // 2, track_y[n] + TRACK_WIDTH // 2)
        canvas.box("Metal2", *via)
        lay.via_fill(canvas, "Via2", via)
        canvas.box("Metal2", x - RISE_WIDTH // 2, track_y[n], x + RISE_WIDTH // 2, y + ROUTE_WIDTH // 2)
        entry = band.a_lanes[n]
        lay.strap(canvas, (x - RISE_WIDTH // 2, y - ROUTE_WIDTH // 2, entry + lane // 2, y + ROUTE_WIDTH // 2),
                  (x + RISE_WIDTH // 2 + JOINT, y - ROUTE_WIDTH // 2, entry - lane // 2 - JOINT, y + ROUTE_WIDTH // 2))
        lay.strap(canvas, (entry - lane // 2, a_top - 10, entry + lane // 2, y + ROUTE_WIDTH // 2),
                  (entry - lane // 2, a_top + JOINT, entry + lane // 2, y - ROUTE_WIDTH // 2 - JOINT))

    # links from array a's exits down, across and up into array b's entries
    for r, (depth, x) in enumerate(band.links, start=1):
        exit_x = band.a_lanes[r - 1]
        entry_y = band.b_lanes[r - 1]
        half = LINK_WIDTH // 2
        lay.strap(canvas, (exit_x - lane // 2, depth - half, exit_x + lane // 2, a_bottom + 10),
                  (exit_x - lane // 2, depth + half + JOINT, exit_x + lane // 2, a_bottom))
        lay.strap(canvas, (x - half, depth - half, exit_x, depth + half))
        canvas.box("Metal3", x - half, depth - half, x + half, entry_y + half)
        pad = (x - half, entry_y - half, x + half, entry_y + half)
        canvas.box("Metal2", *pad)
        lay.via_fill(canvas, "Via2", pad)
        # The entry crosses the rises of the outer links, so it is narrow there.
        canvas.box("Metal2", b_right - 10, entry_y - LINK_ENTRY_WIDTH // 2, x, entry_y + LINK_ENTRY_WIDTH // 2)


# RECORD
def record(section, cell_circuit, drawn):
    """The cell's JSON record of asked and realized values, drawn ports and layout sizes."""
    unit = units(section)
    _, lengths = _half_lengths(cell_circuit, section.stages)
    return {
        "cell": cell_circuit.name,
        "sense": sense_of(cell_circuit),
        "asked_poles_mhz": list(section.poles_mhz),
        "realized_poles_mhz": [round(pole, 3) for pole in realized_poles(cell_circuit)],
        "target_poles_mhz": [round(pole, 3) for pole in realized_poles(circuit(untrimmed(section)))],
        "arm_trim": list(section.arm_trim),
        "r_units": list(section.r_units),
        "c_units": stage_counts(cell_circuit),
        "unit_r_ohm": round(unit.r_ohm, 3),
        "arm_ohm": [round(ohm, 3) for ohm in arm_resistances(cell_circuit)],
        "half_length_um": lengths,
        "unit_c_ff": round(unit.c_ff, 3),
        "layout": drawn.facts,
    }


def _lanes(caps, taps, lanes, edge, ring_x):
    """Corridor depth, width and height of the top plate lanes, which are also where they land on the next quadrant's track.

    The lanes run below every tap, so that the next quadrant's lanes, which rise at the tap
    abscissas, never cross them, and over the dummy ring only, so that they couple to vss
    and to no live plate. A landing stack holds Metal4, so it keeps clear of the vss line
    from the dummy ring. The corridor under the array deepens until the lanes fit.
    """
    ceiling = min(caps.centre(*site)[0] for site in taps.values()) - CROSSING_WIDTH // 2 - PATCH_MARGIN - CLEARANCE
    ring_top = caps.centre(0, 0)[1] + caps.side // 2 + caps.overhang      # dummy ring's Metal5 edge
    order = sorted(lanes, key=lambda s: lanes[s])
    for corridor in range(TRACK_TOP, MOST_CORRIDOR + 1, PLACE_STEP):
        # Neighbouring lanes carry consecutive nodes of one phase, so they are spread as far apart as fits.
        for space in LANE_SPACES:
            for width in LANE_WIDTHS:
                heights = {}
                y = -edge - corridor + LANE_START + width // 2
                for stage in order:
                    # each lane keeps off the vss line that leaves the ring at ring_x
                    while abs(y - ring_x) < VSS_WIDTH // 2 + width // 2 + resistor_array.FRAME:
                        y += PLACE_STEP
                    heights[stage] = y
                    y += width + space
                top = max(heights.values()) + width // 2
                if top + width // 2 + LANE_SPACE // 2 <= ceiling and top <= ring_top:
                    return corridor, width, heights
    raise DrawError("unit_c_ff", "no room for the top plate lanes below the taps")
