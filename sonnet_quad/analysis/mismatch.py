import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import description, kit
from ..compiler import polyphase as compiler
from . import chain, polyphase

ROOT = Path(__file__).resolve().parents[2]
DESIGN = ROOT / "designs" / "dqdc.yaml"
LIMITS = ROOT / "signoff" / "dqdc.limits.toml"

# IF DRIVE OF THE IRPF
IF_HZ = chain.IF_HZ
MIXER_SOURCE_OHM = 550.0    # collector load plus switch Ron
IF_LOAD_FARAD = chain.LOAD_FARAD    # baseband input per IF pin
DRIVE = polyphase.Drive(MIXER_SOURCE_OHM, IF_LOAD_FARAD)

SEED = 1
FIGURE_SAMPLES = 500
FAULT_LIMIT_DB = 35.0
FAULT_STAGE = 1


def irpf_circuit(path=DESIGN):
    return compiler.circuit(compiler.untrimmed(description.load(path).irpf))


# KIT MISMATCH CARDS
@dataclass(frozen=True)
class KitMismatch:
    rppd_rsh: float         # % um, sheet sigma times sqrt(LW)
    rppd_w: float           # um^1.5, width sigma times sqrt(L)
    rppd_l: float           # um^1.5, length sigma times sqrt(W)
    rppd_effective: bool    # sigmas on effective geometry (sw_mmgeo)
    cmim_area: float        # relative, times sqrt(area in um2)


_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _model_text(name):
    path = kit.model_dir() / name
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise kit.KitError(f"cannot read the kit model file {name}: {error}") from error


def _block(text, pattern, name, what):
    match = re.search(pattern, text, re.S | re.I | re.M)
    if not match:
        raise kit.KitError(f"{what} not found in {name}")
    return match.group(0)


def _number(text, key, name, what):
    match = re.search(rf"\b{key}\s*=\s*({_NUMBER})(?![\w.*/])", text, re.I)
    if not match:
        raise kit.KitError(f"{key} of {what} not found or not a plain number in {name}")
    return float(match.group(1))


def _rppd_card(name):
    subckt = _block(_model_text(name), r"^\.subckt\s+rppd\b.*?^\.ends\s+rppd\b", name, "the rppd subcircuit")
    card = _block(subckt, r"^\.model\s+res_rppd\s+r3_cmc\b.*?(?=^\.ends)", name, "the res_rppd r3_cmc card")
    return subckt, card


def _spread(expression, name, what):
    """Standard deviation of a gauss() or agauss() draw of the kit's statistical syntax."""
    match = re.fullmatch(rf"'?\s*(a?gauss)\(\s*({_NUMBER})\s*,\s*({_NUMBER})\s*,.*\)\s*'?", expression.strip())
    if not match:
        raise kit.KitError(f"cannot read the draw {expression.strip()!r} of {what} in {name}")
    kind, nominal, variation = match.group(1), float(match.group(2)), float(match.group(3))
    return nominal, (variation if kind == "agauss" else nominal * variation)


def _draw(text, key, name, what):
    match = re.search(rf"\b{key}\s*=\s*('[^']*')", text)
    if not match:
        raise kit.KitError(f"the draw of {key} for {what} not found in {name}")
    return _spread(match.group(1), name, f"{key} ({what})")


def kit_mismatch():
    """The kit's local-variation terms of rppd and cmim, from its model files."""
    plain, mismatch = "resistors_mod.lib", "resistors_mod_mismatch.lib"
    _, card = _rppd_card(plain)
    terms = {key: _number(card, key, plain, "res_rppd") for key in ("smm_rsh", "smm_w", "smm_l")}

    # mismatch library matches, switched on
    subckt, mismatch_card = _rppd_card(mismatch)
    for key, value in terms.items():
        if _number(mismatch_card, key, mismatch, "res_rppd") != value:
            raise kit.KitError(f"{key} of res_rppd differs between {plain} and {mismatch}")
    if _number(subckt, "sw_mman", mismatch, "rppd") != 1:
        raise kit.KitError(f"rppd in {mismatch} does not switch on sw_mman")
    # gauss(1, 1, ...) centres each draw on one sigma, not zero, which moves identical units alike.
    for key in ("nsmm_rsh", "nsmm_w", "nsmm_l"):
        _, spread = _draw(subckt, key, mismatch, "rppd")
        if spread != 1:
            raise kit.KitError(f"{key} of rppd in {mismatch} is drawn with sigma {spread}, expected 1")
    effective = re.search(r"\bsw_mmgeo\b", mismatch_card, re.I) is not None
    if effective:
        effective = _number(mismatch_card, "sw_mmgeo", mismatch, "res_rppd") == 1

    # cmim area law
    capacitors = "capacitors_mod_mismatch.lib"
    cmim = _block(_model_text(capacitors), r"^\.subckt\s+cap_cmim\b.*?^\.ends\s+cap_cmim\b", capacitors,
                  "the cap_cmim subcircuit")
    nominal, spread = _draw(cmim, "cap_carea_mm", capacitors, "cap_cmim")
    scales = re.findall(r"scale\s*=\s*'([^']*)'", cmim)
    law = rf"\(1\+\(cap_carea_mm-{nominal:g}\)/sqrt\(l\*w\*1e12\)\)"
    if not scales or not all(re.fullmatch(law, s.replace(" ", ""), re.I) for s in scales):
        raise kit.KitError(f"the cmim area law in {capacitors} is not the expected 1/sqrt(area)")
    if nominal != 1:
        raise kit.KitError(f"cap_carea_mm in {capacitors} is centred on {nominal}, expected 1")

    return KitMismatch(rppd_rsh=terms["smm_rsh"], rppd_w=terms["smm_w"], rppd_l=terms["smm_l"],
                       rppd_effective=effective, cmim_area=spread)


# DEVICE AND ARM SIGMAS
def rppd_sigma(w_um, l_um, res="res_typ", temp=kit.TNOM, terms=None):
    """Relative sigma of one unbent rppd's resistance.

    r3_cmc varies the sheet resistance by smm_rsh/sqrt(L W), the width by smm_w/sqrt(L) and
    the length by smm_l/sqrt(W), all on the body only, so the end resistance dilutes them."""
    terms = terms or kit_mismatch()
    passives = kit.passives(res)
    width = w_um + passives.rppd_dw_subckt * 1e6            # W at the r3_cmc card
    model_width = width + passives.rppd_dw_model * 1e6      # after the card's own xw
    geometry = model_width if terms.rppd_effective else width
    sheet = 0.01 * terms.rppd_rsh / math.sqrt(l_um * geometry)
    across = terms.rppd_w / math.sqrt(l_um) / model_width
    along = terms.rppd_l / math.sqrt(geometry) / l_um
    total = kit.rppd_resistance(w_um, l_um, res=res, temp=temp)
    ends = kit.rppd_resistance(w_um, 0.0, res=res, temp=temp)
    return (1 - ends / total) * math.sqrt(sheet ** 2 + across ** 2 + along ** 2)


def cmim_sigma(w_um, l_um, terms=None):
    terms = terms or kit_mismatch()
    return terms.cmim_area / math.sqrt(w_um * l_um)


def arm_sigmas(circuit, corner=polyphase.TYPICAL, terms=None):
    """{(phase, stage): (relative sigma of the arm's R, of its C)}.

    Every unit draws on its own, so the absolute deviations of the series resistors and of the
    parallel capacitors add in quadrature."""
    terms = terms or kit_mismatch()
    parts = {}
    for device in circuit.devices:
        if device.dummy:
            continue
        key = (device.tags.get("phase"), device.tags.get("stage"))
        w, l = device.params["w"], device.params["l"]
        if device.model == "rppd":
            value = kit.rppd_resistance(w, l, res=corner.res, temp=corner.temp)
            sigma = rppd_sigma(w, l, corner.res, corner.temp, terms)
            slot = 0
        elif device.model == "cap_cmim":
            value = kit.cmim_capacitance(w, l, cap=corner.cap, temp=corner.temp)
            sigma = cmim_sigma(w, l, terms)
            slot = 1
        else:
            raise ValueError(f"{device.name}: no mismatch model for {device.model}")
        parts.setdefault(key, ([], []))[slot].append((value, value * sigma))

    sigmas = {}
    for key, (resistors, capacitors) in sorted(parts.items()):
        if not resistors or not capacitors:
            raise ValueError(f"{circuit.name}: arm {key} lacks a resistor or a capacitor")
        sigmas[key] = tuple(math.sqrt(sum(d ** 2 for _, d in group)) / sum(v for v, _ in group)
                            for group in (resistors, capacitors))
    return sigmas


# IMAGE REJECTION, I OUTPUT
def i_output(volts):
    return volts[0] - volts[2]


def image_rejection(circuit, corner=polyphase.TYPICAL, errors=None, drive=DRIVE, freq=IF_HZ, parasitics=None):
    """Wanted over image at V(out0) - V(out2) in dB, the wanted tone on the passed sequence."""
    passed_out, image_out = polyphase.image_outputs(circuit, freq, drive, corner, errors, parasitics)
    return polyphase.db(i_output(passed_out) / i_output(image_out)), passed_out, image_out


def equivalent_epsilon(circuit, passed_out, image_out):
    """Image leaked into the passed sequence, as the I/Q error at the input that leaks as much.

    An image whose Q pair sits at (1 + g) exp(j phi) against its I pair puts -(g + j phi)/2 of
    itself on the other sequence, so the real part is the gain error and the imaginary part the
    phase error."""
    wanted = polyphase.passed(circuit)
    return -2 * polyphase.components(image_out)[wanted] / polyphase.components(passed_out)[wanted]


# RAYLEIGH TAIL
def _sigma(value):
    if not value > 0:
        raise ValueError(f"sigma must be positive, got {value!r}")


def _count(samples):
    if int(samples) != samples or samples < 1:
        raise ValueError(f"sample count must be a whole number of at least 1, got {samples!r}")


def _tail(odds, samples):
    """Odds that one sample misses, for every one of samples to pass with the given odds."""
    _count(samples)
    if not 0 < odds < 1:
        raise ValueError(f"odds must lie between 0 and 1, got {odds!r}")
    return -math.expm1(math.log(odds) / samples)


def irr_of_epsilon(epsilon):
    """IRR in dB for an I/Q error of magnitude epsilon, 4 / epsilon^2."""
    return 10 * math.log10(4 / abs(epsilon) ** 2)


def epsilon_of_irr(irr_db):
    return 2 * 10 ** (-irr_db / 20)


def pass_odds(irr_db, sigma, samples):
    """Odds that every one of samples reaches irr_db, gain and phase parts each of sigma."""
    _sigma(sigma)
    _count(samples)
    tail = math.exp(-epsilon_of_irr(irr_db) ** 2 / (2 * sigma ** 2))
    return math.exp(samples * math.log1p(-tail))


def worst_irr(sigma, samples, odds=0.5):
    """IRR that the worst of samples reaches with the given odds; 0.5 gives the median worst."""
    _sigma(sigma)
    epsilon_squared = -2 * sigma ** 2 * math.log(_tail(odds, samples))
    return 10 * math.log10(4 / epsilon_squared)


def largest_sigma(irr_db, samples, odds):
    """Largest sigma per part for which every one of samples reaches irr_db with the given odds."""
    return epsilon_of_irr(irr_db) / math.sqrt(-2 * math.log(_tail(odds, samples)))


def outside(radius, major, minor, points=2001):
    """Odds that |epsilon| exceeds radius when its two parts along the principal axes have sigmas major and minor."""
    _sigma(major)
    _sigma(minor)
    # Integrate along the wider axis, where the density stays smooth.
    major, minor = max(major, minor), min(major, minor)
    theta = np.linspace(-math.pi / 2, math.pi / 2, points)
    across = np.vectorize(math.erf)(radius * np.cos(theta) / (minor * math.sqrt(2)))
    along = np.exp(-(radius / major * np.sin(theta)) ** 2 / 2) / math.sqrt(2 * math.pi)
    return max(0.0, 1 - float(np.trapezoid(along * across * radius / major * np.cos(theta), theta)))


def worst_irr_axes(major, minor, samples, odds=0.5):
    """worst_irr for parts of unequal sigma; equal sigmas give the Rayleigh case, a vanishing minor one a line."""
    _sigma(major)
    _sigma(minor)
    tail = _tail(odds, samples)
    low, high = 0.0, 40 * max(major, minor)
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if outside(middle, major, minor) > tail else (low, middle)
    return irr_of_epsilon((low + high) / 2)


def principal_sigmas(covariance):
    """Sigmas along the major and minor axes of a 2 x 2 covariance of (gain part, phase part)."""
    values = np.linalg.eigvalsh(np.asarray(covariance, float))
    if values[0] <= 0:
        raise ValueError(f"covariance {covariance!r} is not positive definite")
    return math.sqrt(values[1]), math.sqrt(values[0])


# NODAL MONTE CARLO
@dataclass(frozen=True)
class MonteCarlo:
    seed: int
    irr_db: np.ndarray
    epsilon: np.ndarray

    @property
    def worst(self):
        return float(np.min(self.irr_db))

    @property
    def sigma_gain(self):
        return float(np.std(self.epsilon.real, ddof=1))

    @property
    def sigma_phase(self):
        return float(np.std(self.epsilon.imag, ddof=1))

    @property
    def covariance(self):
        return np.cov(np.vstack([self.epsilon.real, self.epsilon.imag]))

    @property
    def correlation(self):
        return float(np.corrcoef(self.epsilon.real, self.epsilon.imag)[0, 1])

    @property
    def sigma(self):
        """Rayleigh scale, the rms of the two parts."""
        return math.sqrt((self.sigma_gain ** 2 + self.sigma_phase ** 2) / 2)


def monte_carlo(circuit, samples, seed=SEED, corner=polyphase.TYPICAL, drive=DRIVE, freq=IF_HZ, sigmas=None,
                parasitics=None):
    """Every arm's R and C drawn on its own from the kit's sigma, image rejection per sample."""
    _count(samples)
    sigmas = sigmas or arm_sigmas(circuit, corner)
    arms = sorted(sigmas)
    draws = np.random.default_rng(seed).standard_normal((samples, len(arms), 2))
    irr, epsilon = [], []
    for row in draws:
        errors = polyphase.Errors(
            resistance={arm: sigmas[arm][0] * row[i, 0] for i, arm in enumerate(arms)},
            capacitance={arm: sigmas[arm][1] * row[i, 1] for i, arm in enumerate(arms)})
        value, passed_out, image_out = image_rejection(circuit, corner, errors, drive, freq, parasitics)
        irr.append(value)
        epsilon.append(equivalent_epsilon(circuit, passed_out, image_out))
    return MonteCarlo(seed, np.array(irr), np.array(epsilon))


def epsilon_sensitivity(circuit, corner=polyphase.TYPICAL, drive=DRIVE, freq=IF_HZ, step=1e-4):
    """{(kind, phase, stage): d epsilon over the relative error of that arm}, kind "R" or "C"."""
    _, passed_out, image_out = image_rejection(circuit, corner, None, drive, freq)
    base = equivalent_epsilon(circuit, passed_out, image_out)
    slopes = {}
    for kind, field in (("R", "resistance"), ("C", "capacitance")):
        for arm in arm_sigmas(circuit, corner):
            errors = polyphase.Errors(**{field: {arm: step}})
            _, passed_out, image_out = image_rejection(circuit, corner, errors, drive, freq)
            slopes[(kind, *arm)] = (equivalent_epsilon(circuit, passed_out, image_out) - base) / step
    return slopes


def predicted_covariance(circuit, corner=polyphase.TYPICAL, drive=DRIVE, freq=IF_HZ, sigmas=None):
    """Covariance of (gain part, phase part) of epsilon to first order in the arm errors."""
    sigmas = sigmas or arm_sigmas(circuit, corner)
    covariance = np.zeros((2, 2))
    for (kind, *arm), slope in epsilon_sensitivity(circuit, corner, drive, freq).items():
        sigma = sigmas[tuple(arm)][0 if kind == "R" else 1]
        vector = np.array([slope.real, slope.imag]) * sigma
        covariance += np.outer(vector, vector)
    return covariance


# CI CORNERS
@dataclass(frozen=True)
class NamedCorner:
    name: str
    corner: polyphase.Corner


def ci_corners(path=LIMITS):
    """Passive corners and temperatures of the [[corner]] tables, typical where a table names none."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"cannot read the corners of {path.name}: {error}") from error
    entries = table.get("corner")
    if not isinstance(entries, list) or not entries:
        raise ValueError(f"{path.name} has no [[corner]] table")

    corners = []
    for entry in entries:
        name = entry.get("name")
        if not isinstance(name, str) or not isinstance(entry.get("temp"), (int, float)):
            raise ValueError(f"{path.name}: every [[corner]] needs a name and a temp, got {entry!r}")
        res, cap = f"res_{entry.get('res', 'typ')}", f"cap_{entry.get('cap', 'typ')}"
        if res not in kit.RES_CORNERS or cap not in kit.CAP_CORNERS:
            raise ValueError(f"{path.name}: corner {name} has no kit passive corner {res} or {cap}")
        corners.append(NamedCorner(name, polyphase.Corner(res, cap, float(entry["temp"]))))
    return corners


# PLANTED FAULT SIZE
def fault_errors(error, phase, stage=FAULT_STAGE):
    return polyphase.Errors(resistance={(phase, stage): error})


def fault_irr(circuit, error, corner, phase=0, stage=FAULT_STAGE, drive=DRIVE, parasitics=None):
    return image_rejection(circuit, corner, fault_errors(error, phase, stage), drive, parasitics=parasitics)[0]


@dataclass(frozen=True)
class Boundary:
    error: float            # smallest error failing every corner
    corner: str             # corner and arm setting it
    phase: int
    per_corner: dict        # boundary of each corner alone


def _crossing(circuit, sign, corner, phase, limit, stage, step=0.05, reach=3.0, drive=DRIVE, parasitics=None):
    def below(magnitude):
        return fault_irr(circuit, sign * magnitude, corner, phase, stage, drive, parasitics) < limit

    low, high = 0.0, step
    while not below(high):
        low, high = high, high + step
        if high > (0.95 if sign < 0 else reach):
            raise ValueError(f"no {'negative' if sign < 0 else 'positive'} error of arm {phase} drops "
                             f"IRR below {limit} dB at {corner}")
    while high - low > 1e-4:
        middle = (low + high) / 2
        low, high = (low, middle) if below(middle) else (middle, high)
    return high


def fault_boundary(circuit, sign, corners, limit=FAULT_LIMIT_DB, stage=FAULT_STAGE, phases=range(compiler.PHASES),
                   drives=None, parasitics=None):
    """Smallest error of one arm, in the direction of sign, that leaves IRR below limit at every corner
    whichever phase's arm carries it. drives gives each corner's source by name, 550 ohm where it gives none."""
    if sign not in (-1, 1):
        raise ValueError(f"sign must be -1 or 1, got {sign!r}")
    if not corners:
        raise ValueError("no corners to size the fault at")
    worst = None
    per_corner = {}
    for named in corners:
        for phase in phases:
            drive = (drives or {}).get(named.name, DRIVE)
            magnitude = _crossing(circuit, sign, named.corner, phase, limit, stage, drive=drive, parasitics=parasitics)
            per_corner[named.name] = max(per_corner.get(named.name, 0.0), magnitude)
            if worst is None or magnitude > worst[0]:
                worst = (magnitude, named.name, phase)
    return Boundary(sign * worst[0], worst[1], worst[2], {name: sign * m for name, m in per_corner.items()})


def fault_error():
    """Planted irpf fault: one first-stage arm at half its size, half its units in each half-arm.

    Both views draw it from identical units. It sits well past the boundary of the first irpf
    (about -29% from 550 ohm) and of the irpf at level 2 (about -19% from the mixer's source), and
    under the 35 dB line at every CI corner whichever arm carries it."""
    return -0.5


# FIGURES
def report(circuit=None, samples=FIGURE_SAMPLES, seed=SEED, limits=LIMITS):
    circuit = circuit or irpf_circuit()
    corners = ci_corners(limits)
    terms = kit_mismatch()
    lines = [f"kit: smm_rsh {terms.rppd_rsh} %um, smm_w {terms.rppd_w} um^1.5, smm_l {terms.rppd_l} um^1.5, "
             f"cmim {100 * terms.cmim_area} %um"]
    for (phase, stage), (r, c) in arm_sigmas(circuit).items():
        if phase == 0:
            lines.append(f"stage {stage} arm: sigma R {100 * r:.3f} %, sigma C {100 * c:.4f} %")
    for sigma in (0.006, 0.0045):
        lines.append(f"sigma {sigma}: median worst of 500 {worst_irr(sigma, 500):.2f} dB, "
                     f"all 500 at 40 dB {100 * pass_odds(40, sigma, 500):.1f} %")
    run = monte_carlo(circuit, samples, seed)
    predicted = predicted_covariance(circuit)
    major, minor = principal_sigmas(predicted)
    lines += [
        f"Monte Carlo seed {seed}, {samples} samples: worst {run.worst:.2f} dB, median {np.median(run.irr_db):.2f} dB",
        f"  sampled sigma gain {run.sigma_gain:.3e}, phase {run.sigma_phase:.3e}, correlation {run.correlation:.3f}",
        f"  linear sigma gain {math.sqrt(predicted[0, 0]):.3e}, phase {math.sqrt(predicted[1, 1]):.3e}, "
        f"correlation {predicted[0, 1] / math.sqrt(predicted[0, 0] * predicted[1, 1]):.3f}, "
        f"axes {major:.3e} and {minor:.3e}",
        f"  Rayleigh at the rms sigma {run.sigma:.3e}: median worst {worst_irr(run.sigma, samples):.2f} dB "
        f"(5 to 95 %: {worst_irr(run.sigma, samples, 0.95):.2f} to {worst_irr(run.sigma, samples, 0.05):.2f})",
        f"  on the linear axes: median worst {worst_irr_axes(major, minor, samples):.2f} dB "
        f"(5 to 95 %: {worst_irr_axes(major, minor, samples, 0.95):.2f} to "
        f"{worst_irr_axes(major, minor, samples, 0.05):.2f})"]
    header = "error   " + "  ".join(f"{named.name}/arm{phase}" for named in corners for phase in (0, 1))
    lines.append(header)
    for error in (-0.5, -0.3, -0.2, -0.1, 0.05, 0.1, 0.2, 0.45, 0.5, 1.0):
        values = [fault_irr(circuit, error, named.corner, phase) for named in corners for phase in (0, 1)]
        lines.append(f"{error:+.2f}  " + "  ".join(f"{v:6.2f}" for v in values))
    for sign in (-1, 1):
        edge = fault_boundary(circuit, sign, corners)
        lines.append(f"boundary {sign:+d}: {edge.error:+.4f} set by {edge.corner} arm {edge.phase}, per corner "
                     + ", ".join(f"{name} {value:+.4f}" for name, value in edge.per_corner.items()))
    return "\n".join(lines)


if __name__ == "__main__":
    print(report())
