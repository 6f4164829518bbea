import math
from dataclasses import dataclass

import numpy as np

from .network import GROUND, Network

PHASES = 4


def fundamental_gain(duty=0.25):
    """IF amplitude over RF amplitude of an ideal four-phase commutator with a single-sequence RF input.

    With 25% phases each IF node meets one RF node at a time, the RF phase seen steps by a quarter
    turn each quarter LO period, and the fundamental of that staircase is sin(pi/4)/(pi/4)."""
    if duty != 0.25:
        raise ValueError("only the 25% commutator has a single-valued gain; see the time-domain model")
    return math.sin(math.pi / 4) / (math.pi / 4)


# TIME-DOMAIN MODEL
@dataclass(frozen=True)
class Switching:
    lo_hz: float = 244e6
    duty: float = 0.25              # LO period fraction per phase
    turn: int = -1                  # IF node m meets RF node m + turn * k while LO phase k is high
    ron_ohm: float = 50.0
    steps_per_period: int = 512
    delay_steps: tuple = (0, 0, 0, 0)   # per-phase edge delay, in steps

    def high(self, step):
        """LO phases that are high during the given step of the LO period."""
        if self.duty not in (0.25, 0.5):
            raise ValueError(f"duty {self.duty} is not modelled (0.25 or 0.5)")
        width = round(self.duty * self.steps_per_period)
        quarter = self.steps_per_period // PHASES
        return tuple(k for k in range(PHASES)
                     if (step - k * quarter - self.delay_steps[k]) % self.steps_per_period < width)


def rf_node(k):
    return f"rf{k % PHASES}"


def if_node(m):
    return f"in{m % PHASES}"


def transient(net, sources, switching, settle_periods, window_periods):
    """Backward-Euler transient of a linear network whose switches follow the LO.

    net holds every fixed element, and sources maps a node to (series ohm, phasor, hz), a sine
    behind a resistor. Returns the sample times of the window and {node: samples}."""
    names = net.nodes()
    for node in sources:
        if node not in names:
            names.append(node)
    for k in range(PHASES):
        for node in (rf_node(k), if_node(k)):
            if node not in names:
                names.append(node)
    index = {name: i for i, name in enumerate(names)}
    size = len(names)
    period = 1 / switching.lo_hz
    if switching.steps_per_period % PHASES:
        raise ValueError("steps per period must be a multiple of four")
    step = period / switching.steps_per_period

    conductance = np.zeros((size, size))
    capacitance = np.zeros((size, size))

    def stamp(matrix, a, b, value):
        for node, other in ((a, b), (b, a)):
            if node == GROUND:
                continue
            matrix[index[node], index[node]] += value
            if other != GROUND:
                matrix[index[node], index[other]] -= value

    for a, b, ohm in net.resistors:
        stamp(conductance, a, b, 1 / ohm)
    for a, b, farad in net.capacitors:
        stamp(capacitance, a, b, farad)
    for node, (ohm, _, _) in sources.items():
        conductance[index[node], index[node]] += 1 / ohm

    # one matrix per switch state
    systems = {}
    for position in range(switching.steps_per_period):
        high = switching.high(position)
        if high in systems:
            continue
        switched = conductance + capacitance / step
        for k in high:
            for m in range(PHASES):
                stamp(switched, rf_node(m + switching.turn * k), if_node(m), 1 / switching.ron_ohm)
        systems[high] = np.linalg.inv(switched)
    schedule = [systems[switching.high(position)] for position in range(switching.steps_per_period)]

    drive_rows = [index[node] for node in sources]
    drive = [(ohm, phasor, hz) for ohm, phasor, hz in sources.values()]
    history = capacitance / step
    volts = np.zeros(size)
    total = (settle_periods + window_periods) * switching.steps_per_period
    first = settle_periods * switching.steps_per_period
    kept = np.zeros((total - first, size))
    for n in range(1, total + 1):
        t = n * step
        current = history @ volts
        for row, (ohm, phasor, hz) in zip(drive_rows, drive):
            current[row] += (phasor * np.exp(2j * math.pi * hz * t)).real / ohm
        volts = schedule[(n - 1) % switching.steps_per_period] @ current
        if n > first:
            kept[n - first - 1] = volts
    times = step * np.arange(first + 1, total + 1)
    return times, {name: kept[:, i] for name, i in index.items()}


def tone(times, samples, hz):
    """Complex amplitude of one tone in a window that holds whole periods of it."""
    span = times[-1] - times[0] + (times[1] - times[0])
    cycles = hz * span
    if abs(cycles - round(cycles)) > 1e-6:
        raise ValueError(f"{hz / 1e6:g} MHz does not fit a whole number of periods in {span * 1e9:g} ns")
    return 2 * np.mean(samples * np.exp(-2j * math.pi * hz * times))


def rf_network(source_ohm, coupling_farad, bias_ohm=20e3):
    """Buffer outputs behind their load resistance, AC-coupled to the mixer RF nodes."""
    net = Network()
    for k in range(PHASES):
        net.capacitor(f"c{k}", rf_node(k), coupling_farad)
        net.resistor(rf_node(k), GROUND, bias_ohm)
    return net, {f"c{k}": source_ohm for k in range(PHASES)}
