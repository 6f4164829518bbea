import argparse
import concurrent.futures
import math
import multiprocessing
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from . import description, spice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "ppf_tran.sp"
DESIGN = ROOT / "designs" / "dqdc.yaml"
SCHEMATIC = ROOT / "build" / "spice"
EXTRACTED = ROOT / "build" / "extracted"

OUTPUTS = ("out0", "out1", "out2", "out3")
VIEWS = ("schematic", "extracted")
SOLVERS = ("default", "klu")
SOLVER_LINES = {"default": "SPARSE 1.3", "klu": "KLU"}
STOP_NS = 300.0
TARGET_CPU_S = 40.0         # both extracted cells, KLU
TIMEOUT_S = 3600
JOBS = 2
WAVES = "ppf_tran.dat"

# KLU TOLERANCE
# A solver difference of 1e-5 of the output amplitude is 100 dB down, so it moves a 40 dB image
# figure by 0.001 dB and a 60 dB one by 0.09 dB.
KLU_TOLERANCE = 1e-5

CPU_LINE = "CPU time of the ngspice process (seconds) = "
_CPU = re.compile(r"^CPU time of the ngspice process \(seconds\) = (.*?)[ \t]*$", re.M)
_POINTS = re.compile(r"^Transient timepoints = (.*?)[ \t]*$", re.M)
_SOLVER = re.compile(r"^Using (.+?) as Direct Linear Solver[ \t]*$", re.M)
_ABORTED = re.compile(r"simulation\(s\) aborted|Timestep too small", re.I)
_VERSION = re.compile(r"\bngspice-(\S+)")


class TimingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Measurement:
    cpu_s: float
    points: int
    stop_s: float
    amplitudes: tuple       # volts, out0 to out3
    solver: str


@dataclass(frozen=True)
class Row:
    cell: str
    view: str
    solver: str
    measurement: Measurement = None     # None if not run


@dataclass(frozen=True)
class WaveComparison:
    worst_v: float
    output: str
    time_s: float
    amplitude_v: float
    limit_v: float

    @property
    def passes(self):
        return self.worst_v <= self.limit_v


# LOG
def _one(pattern, text, what, name):
    found = set(pattern.findall(text))
    if not found:
        raise TimingError(f"{name}: no {what} line")
    if len(found) > 1:
        raise TimingError(f"{name}: {what} given with different values {sorted(found)}")
    return found.pop()


def parse_log(text, stop_s, solver, name="log"):
    """Figures of one run from its log, which must show the run reaching stop_s with the solver asked for."""
    if solver not in SOLVERS:
        raise TimingError(f"{name}: unknown solver {solver!r}")
    if _ABORTED.search(text):
        raise TimingError(f"{name}: the transient was aborted")

    used = _one(_SOLVER, text, "solver", name)
    if used != SOLVER_LINES[solver]:
        raise TimingError(f"{name}: ngspice used {used}, not {SOLVER_LINES[solver]} ({solver})")

    word = _one(_CPU, text, "CPU time", name)
    try:
        cpu_s = float(word)
    except ValueError:
        raise TimingError(f"{name}: CPU time {word!r} is not a number") from None
    if not (math.isfinite(cpu_s) and cpu_s > 0):
        raise TimingError(f"{name}: CPU time {word}")

    word = _one(_POINTS, text, "time points", name)
    if not re.fullmatch(r"\d+", word):
        raise TimingError(f"{name}: time points {word!r} is not a whole number")
    points = int(word)

    names = ["stop_time"] + [f"amplitude_{output}" for output in OUTPUTS]
    try:
        figures = spice.parse(text, names, name)
    except spice.SpiceError as error:
        raise TimingError(str(error)) from None
    if not figures["stop_time"] >= stop_s * (1 - 1e-6):
        raise TimingError(f"{name}: the run stopped at {figures['stop_time']:.6g} s, before {stop_s:.6g} s")
    return Measurement(cpu_s, points, figures["stop_time"],
                       tuple(figures[f"amplitude_{output}"] for output in OUTPUTS), solver)


def read_log(path, stop_s, solver):
    path = Path(path)
    if not path.is_file():
        raise TimingError(f"{path}: no such log")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TimingError(f"{path}: cannot be read ({error})") from None
    return parse_log(text, stop_s, solver, str(path))


# RUNS
def cell_include(cell, netlist, sense, solver, stop_s, waves=False):
    """Text of ppf_cell.inc for one run, checking the netlist's port order first."""
    params = [("sense", 1 if sense == "lead" else -1)]
    csparams = [("stop", f"{stop_s:.6g}"), ("waves", 1 if waves else 0)]
    try:
        return spice.ppf_include(cell, netlist, params, csparams, solver == "klu")
    except spice.SpiceError as error:
        raise TimingError(str(error)) from None


def run(cell, netlist, sense, solver, stop_s, parent, waves=False, timeout=TIMEOUT_S):
    """One run of the deck. Returns its measurement and run folder, the log written as ppf_tran.log there.

    The CPU time is taken from the process's own children, so every run must be made in a process
    that runs nothing else at the same time (see run_all).
    """
    files = {"ppf_cell.inc": cell_include(cell, netlist, sense, solver, stop_s, waves)}
    try:
        result = spice.run(DECK, ["stop_time"], parent, files, timeout=timeout)
    except spice.SpiceError as error:
        raise TimingError(f"{cell} {netlist}, {solver}: {error}") from None
    text = (result.folder / f"{DECK.stem}.out").read_text()
    errors = (result.folder / f"{DECK.stem}.err").read_text()
    if errors.strip():
        text += "\n" + errors
    if not text.endswith("\n"):
        text += "\n"
    log = result.folder / f"{DECK.stem}.log"
    log.write_text(text + f"{CPU_LINE}{result.cpu_s:.3f}\n")
    return read_log(log, stop_s, solver), result.folder


def _job(task):
    return run(*task)


def run_all(tasks, jobs=JOBS, finished=None):
    """Results of run(*task) in the order given, each run in a worker process of its own.

    finished(index, result) is called as each run ends, so that a failed run does not lose the
    others. Every failure is reported together once all runs have ended.
    """
    if not 1 <= jobs <= JOBS:
        raise TimingError(f"at most {JOBS} runs at once, not {jobs}")
    results = [None] * len(tasks)
    failures = []
    context = multiprocessing.get_context("spawn")
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs, mp_context=context) as pool:
        futures = {pool.submit(_job, task): index for index, task in enumerate(tasks)}
        for future in concurrent.futures.as_completed(futures):
            index = futures[future]
            try:
                results[index] = future.result()
            except TimingError as error:
                failures.append(str(error))
                continue
            if finished:
                finished(index, results[index])
    if failures:
        raise TimingError(f"{len(failures)} of {len(tasks)} runs failed:\n  " + "\n  ".join(failures))
    return results


# WAVEFORMS
def read_waves(path):
    """Time and the four outputs from the wrdata file of a run."""
    path = Path(path)
    if not path.is_file():
        raise TimingError(f"{path}: no such waveform file")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise TimingError(f"{path}: cannot be read ({error})") from None
    if not lines:
        raise TimingError(f"{path}: empty")
    expected = ["time"] + [f"v({output})" for output in OUTPUTS]
    if lines[0].split() != expected:
        raise TimingError(f"{path}: header {lines[0].split()} is not {expected}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(expected):
            raise TimingError(f"{path}: line {number}: {len(words)} columns, not {len(expected)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise TimingError(f"{path}: line {number}: {line.strip()!r} is not a row of numbers") from None
    data = np.array(rows)
    if len(data) < 2:
        raise TimingError(f"{path}: fewer than two time points")
    if not np.all(np.isfinite(data)):
        raise TimingError(f"{path}: a value is not finite")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise TimingError(f"{path}: time does not rise at every row")
    return data[:, 0], data[:, 1:]


def compare_waves(reference, other, stop_s, fraction=KLU_TOLERANCE):
    """Largest difference of the outputs of two runs on the union of their time points.

    The limit is fraction times the greatest output voltage of the reference run.
    """
    reference_time, reference_values = read_waves(reference)
    other_time, other_values = read_waves(other)
    for path, time in ((reference, reference_time), (other, other_time)):
        if not time[-1] >= stop_s * (1 - 1e-6):
            raise TimingError(f"{path}: ends at {time[-1]:.6g} s, before {stop_s:.6g} s")

    end = min(reference_time[-1], other_time[-1])
    grid = np.union1d(reference_time, other_time)
    grid = grid[grid <= end]
    differences = np.empty((len(grid), len(OUTPUTS)))
    for k in range(len(OUTPUTS)):
        differences[:, k] = np.abs(np.interp(grid, reference_time, reference_values[:, k])
                                   - np.interp(grid, other_time, other_values[:, k]))
    row, column = np.unravel_index(np.argmax(differences), differences.shape)
    amplitude = float(np.max(np.abs(reference_values)))
    return WaveComparison(float(differences[row, column]), OUTPUTS[column], float(grid[row]),
                          amplitude, fraction * amplitude)


# TABLE
def _command(words):
    try:
        done = subprocess.run(words, capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise TimingError(f"{' '.join(words)}: {error}") from None
    if done.returncode != 0:
        raise TimingError(f"{' '.join(words)}: exit status {done.returncode}: {done.stderr.strip()}")
    return done.stdout


def describe_run(root=ROOT):
    """The line that names the run: commit, date, cores, ngspice and CPU model."""
    commit = _command(["git", "-C", str(root), "rev-parse", "--short", "HEAD"]).strip()
    if _command(["git", "-C", str(root), "status", "--porcelain"]).strip():
        commit += "+changes"

    program = shutil.which(spice.PROGRAM)
    if program is None:
        raise TimingError(f"{spice.PROGRAM} is not on PATH")
    match = _VERSION.search(_command([program, "-v"]))
    if not match:
        raise TimingError(f"{program} -v does not name its version")

    model = None
    try:
        for line in Path("/proc/cpuinfo").read_text().splitlines():
            key, _, value = line.partition(":")
            if key.strip() == "model name":
                model = " ".join(value.split())
                break
    except OSError as error:
        raise TimingError(f"/proc/cpuinfo: {error}") from None
    if not model:
        raise TimingError("/proc/cpuinfo names no CPU model")

    date = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    cores = len(os.sched_getaffinity(0))
    return (f"Run at commit {commit} of sonnet-quad on {date}, nproc {cores}, "
            f"ngspice-{match.group(1)}, {model}.")


def target_sentence(rows, cells, target=TARGET_CPU_S):
    done = {row.cell: row.measurement for row in rows
            if row.view == "extracted" and row.solver == "klu" and row.measurement}
    missing = [cell for cell in cells if cell not in done]
    if missing or set(cells) != {"irpf", "qgen"}:
        left = ", ".join(missing) if missing else "a cell other than irpf and qgen"
        return (f"The target of at most {target:g} CPU-s for both extracted cells with KLU is not "
                f"judged here, because the extracted KLU run of {left} is not in this table.")
    total = sum(done[cell].cpu_s for cell in cells)
    verdict = "which meets it" if total <= target else "which does not meet it"
    return (f"Both extracted cells with KLU take {total:.1f} CPU-s together against the target of "
            f"at most {target:g} CPU-s, {verdict}.")


def _amplitude(measurement):
    low = min(measurement.amplitudes) * 1e3
    high = max(measurement.amplitudes) * 1e3
    if f"{low:.1f}" == f"{high:.1f}":
        return f"{low:.1f}"
    return f"{low:.1f} to {high:.1f}"


def table(rows, cells, stop_ns, run_line, sources, notes=()):
    """reStructuredText of the measurements."""
    header = ["netlist", "solver", f"CPU-s per {stop_ns:g} ns", "time points", "output amplitude (mV)"]
    body = []
    for row in rows:
        netlist = f"{row.cell} {row.view}"
        solver = "KLU" if row.solver == "klu" else "default"
        if row.measurement is None:
            body.append([netlist, solver, "not run here", "", ""])
        else:
            measurement = row.measurement
            body.append([netlist, solver, f"{measurement.cpu_s:.1f}", f"{measurement.points}",
                         _amplitude(measurement)])
    widths = [max(len(line[k]) for line in [header] + body) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def format_line(line):
        return "  ".join(word.ljust(width) for word, width in zip(line, widths)).rstrip()

    title = "Transient cost of the polyphase cells"
    lines = [title, "=" * len(title), ""]
    lines += [
        "Written by ``python3 -m sonnet_quad.timing``. "
        f"Each netlist ran once through benches/ppf_tran.sp for {stop_ns:g} ns at tt, with a maximum "
        "step of 5 ps, in one ngspice process on one thread. Four 44 MHz phases of 100 mV, in the order "
        "the cell passes, drive the inputs through 550 ohm, and each output is loaded by 0.25 pF. "
        "CPU-s is the user and system time of the ngspice process from its start to its exit. The output "
        "amplitude is half the peak-to-peak swing of each output over the last two periods, from the "
        "smallest to the largest of the four.",
        "",
        run_line,
        "",
        f"Netlists: {sources}.",
        "",
        rule, format_line(header), rule,
    ]
    lines += [format_line(line) for line in body]
    lines += [rule, "", target_sentence(rows, cells)]
    for note in notes:
        lines += ["", note]
    return "\n".join(lines) + "\n"


# COMMAND LINE
def _pair(text):
    view, _, solver = text.partition(":")
    if view not in VIEWS or solver not in SOLVERS:
        raise argparse.ArgumentTypeError(f"{text!r} is not VIEW:SOLVER ({'/'.join(VIEWS)}:{'/'.join(SOLVERS)})")
    return view, solver


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m sonnet_quad.timing",
        description="Measure the transient cost of the polyphase netlists and write an rst table.")
    parser.add_argument("out", help="table to write (.rst)")
    parser.add_argument("--cells", nargs="+", default=["irpf", "qgen"], choices=["irpf", "qgen"])
    parser.add_argument("--before", metavar="DIR",
                        help="take DIR/schematic/CELL.spice and DIR/extracted/CELL.spice instead of build/")
    parser.add_argument("--views", nargs="+", default=list(VIEWS), choices=VIEWS)
    parser.add_argument("--solvers", nargs="+", default=list(SOLVERS), choices=SOLVERS)
    parser.add_argument("--skip", nargs="+", type=_pair, default=[], metavar="VIEW:SOLVER",
                        help="runs to list as not run here, such as extracted:default")
    parser.add_argument("--note", action="append", default=[], help="paragraph to add below the table")
    parser.add_argument("--stop-ns", type=float, default=STOP_NS)
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"runs at once, at most {JOBS}")
    parser.add_argument("--timeout", type=float, default=TIMEOUT_S, help="seconds allowed for each run")
    parser.add_argument("--runs", metavar="DIR", help="parent of the run folders (a new folder in /tmp if left out)")
    parser.add_argument("--logs", metavar="DIR", help="copy each run's log there as CELL_VIEW_SOLVER.log")
    parser.add_argument("--design", default=str(DESIGN))
    args = parser.parse_args(argv)

    if not 1 <= args.jobs <= JOBS:
        parser.error(f"--jobs must be 1 or {JOBS}")
    if not (math.isfinite(args.stop_ns) and args.stop_ns > 0):
        parser.error("--stop-ns must be a positive number")
    if args.before:
        folders = {view: Path(args.before) / view for view in VIEWS}
    else:
        folders = {"schematic": SCHEMATIC, "extracted": EXTRACTED}

    try:
        design = description.load(args.design)
        run_line = describe_run()
        runs = Path(args.runs) if args.runs else Path(tempfile.mkdtemp(prefix="ppf_tran-"))
        stop_s = args.stop_ns * 1e-9
        rows, tasks = [], []
        for cell in args.cells:
            sense = getattr(design, cell).sense
            for view in args.views:
                for solver in args.solvers:
                    row = Row(cell, view, solver)
                    rows.append(row)
                    if (view, solver) not in args.skip:
                        netlist = folders[view] / f"{cell}.spice"
                        tasks.append((row, (cell, netlist, sense, solver, stop_s, runs, False, args.timeout)))
        for _, task in tasks:
            cell_include(task[0], task[1], task[2], task[3], task[4])

        if args.logs:
            Path(args.logs).mkdir(parents=True, exist_ok=True)
        measured = {}

        def finished(index, result):
            row = tasks[index][0]
            measurement, folder = result
            measured[row] = Row(row.cell, row.view, row.solver, measurement)
            print(f"{row.cell} {row.view} {row.solver}: {measurement.cpu_s:.1f} CPU-s, "
                  f"{measurement.points} points ({folder})", flush=True)
            if args.logs:
                shutil.copy(folder / f"{DECK.stem}.log", Path(args.logs) / f"{row.cell}_{row.view}_{row.solver}.log")

        print(f"{len(tasks)} runs, {args.jobs} at once, in {runs}", flush=True)
        run_all([task for _, task in tasks], args.jobs, finished)
    except (TimingError, description.DescriptionError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    rows = [measured.get(row, row) for row in rows]

    def shown(folder):
        folder = Path(folder).resolve()
        return str(folder.relative_to(ROOT)) if folder.is_relative_to(ROOT) else str(folder)

    sources = ", ".join(shown(folders[view]) for view in args.views)
    text = table(rows, args.cells, args.stop_ns, run_line, sources, args.note)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(target_sentence(rows, args.cells))
    print(f"table: {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
