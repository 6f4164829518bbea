import math
import os
import re
import resource
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import kit

TIMEOUT_S = 120             # decks take about a second
PROGRAM = "ngspice"

_FIGURE = re.compile(r"^[ \t]*([A-Za-z_][\w.]*)[ \t]*=[ \t]*(.*?)[ \t]*$", re.M)

# Figure lines such as "phase_error = 1.2" are not error lines.
_ERROR = re.compile(r"^[ \t]*(?:\w*error\b(?![ \t]*=).*|.*simulation\(s\) aborted.*)$", re.I | re.M)


class SpiceError(RuntimeError):
    pass


PPF_PORTS = "in0 in1 in2 in3 out0 out1 out2 out3 vss"


def ppf_include(cell, netlist, params=(), csparams=(), klu=False):
    """Text of ppf_cell.inc, which wraps a polyphase cell as subcircuit ppf for the benches.

    The netlist's port order is checked first. params and csparams are (name, text) pairs."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SpiceError(f"{netlist}: no such netlist")
    header = f".subckt {cell} {PPF_PORTS}".split()
    if not any(line.split() == header for line in netlist.read_text().splitlines()):
        raise SpiceError(f"{netlist}: no '{' '.join(header)}' line")
    lines = [
        f'.include "{netlist.resolve()}"',
        f".subckt ppf {PPF_PORTS}",
        f"Xcell {PPF_PORTS} {cell}",
        ".ends ppf",
    ]
    if params:
        lines.append(".param " + " ".join(f"{name}={value}" for name, value in params))
    lines += [f".csparam {name}={value}" for name, value in csparams]
    if klu:
        lines.append(".options klu")
    return "\n".join(lines) + "\n"


@dataclass
class Result:
    figures: dict
    cpu_s: float
    folder: Path


def run_folder(deck, parent):
    """A fresh folder for one run, with the kit's .spiceinit set to one thread."""
    deck = Path(deck)
    try:
        init = kit.pdk_root() / "libs.tech" / "ngspice" / ".spiceinit"
    except kit.KitError as error:
        raise SpiceError(f"{deck}: {error}") from None
    if not init.is_file():
        raise SpiceError(f"{deck}: no {init}")
    Path(parent).mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"{deck.stem}-", dir=parent))
    text = init.read_text()
    if not text.endswith("\n"):
        text += "\n"
    (folder / ".spiceinit").write_text(text + "set num_threads=1\n")
    return folder


def parse(text, figures, deck):
    """{name: value} of the requested figures from lines "name = number"."""
    found = {}
    for match in _FIGURE.finditer(text):
        found.setdefault(match.group(1), []).append(match.group(2))
    values = {}
    for name in figures:
        if name not in found:
            raise SpiceError(f"{deck}: {name} was not printed")
        if len(set(found[name])) > 1:
            raise SpiceError(f"{deck}: {name} printed with different values {found[name]}")
        word = found[name][0]
        try:
            value = float(word)
        except ValueError:
            raise SpiceError(f"{deck}: {name} = {word!r} is not a number") from None
        if not math.isfinite(value):
            raise SpiceError(f"{deck}: {name} = {word}")
        values[name] = value
    return values


def run(deck, figures, parent, files=None, timeout=TIMEOUT_S):
    """Run deck in batch mode in a new folder under parent, with files written beside it."""
    deck = Path(deck)
    if not deck.is_file():
        raise SpiceError(f"{deck}: no such deck")
    program = shutil.which(PROGRAM)
    if program is None:
        raise SpiceError(f"{deck}: {PROGRAM} is not on PATH")

    folder = run_folder(deck, parent)
    shutil.copy(deck, folder / deck.name)
    for name, text in (files or {}).items():
        (folder / name).write_text(text)

    env = dict(os.environ, PDK=kit.KIT, OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run([program, "-b", deck.name], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{deck}: no result within {timeout} s (run folder {folder})") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    (folder / f"{deck.stem}.out").write_text(done.stdout)
    (folder / f"{deck.stem}.err").write_text(done.stderr)

    errors = _ERROR.findall(done.stdout + "\n" + done.stderr)
    if done.returncode != 0:
        raise SpiceError(f"{deck}: ngspice exit status {done.returncode} (run folder {folder})"
                         + "".join(f"\n  {line.strip()}" for line in errors[:5]))
    if errors:
        raise SpiceError(f"{deck}: ngspice reported an error (run folder {folder})"
                         + "".join(f"\n  {line.strip()}" for line in errors[:5]))
    return Result(parse(done.stdout, figures, deck), cpu_s, folder)
