import argparse
import dataclasses
import json
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from ..checks import phase_symmetry
from .network import GROUND

TABLES = Path(__file__).with_name("extracted")
FLOAT_PREFIX = "float"
DIGITS = 4                  # fF


class ParasiticsError(RuntimeError):
    pass


@dataclass(frozen=True)
class Parasitics:
    """Wiring capacitance of one polyphase cell by schematic node, in F, times scale."""
    vss: dict = field(default_factory=dict)            # node: farad
    couplings: tuple = ()                              # (node, node, farad)
    scale: float = 1.0
    source: str = ""
    array_um: float = 0.0                              # capacitor array width of the extracted cell

    def scaled(self, factor):
        if not factor > 0:
            raise ParasiticsError(f"scale factor must be positive, got {factor!r}")
        return dataclasses.replace(self, scale=self.scale * factor)

    def nodes(self):
        named = set(self.vss) | {node for a, b, _ in self.couplings for node in (a, b)}
        return {node for node in named if not node.startswith(FLOAT_PREFIX)}

    def fits(self, circuit):
        """Whether every node of the table is a net of circuit's live devices."""
        nets = {net for device in circuit.devices if not device.dummy for net in device.nets}
        return self.nodes() <= nets

    def total(self, node):
        """Capacitance of node to vss and to every other node, scaled."""
        coupled = sum(farad for a, b, farad in self.couplings if node in (a, b))
        return self.scale * (self.vss.get(node, 0.0) + coupled)

    def add_to(self, net, rename=None):
        """Stamp the capacitors into a nodal network, with the cell's node names mapped through rename."""
        rename = rename or {}
        for node, farad in sorted(self.vss.items()):
            net.capacitor(rename.get(node, node), GROUND, self.scale * farad)
        for a, b, farad in self.couplings:
            net.capacitor(rename.get(a, a), rename.get(b, b), self.scale * farad)

    def spice_lines(self, prefix="Cwire", rename=None):
        """The same capacitors as SPICE C lines, scaled, for the inside of the cell's subcircuit.

        Zero values are left out as add_to leaves them out. A node that only wiring capacitance
        reaches (a floating net) has no DC path, so the deck must give it one."""
        rename = rename or {}
        pairs = [(node, GROUND, farad) for node, farad in sorted(self.vss.items())] + list(self.couplings)
        lines = []
        for a, b, farad in pairs:
            value = self.scale * farad
            if not value >= 0:
                raise ParasiticsError(f"{self.source or 'wiring'}: {a} to {b} has {value} F")
            if value:
                lines.append(f"{prefix}{len(lines)} {rename.get(a, a)} {rename.get(b, b)} {value:.9g}")
        return lines


# SUMMARY OF AN EXTRACTION
def _mid_nodes(schematic):
    """(end, end) of every schematic node that joins two resistor halves and nothing else, to that node."""
    touching = defaultdict(list)
    for device in schematic.devices:
        if device.model in phase_symmetry.RESISTOR_MODELS:
            first, second = device.nodes[0], device.nodes[1]
            touching[first].append(second)
            touching[second].append(first)
    ports = set(schematic.ports)
    found = {}
    for node, ends in touching.items():
        if node in ports or len(ends) != 2 or node.startswith(("in", "out", "n")):
            continue
        key = tuple(sorted(ends))
        if key in found:
            raise ParasiticsError(f"{schematic.path}: two mid nodes between {key[0]} and {key[1]}")
        found[key] = node
    return found


def summarize(extracted_path, schematic_path):
    """Per-node wiring capacitance of an extracted polyphase cell, named as in its schematic."""
    try:
        extracted = phase_symmetry.parse(extracted_path)
        schematic = phase_symmetry.parse(schematic_path)
    except phase_symmetry.NetlistError as error:
        raise ParasiticsError(str(error)) from None
    if extracted.cell != schematic.cell:
        raise ParasiticsError(f"{extracted_path} holds {extracted.cell}, {schematic_path} holds {schematic.cell}")

    schematic_nodes = {node for device in schematic.devices for node in device.nodes}
    mids = _mid_nodes(schematic)

    # unnamed nets between two resistor halves
    ends = defaultdict(set)
    for device in extracted.devices:
        if device.model in phase_symmetry.RESISTOR_MODELS:
            first, second = (phase_symmetry.net_of(node) for node in device.nodes[:2])
            ends[first].add(second)
            ends[second].add(first)

    names = {}
    floating = 0

    def name_of(net):
        nonlocal floating
        if net in names:
            return names[net]
        if net in schematic_nodes:
            names[net] = net
        elif phase_symmetry.UNNAMED.match(net) and net in ends:
            key = tuple(sorted(ends[net]))
            if key not in mids:
                raise ParasiticsError(f"{extracted_path}: net {net} joins {', '.join(key)}, which no schematic "
                                      "node between two halves does")
            names[net] = mids[key]
        elif phase_symmetry.UNNAMED.match(net):
            names[net] = f"{FLOAT_PREFIX}{floating}"
            floating += 1
        else:
            raise ParasiticsError(f"{extracted_path}: net {net} is not in the schematic")
        return names[net]

    vss = defaultdict(float)
    couplings = defaultdict(float)
    for element, first, second, farad in extracted.couplings:
        a, b = sorted(name_of(phase_symmetry.net_of(node)) for node in (first, second))
        if a == b:
            continue
        if GROUND in (a, b):
            vss[b if a == GROUND else a] += farad
        else:
            couplings[(a, b)] += farad
    if not vss and not couplings:
        raise ParasiticsError(f"{extracted_path}: no wiring capacitance")
    missing = sorted(node for node in mids.values() if node not in names.values())
    if missing:
        raise ParasiticsError(f"{extracted_path}: no extracted net for {', '.join(missing)}")

    return Parasitics(dict(vss), tuple((a, b, c) for (a, b), c in sorted(couplings.items())))


# TABLES
def write(parasitics, cell, path, source, array_um):
    femto = 1e15
    table = {
        "cell": cell,
        "source": source,
        "array_um": array_um,
        "vss_fF": {node: round(farad * femto, DIGITS) for node, farad in sorted(parasitics.vss.items())},
        "coupling_fF": [[a, b, round(farad * femto, DIGITS)] for a, b, farad in parasitics.couplings],
    }
    Path(path).write_text(json.dumps(table, indent=1) + "\n")


def read(path):
    path = Path(path)
    try:
        table = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ParasiticsError(f"{path}: cannot read: {error}") from None
    try:
        source = table["source"]
        array_um = float(table["array_um"])
        vss = {str(node): float(value) * 1e-15 for node, value in table["vss_fF"].items()}
        couplings = tuple((str(a), str(b), float(value) * 1e-15) for a, b, value in table["coupling_fF"])
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise ParasiticsError(f"{path}: not a capacitance table ({error!r})") from None
    for node, farad in list(vss.items()) + [((a, b), c) for a, b, c in couplings]:
        if not farad >= 0:
            raise ParasiticsError(f"{path}: {node} has {farad} F")
    if not array_um > 0:
        raise ParasiticsError(f"{path}: array_um must be positive, got {array_um!r}")
    return Parasitics(vss, couplings, 1.0, source, array_um)


def first_extraction(cell):
    """The table summarised from the first shielded layout of cell, which the impedance-level study was made on."""
    return read(TABLES / "first" / f"{cell}.json")


def extraction(cell):
    """The table summarised from the layout of cell as the compiler draws it now."""
    return read(TABLES / f"{cell}.json")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sonnet_quad.analysis.parasitics")
    parser.add_argument("extracted")
    parser.add_argument("schematic")
    parser.add_argument("output")
    parser.add_argument("--source", required=True, help="what was extracted, written into the table")
    parser.add_argument("--array-um", type=float, required=True, help="capacitor array width of the extracted cell")
    args = parser.parse_args(argv)
    try:
        found = summarize(args.extracted, args.schematic)
    except ParasiticsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    cell = phase_symmetry.parse(args.schematic).cell
    write(found, cell, args.output, args.source, args.array_um)
    print(f"wrote {args.output}: {len(found.vss)} nodes to vss, {len(found.couplings)} couplings")
    return 0


if __name__ == "__main__":
    sys.exit(main())
