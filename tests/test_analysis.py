import dataclasses
import math
from pathlib import Path

import pytest

from sonnet_quad import description
from sonnet_quad.analysis import budget, chain, commutator, imagerej, level, polyphase, power
from sonnet_quad.analysis.network import Network, series_rc
from sonnet_quad.compiler import polyphase as compiler

ROOT = Path(__file__).resolve().parents[1]
IRPF_DRIVE = polyphase.Drive(550.0, 0.25e-12)


@pytest.fixture(scope="module")
def design():
    return description.load(ROOT / "designs" / "dqdc.yaml")


@pytest.fixture(scope="module")
def cells(design):
    return budget._circuit(design.qgen), budget._circuit(design.irpf)


# The design review's wiring and capacitance cases (S2, S3) were worked on the first irpf, at level
# k = 1, and these tests keep to it. The level study gives the same figures at the chosen level.
@pytest.fixture(scope="module")
def first_irpf(design):
    return compiler.circuit(level.irpf_section(design, level.LEVELS[0]))


@pytest.fixture(scope="module")
def ideal(cells):
    return chain.Chain(*cells)


# DBM (R7)
def test_minus_20_dbm_is_89_4_mv():
    assert power.dbm_to_voc(-20) == pytest.approx(0.0894, abs=0.00005)
    assert power.dbm_to_voc(-10) == pytest.approx(0.283, abs=0.0005)


def test_dbm_round_trip_and_a_factor_of_two():
    assert power.voc_to_dbm(power.dbm_to_voc(-25)) == pytest.approx(-25)
    # the R7 case
    assert power.voc_to_dbm(0.1) == pytest.approx(-19.03, abs=0.01)
    assert power.voc_to_dbm(2 * 0.0894) - power.voc_to_dbm(0.0894) == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("voc", [0, -0.1, float("nan")])
def test_dbm_refuses_a_voltage_that_is_not_positive(voc):
    with pytest.raises(ValueError):
        power.voc_to_dbm(voc)


# NODAL SOLVER
def test_divider_and_rc_pole():
    net = Network()
    net.sources["a"] = series_rc(1000.0)
    net.resistor("a", "vss", 1000.0)
    assert net.solve(1e6, {"a": 1.0})["a"] == pytest.approx(0.5)

    net = Network()
    net.sources["a"] = series_rc(1000.0)
    net.capacitor("a", "vss", 1e-9)
    pole = 1 / (2 * math.pi * 1000.0 * 1e-9)
    assert abs(net.solve(pole, {"a": 1.0})["a"]) == pytest.approx(1 / math.sqrt(2))


def test_solver_refuses_a_drive_without_a_source():
    net = Network()
    net.resistor("a", "vss", 1.0)
    with pytest.raises(KeyError):
        net.solve(1e6, {"a": 1.0})


def test_sequence_parts():
    parts = polyphase.components(polyphase.sequence("lead"))
    assert abs(parts["lead"]) == pytest.approx(1)
    assert abs(parts["lag"]) == pytest.approx(0, abs=1e-12)
    parts = polyphase.components(polyphase.sequence("lag", 2.0))
    assert abs(parts["lag"]) == pytest.approx(2)
    assert abs(parts["lead"]) == pytest.approx(0, abs=1e-12)


# POLYPHASE CELLS
def test_each_cell_passes_its_own_sense(cells):
    qgen, irpf = cells
    assert polyphase.rejection(qgen, 200e6) < -30
    assert polyphase.rejection(irpf, 44e6) < -80
    gains = polyphase.sequence_gains(qgen, 200e6)
    assert abs(gains["lead"]) > 50 * abs(gains["lag"])
    gains = polyphase.sequence_gains(irpf, 44e6)
    assert abs(gains["lag"]) > 10000 * abs(gains["lead"])


def test_irpf_nulls_sit_on_the_realized_poles(cells):
    _, irpf = cells
    for pole in compiler.realized_poles(irpf):
        freqs = [pole * 1e6 * (1 + step / 1000) for step in range(-30, 31)]
        rejection = [polyphase.rejection(irpf, f) for f in freqs]
        null = freqs[rejection.index(min(rejection))]
        assert null / 1e6 == pytest.approx(pole, rel=0.005)


def test_qgen_quadrature_across_the_band(cells):
    # Real differential input, 1 um arms. The gain at 200 MHz is the one the schematic deck prints (tests/test_ppf_ac.py).
    qgen, _ = cells
    worst = 0
    for step in range(0, 339, 6):
        out = polyphase.solve(qgen, 150e6 + step * 1e6, [0.5, 0.5, -0.5, -0.5], polyphase.Drive(0, 0.25e-12))
        angle = math.degrees(math.atan2(((out[1] - out[3]) / (out[0] - out[2])).imag,
                                        ((out[1] - out[3]) / (out[0] - out[2])).real))
        worst = max(worst, abs(angle - 90))
    assert worst == pytest.approx(1.64, abs=0.05)
    out = polyphase.solve(qgen, 200e6, [0.5, 0.5, -0.5, -0.5], polyphase.Drive(0, 0.25e-12))
    assert polyphase.db(out[0] - out[2]) == pytest.approx(-7.26, abs=0.05)


# IMAGE-REJECTION EQUATIONS (dissertation, chapter II, section 2.2)
def test_single_quadrature_needs_a_tenth_of_a_degree_and_a_tenth_of_a_percent():
    gain, phase = imagerej.single_quadrature(0.0, math.radians(0.1), 0.001)
    assert imagerej.irr_db(gain, phase) == pytest.approx(60.0, abs=0.1)
    gain, phase = imagerej.single_quadrature(0.0, math.radians(1.0), 0.0)
    assert imagerej.irr_db(gain, phase) == pytest.approx(41.2, abs=0.1)


def test_a_tenth_of_a_percent_imbalance_alone_limits_rejection_to_66_db():
    # 4 / 0.001^2 is 66.02 dB, the limit that design review S3 puts on a model without layout imbalance
    assert imagerej.irr_db(0.001, 0.0) == pytest.approx(66.02, abs=0.01)
    assert imagerej.irr_db(0.0, math.atan(0.001)) == pytest.approx(66.02, abs=0.01)


def test_double_quadrature_relief_at_2_4_degrees_and_3_percent():
    # Equation 6 gives 57.8 dB here, not the 60 dB the dissertation states.
    gain, phase = imagerej.double_quadrature(0.03, math.radians(2.4), 0.03, math.radians(2.4), 0.001)
    double = imagerej.irr_db(gain, phase)
    assert double == pytest.approx(57.76, abs=0.05)
    gain, phase = imagerej.single_quadrature(0.03, math.radians(2.4), 0.001)
    single = imagerej.irr_db(gain, phase)
    assert single == pytest.approx(31.7, abs=0.1)
    assert double - single > 25


def test_epsilon_round_trip():
    assert imagerej.irr_db(imagerej.epsilon_for(40), 0) == pytest.approx(40)
    assert imagerej.irr_db(0, 0) == math.inf


@pytest.mark.parametrize("error", [0.01, -0.01, 0.003])
def test_equation_3_against_the_nodal_irpf(first_irpf, error):
    # A Q gain error ahead of a perfect irpf leaks the image by error / 2.
    irpf = first_irpf
    results = {}
    for kind in ("lag", "lead"):
        volts = polyphase.sequence(kind)
        volts = [v * (1 + error) if k % 2 else v for k, v in enumerate(volts)]
        out = polyphase.solve(irpf, 44e6, volts, IRPF_DRIVE)
        results[kind] = abs(out[0] - out[2])
    nodal = 20 * math.log10(results["lag"] / results["lead"])
    assert nodal == pytest.approx(imagerej.irr_db(error, 0), abs=0.2)


# COMMUTATOR (R1)
def stiff_commutator(duty):
    net = Network()
    for m in range(4):
        net.capacitor(commutator.if_node(m), "vss", 1e-15)
        net.resistor(commutator.if_node(m), "vss", 1e9)
        net.resistor(commutator.rf_node(m), "vss", 1e9)
    rf = polyphase.sequence("lead")
    sources = {commutator.rf_node(k): (1.0, rf[k], 200e6) for k in range(4)}
    switching = commutator.Switching(duty=duty, ron_ohm=1.0)
    times, volts = commutator.transient(net, sources, switching, 2, 61)
    return [commutator.tone(times, volts[commutator.if_node(m)], 44e6) for m in range(4)]


def test_ideal_25_percent_commutator_gain_is_0_90():
    out = stiff_commutator(0.25)
    assert commutator.fundamental_gain() == pytest.approx(0.9003, abs=1e-4)
    for value in out:
        assert abs(value) == pytest.approx(commutator.fundamental_gain(), rel=0.005)
    # product on the lag sequence
    parts = polyphase.components(out)
    assert abs(parts["lag"]) > 100 * abs(parts["lead"])


def test_tied_outputs_under_a_50_percent_lo_collapse(ideal):
    quarter = chain.gain_db(ideal)
    half = chain.gain_db(dataclasses.replace(ideal, switching=commutator.Switching(duty=0.5)))
    assert quarter - half > 15


def test_time_domain_chain_agrees_with_the_phasor_cascade(cells):
    # stiff buffer and switches
    qgen, irpf = cells
    stiff = chain.Chain(qgen, irpf, buffer_ohm=1.0, coupling_farad=1e-9,
                        switching=commutator.Switching(ron_ohm=1.0))
    simulated = abs(chain.if_output(stiff, chain.WANTED_HZ))
    rf = polyphase.components(chain.rf_phasors(stiff, chain.WANTED_HZ))["lead"]
    out = polyphase.solve(irpf, chain.IF_HZ, polyphase.sequence("lag"), polyphase.Drive(2.0, chain.LOAD_FARAD))
    cascade = commutator.fundamental_gain() * abs(rf) * abs(out[0] - out[2])
    assert 20 * math.log10(simulated / cascade) == pytest.approx(0, abs=0.05)


# SENSE (R6)
def test_ideal_chain_passes_the_wanted_tone_and_rejects_the_image(ideal):
    assert chain.gain_db(ideal) > -3
    assert chain.irr_db(ideal) > 80


def test_irpf_of_the_wrong_sense_passes_the_image(ideal, design):
    wrong = dataclasses.replace(ideal, irpf=budget._circuit(dataclasses.replace(design.irpf, sense="lead")))
    assert chain.irr_db(wrong) < -40


def test_qgen_of_the_wrong_sense_loses_the_wanted_tone(ideal, design):
    wrong = dataclasses.replace(ideal, qgen=budget._circuit(dataclasses.replace(design.qgen, sense="lag")))
    assert chain.gain_db(ideal) - chain.gain_db(wrong) > 30


# REVIEW CASES S2 AND S3
@pytest.mark.parametrize("ohm, expected", [(1.0, 68.5), (3.0, 58.5)])
def test_extra_resistance_on_both_q_inputs(first_irpf, ohm, expected):
    irpf = first_irpf
    errors = polyphase.Errors(series_ohm={"in1": ohm, "in3": ohm})
    assert polyphase.irr_db(irpf, 44e6, IRPF_DRIVE, errors=errors) == pytest.approx(expected, abs=0.2)


def test_thirty_ohm_on_the_q_wires_leaves_about_40_db(first_irpf):
    irpf = first_irpf
    clean = polyphase.irr_db(irpf, 44e6, IRPF_DRIVE)
    errors = polyphase.Errors(series_ohm={"in1": 30.0, "in3": 30.0})
    wired = polyphase.irr_db(irpf, 44e6, IRPF_DRIVE, errors=errors)
    assert clean > 85
    assert wired < 40


def test_two_percent_more_capacitance_in_the_middle_stage_moves_rejection_by_10_db(first_irpf):
    irpf = first_irpf
    clean = polyphase.rejection(irpf, 44e6)
    errors = polyphase.Errors(capacitance={(k, 2): 0.02 for k in range(4)})
    shifted = polyphase.rejection(irpf, 44e6, errors=errors)
    assert clean == pytest.approx(-90.12, abs=0.1)       # one rppd per half-arm, 999.7 ohm in stage 1
    assert shifted - clean == pytest.approx(12.2, abs=0.3)
