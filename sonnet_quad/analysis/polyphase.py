import cmath
import math
from dataclasses import dataclass, field

import numpy as np

from .. import kit
from ..compiler import polyphase as compiler
from .network import GROUND, Network, series_rc

PHASES = compiler.PHASES
SEQUENCES = ("lead", "lag")


def sequence(kind, amplitude=1.0):
    """Phase voltages of a sequence: lead has phase k at +k quarter turns (Q leading I)."""
    if kind not in SEQUENCES:
        raise ValueError(f"unknown sequence {kind!r}")
    sign = 1 if kind == "lead" else -1
    return [amplitude * cmath.exp(1j * sign * k * math.pi / 2) for k in range(PHASES)]


def components(volts):
    """Lead and lag parts of four phase voltages, as the amplitude of phase 0."""
    volts = np.asarray(volts, complex)
    turns = np.exp(1j * np.arange(PHASES) * math.pi / 2)
    return {"lead": np.mean(volts / turns), "lag": np.mean(volts * turns)}


def other(kind):
    return "lag" if kind == "lead" else "lead"


@dataclass(frozen=True)
class Corner:
    """Passive corner and temperature of a solve."""
    res: str = "res_typ"
    cap: str = "cap_typ"
    temp: float = kit.TNOM


TYPICAL = Corner()


@dataclass
class Errors:
    """Relative errors of one arm's resistance or capacitance, keyed by (phase, stage)."""
    resistance: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)
    series_ohm: dict = field(default_factory=dict)   # extra series ohm per net
    shunt_farad: dict = field(default_factory=dict)  # extra capacitance to vss per net


def network(circuit, corner=TYPICAL, errors=None, rename=None, parasitics=None):
    """Nodal network of a polyphase cell from its circuit's live devices, with rppd substrate capacitance
    and, where given, the wiring capacitance of an extraction."""
    errors = errors or Errors()
    rename = rename or {}
    net = Network()

    def name(node):
        return rename.get(node, node)

    for device in circuit.devices:
        if device.dummy:
            continue
        key = (device.tags.get("phase"), device.tags.get("stage"))
        if device.model == "rppd":
            a, b, bulk = (name(n) for n in device.nets)
            if bulk != GROUND:
                raise ValueError(f"{device.name}: body not on {GROUND}")
            ohm = kit.rppd_resistance(device.params["w"], device.params["l"], res=corner.res, temp=corner.temp)
            net.resistor(a, b, ohm * (1 + errors.resistance.get(key, 0.0)))
            end = kit.rppd_end_capacitance(device.params["w"], device.params["l"])
            net.capacitor(a, GROUND, end)
            net.capacitor(b, GROUND, end)
        elif device.model == "cap_cmim":
            top, bottom = (name(n) for n in device.nets)
            farad = kit.cmim_capacitance(device.params["w"], device.params["l"], cap=corner.cap,
                                         temp=corner.temp) * 1e-15
            net.capacitor(top, bottom, farad * (1 + errors.capacitance.get(key, 0.0)))
        else:
            raise ValueError(f"{device.name}: no model for {device.model} in the polyphase analysis")

    if parasitics is not None:
        parasitics.add_to(net, rename)
    for node, farad in errors.shunt_farad.items():
        net.capacitor(name(node), GROUND, farad)

    for node, ohm in errors.series_ohm.items():
        inner = f"{node}__series"
        net.resistors = [(inner if a == node else a, inner if b == node else b, r) for a, b, r in net.resistors]
        net.capacitors = [(inner if a == node else a, inner if b == node else b, c) for a, b, c in net.capacitors]
        net.resistor(node, inner, ohm)
    return net


def inputs():
    return [f"in{k}" for k in range(PHASES)]


def outputs():
    return [f"out{k}" for k in range(PHASES)]


@dataclass(frozen=True)
class Drive:
    """Source and load of a polyphase solve."""
    source_ohm: float = 0.0
    load_farad: float = 0.0


def solve(circuit, freq, volts, drive=Drive(), corner=TYPICAL, errors=None, parasitics=None):
    """Output phase voltages for input phase voltages volts."""
    net = network(circuit, corner, errors, parasitics=parasitics)
    for node in inputs():
        net.sources[node] = series_rc(drive.source_ohm)
    for node in outputs():
        net.capacitor(node, GROUND, drive.load_farad)
    result = net.solve(freq, dict(zip(inputs(), volts)))
    return [result[node] for node in outputs()]


def sequence_gains(circuit, freq, drive=Drive(), corner=TYPICAL, errors=None, parasitics=None):
    """{sequence: complex gain} of each sequence onto itself."""
    gains = {}
    for kind in SEQUENCES:
        out = solve(circuit, freq, sequence(kind), drive, corner, errors, parasitics)
        gains[kind] = components(out)[kind]
    return gains


def passed(circuit):
    return compiler.sense_of(circuit)


def rejection(circuit, freq, drive=Drive(), corner=TYPICAL, errors=None, parasitics=None):
    """Rejected over passed sequence gain, in dB."""
    gains = sequence_gains(circuit, freq, drive, corner, errors, parasitics)
    sense = passed(circuit)
    return 20 * math.log10(abs(gains[other(sense)]) / abs(gains[sense]))


def db(value):
    return 20 * math.log10(abs(value))


def image_outputs(circuit, freq, drive=Drive(), corner=TYPICAL, errors=None, parasitics=None):
    """Output phase voltages for the wanted tone on the passed sequence and the image on the other."""
    sense = passed(circuit)
    wanted = solve(circuit, freq, sequence(sense), drive, corner, errors, parasitics)
    image = solve(circuit, freq, sequence(other(sense)), drive, corner, errors, parasitics)
    return wanted, image


def irr_db(circuit, freq, drive=Drive(), corner=TYPICAL, errors=None, parasitics=None):
    """Image rejection at the I output V(out0) - V(out2): the passed sequence over the rejected one."""
    wanted, image = image_outputs(circuit, freq, drive, corner, errors, parasitics)
    return 20 * math.log10(abs(wanted[0] - wanted[2]) / abs(image[0] - image[2]))
