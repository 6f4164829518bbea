import argparse
import json
import math
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import description, spice
from .analysis import chain
from .compiler import polyphase as compiler
from .schema import DescriptionError

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "ppf_sweep.sp"
BUILD = ROOT / "build"
DESIGN = ROOT / "designs" / "dqdc.yaml"
DATA = "ppf_sweep.dat"                      # written by the deck
COLUMNS = ("frequency", "passed_db", "rejected_db")
VIEWS = {"schematic": "spice", "extracted": "extracted"}

SOURCE_OHM = 550.0
LOAD_FARAD = 0.25e-12                       # fixed in the deck

WINDOW = 0.08                               # relative half width per pole
MIN_POINTS = 20

# GRID
MIN_GRID_POINTS = 80                        # in the window of every pole
MOST_POINTS = 4001
STEP_MANTISSAS = (5.0, 2.5, 2.0, 1.0)       # coarsest first
END_STEPS = 40                              # grid ends lie a whole number of 40 steps from the anchor
EDGE = 1e-9                                 # relative, see window_points
HELD = 1e-9                                 # relative, a grid point on the held frequency

# LIMITS
NULL_TOLERANCE = 0.01                       # relative, null from realized pole
MIN_REJECTION_DB = 80.0                     # rejected below passed, dB
IF_POLE_TOLERANCE = 0.02                    # relative, an asked irpf pole from the chain's IF


class SweepError(ValueError):
    pass


@dataclass
class Sweep:
    freq: np.ndarray
    passed_db: np.ndarray
    rejected_db: np.ndarray
    folder: Path = None
    cpu_s: float = 0.0

    @property
    def rejection_db(self):
        return self.rejected_db - self.passed_db


@dataclass(frozen=True)
class Null:
    freq: float
    depth_db: float


# READER
def read(path):
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no such file")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), 1)
             if line.strip()]
    if not lines:
        raise SweepError(f"{path}: empty")

    number, header = lines[0]
    if tuple(header) != COLUMNS:
        raise SweepError(f"{path}: line {number}: header {' '.join(header)!r}, "
                         f"expected {' '.join(COLUMNS)!r}")
    rows = []
    for number, words in lines[1:]:
        if len(words) != len(COLUMNS):
            raise SweepError(f"{path}: line {number}: {len(words)} columns, {len(COLUMNS)} expected")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise SweepError(f"{path}: line {number}: {' '.join(words)!r} does not parse") from None
        if not all(math.isfinite(value) for value in row):
            raise SweepError(f"{path}: line {number}: {' '.join(words)!r} is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise SweepError(f"{path}: {len(rows)} rows, a sweep needs at least 2")

    table = np.array(rows)
    steps = np.diff(table[:, 0])
    if not np.all(steps > 0):
        row = int(np.argmax(steps <= 0)) + 2
        raise SweepError(f"{path}: frequency does not rise at row {row}")
    return Sweep(table[:, 0], table[:, 1], table[:, 2])


def _curve(freq, values):
    freq = np.asarray(freq, float)
    values = np.asarray(values, float)
    if freq.ndim != 1 or freq.shape != values.shape:
        raise SweepError(f"frequency and values differ in shape ({freq.shape}, {values.shape})")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise SweepError("the curve holds NaN or infinite values")
    if len(freq) < 2 or not np.all(np.diff(freq) > 0):
        raise SweepError("frequency does not rise")
    return freq, values


# NULLS
def _vertex(x, y):
    """Abscissa and value of the parabola through three points."""
    (x0, x1, x2), (y0, y1, y2) = x, y
    slope_left = (y1 - y0) / (x1 - x0)
    slope_right = (y2 - y1) / (x2 - x1)
    curvature = (slope_right - slope_left) / (x2 - x0)
    if curvature <= 0:
        return x1, y1
    top = (x0 + x1) / 2 - slope_left / (2 * curvature)
    return top, y0 + slope_left * (top - x0) + curvature * (top - x0) * (top - x1)


def nulls(freq, rejection_db, poles):
    """The deepest minimum of rejection_db within WINDOW of each pole, in the order of poles."""
    freq, rejection_db = _curve(freq, rejection_db)
    found = []
    for pole in poles:
        low, high = pole * (1 - WINDOW), pole * (1 + WINDOW)
        if low < freq[0] or high > freq[-1]:
            raise SweepError(f"window {low / 1e6:.4g} to {high / 1e6:.4g} MHz of the {pole / 1e6:.4g} MHz "
                             f"pole runs past the sweep ({freq[0] / 1e6:.4g} to {freq[-1] / 1e6:.4g} MHz)")
        inside = np.flatnonzero((freq >= low) & (freq <= high))
        if len(inside) < MIN_POINTS:
            raise SweepError(f"{len(inside)} points in the window of the {pole / 1e6:.4g} MHz pole, "
                             f"at least {MIN_POINTS} needed")
        lowest = inside[np.argmin(rejection_db[inside])]
        if lowest in (inside[0], inside[-1]):
            raise SweepError(f"the deepest point near the {pole / 1e6:.4g} MHz pole is on the window edge "
                             f"at {freq[lowest] / 1e6:.6g} MHz, so the window holds no null")

        # Fit in power, not dB, because a deep null is a cusp in dB and close to a parabola in power.
        around = slice(lowest - 1, lowest + 2)
        power = 10 ** (rejection_db[around] / 10)
        top, least = _vertex(freq[around], power)
        found.append(Null(float(top), 10 * math.log10(least) if least > 0 else float(rejection_db[lowest])))
    return found


def rejection_at(freq, rejection_db, f):
    """Rejection at f, linear between the grid points on either side."""
    freq, rejection_db = _curve(freq, rejection_db)
    if not (freq[0] <= f <= freq[-1]):
        raise SweepError(f"{f / 1e6:.6g} MHz is outside the sweep ({freq[0] / 1e6:.6g} to {freq[-1] / 1e6:.6g} MHz)")
    return float(np.interp(f, freq, rejection_db))


# RULES
def null_error(found, pole):
    return (found - pole) / pole


def null_meets(found, pole):
    return abs(null_error(found, pole)) <= NULL_TOLERANCE


def rejection_meets(rejection_db):
    return rejection_db <= -MIN_REJECTION_DB


# GRID
def _frequencies(values, noun):
    try:
        found = [float(value) for value in values]
    except (TypeError, ValueError):
        raise SweepError(f"{noun}s {values!r} are not frequencies") from None
    if not found or not all(math.isfinite(value) and value > 0 for value in found):
        raise SweepError(f"{noun}s {values!r} are not frequencies")
    return found


def window_points(freq, pole):
    """Grid points in the window of pole."""
    # Leave out a point on a window edge, because ngspice's own sum of steps can put it either side.
    low, high = pole * (1 - WINDOW) * (1 + EDGE), pole * (1 + WINDOW) * (1 - EDGE)
    freq = np.asarray(freq, float)
    return int(np.count_nonzero((freq >= low) & (freq <= high)))


def _steps(largest):
    exponent = math.floor(math.log10(largest))
    while True:
        for mantissa in STEP_MANTISSAS:
            step = mantissa * 10.0 ** exponent
            if step <= largest:
                yield step
        exponent -= 1


def grid(poles, held=None, most=MOST_POINTS):
    """(start Hz, stop Hz, points) of the linear sweep over every pole's window, holding held exactly.

    The step is the coarsest round step that leaves MIN_GRID_POINTS in every window, and the ends
    lie a whole number of END_STEPS steps from held, or from 0 Hz when nothing is held."""
    poles = _frequencies(poles, "pole")
    low, high, anchor = min(poles) * (1 - WINDOW), max(poles) * (1 + WINDOW), 0.0
    if held is not None:
        (held,) = _frequencies([held], "held frequency")
        low, high, anchor = min(low, held), max(high, held), held

    for step in _steps(2 * WINDOW * min(poles) / MIN_GRID_POINTS):
        span = END_STEPS * step
        first, last = math.floor((low - anchor) / span), math.ceil((high - anchor) / span)
        points = (last - first) * END_STEPS + 1
        if points > most:
            raise SweepError(f"poles from {min(poles) / 1e6:.6g} to {max(poles) / 1e6:.6g} MHz need more than "
                             f"{most} points on a linear grid with {MIN_GRID_POINTS} in every window")
        start, stop = anchor + first * span, anchor + last * span
        freq = np.linspace(start, stop, points)
        if all(window_points(freq, pole) >= MIN_GRID_POINTS for pole in poles):
            return start, stop, points


def holds(freq, f):
    return bool(np.any(np.abs(np.asarray(freq, float) - f) <= HELD * f))


# REJECTION FREQUENCY
def rejection_hz(cell, asked, if_hz=None):
    """Frequency at which the rejection of cell is held to MIN_REJECTION_DB, or None for a cell without one.

    For irpf it is the IF. The description has no IF, and the hand analysis takes the chain's 44 MHz
    with the middle pole of irpf on it, so 44 MHz is taken when an asked pole lies within
    IF_POLE_TOLERANCE of it. Any other irpf needs its IF given."""
    if cell != "irpf":
        if if_hz is not None:
            raise SweepError(f"{cell} has no IF; only irpf takes one")
        return None
    if if_hz is not None:
        return _frequencies([if_hz], "IF")[0]
    asked = _frequencies(asked, "asked pole")
    if not any(abs(pole - chain.IF_HZ) <= IF_POLE_TOLERANCE * chain.IF_HZ for pole in asked):
        listed = ", ".join(f"{pole / 1e6:g}" for pole in asked)
        raise SweepError(f"irpf poles {listed} MHz: none lies within {IF_POLE_TOLERANCE:.0%} of the chain's "
                         f"{chain.IF_HZ / 1e6:g} MHz IF, and the description gives no IF (give --if-mhz)")
    return chain.IF_HZ


# BENCH
@dataclass(frozen=True)
class Record:
    poles: list                 # realized by the drawn circuit, Hz
    asked: list                 # Hz
    sense: str
    targets: list = None        # realized by whole unit counts, which a trimmed cell's extraction must show, Hz

    def compared(self, extracted):
        """The poles the nulls of a view are held to."""
        return self.targets if extracted and self.targets else self.poles


def _listed(path, data, key):
    listed = data.get(key)
    if not (isinstance(listed, list) and listed
            and all(isinstance(pole, (int, float)) and not isinstance(pole, bool)
                    and math.isfinite(pole) and pole > 0 for pole in listed)):
        raise SweepError(f"{path}: {key} is {listed!r}, not a list of frequencies")
    return [float(pole) * 1e6 for pole in listed]


def record(cell, build=BUILD):
    path = Path(build) / "cells" / f"{cell}.json"
    if not path.is_file():
        raise SweepError(f"{path}: no such file, run make cells")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise SweepError(f"{path}: not a record ({error})") from None
    if not isinstance(data, dict):
        raise SweepError(f"{path}: not a record")
    poles = _listed(path, data, "realized_poles_mhz")
    asked = _listed(path, data, "asked_poles_mhz")
    if len(poles) != len(asked):
        raise SweepError(f"{path}: {len(poles)} realized poles against {len(asked)} asked")
    targets = _listed(path, data, "target_poles_mhz") if "target_poles_mhz" in data else None
    if targets is not None and len(targets) != len(asked):
        raise SweepError(f"{path}: {len(targets)} target poles against {len(asked)} asked")
    sense = data.get("sense")
    if sense not in compiler.SENSES:
        raise SweepError(f"{path}: sense {sense!r}")
    return Record(poles, asked, sense, targets)


def section(cell, design):
    """The polyphase section named cell in the description at design."""
    try:
        found = getattr(description.load(design), cell, None)
    except DescriptionError as error:
        raise SweepError(str(error)) from None
    if found is None:
        raise SweepError(f"{design}: {cell}: no such section")
    return found


def check_built_from(made, cell, design, build=BUILD):
    """Refuse a record that another description built."""
    path = Path(build) / "cells" / f"{cell}.json"
    wanted = section(cell, design)
    asked = [pole * 1e6 for pole in wanted.poles_mhz]
    if len(asked) != len(made.asked) or not all(math.isclose(a, b, rel_tol=1e-9) for a, b in zip(asked, made.asked)):
        raise SweepError(f"{path}: asked poles {[round(pole / 1e6, 6) for pole in made.asked]} MHz, but {design} "
                         f"asks {list(wanted.poles_mhz)} MHz for {cell}; the build is of another description")
    if made.sense != wanted.sense:
        raise SweepError(f"{path}: sense {made.sense}, but {design} gives {cell} {wanted.sense}")
    return asked


def netlist_path(cell, view, build=BUILD):
    if view not in VIEWS:
        raise SweepError(f"unknown view {view!r}")
    path = Path(build) / VIEWS[view] / f"{cell}.spice"
    if not path.is_file():
        if view == "schematic":
            step = "make cells"
        elif Path(build).resolve() == BUILD:
            step = "make extract (signoff extract signoff/dqdc.toml irpf qgen)"
        else:
            step = (f"signoff extract signoff/dqdc.toml -D build={build} -D variant=-NAME "
                    f"--to {Path(build) / 'extracted'} {cell}")
        raise SweepError(f"{path} is missing: run {step}")
    return path


def cell_include(cell, netlist, sense, extracted, source_ohm, sweep):
    start, stop, points = sweep
    params = [("source_ohm", f"{source_ohm:.12g}"), ("fstart", f"{start:.12g}"), ("fstop", f"{stop:.12g}"),
              ("points", f"{int(points)}")]
    try:
        return spice.ppf_include(cell, netlist, params, [("sense", 1 if sense == "lead" else -1)], extracted)
    except spice.SpiceError as error:
        raise SweepError(str(error)) from None


def run(cell, netlist, sense, parent, extracted, sweep, source_ohm=SOURCE_OHM):
    if not (math.isfinite(source_ohm) and source_ohm >= 0):
        raise SweepError(f"source resistance {source_ohm} ohm")
    files = {"ppf_cell.inc": cell_include(cell, netlist, sense, extracted, source_ohm, sweep)}
    result = spice.run(DECK, [], parent, files)
    table = read(result.folder / DATA)
    if len(table.freq) != sweep[2]:
        raise SweepError(f"{result.folder / DATA}: {len(table.freq)} rows, {sweep[2]} swept")
    table.folder, table.cpu_s = result.folder, result.cpu_s
    return table


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m sonnet_quad.sweep",
        description="Sweep a polyphase cell and compare its nulls with the realized poles.")
    parser.add_argument("cell", choices=compiler.SECTIONS)
    parser.add_argument("--view", choices=list(VIEWS), default="extracted")
    parser.add_argument("--source-ohm", type=float, default=SOURCE_OHM)
    parser.add_argument("--build", default=str(BUILD), help="folder holding cells/, spice/ and extracted/")
    parser.add_argument("--description", default=str(DESIGN), help="the description the build was made from")
    parser.add_argument("--if-mhz", type=float, help="IF of an irpf with no asked pole near the chain's IF")
    parser.add_argument("--runs", metavar="DIR", help="parent of the run folder (a new folder in /tmp if left out)")
    args = parser.parse_args(argv)

    try:
        made = record(args.cell, args.build)
        asked = check_built_from(made, args.cell, args.description, args.build)
        checked = rejection_hz(args.cell, asked, None if args.if_mhz is None else args.if_mhz * 1e6)
        poles = made.compared(args.view == "extracted")
        sweep = grid(poles, checked)
        netlist = netlist_path(args.cell, args.view, args.build)
        runs = args.runs or tempfile.mkdtemp(prefix="ppf_sweep-")
        table = run(args.cell, netlist, made.sense, runs, args.view == "extracted", sweep, args.source_ohm)
        found = nulls(table.freq, table.rejection_db, poles)
        rejection = None
        if checked is not None:
            if not holds(table.freq, checked):
                raise SweepError(f"{table.folder / DATA}: no point at {checked / 1e6:.9g} MHz")
            rejection = rejection_at(table.freq, table.rejection_db, checked)
    except (SweepError, spice.SpiceError) as error:
        print(error)
        print("sweep: FAIL (no result)")
        return 2

    start, stop, points = sweep
    print(f"{args.cell} {args.view}, {args.source_ohm:g} ohm sources, {LOAD_FARAD * 1e12:g} pF loads, "
          f"{start / 1e6:g} to {stop / 1e6:g} MHz in {points} points ({table.folder})")
    print(f"{'stage':>5} {'pole MHz':>10} {'null MHz':>10} {'error %':>8} {'depth dB':>9}")
    passed = True
    for stage, (pole, null) in enumerate(zip(poles, found), 1):
        good = null_meets(null.freq, pole)
        passed &= good
        print(f"{stage:>5} {pole / 1e6:>10.3f} {null.freq / 1e6:>10.3f} "
              f"{100 * null_error(null.freq, pole):>+8.3f} {null.depth_db:>9.1f}  {'ok' if good else 'FAIL'}")
    if rejection is not None:
        good = rejection_meets(rejection)
        passed &= good
        print(f"rejection at {checked / 1e6:g} MHz: {rejection:.2f} dB "
              f"(at most {-MIN_REJECTION_DB:g} dB)  {'ok' if good else 'FAIL'}")
    held = "target" if args.view == "extracted" and made.targets else "realized"
    print(f"sweep: {'PASS' if passed else 'FAIL'} (nulls within {100 * NULL_TOLERANCE:g}% of the {held} poles)")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
