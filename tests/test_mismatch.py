import math
import os
import re
import shutil
import statistics
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sonnet_quad import description, kit
from sonnet_quad.analysis import level, mismatch, polyphase
from sonnet_quad.compiler import polyphase as compiler

CASES = Path(__file__).resolve().parent / "cases" / "mismatch"
MODEL_FILES = ("resistors_mod.lib", "resistors_mod_mismatch.lib", "capacitors_mod_mismatch.lib")


@pytest.fixture(scope="module")
def circuit():
    return mismatch.irpf_circuit()


# The design review's mismatch and fault figures (R8, R9, F3) were worked on the first irpf, at
# level k = 1 from 550 ohm, and these tests keep to it. The level study gives them at the chosen level.
@pytest.fixture(scope="module")
def first(circuit):
    design = description.load(mismatch.DESIGN)
    return compiler.circuit(level.irpf_section(design, level.LEVELS[0]))


@pytest.fixture(scope="module")
def corners():
    return mismatch.ci_corners()


@pytest.fixture(scope="module")
def boundaries(first, corners):
    return {sign: mismatch.fault_boundary(first, sign, corners) for sign in (-1, 1)}


def irr_over(circuit, corners, error, phases=(0,), stage=mismatch.FAULT_STAGE):
    return [mismatch.fault_irr(circuit, error, named.corner, phase, stage) for named in corners for phase in phases]


# KIT TERMS
def test_kit_terms_come_from_the_model_files():
    terms = mismatch.kit_mismatch()
    assert (terms.rppd_rsh, terms.rppd_w, terms.rppd_l) == (1.5, 0.01, 0.01)
    assert terms.cmim_area == 0.01
    assert not terms.rppd_effective


def test_unit_sigmas_by_hand():
    # A 3 um by 2.625 um unit is 3.006 um wide at the card and 3.012 um after xw, with 23.3 ohm
    # of unvaried ends.
    sheet = 1.5 / math.sqrt(2.625 * 3.006)
    across = 100 * 0.01 / math.sqrt(2.625) / 3.012
    along = 100 * 0.01 / math.sqrt(3.006) / 2.625
    body = 260 * 2.625 / 3.012
    expected = body / (body + 70 / 3) * math.hypot(sheet, across, along) / 100
    assert mismatch.rppd_sigma(3.0, 2.625) == pytest.approx(expected, rel=1e-9)
    assert mismatch.cmim_sigma(12.6, 12.6) == pytest.approx(0.01 / 12.6, rel=1e-12)


def test_arm_sigmas_fall_with_the_square_root_of_the_device_count(first):
    unit_c = mismatch.cmim_sigma(12.6, 12.6)
    sigmas = mismatch.arm_sigmas(first)
    assert len(sigmas) == 12
    for (phase, stage), (r, c) in sigmas.items():
        half_l, units_c = {1: (5.52, 12), 2: (8.42, 10), 3: (11.315, 10)}[stage]
        assert r == pytest.approx(mismatch.rppd_sigma(3.0, half_l) / math.sqrt(2), rel=1e-9)
        assert c == pytest.approx(unit_c / math.sqrt(units_c), rel=1e-9)
    assert sigmas[(0, 1)][0] == pytest.approx(0.00275, abs=2e-5)


def run_unit_draws(tmp_path, count=400):
    units, resistances, capacitances = [], [], []
    for k in range(count):
        units += [f"XR{k} a r{k} 0 rppd w=3u l=2.625u b=0 m=1", f"VR{k} r{k} 0 0",
                  f"XC{k} c k{k} cap_cmim w=12.6u l=12.6u m=1", f"VC{k} k{k} 0 0"]
        resistances.append(f"echo rdraw {k} $&i(VR{k})")
        capacitances += [f"let cdraw{k} = imag(i(VC{k}))/(2*pi*100e6)*1e15", f"echo cdraw {k} $&cdraw{k}"]
    deck = (CASES / "unit_draws.sp").read_text()
    for marker, lines in (("UNITS", units), ("RESISTANCES", resistances), ("CAPACITANCES", capacitances)):
        deck = deck.replace(f"* {marker}\n", "\n".join(lines) + "\n")
    (tmp_path / "unit_draws.sp").write_text(deck)
    init = (kit.pdk_root() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (tmp_path / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "unit_draws.sp"], cwd=tmp_path, env=env,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr[-2000:]
    ohms = [1 / float(v) for v in re.findall(r"^rdraw \d+ (\S+)", run.stdout, re.M)]
    femto = [float(v) for v in re.findall(r"^cdraw \d+ (\S+)", run.stdout, re.M)]
    assert len(ohms) == count and len(femto) == count, "ngspice printed too few draws"
    return ohms, femto


def test_unit_sigmas_agree_with_the_kit_mismatch_libraries_in_ngspice(tmp_path):
    ohms, femto = run_unit_draws(tmp_path)
    # 400 draws estimate a sigma within about 3.5 %
    assert statistics.stdev(ohms) / statistics.mean(ohms) == pytest.approx(mismatch.rppd_sigma(3.0, 2.625), rel=0.12)
    assert statistics.stdev(femto) / statistics.mean(femto) == pytest.approx(mismatch.cmim_sigma(12.6, 12.6), rel=0.12)


def fake_models(tmp_path, monkeypatch):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    for name in MODEL_FILES:
        shutil.copy(kit.model_dir() / name, models / name)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return models


def test_copied_model_files_read_alike(tmp_path, monkeypatch):
    expected = mismatch.kit_mismatch()
    fake_models(tmp_path, monkeypatch)
    assert mismatch.kit_mismatch() == expected


@pytest.mark.parametrize("name", MODEL_FILES)
def test_a_missing_model_file_fails(tmp_path, monkeypatch, name):
    models = fake_models(tmp_path, monkeypatch)
    (models / name).unlink()
    with pytest.raises(kit.KitError, match=re.escape(name)):
        mismatch.kit_mismatch()


@pytest.mark.parametrize("name, old, new", [
    pytest.param("resistors_mod.lib", "+smm_rsh=1.5 ; relative standard deviation for rsh [%]\n+smm_w=0.01  ;",
                 "+smm_rsh=1.5x ; relative standard deviation for rsh [%]\n+smm_w=0.01  ;", id="rsh_not_a_number"),
    pytest.param("resistors_mod.lib", ".subckt rppd", ".subckt rppx", id="no_rppd"),
    pytest.param("resistors_mod_mismatch.lib", "+smm_l=0.01  ; absolute standard deviation for l [um]\n\n.ends rppd",
                 "+smm_l=0.02  ; absolute standard deviation for l [um]\n\n.ends rppd", id="libraries_differ"),
    pytest.param("resistors_mod_mismatch.lib", "+sw_mman=1", "+sw_mman=0", id="mismatch_off"),
    pytest.param("resistors_mod_mismatch.lib", "nsmm_w='gauss(1, 1,", "nsmm_w='gauss(1, 2,", id="two_sigma_draw"),
    pytest.param("resistors_mod_mismatch.lib", "nsmm_l='gauss(1, 1,", "nsmm_l='gauss(1, one,", id="draw_unread"),
    pytest.param("capacitors_mod_mismatch.lib", "agauss(1, 0.01,", "agauss(1, 0.0l,", id="cmim_draw_unread"),
    pytest.param("capacitors_mod_mismatch.lib", "/sqrt(l*w*1e12))'", "/(l*w*1e12))'", id="cmim_other_law"),
    pytest.param("capacitors_mod_mismatch.lib", "\x00", "\xff", id="not_text"),
])
def test_a_garbled_model_file_fails(tmp_path, monkeypatch, name, old, new):
    models = fake_models(tmp_path, monkeypatch)
    path = models / name
    if old == "\x00":
        path.write_bytes(b"\xff\xfe" + path.read_bytes()[:200])
    else:
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new))
    with pytest.raises(kit.KitError, match=re.escape(name)):
        mismatch.kit_mismatch()


# RAYLEIGH TAIL
def test_odds_at_sigma_0_006_and_0_0045():
    assert mismatch.worst_irr(0.006, 500) == pytest.approx(39.3, abs=0.05)
    assert mismatch.pass_odds(40, 0.006, 500) == pytest.approx(0.14, abs=0.01)
    assert mismatch.pass_odds(40, 0.0045, 500) == pytest.approx(0.97, abs=0.01)
    assert mismatch.largest_sigma(40, 500, 0.97) == pytest.approx(0.0045, rel=0.02)


def test_odds_just_either_side_of_the_largest_sigma():
    sigma = mismatch.largest_sigma(40, 500, 0.97)
    assert mismatch.pass_odds(40, sigma * 0.999, 500) > 0.97 > mismatch.pass_odds(40, sigma * 1.001, 500)
    assert mismatch.pass_odds(mismatch.worst_irr(0.006, 500, 0.3), 0.006, 500) == pytest.approx(0.3, rel=1e-9)


def test_closed_forms_against_a_sampled_rayleigh_draw():
    sigma, samples, trials = 0.006, 500, 4000
    rng = np.random.default_rng(mismatch.SEED)
    squared = (rng.standard_normal((trials, samples)) ** 2 + rng.standard_normal((trials, samples)) ** 2) * sigma ** 2
    worst = 10 * np.log10(4 / squared.max(axis=1))
    assert np.mean(worst >= 40) == pytest.approx(mismatch.pass_odds(40, sigma, samples), abs=0.02)
    assert np.median(worst) == pytest.approx(mismatch.worst_irr(sigma, samples), abs=0.1)


def test_unequal_axes_reduce_to_the_rayleigh_and_line_cases():
    sigma, samples = 0.001, 500
    assert mismatch.worst_irr_axes(sigma, sigma, samples) == pytest.approx(mismatch.worst_irr(sigma, samples), abs=0.01)
    tail = -math.expm1(math.log(0.5) / samples)
    low, high = 0.0, 10.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if math.erfc(middle / math.sqrt(2)) > tail else (low, middle)
    line = mismatch.irr_of_epsilon(low * sigma)
    assert mismatch.worst_irr_axes(sigma, sigma * 1e-6, samples) == pytest.approx(line, abs=0.01)
    assert mismatch.worst_irr_axes(sigma * 1e-6, sigma, samples) == pytest.approx(line, abs=0.01)


@pytest.mark.parametrize("covariance", [[[4e-6, 0], [0, 1e-6]], [[1e-6, 0], [0, 4e-6]]])
def test_principal_sigmas_in_either_order(covariance):
    assert mismatch.principal_sigmas(covariance) == pytest.approx((2e-3, 1e-3))


@pytest.mark.parametrize("call", [
    pytest.param(lambda: mismatch.pass_odds(40, 0, 500), id="zero_sigma"),
    pytest.param(lambda: mismatch.worst_irr(0.006, 0), id="no_samples"),
    pytest.param(lambda: mismatch.worst_irr(0.006, 500, 1.0), id="certain_odds"),
    pytest.param(lambda: mismatch.largest_sigma(40, 2.5, 0.5), id="fractional_samples"),
    pytest.param(lambda: mismatch.worst_irr_axes(0.001, -0.001, 500), id="negative_axis"),
    pytest.param(lambda: mismatch.principal_sigmas([[1e-6, 0], [0, 0]]), id="singular_covariance"),
])
def test_invalid_statistics_fail(call):
    with pytest.raises(ValueError):
        call()


# NODAL MONTE CARLO
def test_epsilon_reads_an_input_q_error_back(circuit):
    error = 0.01 + 0.004j
    wanted, image = (polyphase.sequence(kind) for kind in ("lag", "lead"))
    image = [v * (1 + error) if k % 2 else v for k, v in enumerate(image)]
    passed_out = polyphase.solve(circuit, mismatch.IF_HZ, wanted, mismatch.DRIVE)
    image_out = polyphase.solve(circuit, mismatch.IF_HZ, image, mismatch.DRIVE)
    assert mismatch.equivalent_epsilon(circuit, passed_out, image_out) == pytest.approx(error, rel=1e-6)


def test_ideal_irpf_rejects_the_image_by_90_db(first):
    assert mismatch.image_rejection(first)[0] == pytest.approx(90.1, abs=0.2)


@pytest.fixture(scope="module")
def short_run(first):
    return mismatch.monte_carlo(first, 150)


def test_monte_carlo_repeats_with_its_seed(first, short_run):
    again = mismatch.monte_carlo(first, 20)
    assert np.array_equal(again.irr_db, short_run.irr_db[:20])
    other = mismatch.monte_carlo(first, 20, seed=mismatch.SEED + 1)
    assert not np.array_equal(other.irr_db, again.irr_db)


def test_monte_carlo_sigmas_match_the_linear_prediction(first, short_run):
    predicted = mismatch.predicted_covariance(first)
    assert short_run.sigma_gain == pytest.approx(math.sqrt(predicted[0, 0]), rel=0.2)
    assert short_run.sigma_phase == pytest.approx(math.sqrt(predicted[1, 1]), rel=0.2)
    # The arm errors all push epsilon along one line, so the parts are far from independent.
    assert short_run.correlation > 0.8
    assert predicted[0, 1] / math.sqrt(predicted[0, 0] * predicted[1, 1]) > 0.8


def test_shipped_level_sigmas_match_the_linear_prediction(circuit):
    run = mismatch.monte_carlo(circuit, 150)
    predicted = mismatch.predicted_covariance(circuit)
    assert run.sigma_gain == pytest.approx(math.sqrt(predicted[0, 0]), rel=0.2)
    assert run.sigma_phase == pytest.approx(math.sqrt(predicted[1, 1]), rel=0.2)
    linear = predicted[0, 1] / math.sqrt(predicted[0, 0] * predicted[1, 1])
    assert run.correlation == pytest.approx(linear, abs=0.1)


def test_monte_carlo_worst_sits_in_the_predicted_spread(first, short_run):
    major, minor = mismatch.principal_sigmas(mismatch.predicted_covariance(first))
    low = mismatch.worst_irr_axes(major, minor, 150, 0.975)
    high = mismatch.worst_irr_axes(major, minor, 150, 0.025)
    assert low < short_run.worst < high


    # The image sequence's own leak (90 dB ideal, moved by the draws) adds to epsilon's, so 4/eps^2
    # holds only near the worst samples.
    estimated = np.array([mismatch.irr_of_epsilon(e) for e in short_run.epsilon])
    worst = short_run.irr_db < 65
    assert worst.sum() >= 10
    assert np.all(np.abs(estimated - short_run.irr_db)[worst] < 1.0)


@pytest.mark.parametrize("values", [[50.0, 40.0, 45.0], [40.0, 50.0, 45.0]])
def test_monte_carlo_worst_in_either_order(values):
    run = mismatch.MonteCarlo(0, np.array(values), np.zeros(3, complex))
    assert run.worst == 40.0


# CI CORNERS
def test_ci_corners_come_from_the_limits_file(corners):
    assert [(named.name, named.corner) for named in corners] == [
        ("tt", polyphase.Corner("res_typ", "cap_typ", 27.0)),
        ("slow_hot", polyphase.Corner("res_wcs", "cap_wcs", 125.0)),
        ("fast_cold", polyphase.Corner("res_bcs", "cap_bcs", -40.0)),
    ]


@pytest.mark.parametrize("name, message", [
    ("missing.toml", "missing.toml"),
    ("garbled.toml", "garbled.toml"),
    ("no_corner.toml", r"no \[\[corner\]\]"),
    ("unknown_res.toml", "res_wc"),
    ("no_temp.toml", "temp"),
])
def test_bad_corner_tables_fail(name, message):
    with pytest.raises(ValueError, match=message):
        mismatch.ci_corners(CASES / name)


# PLANTED FAULT
def test_twenty_percent_leaves_37_4_to_39_6_db(first, corners):
    values = irr_over(first, corners, -0.2) + irr_over(first, corners, 0.2)
    assert min(values) == pytest.approx(37.4, abs=0.1)
    assert max(values) == pytest.approx(39.56, abs=0.1)
    assert max(values) < 40


def test_one_unit_at_twenty_percent_leaves_50_7_db(first, corners):
    assert mismatch.fault_irr(first, 0.05, corners[0].corner) == pytest.approx(50.7, abs=0.1)
    assert min(irr_over(first, corners, 0.05, phases=range(4))) > 40


def test_thirty_down_or_forty_five_up_is_enough(first, corners):
    for error in (-0.3, 0.45):
        assert max(irr_over(first, corners, error, phases=range(4))) < 35


def test_last_stage_at_twice_its_size_is_never_caught(first, corners):
    values = irr_over(first, corners, 1.0, phases=range(4), stage=3)
    assert max(values) >= 48.5
    assert min(values) > 40


def test_boundaries(boundaries):
    assert -0.30 < boundaries[-1].error < -0.27
    assert 0.36 < boundaries[1].error < 0.40
    for boundary in boundaries.values():
        assert boundary.corner == "slow_hot"
        assert boundary.error == max(boundary.per_corner.values(), key=abs)


@pytest.mark.parametrize("sign", [-1, 1])
def test_just_short_of_each_boundary_one_corner_stays_above_35_db(first, corners, boundaries, sign):
    boundary = boundaries[sign]
    by_name = {named.name: named.corner for named in corners}
    short = boundary.error - sign * 0.002
    assert mismatch.fault_irr(first, short, by_name[boundary.corner], boundary.phase) >= 35
    assert max(irr_over(first, corners, boundary.error, phases=range(4))) < 35


@pytest.mark.parametrize("sign", [-1, 1])
def test_boundary_does_not_depend_on_the_corner_order(first, corners, boundaries, sign):
    reversed_order = mismatch.fault_boundary(first, sign, corners[::-1])
    assert reversed_order.error == boundaries[sign].error
    assert (reversed_order.corner, reversed_order.phase) == (boundaries[sign].corner, boundaries[sign].phase)
    assert reversed_order.per_corner == boundaries[sign].per_corner


def test_fault_error_clears_the_boundary_with_margin(first, corners, boundaries):
    error = mismatch.fault_error()
    boundary = boundaries[1 if error > 0 else -1]
    assert abs(error) > 1.5 * abs(boundary.error)
    assert max(irr_over(first, corners, error, phases=range(4))) < mismatch.FAULT_LIMIT_DB - 5
    # whole units per half
    assert (4 * (1 + error)) % 2 == 0


def test_a_fault_that_never_crosses_fails(first, corners):
    with pytest.raises(ValueError, match="no positive error"):
        mismatch.fault_boundary(first, 1, corners[:1], limit=0.0, phases=(0,))
