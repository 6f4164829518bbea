import math
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..compiler import polyphase as compiler
from ..schema import Resistor
from . import buffer, chain, polyphase
from .network import GROUND
from .parasitics import FLOAT_PREFIX

ROOT = Path(__file__).resolve().parents[2]
FULL_LIMITS = ROOT / "signoff" / "dqdc_full.limits.toml"
SETTLE_S = 85e-9            # bias time constant that settles within a 1 us supply ramp
STEP_OHM = 100              # sized values are whole multiples of this
TAIL_WINDOW_V = 0.2         # tail Vds at slow_hot


class BiasError(RuntimeError):
    pass


# SPREAD OVER A CORNER SET
TYPICAL = buffer.Corner("typical", "tt", kit.TNOM, 1.2, 1.8)
LONG_OHM = 50000.0          # ends weigh little, as in the bias resistors


def resistor_factor(device, at):
    """A described resistor at corner at over its typical value."""
    long = Resistor(device, LONG_OHM)
    return buffer.resistor(long, at) / buffer.resistor(long, TYPICAL)


def capacitor_factor(at):
    return buffer.mim(1.0, at)


@dataclass(frozen=True)
class Spread:
    corner: str             # where the time constant is longest
    factor: float           # R C there over R C at the typical corner


def widest(device, corners):
    """The corner of corners at which an RC of device and a MIM is longest."""
    if not corners:
        raise BiasError("no corners to take the spread over")
    found = [Spread(at.name, resistor_factor(device, at) * capacitor_factor(at)) for at in corners]
    return max(found, key=lambda spread: spread.factor)


def full_corners(path=FULL_LIMITS):
    try:
        return buffer.corners(path)
    except buffer.AnalysisError as error:
        raise BiasError(str(error)) from None


def sized_ohm(farad, device, corners, limit=SETTLE_S):
    """Largest value, a whole multiple of STEP_OHM, whose RC with farad stays within limit at every corner."""
    if not farad > 0:
        raise BiasError(f"capacitance must be positive, got {farad!r}")
    spread = widest(device, corners)
    return math.floor(limit / (farad * spread.factor) / STEP_OHM) * STEP_OHM


# NODE CAPACITANCE
def common_mode_farad(circuit, wiring=None):
    """Capacitance from a polyphase cell's nodes to vss, all nodes moving together, at tt.

    Capacitance between two of its nodes carries no common-mode charge. A wiring net that no
    device reaches is taken as tied to vss, which errs long."""
    net = polyphase.network(circuit, polyphase.TYPICAL, parasitics=wiring)
    total = 0.0
    for a, b, farad in net.capacitors:
        ends = {a, b}
        if GROUND in ends or any(node.startswith(FLOAT_PREFIX) for node in ends):
            total += farad
    return total


def input_node_farad(design, wiring=None, point=None):
    """Cin and its pin's share of qgen and of the buffer bases' collector junctions."""
    _, _, coupling = design.chain()
    cell = compiler.circuit(compiler.untrimmed(design.qgen))
    bases = 0.0 if point is None else len(polyphase.outputs()) * buffer.DEVICES * point.device.cmu
    return coupling.input_pf * 1e-12 + (common_mode_farad(cell, wiring) + bases) / 2


def mixer_node_farad(design, wiring=None):
    """Cac and a quarter of the IF side, which each mixer RF node meets for a quarter of the LO period.

    The switches are not drawn yet and are left out."""
    _, _, coupling = design.chain()
    cell = compiler.circuit(compiler.untrimmed(design.irpf))
    outputs = len(polyphase.outputs())
    return coupling.buffer_pf * 1e-12 + (common_mode_farad(cell, wiring) + outputs * chain.LOAD_FARAD) / outputs


# TIME CONSTANTS
@dataclass(frozen=True)
class TimeConstant:
    name: str
    device: str
    ohm: float
    farad: float            # whole node
    spread: Spread

    @property
    def typical_s(self):
        return self.ohm * self.farad

    @property
    def longest_s(self):
        return self.typical_s * self.spread.factor

    @property
    def met(self):
        return self.longest_s <= SETTLE_S


def node_farads(design, wiring=None, point=None):
    """{time constant name: node capacitance} of the input and the mixer bias."""
    wiring = wiring or {}
    return {"input bias": input_node_farad(design, wiring.get("qgen"), point),
            "mixer bias": mixer_node_farad(design, wiring.get("irpf"))}


def time_constants(design, corners, farads):
    """The input bias and the mixer bias with their nodes' capacitance, longest over corners."""
    _, _, coupling = design.chain()
    found = []
    for name, spec in (("input bias", coupling.input_bias), ("mixer bias", coupling.mixer_bias)):
        found.append(TimeConstant(name, spec.device, spec.ohm, farads[name], widest(spec.device, corners)))
    return found


def replica_feed_ohm(design):
    """Replica base resistor at the typical corner that copies the drop of the pair bases.

    Each input bias resistor carries the base current of two transistors, and each qgen path one,
    while the replica device runs at the current of one device, half a transistor."""
    _, _, coupling = design.chain()
    path = buffer.qgen_path_ohm(design.qgen, TYPICAL)
    return buffer.DEVICES * (2 * buffer.resistor(coupling.input_bias, TYPICAL) + path)


# BASE-CURRENT DROP
@dataclass(frozen=True)
class Drop:
    corner: str
    bias_ohm: float         # input bias at the corner
    base_a: float           # one transistor
    drop_v: float           # input bias and qgen path, at a base
    tail_bare_v: float      # replica base on the node
    tail_fed_v: float       # replica base through replica_feed

    @property
    def margin_bare(self):
        return self.tail_bare_v - TAIL_WINDOW_V

    @property
    def margin_fed(self):
        return self.tail_fed_v - TAIL_WINDOW_V


def base_current_drop(design, at):
    """Tail node at corner at with the replica base on the node and through replica_feed."""
    _, _, coupling = design.chain()
    bare = buffer.operating_point(at, design, compensated=False)
    fed = buffer.operating_point(at, design)
    bias = buffer.resistor(coupling.input_bias, at)
    path = buffer.qgen_path_ohm(design.qgen, at)
    base = buffer.DEVICES * fed.device.ib
    return Drop(at.name, bias, base, base * (2 * bias + path), bare.tail_v, fed.tail_v)
