import math
from dataclasses import dataclass, field

import numpy as np

GROUND = "vss"


@dataclass
class Network:
    """Linear network of resistors and capacitors, solved by nodal analysis."""
    resistors: list = field(default_factory=list)      # (a, b, ohm)
    capacitors: list = field(default_factory=list)     # (a, b, farad)
    sources: dict = field(default_factory=dict)        # series impedance function per node

    def resistor(self, a, b, ohm):
        if not ohm > 0:
            raise ValueError(f"resistor {a}-{b}: {ohm} ohm")
        self.resistors.append((a, b, float(ohm)))

    def capacitor(self, a, b, farad):
        if farad < 0:
            raise ValueError(f"capacitor {a}-{b}: {farad} F")
        if farad:
            self.capacitors.append((a, b, float(farad)))

    def nodes(self):
        names = set()
        for a, b, _ in self.resistors + self.capacitors:
            names.update((a, b))
        names.update(self.sources)
        names.discard(GROUND)
        return sorted(names)

    def solve(self, freq, drive, injected=None):
        """Node voltages at freq for drive {node: complex volt}, each through its source impedance,
        and injected {node: complex ampere} flowing into a node from vss.

        A source of zero impedance fixes its node."""
        for node in drive:
            if node not in self.sources:
                raise KeyError(f"no source at {node}")
        omega = 2 * math.pi * freq
        impedances = {node: impedance(freq) for node, impedance in self.sources.items()}
        fixed = {node: complex(drive.get(node, 0)) for node, z in impedances.items() if z == 0}
        names = [name for name in self.nodes() if name not in fixed]
        index = {name: i for i, name in enumerate(names)}
        size = len(names)
        matrix = np.zeros((size, size), complex)
        current = np.zeros(size, complex)

        def stamp(a, b, admittance):
            for node, other in ((a, b), (b, a)):
                if node == GROUND or node in fixed:
                    continue
                matrix[index[node], index[node]] += admittance
                if other in fixed:
                    current[index[node]] += admittance * fixed[other]
                elif other != GROUND:
                    matrix[index[node], index[other]] -= admittance

        for a, b, ohm in self.resistors:
            stamp(a, b, 1 / ohm)
        for a, b, farad in self.capacitors:
            stamp(a, b, 1j * omega * farad)
        for node, z in impedances.items():
            if node in fixed:
                continue
            matrix[index[node], index[node]] += 1 / z
            current[index[node]] += drive.get(node, 0) / z
        for node, ampere in (injected or {}).items():
            if node not in index:
                raise KeyError(f"no free node {node} to inject into")
            current[index[node]] += ampere

        volts = dict(fixed)
        if size:
            solution = np.linalg.solve(matrix, current)
            volts.update({name: solution[i] for name, i in index.items()})
        return volts


def series_rc(ohm, farad=None):
    """Impedance function of a resistor, with a capacitor in series if one is given."""
    def impedance(freq):
        z = complex(ohm)
        if farad:
            z += 1 / (2j * math.pi * freq * farad)
        return z
    return impedance
