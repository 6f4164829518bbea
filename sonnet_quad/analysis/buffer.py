import math
import shutil
import tempfile
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .. import kit, spice
from ..compiler import polyphase as compiler
from . import polyphase

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "dqdc.limits.toml"
RUNS = Path(tempfile.gettempdir()) / "sonnet_quad_buffer"

BOLTZMANN_Q = 1.380662e-23 / 1.602189e-19      # V/K, as ngspice's VBIC code
KELVIN = 273.15
RES_WIDTH_UM = 3.0          # load, degeneration and reference rppd
RHIGH_WIDTH_UM = 1.0        # bias rhigh
DEVICES = 2                 # npn13G2 devices per transistor
PAIRS = 2                   # I and Q
OFF_AMPERE = 1e-6           # per device, "no collector current"
DRIVE_DBM = -10.0           # top of input range
HEADER_FINGER_UM = 10.0
SETTLE_V = 1e-4             # operating point convergence, V


class AnalysisError(RuntimeError):
    pass


# CORNERS
@dataclass(frozen=True)
class Corner:
    name: str
    process: str            # tt, ss or ff
    temp: float             # deg C
    vdd: float
    vddbuf: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"

    @property
    def passives(self):
        return polyphase.Corner(f"res_{self.res}", f"cap_{self.cap}", self.temp)

    @property
    def hbt_corner(self):
        return f"hbt_{self.hbt}"


PASSIVE_CORNERS = ("typ", "bcs", "wcs")


def corners(path=LIMITS):
    """The CI corners from the [[corner]] entries of the short-form limits."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError) as error:
        raise AnalysisError(f"{path}: cannot read: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise AnalysisError(f"{path}: TOML parse error: {error}") from None

    entries = table.get("corner")
    if not isinstance(entries, list) or not entries:
        raise AnalysisError(f"{path}: no [[corner]] entries")

    found = []
    for index, entry in enumerate(entries):
        where = f"{path}: corner {entry.get('name', index)!s}"

        def number(value, key):
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise AnalysisError(f"{where}: {key} must be a number, got {value!r}")
            return float(value)

        def choice(key, allowed, default=None):
            value = entry.get(key, default)
            if value not in allowed:
                raise AnalysisError(f"{where}: {key} must be one of {', '.join(allowed)}, got {value!r}")
            return value

        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise AnalysisError(f"{where}: name missing")
        for key in ("vdd", "temp"):
            if key not in entry:
                raise AnalysisError(f"{where}: {key} missing")
        params = entry.get("params", {})
        if not isinstance(params, dict) or "vddbuf" not in params:
            raise AnalysisError(f"{where}: params.vddbuf missing")
        found.append(Corner(
            name=name,
            process=choice("process", kit.MOS_PROCESSES),
            temp=number(entry["temp"], "temp"),
            vdd=number(entry["vdd"], "vdd"),
            vddbuf=number(params["vddbuf"], "params.vddbuf"),
            res=choice("res", PASSIVE_CORNERS, "typ"),
            cap=choice("cap", PASSIVE_CORNERS, "typ"),
            hbt=choice("hbt", PASSIVE_CORNERS, "typ"),
        ))
    return tuple(found)


def corner(name, path=LIMITS):
    for each in corners(path):
        if each.name == name:
            return each
    raise AnalysisError(f"{path}: no corner {name!r}")


# PASSIVES AT A CORNER
def rppd(ohm, at):
    """An rppd drawn for ohm at the typical corner, at corner at."""
    length = kit.rppd_length(ohm, RES_WIDTH_UM)
    return kit.rppd_resistance(RES_WIDTH_UM, length, res=f"res_{at.res}", temp=at.temp)


def rhigh(ohm, at):
    """An rhigh drawn for ohm at the typical corner, at corner at."""
    length = kit.rhigh_length(ohm, RHIGH_WIDTH_UM)
    return kit.rhigh_resistance(RHIGH_WIDTH_UM, length, res=f"res_{at.res}", temp=at.temp)


def resistor(spec, at):
    """A described resistor (device and value at the typical corner) at corner at."""
    if spec.device == "rppd":
        return rppd(spec.ohm, at)
    if spec.device == "rhigh":
        return rhigh(spec.ohm, at)
    raise AnalysisError(f"no model for a {spec.device} resistor")


def mim(farad, at):
    """A cmim drawn for farad at the typical corner, at corner at (area term only)."""
    area = kit.passives(cap=f"cap_{at.cap}").cmim_area / kit.passives().cmim_area
    return farad * area * kit.cmim_temperature(at.temp)


# NPN13G2 FROM THE MODEL CARD
@dataclass(frozen=True)
class Npn:
    ic: float               # A
    ib: float
    vbe: float              # terminal, V
    vbei: float             # intrinsic junction
    temp: float             # device, deg C
    vt: float               # thermal voltage at the device
    gm: float               # dIc/dVbei at fixed temperature, S
    re: float               # ohm
    rb: float
    cpi: float              # F, junction, overlap and diffusion
    cmu: float              # F, intrinsic and extrinsic base-collector
    ccs: float              # F, collector-substrate at zero bias


def _depletion(volt, potential, grading, limit):
    """Normalized depletion charge and its slope, linear in charge slope above limit * potential."""
    if volt > limit * potential:
        start = potential * (1 - (1 - limit) ** (1 - grading)) / (1 - grading)
        step = volt - limit * potential
        scale = (1 - limit) ** (-1 - grading)
        return (start + step * (1 - limit + 0.5 * grading * step / potential) * scale,
                (1 - limit + grading * step / potential) * scale)
    return (potential * (1 - (1 - volt / potential) ** (1 - grading)) / (1 - grading),
            (1 - volt / potential) ** (-grading))


def _potential(potential, energy, ratio, vt):
    inner = 2 * (vt / ratio) * math.log(math.exp(0.5 * potential * ratio / vt) - math.exp(-0.5 * potential * ratio / vt))
    shifted = inner * ratio - 3 * vt * math.log(ratio) - energy * (ratio - 1)
    return shifted + 2 * vt * math.log(0.5 * (1 + math.sqrt(1 + 4 * math.exp(-shifted / vt))))


def _mapped(card, temp):
    kelvin = temp + KELVIN
    ratio = kelvin / (card.tnom + KELVIN)
    vt = BOLTZMANN_Q * kelvin

    def saturation(value, exponent, energy, emission):
        return value * (ratio ** exponent * math.exp(-energy * (1 - ratio) / vt)) ** (1 / emission)

    return {
        "vt": vt,
        "is": saturation(card.values["is"], card.xis, card.ea, card.nf),
        "nf": card.nf * (1 + card.tnf * (temp - card.tnom)),
        "ibei": saturation(card.ibei, card.xii, card.eaie, card.nei),
        "iben": saturation(card.iben, card.xin, card.eane, card.nen),
        "re": card.re * ratio ** card.xre,
        "rb": (card.rbx + card.rbi) * ratio ** card.xrb,
        "pe": _potential(card.pe, card.eaie, ratio, vt),
        "pc": _potential(card.pc, card.eaic, ratio, vt),
    }


def _transport(card, mapped, vbei, vce):
    """Ic and qb at the intrinsic junction voltage vbei."""
    vbci = vbei - vce
    q1 = (1 + _depletion(vbei, mapped["pe"], card.me, card.fc)[0] / card.ver
          + _depletion(vbci, mapped["pc"], card.mc, card.fc)[0] / card.vef)
    forward = mapped["is"] * (math.exp(vbei / (mapped["nf"] * mapped["vt"])) - 1)
    qb = 0.5 * (q1 + math.sqrt(q1 * q1 + 4 * forward / card.ikf))
    return forward / qb, qb


# modelled at VBIC defaults only
VBIC_DEFAULTS = {"wbe": 1.0, "nkf": 0.5, "qbm": 0.0}


def _check_card(card):
    for name, default in VBIC_DEFAULTS.items():
        if card.values.get(name, default) != default:
            raise AnalysisError(f"npn13G2 card sets {name} = {card.values[name]:g}, which this analysis does not model")
    if card.aje > 0 or card.ajc > 0:
        raise AnalysisError("npn13G2 card smooths its depletion charge (aje or ajc above 0), which this analysis does not model")


def npn(card, ic, vce, ambient, heating=True):
    """Operating point of one npn13G2 device carrying collector current ic at terminal vce.

    VBIC as ngspice evaluates it, with the card's temperature mapping:

        T = ambient + rth * (Ic * Vce + Ib * Vbe)                        self-heating
        IS(T) = IS * ((T/Tnom)^XIS * exp(-EA * (1 - T/Tnom) / VT))^(1/NF),  VT = k T / q
        NF(T) = NF * (1 + TNF * (T - Tnom))
        Ic = IS(T) * (exp(Vbei / (NF(T) VT)) - 1) / qb
        qb = (q1 + sqrt(q1^2 + 4 q2)) / 2,  q1 = 1 + qje/VER + qjc/VEF,  q2 = Ic * qb / IKF
        Ib = IBEI(T) (exp(Vbei / (NEI VT)) - 1) + IBEN(T) (exp(Vbei / (NEN VT)) - 1)
        Vbe = Vbei + (Ic + Ib) RE(T) + Ib (RBX + RBI)(T)

    IBEI and IBEN map like IS with XII, EAIE, NEI and XIN, EANE, NEN. qje and qjc are the
    normalized depletion charges with PE and PC mapped to T."""
    _check_card(card)
    if not ic > 0:
        raise AnalysisError(f"npn13G2 collector current must be positive, got {ic!r}")
    temp = ambient
    for _ in range(100):
        mapped = _mapped(card, temp)
        emission = mapped["nf"] * mapped["vt"]
        vbei = emission * math.log(ic / mapped["is"] + 1)
        for _ in range(100):
            current, qb = _transport(card, mapped, vbei, vce)
            step = emission * math.log(ic / current)
            vbei += step
            if abs(step) < 1e-10:
                break
        else:
            raise AnalysisError(f"npn13G2 junction voltage did not settle at {ic:g} A")
        ib = (mapped["ibei"] * (math.exp(vbei / (card.nei * mapped["vt"])) - 1)
              + mapped["iben"] * (math.exp(vbei / (card.nen * mapped["vt"])) - 1))
        vbe = vbei + (ic + ib) * mapped["re"] + ib * mapped["rb"]
        heated = ambient + (card.rth * (ic * vce + ib * vbe) if heating else 0.0)
        if abs(heated - temp) < 1e-6:
            break
        temp = heated
    else:
        raise AnalysisError(f"npn13G2 self-heating did not settle at {ic:g} A")

    delta = 1e-5
    gm = (_transport(card, mapped, vbei + delta, vce)[0] - _transport(card, mapped, vbei - delta, vce)[0]) / (2 * delta)
    junction = _depletion(vbei, mapped["pe"], card.me, card.fc)[1]
    reverse = _depletion(vbei - vce, mapped["pc"], card.mc, card.fc)[1]
    return Npn(
        ic=ic, ib=ib, vbe=vbe, vbei=vbei, temp=temp, vt=mapped["vt"], gm=gm,
        re=mapped["re"], rb=mapped["rb"],
        cpi=card.cje * junction + card.cbeo + card.tf * gm,
        cmu=(card.cjc + card.cjep) * reverse + card.cbco,
        ccs=card.cjcp,
    )


def npn_at_emitter(card, ie, vce, ambient, heating=True):
    """Operating point of one device whose emitter carries ie."""
    ic = ie
    for _ in range(50):
        point = npn(card, ic, vce, ambient, heating)
        settled = ie - point.ib
        if abs(settled - ic) < 1e-12:
            return point
        ic = settled
    raise AnalysisError(f"npn13G2 base current did not settle at {ie:g} A")


# NGSPICE OPERATING POINTS OF THE MOS DEVICES
# The sg13_hv and sg13_lv cards are PSP, which no hand model follows closely enough, so every
# MOS figure (Vgs, tail current, header drop, switch resistance) comes from a one-device run.

def mos_header(title, at, kind):
    library, section = kit.mos_corner(at.process, kind)
    return [title, f".lib {library} {section}", f".option temp={at.temp:g}"]


@lru_cache(maxsize=None)
def _run(text, figures):
    RUNS.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix="deck-", dir=RUNS))
    deck = folder / "op.sp"
    deck.write_text(text)
    try:
        result = spice.run(deck, figures, folder)
    except spice.SpiceError as error:
        raise AnalysisError(str(error)) from None
    shutil.rmtree(folder, ignore_errors=True)
    return result.figures


def run_deck(lines, control, figures):
    text = "\n".join(lines + [".control", *control, "print " + " ".join(figures), ".endc", ".end", ""])
    return _run(text, tuple(figures))


def mirror(at, buffer, tail_volt):
    """Reference current, diode voltage and one tail's current with its drain at tail_volt."""
    lines = mos_header("rfbuf bias reference and one tail", at, "hv") + [
        f"Vbuf buf 0 {at.vddbuf:.6g}",
        f"Rref buf g {rppd(buffer.reference_ohm, at):.6g}",
        f"Xref g g 0 0 sg13_hv_nmos w={buffer.mirror_w_um:g}u l={buffer.mirror_l_um:g}u m=1",
        f"Vtail t 0 {tail_volt:.6g}",
        f"Xtail t g 0 0 sg13_hv_nmos w={buffer.mirror_w_um:g}u l={buffer.mirror_l_um:g}u m={buffer.mirror_ratio}",
    ]
    control = ["op", "let reference_a = -i(Vbuf)", "let gate_v = v(g)", "let tail_a = -i(Vtail)"]
    return run_deck(lines, control, ["reference_a", "gate_v", "tail_a"])


def header_drop(at, buffer, ampere):
    """Drop across the hv pMOS header, gate at vss, carrying ampere."""
    fingers = max(1, math.ceil(buffer.header_w_um / HEADER_FINGER_UM))
    lines = mos_header("rfbuf load header", at, "hv") + [
        f"Vbuf buf 0 {at.vddbuf:.6g}",
        f"Xhead d 0 buf buf sg13_hv_pmos w={buffer.header_w_um:g}u l={buffer.header_l_um:g}u ng={fingers}",
        f"Iload d 0 {ampere:.6g}",
    ]
    return run_deck(lines, ["op", "let header_v = v(buf) - v(d)"], ["header_v"])["header_v"]


def npn_spice(hbt, temp, ic, vce):
    """Terminal Vbe and Ib of one npn13G2 at collector current ic from an ngspice sweep."""
    lines = [
        "npn13G2 Vbe at a collector current",
        f".lib cornerHBT.lib {hbt}",
        f".option temp={temp:g}",
        f"Vc c 0 {vce:.6g}",
        "Vb b 0 0.8",
        "Xq c b 0 0 npn13G2 Nx=1",
    ]
    # meas prints its own line with other digits than print, so each result goes through let.
    control = ["dc Vb 0.5 1.1 0.2m", "let ib = -i(Vb)",
               f"meas dc found_vbe find v(b) when i(Vc)={-ic:.6g}",
               f"meas dc found_base find ib when i(Vc)={-ic:.6g}",
               "let vbe_v = found_vbe", "let base_a = found_base"]
    return run_deck(lines, control, ["vbe_v", "base_a"])


# OPERATING POINT
@dataclass(frozen=True)
class Point:
    corner: Corner
    reference_a: float      # reference branch
    gate_v: float           # hv nMOS diode
    tail_a: float           # one pair
    transistor_a: float     # collector current of one transistor
    load_ohm: float         # at the corner
    degeneration_ohm: float
    header_v: float         # drop across the header
    collector_v: float
    replica_v: float        # bias node, replica collector
    base_v: float
    emitter_v: float        # transistor emitter, above the degeneration
    tail_v: float
    device: Npn             # one device of a transistor
    replica: Npn
    replica_a: float        # feed into the replica node
    compensation_ohm: float # replica base resistor

    @property
    def vce(self):
        return self.collector_v - self.emitter_v

    @property
    def vbc(self):
        return self.base_v - self.collector_v

    @property
    def load_drop_v(self):
        return self.transistor_a * self.load_ohm


def qgen_path_ohm(qgen, at):
    """DC resistance of one qgen phase from input to output."""
    unit = compiler.units(qgen)
    return sum(qgen.r_units) * kit.rppd_resistance(unit.res_w, unit.res_l, res=f"res_{at.res}", temp=at.temp)


def operating_point(at, design, compensated=True):
    """DC point of rfbuf at corner at.

    The reference is an rppd from vddbuf into a diode-connected hv nMOS, mirrored mirror_ratio
    times to each pair's tail and once, through a pMOS mirror taken as exact, into the replica
    node at a quarter of one tail, so the replica device runs at the density of a pair device.
    The replica is one npn13G2 whose collector is the bias node, with its base fed from that node
    through replica_feed, which copies the base-current drop of the pair bases, two degeneration
    resistors in series and replica_tail_ohm below its emitter. compensated=False ties the replica
    base to the node, which leaves the drop across the input bias resistors uncancelled."""
    _, buffer, coupling = design.chain()
    card = kit.hbt_model(at.hbt_corner)
    load = rppd(buffer.load_ohm, at)
    degeneration = rppd(buffer.degeneration_ohm, at)
    replica_tail = rppd(buffer.replica_tail_ohm, at)
    bias = resistor(coupling.input_bias, at)
    path = qgen_path_ohm(design.qgen, at)
    compensation = resistor(buffer.replica_feed, at) if compensated else 0.0

    tail_v = 0.25
    vce = 1.0
    for _ in range(30):
        mirrored = mirror(at, buffer, round(tail_v, 4))
        tail = mirrored["tail_a"]
        device = npn_at_emitter(card, tail / 2 / DEVICES, vce, at.temp)
        transistor_ic = DEVICES * device.ic
        transistor_ib = DEVICES * device.ib

        header = header_drop(at, buffer, round(PAIRS * 2 * transistor_ic, 7))
        collector = at.vddbuf - header - transistor_ic * load

        feed = tail / 4
        replica_ie = feed - PAIRS * 2 * transistor_ib
        replica = npn_at_emitter(card, replica_ie, 1.0, at.temp)
        for _ in range(20):
            replica_vce = replica.vbe + replica.ib * compensation
            replica = npn_at_emitter(card, replica_ie, replica_vce, at.temp)
        node = replica_ie * (replica_tail + 2 * degeneration) + replica.vbe + replica.ib * compensation

        base = node - transistor_ib * (2 * bias + path)
        emitter = base - device.vbe
        new_tail = emitter - tail / 2 * degeneration
        new_vce = collector - emitter
        if abs(new_tail - tail_v) < SETTLE_V and abs(new_vce - vce) < SETTLE_V:
            break
        tail_v, vce = new_tail, new_vce
    else:
        raise AnalysisError(f"{at.name}: the rfbuf operating point did not settle")

    return Point(
        corner=at, reference_a=mirrored["reference_a"], gate_v=mirrored["gate_v"], tail_a=tail,
        transistor_a=transistor_ic, load_ohm=load, degeneration_ohm=degeneration, header_v=header,
        collector_v=collector, replica_v=node, base_v=base, emitter_v=emitter, tail_v=new_tail,
        device=device, replica=replica, replica_a=feed, compensation_ohm=compensation,
    )


# SMALL SIGNAL
@dataclass(frozen=True)
class Gain:
    vt: float
    gm: float               # I/VT of one transistor
    re_ohm: float           # degeneration plus intrinsic RE
    gain: float             # differential, I*RL/(VT*(1+gm*RE))
    iip3_v: float           # input amplitude, 4*VT*(1+gm*RE)^1.5

    @property
    def loop(self):
        return 1 + self.gm * self.re_ohm

    @property
    def transconductance(self):
        return self.gm / self.loop


def gain(point):
    """Degenerated-pair gain into the collector load and its input IIP3 amplitude."""
    vt = point.device.vt
    gm = point.transistor_a / vt
    re_ohm = point.degeneration_ohm + point.device.re / DEVICES
    loop = 1 + gm * re_ohm
    return Gain(vt, gm, re_ohm, point.transistor_a * point.load_ohm / (vt * loop), 4 * vt * loop ** 1.5)


def input_admittance(point, freq, collector_gain):
    """Admittance of one base to the pair's virtual ground, hybrid-pi with Miller on Cmu."""
    device = point.device
    omega = 2 * math.pi * freq
    gm = DEVICES * device.gm
    rpi = (device.ic / device.ib) / gm
    zpi = 1 / (1 / rpi + 1j * omega * DEVICES * device.cpi)
    emitter = point.degeneration_ohm + device.re / DEVICES
    z = device.rb / DEVICES + zpi + (1 + gm * zpi) * emitter
    return 1 / z + 1j * omega * DEVICES * device.cmu * (1 + collector_gain)


def collector_capacitance(point):
    return DEVICES * (point.device.ccs + point.device.cmu)


# WINDOWS
@dataclass(frozen=True)
class Window:
    name: str
    value: float
    limit: float
    upper: bool             # limit is a maximum
    binding: bool = True    # false off its named corner

    @property
    def margin(self):
        return self.limit - self.value if self.upper else self.value - self.limit

    @property
    def met(self):
        return self.margin >= 0


@dataclass(frozen=True)
class Swing:
    base_v: float           # peak at one base
    collector_v: float      # peak at one collector
    emitter_v: float        # peak at one emitter terminal


def swing(point, base_peak, collector_gain):
    """Peaks at one transistor for a base peak, with the tail as the virtual ground."""
    gm = point.transistor_a / point.device.vt
    intrinsic = 1 / gm + point.device.re / DEVICES
    emitter = base_peak * point.degeneration_ohm / (point.degeneration_ohm + intrinsic)
    return Swing(base_peak, collector_gain * base_peak, emitter)


def no_current_vce(point):
    """Vce with the collectors at the rail and the emitters following the replica-held bases."""
    card = kit.hbt_model(point.corner.hbt_corner)
    off = npn(card, OFF_AMPERE, point.corner.vddbuf, point.corner.temp, heating=False)
    return point.corner.vddbuf - (point.replica_v - off.vbe)


# Windows that bind at one corner only. A junction 0.2 V forward conducts nothing at -40 C, so
# the peak Vbc window binds at slow_hot alone.
NAMED_CORNER = {
    "tail Vds": "slow_hot",
    "Vbc at the -10 dBm peak": "slow_hot",
    "Vce at the -10 dBm peak": "fast_cold",
}


def windows(point, peak):
    """The headroom and Vce windows at one corner for the swing peak of -10 dBm."""
    found = (
        ("tail Vds", point.tail_v, 0.2, False),
        ("Vbc at DC", point.vbc, 0.0, True),
        ("Vbc at the -10 dBm peak", point.vbc + peak.base_v + peak.collector_v, 0.2, True),
        ("Vce at the -10 dBm peak", point.vce + peak.collector_v + peak.emitter_v, 1.4, True),
        ("Vce with no collector current", no_current_vce(point), 1.5, True),
    )
    return tuple(Window(name, value, limit, upper, NAMED_CORNER.get(name, point.corner.name) == point.corner.name)
                 for name, value, limit, upper in found)
