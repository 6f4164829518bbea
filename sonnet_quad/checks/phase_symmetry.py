import argparse
import math
import os
import re
import sys
from collections import Counter, defaultdict
from dataclasses import dataclass, field

import numpy as np

SUPPLY = "vss"
GROUND = "0"
FLOATING = "float"
RESISTOR_MODELS = {"rppd", "rsil", "rhigh"}  # either end first, body last

# Magic ties floating metal to node 0 through 1e15 ohm (Rfloat) to give it a DC path.
# A resistor to node 0 below this value is refused.
TIE_OHMS = 1e12

# TOLERANCES
# 0.01 ohm plus 1e-4 of the largest compared value (64 ohm) is 1.6e-5 of a 1 kohm arm, which
# limits image rejection to about 100 dB by 4/eps^2.
R_ABSOLUTE = 0.01
R_RELATIVE = 1e-4
# 0.01 fF plus 1e-3 of a total stays near 1e-4 of the smallest cap group (300 fF in qgen) and
# far above the 5e-6 rounding of the six digits Magic writes.
C_ABSOLUTE = 0.01e-15
C_RELATIVE = 1e-3

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
NAMED = [
    (re.compile(r"^(in|out)(\d+)$"), lambda m: (m[1], int(m[2]))),
    (re.compile(r"^([nm])(\d+)_(\d+)$"), lambda m: (f"{m[1]}_{m[3]}", int(m[2]))),
    (re.compile(r"^([ab])(\d+)_(\d+)_(\d+)$"), lambda m: (f"{m[1]}_{m[3]}_{m[4]}", int(m[2]))),
]
UNNAMED = re.compile(r"^net_")


class NetlistError(Exception):
    """The extracted netlist is missing, unreadable or not a polyphase section."""


def resistance_tolerance(value):
    return R_ABSOLUTE + R_RELATIVE * abs(value)


def capacitance_tolerance(value):
    return C_ABSOLUTE + C_RELATIVE * abs(value)


@dataclass(frozen=True)
class Mismatch:
    role: str
    quantity: str
    phases: tuple
    nets: tuple
    values: tuple
    unit: str

    def __str__(self):
        shown = []
        for phase, net, value in zip(self.phases, self.nets, self.values):
            shown.append(f"{_format(value, self.unit)} in phase {phase} ({net})")
        return f"{self.role}: {self.quantity}: " + ", ".join(shown)


def _format(value, unit):
    if unit == "ohm":
        return "open" if math.isinf(value) else f"{value:.6g} ohm"
    if unit == "F":
        return f"{value * 1e15:.6g} fF"
    return f"{value:g}"


# INPUT

@dataclass
class Device:
    name: str
    nodes: tuple
    model: str
    params: tuple


@dataclass
class Netlist:
    path: str
    cell: str = ""
    ports: list = field(default_factory=list)
    segments: list = field(default_factory=list)  # (element, node, node, ohm)
    couplings: list = field(default_factory=list)  # (element, node, node, farad)
    devices: list = field(default_factory=list)
    ties: list = field(default_factory=list)


def _value(path, number, token):
    match = NUMBER.match(token)
    if not match:
        raise NetlistError(f"{path}: line {number}: {token!r} is not a value")
    value = float(match[1])
    if match[2]:
        value *= SUFFIXES[match[2].lower()]
    return value


def _logical_lines(path, text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
            continue
        lines.append((number, line))
    return lines


def parse(path):
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise NetlistError(f"{path}: no such file")
    try:
        with open(path, encoding="utf-8") as stream:
            text = stream.read()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: cannot be read ({error})") from None

    lines = _logical_lines(path, text)
    if not lines:
        raise NetlistError(f"{path}: empty")
    if not any(line.split()[0].lower() == ".subckt" for _, line in lines):
        raise NetlistError(f"{path}: no .subckt")

    netlist = Netlist(path)
    state = "before"
    for number, line in lines:
        tokens = line.split()
        head = tokens[0].lower()
        where = f"{path}: line {number}"

        if head == ".subckt":
            if state != "before":
                raise NetlistError(f"{where}: a second .subckt")
            if len(tokens) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            netlist.cell, netlist.ports = tokens[1], tokens[2:]
            state = "inside"
            continue
        if head == ".ends":
            if state != "inside":
                raise NetlistError(f"{where}: .ends outside a subcircuit")
            state = "after"
            continue
        if head == ".end" and state == "after":
            state = "done"
            continue
        if state != "inside":
            raise NetlistError(f"{where}: {tokens[0]} outside the subcircuit")

        if head.startswith("r") and len(tokens) == 4:
            name, first, second, value = tokens[0], tokens[1], tokens[2], _value(path, number, tokens[3])
            if value <= 0:
                raise NetlistError(f"{where}: {name} has {tokens[3]} ohm")
            if GROUND in (first, second):
                if value < TIE_OHMS:
                    raise NetlistError(f"{where}: {name} ties a net to node 0 through {tokens[3]} ohm")
                netlist.ties.append(first if second == GROUND else second)
            else:
                netlist.segments.append((name, first, second, value))
        elif head.startswith("c") and len(tokens) == 4:
            value = _value(path, number, tokens[3])
            if value < 0:
                raise NetlistError(f"{where}: {tokens[0]} has {tokens[3]} F")
            netlist.couplings.append((tokens[0], tokens[1], tokens[2], value))
        elif head.startswith("x"):
            plain = [token for token in tokens[1:] if "=" not in token]
            params = [token for token in tokens[1:] if "=" in token]
            if len(plain) < 3 or tokens[len(plain)] != plain[-1]:
                raise NetlistError(f"{where}: cannot read device {tokens[0]}")
            netlist.devices.append(Device(tokens[0], tuple(plain[:-1]), plain[-1], tuple(sorted(params))))
        else:
            raise NetlistError(f"{where}: cannot read {line[:60]!r}")

    if state == "inside":
        raise NetlistError(f"{path}: no .ends")
    return netlist


# NETS AND ROLES

@dataclass
class Net:
    name: str
    role: str | None = None
    phase: int | None = None
    nodes: set = field(default_factory=set)
    segments: list = field(default_factory=list)
    pins: list = field(default_factory=list)  # (device, pin index)
    shared: bool = False  # floating, coupled to several phases

    @property
    def floating(self):
        return self.role == FLOATING


def net_of(node):
    return node.split("__", 1)[0]


def _named_role(name):
    for pattern, role in NAMED:
        match = pattern.match(name)
        if match:
            return role(match)
    return None


def _stage_rank(role, stages):
    if role == "in":
        return 0
    if role == "out":
        return stages
    if role.startswith("n_"):
        return int(role[2:])
    return None


def _arm_roles(start, end, count, stages):
    first, last = _stage_rank(start, stages), _stage_rank(end, stages)
    if first is not None and last == first + 1 and count % 2 == 1:
        half = (count + 1) // 2
        return ([f"a_{last}_{i}" for i in range(1, half)] + [f"m_{last}"]
                + [f"b_{last}_{i}" for i in range(1, half)])
    if start.startswith("m_") and last is not None:
        return [f"b_{last}_{i}" for i in range(1, count + 1)]
    if end.startswith("m_") and first is not None:
        return [f"a_{first + 1}_{i}" for i in range(1, count + 1)]
    return [f"{start}>{end}:{i}" for i in range(1, count + 1)]


class Section:
    """One extracted polyphase section, its nets named by role and phase."""

    def __init__(self, netlist, order):
        self.netlist = netlist
        self.path = netlist.path
        self.order = list(order)
        self.nets = {}
        self._collect()
        self._name_roles()
        self._check_order()
        self._walk_arms()
        self._place_floating()
        self._check_roles()

    def error(self, message):
        return NetlistError(f"{self.path}: {message}")

    def net(self, node):
        name = net_of(node)
        if name not in self.nets:
            self.nets[name] = Net(name)
        found = self.nets[name]
        found.nodes.add(node)
        return found

    def _collect(self):
        # Magic writes a via as a resistor between its two layers and merges it into the wire
        # around it, so vias are compared as wire.
        for element, first, second, ohms in self.netlist.segments:
            net = self.net(first)
            if self.net(second) is not net:
                raise self.error(f"{element} joins {net_of(first)} and {net_of(second)}")
            net.segments.append((first, second, ohms))
        for _, first, second, _ in self.netlist.couplings:
            self.net(first)
            self.net(second)
        for device in self.netlist.devices:
            for index, node in enumerate(device.nodes):
                self.net(node).pins.append((device, index))
        for node in self.netlist.ties:
            self.net(node)
        if not self.nets:
            raise self.error("no nets")

    def _name_roles(self):
        for net in self.nets.values():
            if net.name in (SUPPLY, GROUND) or UNNAMED.match(net.name):
                continue
            named = _named_role(net.name)
            if named is None:
                raise self.error(f"net {net.name} is not a polyphase net")
            net.role, net.phase = named

    def _check_order(self):
        phases = {net.phase for net in self.nets.values() if net.phase is not None}
        if not phases:
            raise self.error("no phase nets (in0, out0, n0_1 and so on)")
        if len(set(self.order)) != len(self.order) or len(self.order) < 3:
            raise self.error(f"ring order {self.order} must name three or more phases once each")
        for phase in self.order:
            if phase not in phases:
                raise self.error(f"phase {phase} has no nets")
        stray = sorted(phases - set(self.order))
        if stray:
            raise self.error(f"phases {stray} are not in the ring order {self.order}")
        self.position = {phase: index for index, phase in enumerate(self.order)}
        self.stages = 1 + max((int(net.role[2:]) for net in self.nets.values()
                               if net.role and net.role.startswith("n_")), default=0)

    def offset(self, phase, other):
        return (self.position[other] - self.position[phase]) % len(self.order)

    def offset_text(self, offset):
        if offset == 0:
            return "k"
        count = len(self.order)
        return f"k+{offset}" if offset <= count // 2 else f"k-{count - offset}"

    def _resistor_links(self):
        links = defaultdict(list)
        for device in self.netlist.devices:
            if device.model in RESISTOR_MODELS and len(device.nodes) >= 2:
                first, second = self.nets[net_of(device.nodes[0])], self.nets[net_of(device.nodes[1])]
                if first is not second:
                    links[first.name].append((device, second))
                    links[second.name].append((device, first))
        return links

    def _walk_arms(self):
        links = self._resistor_links()
        found = {}
        for start in sorted((net for net in self.nets.values() if net.phase is not None), key=lambda n: n.name):
            for device, neighbour in links[start.name]:
                chain, came, current = [], device, neighbour
                while current.role is None and UNNAMED.match(current.name):
                    chain.append(current)
                    onward = [(d, n) for d, n in links[current.name] if d is not came]
                    if len(onward) != 1 or onward[0][1] in chain:
                        current = None
                        break
                    came, current = onward[0]
                if not chain:
                    continue
                if current is None or current.phase is None:
                    roles = [f"{start.role}>?:{i}" for i in range(1, len(chain) + 1)]
                    end_phase = start.phase
                elif self._role_key(start.role) > self._role_key(current.role):
                    continue
                else:
                    roles = _arm_roles(start.role, current.role, len(chain), self.stages)
                    end_phase = current.phase
                if end_phase != start.phase:
                    raise self.error(f"arm from {start.name} ends on {current.name}, a net of another phase")
                for net, role in zip(chain, roles):
                    if found.get(net.name, (role, start.phase)) != (role, start.phase):
                        raise self.error(f"net {net.name} lies on two arms")
                    found[net.name] = (role, start.phase)
        for name, (role, phase) in found.items():
            self.nets[name].role, self.nets[name].phase = role, phase

        for net in self.nets.values():
            if net.role is None and UNNAMED.match(net.name):
                if net.pins:
                    raise self.error(f"net {net.name} carries devices but lies on no arm")
                net.role = FLOATING

    def _place_floating(self):
        """Give each floating piece the phase of the nets it couples to.

        A piece that couples only to vss and to other pieces takes the phase of those pieces."""
        partners = defaultdict(set)
        for _, first, second, _ in self.netlist.couplings:
            a, b = self.nets[net_of(first)], self.nets[net_of(second)]
            partners[a.name].add(b.name)
            partners[b.name].add(a.name)
        floating = [net for net in self.nets.values() if net.floating]
        for net in floating:
            phases = {self.nets[name].phase for name in partners[net.name]
                      if not self.nets[name].floating and self.nets[name].phase is not None}
            net.phase = phases.pop() if len(phases) == 1 else None
            net.shared = len(phases) > 0
        changed = True
        while changed:
            changed = False
            for net in floating:
                if net.phase is not None or net.shared:
                    continue
                phases = {self.nets[name].phase for name in partners[net.name]
                          if self.nets[name].floating and self.nets[name].phase is not None}
                if len(phases) == 1:
                    net.phase = phases.pop()
                    changed = True

    def _check_roles(self):
        by_phase = defaultdict(set)
        taken = Counter()
        for net in self.nets.values():
            if net.phase is not None:
                by_phase[net.phase].add(net.role)
                taken[(net.role, net.phase)] += not net.floating
        for (role, phase), count in sorted(taken.items()):
            if count > 1:
                raise self.error(f"{count} nets take role {role} in phase {phase}")
        roles = set().union(*by_phase.values())
        for role in sorted(roles):
            missing = [phase for phase in self.order if role not in by_phase[phase]]
            if missing:
                present = [phase for phase in self.order if role in by_phase[phase]]
                raise self.error(f"role {role} is in phase {' '.join(map(str, present))} "
                                 f"but not in phase {' '.join(map(str, missing))}")
        self.roles = sorted(roles, key=self._role_key)

    def _role_key(self, role):
        rank = _stage_rank(role, self.stages)
        if rank is not None:
            return (0, rank, role)
        match = re.match(r"^[abm]_(\d+)", role)
        if match:
            return (0, int(match[1]) - 0.5, role)
        return (1, 0, role)

    def members(self, role, phase):
        return [net for net in self.nets.values() if net.role == role and net.phase == phase]

    def describe(self, net, phase):
        """A neighbour net as seen from a net of the given phase."""
        if net.phase is None:
            return net.name if net.name in (SUPPLY, GROUND) else net.role
        return f"{net.role}({self.offset_text(self.offset(phase, net.phase))})"


# SIGNATURES

def _pin_label(section, device, index, phase):
    nets = [section.nets[net_of(node)] for node in device.nodes]
    if device.model in RESISTOR_MODELS and index < 2 and len(nets) >= 2:
        other = section.describe(nets[1 - index], phase)
        bodies = [section.describe(net, phase) for net in nets[2:]]
        label = f"{device.model} to {other}"
        if bodies and bodies != [SUPPLY] * len(bodies):
            label += ", body on " + ", ".join(bodies)
        return label
    pin = "body" if device.model in RESISTOR_MODELS else f"pin {index + 1}"
    others = [f"pin {j + 1} on {section.describe(net, phase)}" for j, net in enumerate(nets) if j != index]
    return f"{device.model} {pin} ({', '.join(others)})"


def _pieces(net):
    parent = {node: node for node in net.nodes}

    def find(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for first, second, _ in net.segments:
        parent[find(first)] = find(second)
    return len({find(node) for node in net.nodes})


def _resistance(net, first, second):
    """Resistance of the net's segments between two sets of nodes, each set tied together."""
    first, second = set(first), set(second)
    if first & second:
        return 0.0

    def merged(node):
        return "\0first" if node in first else "\0second" if node in second else node

    edges = [(merged(a), merged(b), ohms) for a, b, ohms in net.segments]
    edges = [(a, b, ohms) for a, b, ohms in edges if a != b]
    adjacent = defaultdict(set)
    for a, b, _ in edges:
        adjacent[a].add(b)
        adjacent[b].add(a)
    reached, frontier = {"\0first"}, ["\0first"]
    while frontier:
        node = frontier.pop()
        for other in adjacent[node] - reached:
            reached.add(other)
            frontier.append(other)
    if "\0second" not in reached:
        return math.inf

    nodes = sorted(reached - {"\0second"})
    index = {node: i for i, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for a, b, ohms in edges:
        if a not in reached:
            continue
        conductance = 1.0 / ohms
        for node, other in ((a, b), (b, a)):
            if node in index:
                matrix[index[node], index[node]] += conductance
                if other in index:
                    matrix[index[node], index[other]] -= conductance
    current = np.zeros(len(nodes))
    current[index["\0first"]] = 1.0
    return float(np.linalg.solve(matrix, current)[index["\0first"]])


@dataclass
class Signature:
    nets: str
    devices: Counter
    pieces: int
    between: dict  # (class, class) to ohm
    spread: dict  # (group, single) to sorted ohms
    capacitance: dict  # neighbour to farad
    floating: int = 0


def _signature(section, role, phase, couplings):
    """What one role looks like in one phase.

    vss is one net for all four phases and the names of its pieces carry no place, so its segments
    and the dummies on it are not split by phase. Every phase's capacitance to it is compared."""
    members = section.members(role, phase)
    names = "/".join(sorted(net.name for net in members)) if role != FLOATING else f"{len(members)} pieces"
    inside = {net.name for net in members}
    devices = Counter()
    capacitance = defaultdict(float)
    for net in members:
        for neighbour, farads in couplings[net.name].items():
            if neighbour in inside and neighbour < net.name:
                continue
            capacitance[section.describe(section.nets[neighbour], phase)] += farads
    if role == FLOATING:
        return Signature(names, devices, 0, {}, {}, dict(capacitance), floating=len(members))

    net = members[0]
    classes = defaultdict(list)
    for device, index in net.pins:
        label = _pin_label(section, device, index, phase)
        devices[(label, " ".join(device.params))] += 1
        classes[label].append(device.nodes[index])
    if net.name in section.netlist.ports and net.name in net.nodes:
        classes["port"].append(net.name)

    labels = sorted(classes)
    between = {}
    for i, first in enumerate(labels):
        for second in labels[i + 1:]:
            between[(first, second)] = _resistance(net, classes[first], classes[second])
    spread = {}
    for group in labels:
        if len(classes[group]) < 2:
            continue
        for single in labels:
            if len(classes[single]) == 1 and single != group:
                spread[(group, single)] = sorted(_resistance(net, [node], classes[single])
                                                 for node in classes[group])
    return Signature(names, devices, _pieces(net), between, spread, dict(capacitance))


def _couplings(section):
    totals = defaultdict(lambda: defaultdict(float))
    for _, first, second, farads in section.netlist.couplings:
        a, b = net_of(first), net_of(second)
        totals[a][b] += farads
        if a != b:
            totals[b][a] += farads
    return totals


# COMPARISON

@dataclass
class Worst:
    resistance: float = 0.0
    resistance_at: str = ""
    capacitance: float = 0.0
    capacitance_at: str = ""


def _differ(first, second, tolerance):
    if math.isinf(first) or math.isinf(second):
        return first != second
    return abs(first - second) > tolerance(max(abs(first), abs(second)))


def _compare(role, phases, signatures, worst, near):
    first, second = (signatures[phase] for phase in phases)
    nets = (first.nets, second.nets)
    found = []

    where = f"phases {phases[0]} and {phases[1]}"

    def report(quantity, values, unit):
        found.append(Mismatch(role, quantity, phases, nets, values, unit))

    def resistance(quantity, a, b):
        if not (math.isinf(a) or math.isinf(b)) and abs(a - b) > worst.resistance:
            worst.resistance, worst.resistance_at = abs(a - b), f"{role} {quantity}, {where}"
        if _differ(a, b, resistance_tolerance):
            report(quantity, (a, b), "ohm")

    if near:
        if first.floating != second.floating:
            report("floating pieces", (first.floating, second.floating), "")
        for key in sorted(set(first.devices) | set(second.devices)):
            a, b = first.devices.get(key, 0), second.devices.get(key, 0)
            if a != b:
                label, params = key
                report(f"devices {label} {params}".rstrip(), (a, b), "")
        if first.pieces != second.pieces:
            report("separate pieces of wire", (first.pieces, second.pieces), "")
        for key in sorted(set(first.between) | set(second.between)):
            a, b = first.between.get(key, math.nan), second.between.get(key, math.nan)
            if math.isnan(a) or math.isnan(b):
                continue
            resistance(f"resistance between {key[0]} and {key[1]}", a, b)
        for key in sorted(set(first.capacitance) | set(second.capacitance)):
            a, b = first.capacitance.get(key, 0.0), second.capacitance.get(key, 0.0)
            if abs(a - b) > worst.capacitance:
                worst.capacitance, worst.capacitance_at = abs(a - b), f"{role} to {key}, {where}"
            if _differ(a, b, capacitance_tolerance):
                report(f"capacitance to {key}", (a, b), "F")
    else:
        for key in sorted(set(first.spread) & set(second.spread)):
            a, b = first.spread[key], second.spread[key]
            if len(a) != len(b):
                continue
            for rank, (one, other) in enumerate(zip(a, b), 1):
                resistance(f"resistance from {key[1]} to {key[0]}, pin {rank} of {len(a)} by value", one, other)
    return found


def compare(path, order):
    """Compare every phase of an extracted polyphase section with its neighbours in the ring.

    Magic cuts every shape into horizontal strips and reduces the network from a node it picks
    itself, so a quarter turn gives other segments for the same wire. The segments are therefore
    compared as the resistance between device pins, and each cap group is taken tied together
    between neighbours. Pin by pin, a group is compared with the phase half a turn away, whose
    plates Magic cuts the same way.

    Returns the mismatches and a summary with the largest differences found."""
    section = Section(parse(path), [int(phase) for phase in order])
    couplings = _couplings(section)
    mismatches = []
    worst = Worst()
    count = len(section.order)

    for role in section.roles:
        signatures = {phase: _signature(section, role, phase, couplings) for phase in section.order}
        for index, phase in enumerate(section.order):
            pair = (phase, section.order[(index + 1) % count])
            mismatches += _compare(role, pair, signatures, worst, near=True)
        if count % 2 == 0:
            for index in range(count // 2):
                pair = (section.order[index], section.order[index + count // 2])
                mismatches += _compare(role, pair, signatures, worst, near=False)

    summary = {
        "cell": section.netlist.cell,
        "phases": count,
        "roles": len(section.roles),
        "nets": sum(1 for net in section.nets.values() if net.phase is not None and not net.floating),
        "worst_resistance_ohm": worst.resistance,
        "worst_resistance_at": worst.resistance_at,
        "worst_capacitance_f": worst.capacitance,
        "worst_capacitance_at": worst.capacitance_at,
    }
    return mismatches, summary


def check(path, order):
    mismatches, _ = compare(path, order)
    return mismatches


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m sonnet_quad.checks.phase_symmetry",
        description="Compare the phases of an extracted polyphase section under the quarter turn of its ring.")
    parser.add_argument("netlist", help="extracted netlist, build/extracted/CELL.spice")
    parser.add_argument("--order", nargs="+", type=int, required=True,
                        help="phases in ring order, either way round (0 1 2 3 and 0 3 2 1 compare the same pairs)")
    args = parser.parse_args(argv)

    try:
        mismatches, summary = compare(args.netlist, args.order)
    except NetlistError as error:
        print(error)
        print("phase symmetry: FAIL (cannot read the netlist)")
        return 2

    for mismatch in mismatches:
        print(mismatch)
    counts = (f"{summary['cell']}, {summary['phases']} phases, {summary['roles']} roles, "
              f"worst R {summary['worst_resistance_ohm']:.3g} ohm, "
              f"worst C {summary['worst_capacitance_f'] * 1e15:.3g} fF")
    if mismatches:
        print(f"phase symmetry: FAIL ({len(mismatches)} mismatches, {counts})")
        return 1
    print(f"phase symmetry: PASS ({counts})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
