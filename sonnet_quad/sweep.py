import argparse
import json
import math
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "ppf_sweep.sp"
BUILD = ROOT / "build"
DATA = "ppf_sweep.dat"                      # written by the deck
COLUMNS = ("frequency", "passed_db", "rejected_db")
VIEWS = {"schematic": "spice", "extracted": "extracted"}

SOURCE_OHM = 550.0
LOAD_FARAD = 0.25e-12                       # fixed in the deck

# Each linear grid has 80 points or more in the window of its lowest pole, and the irpf grid
# holds 44 MHz exactly.
SWEEPS = {"irpf": (30e6, 60e6, 1201), "qgen": (120e6, 580e6, 1841)}   # start Hz, stop Hz, points

WINDOW = 0.08                               # relative half width per pole
MIN_POINTS = 20

# LIMITS
NULL_TOLERANCE = 0.01                       # relative, null from realized pole
MIN_REJECTION_DB = 80.0                     # rejected below passed, dB
REJECTION_HZ = {"irpf": 44e6}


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


# BENCH
def record(cell, build=BUILD):
    path = Path(build) / "cells" / f"{cell}.json"
    if not path.is_file():
        raise SweepError(f"{path}: no such file, run make cells")
    try:
        data = json.loads(path.read_text())
        listed, sense = data["realized_poles_mhz"], data["sense"]
    except (ValueError, KeyError, TypeError) as error:
        raise SweepError(f"{path}: no realized poles and sense ({error})") from None
    if not (isinstance(listed, list) and listed and all(isinstance(pole, (int, float)) and pole > 0 for pole in listed)):
        raise SweepError(f"{path}: realized_poles_mhz is {listed!r}, not a list of frequencies")
    if sense not in ("lead", "lag"):
        raise SweepError(f"{path}: sense {sense!r}")
    poles = [float(pole) * 1e6 for pole in listed]
    return poles, sense


def netlist_path(cell, view, build=BUILD):
    if view not in VIEWS:
        raise SweepError(f"unknown view {view!r}")
    path = Path(build) / VIEWS[view] / f"{cell}.spice"
    if not path.is_file():
        step = "make extract (signoff extract signoff/dqdc.toml irpf qgen)" if view == "extracted" else "make cells"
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


def run(cell, netlist, sense, parent, extracted, source_ohm=SOURCE_OHM, sweep=None):
    if not (math.isfinite(source_ohm) and source_ohm >= 0):
        raise SweepError(f"source resistance {source_ohm} ohm")
    sweep = sweep or SWEEPS[cell]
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
    parser.add_argument("cell", choices=sorted(SWEEPS))
    parser.add_argument("--view", choices=list(VIEWS), default="extracted")
    parser.add_argument("--source-ohm", type=float, default=SOURCE_OHM)
    parser.add_argument("--build", default=str(BUILD), help="folder holding cells/, spice/ and extracted/")
    parser.add_argument("--runs", metavar="DIR", help="parent of the run folder (a new folder in /tmp if left out)")
    args = parser.parse_args(argv)

    try:
        poles, sense = record(args.cell, args.build)
        netlist = netlist_path(args.cell, args.view, args.build)
        runs = args.runs or tempfile.mkdtemp(prefix="ppf_sweep-")
        table = run(args.cell, netlist, sense, runs, args.view == "extracted", args.source_ohm)
        found = nulls(table.freq, table.rejection_db, poles)
        checked = REJECTION_HZ.get(args.cell)
        rejection = rejection_at(table.freq, table.rejection_db, checked) if checked else None
    except (SweepError, spice.SpiceError) as error:
        print(error)
        print("sweep: FAIL (no result)")
        return 2

    start, stop, points = SWEEPS[args.cell]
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
    print(f"sweep: {'PASS' if passed else 'FAIL'} (nulls within {100 * NULL_TOLERANCE:g}% of the realized poles)")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
