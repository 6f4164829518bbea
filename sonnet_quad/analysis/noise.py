import math
from dataclasses import dataclass

from . import budget, buffer, chain, polyphase, power
from .network import GROUND

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
REFERENCE_KELVIN = 290.0        # source temperature of a noise figure
IMAGE_HZ = chain.IMAGE_HZ
IRPF = "irpf resistors"


def thermal(temp_c):
    """4kT in J at temp_c."""
    return 4 * BOLTZMANN * (temp_c + KELVIN)


def source_density():
    """Open-circuit voltage density of the 100 ohm differential source, V^2/Hz."""
    return 4 * BOLTZMANN * REFERENCE_KELVIN * power.SOURCE_OHM


@dataclass(frozen=True)
class Contribution:
    name: str
    density: float          # V^2/Hz referred to the source's open-circuit voltage

    @property
    def nv(self):
        return math.sqrt(self.density) * 1e9


@dataclass(frozen=True)
class Noise:
    contributions: tuple
    gain: float             # Voc to V(out0) - V(out2)
    image_ratio: float      # image over wanted conversion, power

    @property
    def added(self):
        return sum(part.density for part in self.contributions)

    @property
    def factor_ssb(self):
        """Output noise over the source noise that the wanted sideband converts."""
        return 1 + self.image_ratio + self.added / source_density()

    @property
    def nf_ssb_db(self):
        return 10 * math.log10(self.factor_ssb)

    @property
    def nf_dsb_db(self):
        """Output noise over the source noise that both sidebands convert.

        The image sideband converts with the block's image gain, so a block that rejects the image
        has a double-sideband figure close to its single-sideband one, not 3 dB under it."""
        return 10 * math.log10(self.factor_ssb / (1 + self.image_ratio))

    def part(self, name):
        for each in self.contributions:
            if each.name == name:
                return each
        raise KeyError(name)


def _across(a, b):
    """A unit current driven from b to a, as a resistor's noise current."""
    return {a: 1.0} if b == GROUND else {a: 1.0, b: -1.0}


# IF SIDE
def irpf_output_densities(cell, at, source, parasitics=None):
    """(irpf resistors, mixer source) output densities at V(out0) - V(out2) in V^2/Hz.

    Each input sees the mixer's source impedance, whose real part is taken as thermal at the
    corner's temperature (switch, collector load, mixer bias)."""
    net = budget.irpf_network(cell, at, source, parasitics)
    four_kt = thermal(at.temp)

    def output(volts):
        return volts["out0"] - volts["out2"]

    resistors = 0.0
    # the sources are impedances of the network, not resistors, so every resistor here is the irpf's
    for a, b, ohm in net.resistors:
        resistors += four_kt / ohm * abs(output(net.solve(chain.IF_HZ, {}, _across(a, b)))) ** 2
    sources = 0.0
    for node in polyphase.inputs():
        sources += four_kt * source.real * abs(output(net.solve(chain.IF_HZ, {node: 1.0}))) ** 2
    return resistors, sources


# RF SIDE
def _sequence_parts(volts):
    return polyphase.components([volts[node] for node in polyphase.outputs()])


def front_end_densities(design, at, point, parasitics=None):
    """(resistors of qgen and the input bias, base shot noise) as base-pair densities over the passed gain.

    A base signal on qgen's passed sequence at 200 MHz and one on the other sequence at 288 MHz
    both land on the wanted IF sequence, so each source counts at both."""
    qgen = budget._circuit(design.qgen)
    sense = polyphase.passed(qgen)
    four_kt = thermal(at.temp)
    shot = 2 * CHARGE * buffer.DEVICES * point.device.ib
    resistors = shot_total = 0.0
    for freq, kind in ((chain.WANTED_HZ, sense), (IMAGE_HZ, polyphase.other(sense))):
        net, _, thermal_resistors = budget.front_end_network(design, at, point, freq, parasitics=parasitics)
        for a, b, ohm in thermal_resistors:
            part = _sequence_parts(net.solve(freq, {}, _across(a, b)))[kind]
            resistors += four_kt / ohm * abs(part) ** 2
        for node in polyphase.outputs():
            part = _sequence_parts(net.solve(freq, {}, {node: 1.0}))[kind]
            shot_total += shot * abs(part) ** 2
    return resistors, shot_total


def base_density(point):
    """Input-referred voltage density of one transistor at its base, V^2/Hz."""
    device = point.device
    gm = buffer.DEVICES * device.gm
    series = device.rb / buffer.DEVICES + device.re / buffer.DEVICES + point.degeneration_ohm
    return thermal(point.corner.temp) * series + 2 * CHARGE * buffer.DEVICES * device.ic / gm ** 2


def estimate(design, found, parasitics=None, irpf_cell=None):
    """Noise of the chain at one corner's budget, referred to the source's open-circuit voltage.

    The image gain is the clean irpf's rejection from the mixer's source, with an ideal mixer.

    Four independent base densities e^2 put e^2/4 on each sequence at each frequency, and the
    passed amplitude per Voc is half the front end's pair gain."""
    parasitics = parasitics or {}
    at = found.corner
    cell = irpf_cell or budget._circuit(design.irpf)
    gain = 10 ** (found.gain_db / 20)
    per_phase = abs(found.front.gain) / 2

    resistors, shot = front_end_densities(design, at, found.point, parasitics.get("qgen"))
    transistors = 2 * base_density(found.point) / 4
    irpf, mixer = irpf_output_densities(cell, at, found.back.irpf_source, parasitics.get("irpf"))
    drive = polyphase.Drive(found.back.irpf_source, chain.LOAD_FARAD)
    rejection = polyphase.irr_db(cell, chain.IF_HZ, drive, at.passives, parasitics=parasitics.get("irpf"))
    parts = (
        Contribution("qgen and input bias resistors", resistors / per_phase ** 2),
        Contribution("base shot noise", shot / per_phase ** 2),
        Contribution("rfbuf transistors", transistors / per_phase ** 2),
        Contribution("mixer source (switches, loads, mixer bias)", mixer / gain ** 2),
        Contribution(IRPF, irpf / gain ** 2),
    )
    return Noise(parts, gain, 10 ** (-rejection / 10))
