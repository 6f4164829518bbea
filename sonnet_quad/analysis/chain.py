import cmath
import math
from dataclasses import dataclass

from . import commutator
from . import polyphase
from .network import GROUND

LO_HZ = 244e6
WANTED_HZ = 200e6
IMAGE_HZ = 288e6
IF_HZ = 44e6
LOAD_FARAD = 0.25e-12


@dataclass(frozen=True)
class Chain:
    """The ideal chain: qgen, a linear buffer, the commutator and irpf."""
    qgen: object                        # circuits from the compiler
    irpf: object
    buffer_gain: float = 3.0            # differential, collector over base
    buffer_ohm: float = 450.0           # collector load, seen by mixer
    coupling_farad: float = 4e-12
    qgen_load_farad: float = 50e-15     # buffer input
    switching: commutator.Switching = commutator.Switching(lo_hz=LO_HZ)
    corner: polyphase.Corner = polyphase.TYPICAL
    errors: polyphase.Errors = None     # on the irpf
    q_gain_error: float = 0.0           # Q pair against I pair
    q_phase_rad: float = 0.0
    settle_periods: int = 25
    window_periods: int = 61            # 250 ns at 244 MHz


def rf_phasors(chain, hz, voc=1.0):
    """Buffer output phasors for a differential input of open-circuit amplitude voc on in0=in1=+ and in2=in3=-."""
    half = voc / 2
    drive = polyphase.Drive(0.0, chain.qgen_load_farad)
    bases = polyphase.solve(chain.qgen, hz, [half, half, -half, -half], drive, chain.corner)
    # inverting pairs, collectors in antiphase
    collectors = []
    for k in range(4):
        pair = bases[k % 2] - bases[k % 2 + 2]
        sign = 1 if k < 2 else -1
        gain = chain.buffer_gain
        if k % 2:
            gain *= (1 + chain.q_gain_error) * cmath.exp(1j * chain.q_phase_rad)
        collectors.append(-sign * gain * pair / 2)
    return collectors


def quadrature_error(phasors):
    """Gain and phase error of the Q pair against the I pair, against a quarter turn of the given sense."""
    i_pair = phasors[0] - phasors[2]
    q_pair = phasors[1] - phasors[3]
    ratio = q_pair / i_pair
    angle = cmath.phase(ratio)
    quarter = math.copysign(math.pi / 2, angle)
    return abs(ratio) - 1, angle - quarter


def if_output(chain, hz, voc=1.0):
    """Complex amplitude at the IF of V(out0) - V(out2) for an input tone at hz."""
    net, source_ohm = commutator.rf_network(chain.buffer_ohm, chain.coupling_farad)
    cell = polyphase.network(chain.irpf, chain.corner, chain.errors)
    net.resistors += cell.resistors
    net.capacitors += cell.capacitors
    for node in polyphase.outputs():
        net.capacitor(node, GROUND, LOAD_FARAD)

    phasors = rf_phasors(chain, hz, voc)
    sources = {f"c{k}": (source_ohm[f"c{k}"], phasors[k], hz) for k in range(4)}
    times, volts = commutator.transient(net, sources, chain.switching, chain.settle_periods,
                                        chain.window_periods)
    if_hz = abs(hz - chain.switching.lo_hz)
    return commutator.tone(times, volts["out0"] - volts["out2"], if_hz)


def gain_db(chain, voc=1.0):
    return 20 * math.log10(abs(if_output(chain, WANTED_HZ, voc)) / voc)


def irr_db(chain):
    wanted = abs(if_output(chain, WANTED_HZ))
    image = abs(if_output(chain, IMAGE_HZ))
    return 20 * math.log10(wanted / image)

