import dataclasses
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from sonnet_quad import description, kit, netlist, spice
from sonnet_quad.analysis import bias, budget, buffer, chain, level, mismatch, noise, parasitics, polyphase
from sonnet_quad.compiler import polyphase as compiler

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "dqdc.yaml"
CASES = Path(__file__).resolve().parent / "cases" / "level"
AC_DECK = CASES / "irpf_ac.sp"
MISMATCH_DECK = CASES / "irpf_mismatch.sp"
NOISE_DECK = CASES / "irpf_noise.sp"

LEVEL = level.LEVELS[2]
FREQ = chain.IF_HZ
AC_CORNER = "slow_hot"
TYPICAL_CORNER = "tt"
SAMPLES = 40
NODAL_SEED = 1
SPICE_SEEDS = tuple(range(1, SAMPLES + 1))     # .option seed of each ngspice sample
RSHUNT_OHM = 1e15

GAIN_TOLERANCE_DB = 0.05
MEDIAN_TOLERANCE_DB = 2.0
NOISE_TOLERANCE = 0.03

AC_FIGURES = ("passed_db", "nodes_db", "irr_db")
NOISE_FIGURES = ("total_density", "irpf_density", "source_density")


# STUDY AT k = 2
@dataclass(frozen=True)
class Study:
    design: object
    cell: object
    wiring: parasitics.Parasitics
    corners: dict           # name: buffer.Corner
    sources: dict           # name: complex ohm seen by each irpf input

    def drive(self, name):
        return polyphase.Drive(self.sources[name], chain.LOAD_FARAD)


@pytest.fixture(scope="module")
def study():
    """The irpf, its scaled wiring capacitance and the mixer source at tt and slow_hot, as the level study takes them."""
    design = description.load(DESIGN)
    scaled = level.at_level(design, LEVEL, bias.full_corners())
    array_um, _ = level.drawn_size(scaled.irpf)
    first_um, _ = level.drawn_size(level.irpf_section(design, level.LEVELS[0]))
    first = level.first_parasitics()
    wiring = {"qgen": first["qgen"], "irpf": first["irpf"].scaled(array_um / first_um)}

    corners = {at.name: at for at in buffer.corners()}
    missing = {AC_CORNER, TYPICAL_CORNER} - set(corners)
    if missing:
        pytest.fail(f"the CI corners lack {', '.join(sorted(missing))}")
    corners = {name: corners[name] for name in (TYPICAL_CORNER, AC_CORNER)}
    sources = {name: budget.corner_budget(scaled, at, wiring).back.irpf_source for name, at in corners.items()}
    return Study(scaled, compiler.circuit(scaled.irpf), wiring["irpf"], corners, sources)


# DECK INCLUDE
def wired_subcircuit(cell, wiring):
    """The cell's subcircuit with the wiring capacitors placed inside it."""
    text = netlist.subcircuit(cell)
    end = f".ends {cell.name}\n"
    if not text.endswith(end):
        raise AssertionError(f"the {cell.name} subcircuit does not end with {end.strip()!r}")
    return text[:-len(end)] + "\n".join(wiring.spice_lines()) + "\n" + end


def source_subcircuit(ohm, freq=FREQ):
    """Subcircuit source (emf, node): the real part as a resistor and the reactance at freq as a C or an L."""
    ohm = complex(ohm)
    if not ohm.real > 0:
        raise AssertionError(f"source {ohm} has no positive real part")
    omega = 2 * math.pi * freq
    lines = [".subckt source emf node noisy=1", f"Rsource emf mid {ohm.real:.9g} noisy={{noisy}}"]
    if ohm.imag < 0:
        lines.append(f"Csource mid node {-1 / (omega * ohm.imag):.9g}")
    elif ohm.imag > 0:
        lines.append(f"Lsource mid node {ohm.imag / omega:.9g}")
    else:
        lines.append("Vsource mid node 0")
    lines.append(".ends source")
    return "\n".join(lines) + "\n"


def include(study, name, sense=None, seed=None):
    """Text of level.inc for corner name; a seed selects the mismatch sections of the corner libraries."""
    corner = study.corners[name].passives
    sense = sense or polyphase.passed(study.cell)
    section = "_mismatch" if seed is not None else ""
    lines = [
        f".lib cornerRES.lib {corner.res}{section}",
        f".lib cornerCAP.lib {corner.cap}{section}",
        f".temp {corner.temp:g}",
        # Floating wiring nets meet only capacitors and would leave the operating point singular.
        f".option rshunt={RSHUNT_OHM:g}",
    ]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [
        wired_subcircuit(study.cell, study.wiring),
        source_subcircuit(study.sources[name]),
        f".csparam sense={1 if sense == 'lead' else -1}",
    ]
    return "\n".join(lines) + "\n"


def run(deck, figures, study, name, parent, **options):
    return spice.run(deck, figures, parent, {"level.inc": include(study, name, **options)})


def edited(deck, folder, old, new):
    """A copy of deck in folder with old replaced by new."""
    text = deck.read_text()
    if old not in text:
        raise AssertionError(f"{deck.name} has no {old!r}")
    path = Path(folder) / deck.name
    path.write_text(text.replace(old, new))
    return path


# WIRING CAPACITORS AS SPICE LINES
def test_spice_lines_scale_rename_and_leave_out_zeros():
    wiring = parasitics.Parasitics({"a": 1e-15, "b": 0.0}, (("a", "c", 2.5e-15),)).scaled(2)
    assert wiring.spice_lines() == ["Cwire0 a vss 2e-15", "Cwire1 a c 5e-15"]
    assert wiring.spice_lines("Cx", {"a": "in0"}) == ["Cx0 in0 vss 2e-15", "Cx1 in0 c 5e-15"]


@pytest.mark.parametrize("vss, couplings", [({"a": -1e-15}, ()), ({}, (("a", "b", -1e-18),)), ({"a": math.nan}, ())])
def test_spice_lines_refuse_a_negative_or_unknown_value(vss, couplings):
    with pytest.raises(parasitics.ParasiticsError, match=r"has (-|nan)"):
        parasitics.Parasitics(vss, couplings).spice_lines()


def test_spice_lines_carry_every_capacitor_of_the_nodal_network(study):
    lines = study.wiring.spice_lines()
    net = polyphase.network(study.cell)
    study.wiring.add_to(net)
    stamped = net.capacitors[-len(lines):]
    assert len(lines) == len(study.wiring.vss) + len(study.wiring.couplings)
    for line, (a, b, farad) in zip(lines, stamped):
        words = line.split()
        assert words[1:3] == [a, b]
        assert float(words[3]) == pytest.approx(farad, rel=1e-8)


def test_source_subcircuit_gives_the_reactance_at_44_mhz():
    omega = 2 * math.pi * FREQ
    capacitive = source_subcircuit(500 - 400j)
    farad = float(re.search(r"^Csource mid node (\S+)$", capacitive, re.M).group(1))
    assert -1 / (omega * farad) == pytest.approx(-400, rel=1e-8)
    inductive = source_subcircuit(500 + 400j)
    henry = float(re.search(r"^Lsource mid node (\S+)$", inductive, re.M).group(1))
    assert omega * henry == pytest.approx(400, rel=1e-8)
    with pytest.raises(AssertionError, match="no positive real part"):
        source_subcircuit(-400j)


# 1. AC AT SLOW_HOT
def misses(printed, hand, names, tolerance=GAIN_TOLERANCE_DB):
    """{figure: printed minus hand} of every figure outside the tolerance."""
    found = {}
    for figure in names:
        delta = printed[figure] - hand[figure]
        if not abs(delta) <= tolerance:
            found[figure] = delta
    return found


def ac_hand(study, name, errors=None, wiring=True, source=None, swapped=False):
    """Nodal figures under the deck's names: passed gain from the source emf, node to node, and I-output IRR."""
    at = study.corners[name]
    source = study.sources[name] if source is None else source
    drive = polyphase.Drive(source, chain.LOAD_FARAD)
    extra = study.wiring if wiring else None
    gains = polyphase.sequence_gains(study.cell, FREQ, drive, at.passives, errors, extra)
    sense = polyphase.passed(study.cell)
    if swapped:
        sense = polyphase.other(sense)
    _, nodes = budget.irpf_solve(study.design, at, source, extra)
    irr = polyphase.irr_db(study.cell, FREQ, drive, at.passives, errors, extra)
    return {"passed_db": polyphase.db(gains[sense]), "nodes_db": polyphase.db(nodes),
            "irr_db": -irr if swapped else irr}


@pytest.fixture(scope="module")
def ac_printed(study, tmp_path_factory):
    return run(AC_DECK, AC_FIGURES, study, AC_CORNER, tmp_path_factory.mktemp("ac")).figures


@pytest.mark.parametrize("figure", AC_FIGURES)
def test_slow_hot_ac_agrees_with_the_nodal_solve(study, ac_printed, figure):
    printed, hand = ac_printed[figure], ac_hand(study, AC_CORNER)[figure]
    assert abs(printed - hand) <= GAIN_TOLERANCE_DB, \
        f"{figure}: ngspice {printed:.4f} dB, nodal {hand:.4f} dB, difference {printed - hand:+.4f} dB"


def cmim_temperature_factor(temp):
    """C at temp over C at the card's TNOM, from the TC1 and TC2 of the kit's cmim_core card."""
    card = re.search(r"^\.model\s+cmim_core\s+C\s*\(([^)]*)\)", (kit.model_dir() / "capacitors_mod.lib").read_text(),
                     re.M | re.I)
    if not card:
        raise AssertionError("no cmim_core card in capacitors_mod.lib")
    value = {key: float(re.search(rf"\b{key}\s*=\s*([-+0-9.eE]+)", card.group(1), re.I).group(1))
             for key in ("TC1", "TC2", "TNOM")}
    rise = temp - value["TNOM"]
    return 1 + value["TC1"] * rise + value["TC2"] * rise ** 2


def test_cmim_temperature_coefficient_counts_at_slow_hot(study, ac_printed):
    # At 125 C the kit's card adds 0.037 % to every cmim, which moves the 44.2 MHz null, and with it
    # the image rejection, by a fraction of a dB. A solve that drops it is caught.
    assert kit.cmim_temperature(125) == pytest.approx(cmim_temperature_factor(125), rel=1e-12)
    factor = cmim_temperature_factor(study.corners[AC_CORNER].temp)
    errors = polyphase.Errors(capacitance={arm: 1 / factor - 1 for arm in mismatch.arm_sigmas(study.cell)})
    found = misses(ac_printed, ac_hand(study, AC_CORNER, errors), ("passed_db", "irr_db"))
    assert list(found) == ["irr_db"] and 0.15 < abs(found["irr_db"]) < 0.35


def test_swapped_sequences_in_the_nodal_solve_are_caught(study, ac_printed):
    found = misses(ac_printed, ac_hand(study, AC_CORNER, swapped=True), AC_FIGURES)
    assert abs(found["passed_db"]) > 60 and abs(found["irr_db"]) > 100


def test_tt_source_in_the_nodal_solve_is_caught(study, ac_printed):
    hand = ac_hand(study, AC_CORNER, source=study.sources[TYPICAL_CORNER])
    assert "passed_db" in misses(ac_printed, hand, AC_FIGURES)


def test_nodal_solve_without_the_wiring_is_caught(study, ac_printed):
    found = misses(ac_printed, ac_hand(study, AC_CORNER, wiring=False), AC_FIGURES)
    assert "passed_db" in found and "nodes_db" in found


def test_deck_run_with_the_wrong_sense_is_caught(study, tmp_path):
    printed = run(AC_DECK, AC_FIGURES, study, AC_CORNER, tmp_path, sense="lead").figures
    found = misses(printed, ac_hand(study, AC_CORNER), AC_FIGURES)
    assert abs(found["passed_db"]) > 60 and found["irr_db"] < -100


def test_ac_deck_without_the_rejection_fails(study, tmp_path):
    deck = edited(AC_DECK, tmp_path, "print passed_db passed_deg nodes_db rejected_db irr_db",
                  "print passed_db passed_deg nodes_db rejected_db")
    with pytest.raises(spice.SpiceError, match="irr_db was not printed"):
        run(deck, AC_FIGURES, study, AC_CORNER, tmp_path / "runs")


def clean_ac():
    return {"passed_db": -5.88, "nodes_db": -2.82, "irr_db": 78.0}


@pytest.mark.parametrize("figure", AC_FIGURES)
@pytest.mark.parametrize("offset", [0.051, -0.051])
def test_just_past_the_ac_tolerance_is_a_miss(figure, offset):
    printed = clean_ac()
    printed[figure] += offset
    assert list(misses(printed, clean_ac(), AC_FIGURES)) == [figure]


@pytest.mark.parametrize("offset", [0.049, -0.049])
def test_just_inside_the_ac_tolerance_passes(offset):
    printed = {name: value + offset for name, value in clean_ac().items()}
    assert misses(printed, clean_ac(), AC_FIGURES) == {}


def test_a_missing_ac_figure_fails_the_comparison():
    printed = clean_ac()
    del printed["irr_db"]
    with pytest.raises(KeyError):
        misses(printed, clean_ac(), AC_FIGURES)


# 2. MISMATCH AT TT
def median_difference(spice_values, nodal_values):
    """Median of the ngspice samples minus that of the nodal ones, in dB."""
    for label, values in (("ngspice", spice_values), ("nodal", nodal_values)):
        values = np.asarray(values, float)
        if values.size < 2 or not np.all(np.isfinite(values)):
            raise ValueError(f"{label} samples {values!r} are too few or not finite")
        if np.unique(values).size < values.size:
            raise ValueError(f"{label} samples repeat, so the draws were not renewed")
    return float(np.median(spice_values) - np.median(nodal_values))


# The kit centres every rppd draw on +1 sigma, which moves identical units alike. At tt that
# lifts the nominal rejection from 78.7 to 79.6 dB but the median of the draws by under 0.1 dB,
# so the nodal draws stay centred on zero.
@pytest.fixture(scope="module")
def spice_samples(study, tmp_path_factory):
    parent = tmp_path_factory.mktemp("mismatch")
    return np.array([run(MISMATCH_DECK, ["irr_db"], study, TYPICAL_CORNER, parent, seed=seed).figures["irr_db"]
                     for seed in SPICE_SEEDS])


@pytest.fixture(scope="module")
def nodal_samples(study):
    return mismatch.monte_carlo(study.cell, SAMPLES, seed=NODAL_SEED, corner=polyphase.TYPICAL,
                                drive=study.drive(TYPICAL_CORNER), parasitics=study.wiring).irr_db


def test_mismatch_median_agrees_with_the_nodal_monte_carlo(spice_samples, nodal_samples):
    delta = median_difference(spice_samples, nodal_samples)
    assert abs(delta) <= MEDIAN_TOLERANCE_DB, \
        (f"median of {SAMPLES}: ngspice {np.median(spice_samples):.2f} dB, nodal {np.median(nodal_samples):.2f} dB, "
         f"difference {delta:+.2f} dB")


def test_mismatch_samples_repeat_with_their_seed(study, spice_samples, tmp_path):
    again = run(MISMATCH_DECK, ["irr_db"], study, TYPICAL_CORNER, tmp_path, seed=SPICE_SEEDS[0]).figures["irr_db"]
    assert again == spice_samples[0]


def test_mismatch_draws_move_the_rejection(study, spice_samples, tmp_path):
    nominal = run(AC_DECK, ["irr_db"], study, TYPICAL_CORNER, tmp_path).figures["irr_db"]
    assert nominal == pytest.approx(ac_hand(study, TYPICAL_CORNER)["irr_db"], abs=GAIN_TOLERANCE_DB)
    assert np.ptp(spice_samples) > 10
    assert not np.any(np.abs(spice_samples - nominal) < 1e-3)


def test_nodal_monte_carlo_at_twice_the_sigmas_is_caught(study, spice_samples):
    sigmas = {arm: (2 * r, 2 * c) for arm, (r, c) in mismatch.arm_sigmas(study.cell).items()}
    doubled = mismatch.monte_carlo(study.cell, SAMPLES, seed=NODAL_SEED, drive=study.drive(TYPICAL_CORNER),
                                   sigmas=sigmas, parasitics=study.wiring).irr_db
    assert median_difference(spice_samples, doubled) > MEDIAN_TOLERANCE_DB


def test_deck_without_the_mismatch_sections_is_caught(study, tmp_path):
    # The plain sections draw nothing, so every seed repeats the nominal figure.
    deck = edited(MISMATCH_DECK, tmp_path, ".include level.inc", ".include plain.inc")
    values = []
    for seed in SPICE_SEEDS[:3]:
        text = include(study, TYPICAL_CORNER, seed=seed).replace("_mismatch\n", "\n")
        values.append(spice.run(deck, ["irr_db"], tmp_path / "runs", {"plain.inc": text}).figures["irr_db"])
    with pytest.raises(ValueError, match="ngspice samples repeat"):
        median_difference(values, [50.0, 60.0, 70.0])


def test_garbled_mismatch_output_fails(study, tmp_path):
    deck = edited(MISMATCH_DECK, tmp_path, "print irr_db", "let irr_db = lead_i\nprint irr_db")
    with pytest.raises(spice.SpiceError, match="irr_db = .* is not a number"):
        run(deck, ["irr_db"], study, TYPICAL_CORNER, tmp_path / "runs", seed=1)


@pytest.mark.parametrize("offset", [2.01, -2.01])
def test_just_past_the_median_tolerance_is_a_miss(offset):
    nodal = [60.0, 70.0, 80.0]
    assert abs(median_difference([value + offset for value in nodal], nodal)) > MEDIAN_TOLERANCE_DB


@pytest.mark.parametrize("offset", [1.99, -1.99])
def test_just_inside_the_median_tolerance_passes(offset):
    nodal = [60.0, 70.0, 80.0]
    assert abs(median_difference([value + offset for value in nodal], nodal)) <= MEDIAN_TOLERANCE_DB


@pytest.mark.parametrize("values", [[], [70.0], [70.0, math.nan], [70.0, 70.0]])
def test_too_few_or_broken_samples_fail(values):
    with pytest.raises(ValueError):
        median_difference(values, [60.0, 70.0])
    with pytest.raises(ValueError):
        median_difference([60.0, 70.0], values)


# 3. NOISE AT TT
def ratio_misses(printed, hand, tolerance=NOISE_TOLERANCE):
    """{figure: printed over hand} of every density outside the tolerance."""
    found = {}
    for figure, value in hand.items():
        ratio = printed[figure] / value
        if not abs(ratio - 1) <= tolerance:
            found[figure] = ratio
    return found


def noise_hand(study, name, temp=None):
    at = study.corners[name]
    if temp is not None:
        at = dataclasses.replace(at, temp=temp)
    resistors, source = noise.irpf_output_densities(study.cell, at, study.sources[name], study.wiring)
    return {"total_density": resistors + source, "irpf_density": resistors, "source_density": source}


@pytest.fixture(scope="module")
def noise_printed(study, tmp_path_factory):
    return run(NOISE_DECK, NOISE_FIGURES, study, TYPICAL_CORNER, tmp_path_factory.mktemp("noise")).figures


def test_tt_noise_agrees_with_the_nodal_densities(study, noise_printed):
    hand = noise_hand(study, TYPICAL_CORNER)
    assert ratio_misses(noise_printed, {"total_density": hand["total_density"]}) == {}


@pytest.mark.parametrize("figure", ["irpf_density", "source_density"])
def test_each_noise_part_agrees(study, noise_printed, figure):
    hand = noise_hand(study, TYPICAL_CORNER)
    assert ratio_misses(noise_printed, {figure: hand[figure]}) == {}


def test_irpf_part_alone_misses_the_total(study, noise_printed):
    hand = noise_hand(study, TYPICAL_CORNER)
    found = ratio_misses(noise_printed, {"total_density": hand["irpf_density"]})
    assert found["total_density"] > 1 + NOISE_TOLERANCE


def test_nodal_densities_at_125_c_are_caught(study, noise_printed):
    hand = noise_hand(study, TYPICAL_CORNER, temp=125.0)
    assert set(ratio_misses(noise_printed, hand)) == set(NOISE_FIGURES)


def test_noise_deck_without_the_total_fails(study, tmp_path):
    deck = edited(NOISE_DECK, tmp_path, "print total_density\n", "")
    with pytest.raises(spice.SpiceError, match="total_density was not printed"):
        run(deck, NOISE_FIGURES, study, TYPICAL_CORNER, tmp_path / "runs")


@pytest.mark.parametrize("ratio", [1.031, 0.969])
def test_just_past_the_noise_tolerance_is_a_miss(ratio):
    assert list(ratio_misses({"total_density": 4e-17 * ratio}, {"total_density": 4e-17})) == ["total_density"]


@pytest.mark.parametrize("ratio", [1.029, 0.971])
def test_just_inside_the_noise_tolerance_passes(ratio):
    assert ratio_misses({"total_density": 4e-17 * ratio}, {"total_density": 4e-17}) == {}


def test_a_missing_density_fails_the_comparison():
    with pytest.raises(KeyError):
        ratio_misses({"irpf_density": 4e-17}, {"total_density": 4e-17})
