import dataclasses
from dataclasses import dataclass
from functools import lru_cache

import numpy as np

from .. import description, layout as lay
from ..compiler import polyphase as compiler
from ..schema import Resistor
from . import bias, budget, buffer, chain, mismatch, noise, parasitics, polyphase

# THE FIRST IRPF
# The level k multiplies every arm of the irpf that was first drawn and extracted and divides
# every capacitor, so the poles stay. Each level names unit values that the loader accepts.
FIRST_OHM = (1000.0, 1500.0, 2000.0)
FIRST_CAC_PF = 4.0


@dataclass(frozen=True)
class Level:
    k: float
    unit_r_ohm: float
    unit_c_ff: float


LEVELS = (Level(1.0, 250, 240), Level(1.5, 375, 160), Level(2.0, 250, 120))

# CHOICE
AREA_BUDGET_UM2 = 65000.0
STRIP_BUDGET_UM = 47.0      # strip depth d with the band beside the shielded tracks
GAIN_KEPT_DB = 1.27         # gain row margin at slow_hot before the level changed
WORST_FLOOR_DB = 55.0       # worst of the Monte Carlo samples
SAMPLES = 500
SEED = 1
FAULT_ERROR = -0.5
WIRING_OHM = 1.0            # more on both Q inputs
WIRING_FARAD = 1e-15
Q_INPUTS = ("in1", "in3")


class LevelError(RuntimeError):
    pass


# DESCRIPTIONS AT A LEVEL
def irpf_section(design, level):
    """The irpf section of design at level k, through the loader's checks."""
    irpf = design.irpf
    values = {
        "stages": irpf.stages,
        "poles_mhz": irpf.poles_mhz,
        "impedance_ohm": tuple(level.k * ohm for ohm in FIRST_OHM),
        "unit_r_ohm": float(level.unit_r_ohm),
        "unit_c_ff": float(level.unit_c_ff),
        "sense": irpf.sense,
    }
    if irpf.stages != len(FIRST_OHM):
        raise LevelError(f"{design.path}: irpf.stages: the level study scales a {len(FIRST_OHM)}-stage irpf")
    return compiler.section("irpf", values, design.path)


def at_level(design, level, corners, extracted=None):
    """design with its irpf at level k, Cac at the first Cac over k and the mixer bias sized for its node."""
    extracted = extracted or first_parasitics()
    _, _, coupling = design.chain()
    cac_pf = FIRST_CAC_PF / level.k
    section = irpf_section(design, level)
    sections = dict(design.sections)
    sections["irpf"] = section
    sections["coupling"] = dataclasses.replace(coupling, buffer_pf=cac_pf)
    scaled = description.Description(path=design.path, sections=sections)

    table = extracted["irpf"]
    caps = table.scaled(compiler.array_extent_nm(section) / 1000 / table.array_um) if table.fits(compiler.circuit(section)) else None
    device = coupling.mixer_bias.device
    ohm = bias.sized_ohm(bias.mixer_node_farad(scaled, caps), device, corners)
    sections["coupling"] = dataclasses.replace(coupling, buffer_pf=cac_pf, mixer_bias=Resistor(device, float(ohm)))
    return description.Description(path=design.path, sections=sections)


@lru_cache(maxsize=None)
def drawn_size(section):
    """(capacitor array width a, bounding box side) in um of the irpf as the compiler draws it today."""
    facts = compiler.draw(compiler.circuit(section), lay.new_layout()).facts
    return facts["cap_extent_nm"] / 1000, 2 * facts["half_size_nm"] / 1000


# ONE LEVEL
@dataclass(frozen=True)
class Figures:
    level: Level
    design: object
    array_um: float         # a
    box_um: float           # as drawn today
    scale: float            # wiring capacitance over the first irpf's
    gain_db: float          # slow_hot, extracted capacitance
    gain_margin_db: float
    unscaled_db: float      # slow_hot, the first irpf's capacitance unscaled
    irr_db: float           # least over the CI corners, from the mixer's source
    irr_corner: str
    worst_db: float         # of SAMPLES at tt
    median_db: float
    worst_corner_db: float  # of SAMPLES at irr_corner
    wiring_ohm_db: float    # IRR with WIRING_OHM more on both Q inputs
    wiring_farad_db: float
    irpf_nv: float          # irpf resistors referred to the RF input, nV/rtHz, tt
    nf_dsb_db: float
    nf_ssb_db: float
    fault_minus: float      # smallest first-stage arm error under 35 dB at every corner
    fault_plus: float
    fault_irr_db: float     # worst corner and arm at FAULT_ERROR

    @property
    def strip_um(self):
        return (self.box_um - self.array_um) / 2

    @property
    def drawn_area_um2(self):
        return self.box_um ** 2

    @property
    def budget_area_um2(self):
        return (self.array_um + 2 * STRIP_BUDGET_UM) ** 2

    @property
    def chosen(self):
        return (self.budget_area_um2 <= AREA_BUDGET_UM2 and self.gain_margin_db >= GAIN_KEPT_DB
                and self.worst_db >= WORST_FLOOR_DB)


def first_parasitics():
    return {cell: parasitics.first_extraction(cell) for cell in ("qgen", "irpf")}


def current_parasitics():
    return {cell: parasitics.extraction(cell) for cell in ("qgen", "irpf")}


def wiring(design, extracted=None):
    """Each polyphase cell's wiring capacitance, a table's scaled by the array width, by default that of the
    cells as drawn now.

    A cell whose nodes the table does not name gets none, and the second value says which did."""
    extracted = extracted or current_parasitics()
    found, used = {}, {}
    for name in ("qgen", "irpf"):
        section = getattr(design, name)
        table = extracted[name]
        if not table.fits(compiler.circuit(section)):
            used[name] = None
            continue
        found[name] = table.scaled(compiler.array_extent_nm(section) / 1000 / table.array_um)
        used[name] = found[name].scale
    return found, used


def evaluate(design, level, corners=None, samples=SAMPLES, seed=SEED, full=None, extracted=None):
    corners = corners or buffer.corners()
    full = full or bias.full_corners()
    extracted = extracted or first_parasitics()
    scaled_design = at_level(design, level, full, extracted)
    cell = budget._circuit(scaled_design.irpf)

    array_um, box_um = drawn_size(scaled_design.irpf)
    caps, used = wiring(scaled_design, extracted)
    if set(caps) != {"qgen", "irpf"}:
        raise LevelError(f"{design.path}: the first extraction's table does not fit "
                         f"{', '.join(name for name, scale in used.items() if scale is None)}")
    scale = caps["irpf"].scale

    found = {at.name: budget.corner_budget(scaled_design, at, caps) for at in corners}
    limits = budget.limits()
    slow = found.get("slow_hot")
    typical = found.get("tt")
    if slow is None or typical is None:
        raise LevelError("the level study needs the tt and slow_hot corners")
    unscaled = {"qgen": caps["qgen"], "irpf": extracted["irpf"]}
    unscaled_db = budget.corner_budget(scaled_design, slow.corner, unscaled).gain_db

    # image rejection from the mixer's source
    drives = {name: polyphase.Drive(b.back.irpf_source, chain.LOAD_FARAD) for name, b in found.items()}
    rejections = {name: polyphase.irr_db(cell, chain.IF_HZ, drives[name], found[name].corner.passives,
                                         parasitics=caps["irpf"]) for name in found}
    irr_corner = min(rejections, key=rejections.get)

    # mismatch at tt and where the clean cell rejects least
    run = mismatch.monte_carlo(cell, samples, seed, polyphase.TYPICAL, drives["tt"], parasitics=caps["irpf"])
    least = mismatch.monte_carlo(cell, samples, seed, found[irr_corner].corner.passives, drives[irr_corner],
                                 parasitics=caps["irpf"])

    # wiring on both Q inputs
    def with_errors(errors):
        return polyphase.irr_db(cell, chain.IF_HZ, drives["tt"], polyphase.TYPICAL, errors, caps["irpf"])

    ohm_db = with_errors(polyphase.Errors(series_ohm={node: WIRING_OHM for node in Q_INPUTS}))
    farad_db = with_errors(polyphase.Errors(shunt_farad={node: WIRING_FARAD for node in Q_INPUTS}))

    # noise at tt
    estimate = noise.estimate(scaled_design, typical, caps, cell)

    # planted fault
    named = [mismatch.NamedCorner(name, b.corner.passives) for name, b in found.items()]
    edges = [mismatch.fault_boundary(cell, sign, named, drives=drives, parasitics=caps["irpf"]).error
             for sign in (-1, 1)]
    fault_db = max(mismatch.fault_irr(cell, FAULT_ERROR, b.corner.passives, phase, drive=drives[name],
                                      parasitics=caps["irpf"])
                   for name, b in found.items() for phase in range(compiler.PHASES))

    return Figures(
        level=level, design=scaled_design, array_um=array_um, box_um=box_um, scale=scale,
        gain_db=slow.gain_db, gain_margin_db=slow.gain_db - limits["gain"], unscaled_db=unscaled_db,
        irr_db=rejections[irr_corner], irr_corner=irr_corner,
        worst_db=run.worst, median_db=float(np.median(run.irr_db)), worst_corner_db=least.worst,
        wiring_ohm_db=ohm_db, wiring_farad_db=farad_db,
        irpf_nv=estimate.part(noise.IRPF).nv, nf_dsb_db=estimate.nf_dsb_db, nf_ssb_db=estimate.nf_ssb_db,
        fault_minus=edges[0], fault_plus=edges[1], fault_irr_db=fault_db,
    )


def study(design, samples=SAMPLES, seed=SEED):
    corners = buffer.corners()
    full = bias.full_corners()
    extracted = first_parasitics()
    return [evaluate(design, level, corners, samples, seed, full, extracted) for level in LEVELS]


def choose(found):
    """The lowest level that meets the area budget, keeps the gain margin and the mismatch floor."""
    passing = [figures for figures in found if figures.chosen]
    if not passing:
        return None
    return min(passing, key=lambda figures: figures.level.k)
