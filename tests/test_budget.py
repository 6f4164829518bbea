import dataclasses
import math
import re
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from sonnet_quad import description, kit, netlist, spice
from sonnet_quad.analysis import budget, buffer, polyphase, power
from sonnet_quad.compiler import polyphase as compiler

ROOT = Path(__file__).resolve().parents[1]
SHIPPED = ROOT / "designs" / "dqdc.yaml"
CASES = ROOT / "tests" / "cases" / "description"


@pytest.fixture(scope="module")
def design():
    return description.load(SHIPPED)


@pytest.fixture(scope="module")
def corners():
    return {at.name: at for at in buffer.corners()}


@pytest.fixture(scope="module")
def found(design, corners):
    return {b.corner.name: b for b in budget.budgets(design, list(corners.values()))}


def variant(tmp_path, **values):
    """The shipped description with some buffer keys changed."""
    text = SHIPPED.read_text()
    for key, value in values.items():
        text, count = re.subn(rf"(\n  {key}: )[^\n#]*", rf"\g<1>{value} ", text)
        assert count == 1, key
    path = tmp_path / "variant.yaml"
    path.write_text(text)
    return description.load(path)


# the earlier 80 ohm degeneration
@pytest.fixture(scope="module")
def plan_design(tmp_path_factory):
    return variant(tmp_path_factory.mktemp("plan"), degeneration_ohm=80)


@pytest.fixture(scope="module")
def plan_found(plan_design, corners):
    return {b.corner.name: b for b in budget.budgets(plan_design, list(corners.values()))}


def window(found_budget, name):
    matches = [w for w in found_budget.windows if w.name == name]
    assert len(matches) == 1, name
    return matches[0]


# CORNERS FROM THE LIMITS
def test_corners_come_from_the_limits(corners):
    assert list(corners) == ["tt", "slow_hot", "fast_cold"]
    assert corners["tt"] == buffer.Corner("tt", "tt", 27.0, 1.2, 1.8, "typ", "typ", "typ")
    assert corners["slow_hot"] == buffer.Corner("slow_hot", "ss", 125.0, 1.08, 1.62, "wcs", "wcs", "wcs")
    assert corners["fast_cold"] == buffer.Corner("fast_cold", "ff", -40.0, 1.32, 1.98, "bcs", "bcs", "bcs")


@pytest.mark.parametrize("text, reason", [
    ("[[corner]\nname = 'tt'\n", "TOML parse error"),
    ("kind = 'analog'\n", "no [[corner]] entries"),
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 1.2\ntemp = 27\n", "params.vddbuf missing"),
    ("[[corner]]\nname = 'hot'\nprocess = 'xx'\nvdd = 1.2\ntemp = 27\nparams = {vddbuf = 1.8}\n", "process must be"),
    ("[[corner]]\nname = 'hot'\nprocess = 'tt'\nvdd = '1.2'\ntemp = 27\nparams = {vddbuf = 1.8}\n", "vdd must be a number"),
])
def test_a_garbled_corner_table_fails(tmp_path, text, reason):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(buffer.AnalysisError, match=re.escape(reason)):
        buffer.corners(path)


def test_a_missing_limits_file_fails(tmp_path):
    with pytest.raises(buffer.AnalysisError, match="cannot read"):
        buffer.corners(tmp_path / "absent.toml")


def test_limits_rows_are_read_not_typed(tmp_path):
    assert budget.limits() == {"gain": -8.0, "iip3": 5.0, "idd": 12.0}
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]]\nname = 'gain'\nmin = -8\n[[spec]]\nname = 'idd'\nmax = 12\n")
    with pytest.raises(budget.BudgetError, match="row iip3 has no min"):
        budget.limits(path)


# FRONT END (R2)
def test_gain_budget_starts_from_the_source_with_cin(design, corners, found):
    tt = found["tt"]
    full = budget.db(budget.front_end(design, corners["tt"], tt.point).gain)
    assert tt.rows()[0][1] == pytest.approx(full, abs=1e-9)

    # cost of pins and Cin
    bare = budget.db(budget.front_end(design, corners["tt"], tt.point, source=False).gain)
    open_cin = budget.db(budget.front_end(design, corners["tt"], tt.point, coupling=False).gain)
    neither = budget.db(budget.front_end(design, corners["tt"], tt.point, source=False, coupling=False).gain)
    assert full == pytest.approx(-5.69, abs=0.1)
    assert bare - full == pytest.approx(0.35, abs=0.1)
    assert open_cin - full == pytest.approx(1.56, abs=0.1)
    assert neither - full == pytest.approx(2.07, abs=0.1)


def plan_network_db(qgen_section):
    """Front end as the plan counts it, with 50 fF on every base."""
    net = polyphase.network(compiler.circuit(qgen_section), rename=budget.PINS)
    for pin in ("p", "n"):
        net.capacitor(f"rf_{pin}", f"pin_{pin}", 5e-12)
        net.sources[f"rf_{pin}"] = lambda freq: budget.PIN_OHM
    for node in polyphase.outputs():
        net.capacitor(node, "vss", 50e-15)
    volts = net.solve(budget.RF_HZ, {"rf_p": 0.5, "rf_n": -0.5})
    return budget.db(2 * polyphase.components([volts[node] for node in polyphase.outputs()])["lead"])


def test_front_end_agrees_with_the_plan(design, corners, found):
    # The plan's -6.3 dB takes 50 fF per base and 3 um arms, and the same network gives it. The 1 um
    # arms that fit the qgen budget carry a ninth of the rppd substrate capacitance and lose 0.18 dB less.
    assert plan_network_db(dataclasses.replace(design.qgen, rppd_w_um=3.0)) == pytest.approx(-6.3, abs=0.1)
    assert plan_network_db(design.qgen) == pytest.approx(-6.12, abs=0.05)
    # The computed base load (about 113 kohm and 17 fF) and the bias resistors load the
    # outputs less than 50 fF, which gains 0.43 dB.
    assert found["tt"].rows()[0][1] == pytest.approx(-5.69, abs=0.1)
    assert found["tt"].rows()[0][1] > -6.3


FRONT_DECK = """front end of dqdc at 200 MHz, source, Cin, bias and base loads around the qgen schematic
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include "qgen.spice"
Vp sp 0 dc 0 ac 0.5
Vn sn 0 dc 0 ac 0.5 180
Rp sp rfp {pin}
Rn sn rfn {pin}
Cp rfp pinp {cin}
Cn rfn pinn {cin}
Rbp pinp 0 {bias}
Rbn pinn 0 {bias}
Xq pinp pinp pinn pinn o0 o1 o2 o3 0 qgen
{loads}
.control
ac lin 1 200meg 200meg
{lets}
print {names}
.endc
.end
"""


def test_front_end_agrees_with_an_ngspice_ac_run(tmp_path, design, corners, found):
    at = corners["tt"]
    point = found["tt"].point
    admittance = buffer.input_admittance(point, budget.RF_HZ, buffer.gain(point).gain)
    loads = []
    lets = []
    names = []
    for k in range(4):
        loads += [f"Rl{k} o{k} 0 {1 / admittance.real:.6g}",
                  f"Cl{k} o{k} 0 {admittance.imag / (2 * math.pi * budget.RF_HZ):.6g}"]
        lets += [f"let o{k}_re = real(v(o{k}))", f"let o{k}_im = imag(v(o{k}))"]
        names += [f"o{k}_re", f"o{k}_im"]
    deck = tmp_path / "front.sp"
    deck.write_text(FRONT_DECK.format(
        pin=budget.PIN_OHM, cin=f"{buffer.mim(design.coupling.input_pf * 1e-12, at):.6g}",
        bias=f"{buffer.resistor(design.coupling.input_bias, at):.6g}",
        loads="\n".join(loads), lets="\n".join(lets), names=" ".join(names)))
    qgen = netlist.subcircuit(compiler.circuit(design.qgen))
    figures = spice.run(deck, names, tmp_path / "runs", files={"qgen.spice": qgen}).figures

    volts = [complex(figures[f"o{k}_re"], figures[f"o{k}_im"]) for k in range(4)]
    simulated = budget.db(2 * polyphase.components(volts)["lead"])
    assert simulated == pytest.approx(found["tt"].rows()[0][1], abs=0.2)


# BUFFER GAIN
@pytest.mark.parametrize("budgets, degeneration, gain_db", [
    ("plan_found", 80, 11.5),
    ("found", 110, 9.5),
], ids=["80 ohm", "110 ohm"])
def test_buffer_gain_formula(request, budgets, degeneration, gain_db):
    tt = request.getfixturevalue(budgets)["tt"]
    stage = tt.stage
    assert tt.point.degeneration_ohm == pytest.approx(degeneration, rel=0.01)
    # two devices' RE in parallel
    assert stage.re_ohm - tt.point.degeneration_ohm == pytest.approx(14.2, abs=1.0)
    expected = tt.point.transistor_a * tt.point.load_ohm / (stage.vt * (1 + stage.gm * stage.re_ohm))
    assert stage.gain == pytest.approx(expected, rel=1e-12)
    assert budget.db(stage.gain) == pytest.approx(gain_db, abs=0.3)
    assert stage.iip3_v == pytest.approx(4 * stage.vt * (1 + stage.gm * stage.re_ohm) ** 1.5, rel=1e-12)


PAIR_DECK = """one degenerated npn13G2 pair with its operating point, differential gain at 200 MHz
.lib cornerHBT.lib hbt_typ
.option temp={temp}
Vcc cc 0 {vcc}
Rl1 cc c1 {load}
Rl2 cc c2 {load}
Xq1a c1 b1 e1 0 npn13G2 Nx=1
Xq1b c1 b1 e1 0 npn13G2 Nx=1
Xq2a c2 b2 e2 0 npn13G2 Nx=1
Xq2b c2 b2 e2 0 npn13G2 Nx=1
Re1 e1 t {degeneration}
Re2 e2 t {degeneration}
It t 0 {tail}
Vb1 b1 0 dc {base} ac 0.5
Vb2 b2 0 dc {base} ac 0.5 180
.control
ac lin 1 200meg 200meg
let gain_db = db(v(c1) - v(c2))
let gain_deg = cph(v(c1) - v(c2)) * 180 / pi
print gain_db gain_deg
.endc
.end
"""


def test_buffer_gain_agrees_with_an_ngspice_pair(tmp_path, found):
    tt = found["tt"]
    point = tt.point
    deck = tmp_path / "pair.sp"
    deck.write_text(PAIR_DECK.format(
        temp=f"{tt.corner.temp:g}", vcc=f"{point.collector_v + point.transistor_a * point.load_ohm:.6g}",
        load=f"{point.load_ohm:.6g}", degeneration=f"{point.degeneration_ohm:.6g}",
        tail=f"{point.tail_a:.6g}", base=f"{point.base_v:.6g}"))
    figures = spice.run(deck, ("gain_db", "gain_deg"), tmp_path / "runs").figures

    # gm = I/VT leaves out the card's high injection (qb near 1.4), which costs 0.30 dB at 110 ohm
    # and 0.37 dB at 80 ohm.
    assert abs(abs(figures["gain_deg"]) - 180) < 5
    assert budget.db(tt.stage.gain) - figures["gain_db"] == pytest.approx(0.3, abs=0.25)


# VBE FROM THE CARD
@pytest.mark.parametrize("name", ["tt", "slow_hot"])
def test_vbe_from_the_card_agrees_with_ngspice(found, name):
    b = found[name]
    device = b.point.device
    card = kit.hbt_model(b.corner.hbt_corner)
    hand = buffer.npn(card, device.ic, b.point.vce, b.corner.temp)
    simulated = buffer.npn_spice(b.corner.hbt_corner, b.corner.temp, device.ic, b.point.vce)
    assert hand.vbe == pytest.approx(simulated["vbe_v"], abs=0.003)
    assert hand.ib == pytest.approx(simulated["base_a"], rel=0.05)


def test_a_card_outside_the_equations_is_refused():
    card = kit.hbt_model("hbt_typ")
    smoothed = replace(card, values=dict(card.values, aje=0.5))
    with pytest.raises(buffer.AnalysisError, match="smooths its depletion charge"):
        buffer.npn(smoothed, 5e-4, 1.0, 27)
    with pytest.raises(buffer.AnalysisError, match="wbe"):
        buffer.npn(replace(card, values=dict(card.values, wbe=0.9)), 5e-4, 1.0, 27)


def test_vbe_falls_with_temperature_and_rises_with_current():
    card = kit.hbt_model("hbt_typ")
    cold, hot = buffer.npn(card, 5e-4, 1.0, -40), buffer.npn(card, 5e-4, 1.0, 125)
    assert cold.vbe - hot.vbe == pytest.approx(0.15, abs=0.05)
    low, high = buffer.npn(card, 5e-5, 1.0, 27), buffer.npn(card, 5e-4, 1.0, 27)
    assert 0.055 < high.vbe - low.vbe < 0.085


@pytest.fixture
def model_copy(tmp_path, monkeypatch):
    """A kit whose ngspice model folder is a copy the test may spoil."""
    models = kit.model_dir()
    folder = tmp_path / kit.KIT / "libs.tech" / "ngspice" / "models"
    shutil.copytree(models, folder)
    # the drawing of the polyphase cells, which the budget command measures, needs the PCells
    (tmp_path / kit.KIT / "libs.tech" / "klayout").symlink_to(kit.pdk_root() / "libs.tech" / "klayout")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    kit.hbt_model.cache_clear()
    yield folder
    kit.hbt_model.cache_clear()


def test_a_missing_hbt_card_fails(model_copy, design, corners):
    (model_copy / kit.HBT_CARD).unlink()
    with pytest.raises(kit.KitError, match="sg13g2_hbt_mod.lib"):
        kit.hbt_model("hbt_typ")
    with pytest.raises(kit.KitError):
        buffer.operating_point(corners["tt"], design)


@pytest.mark.parametrize("old, new, reason", [
    ("+ is = '4.81E-17*(Nx*0.25)*vbic_is'", "+ is = '4.81E-17*(Nx*0.25)*vbic_iss'", "not defined"),
    ("+ ikf = '0.009*(Nx*0.25)'", "+ ikf = '0.009*(Nx*0.25'", "cannot read"),
    ("+ nf = 1.018\n", "", "lacks nf"),
    (".subckt npn13G2 c b e bn ", ".subckt npn13G2x c b e bn ", "subcircuit not found"),
])
def test_a_garbled_hbt_card_fails(model_copy, old, new, reason):
    card = model_copy / kit.HBT_CARD
    text = card.read_text(encoding="latin-1")
    assert text.count(old) >= 1
    card.write_text(text.replace(old, new, 1), encoding="latin-1")
    with pytest.raises(kit.KitError, match=reason):
        kit.hbt_model("hbt_typ")


def test_a_garbled_hbt_corner_fails(model_copy):
    corner = model_copy / "cornerHBT.lib"
    corner.write_text(corner.read_text().replace(".param vbic_is = 0.74", ".param vbic_is = 0.74*"))
    with pytest.raises(kit.KitError, match="cornerHBT.lib hbt_wcs"):
        kit.hbt_model("hbt_wcs")
    with pytest.raises(kit.KitError, match="unknown HBT corner"):
        kit.hbt_model("hbt_tt")


def test_the_budget_command_fails_on_a_missing_card(model_copy, capsys):
    (model_copy / kit.HBT_CARD).unlink()
    assert budget.main([str(SHIPPED)]) == 2
    assert "sg13g2_hbt_mod.lib" in capsys.readouterr().err


# HEADROOM WINDOWS AT SLOW_HOT (R3)
def test_slow_hot_windows_are_met(found):
    slow = found["slow_hot"]
    assert window(slow, "tail Vds").value >= 0.2 and window(slow, "tail Vds").binding
    assert window(slow, "Vbc at DC").value < 0
    assert window(slow, "Vbc at the -10 dBm peak").value <= 0.2
    assert window(slow, "Vbc at the -10 dBm peak").binding


# each window, inside and past
PAST = [
    ("slow_hot", "tail Vds", "replica_tail_ohm", 530, 520),
    ("slow_hot", "Vbc at DC", "load_ohm", 590, 610),
    ("slow_hot", "Vbc at the -10 dBm peak", "load_ohm", 520, 530),
    ("fast_cold", "Vbc at DC", "replica_tail_ohm", 600, 620),
    ("fast_cold", "Vce at the -10 dBm peak", "replica_tail_ohm", 320, 310),
    ("fast_cold", "Vce with no collector current", "replica_tail_ohm", 350, 330),
]


@pytest.mark.parametrize("name, title, key, inside, past", PAST, ids=[f"{row[0]}-{row[1]}" for row in PAST])
def test_window_bites_just_past_its_limit(tmp_path, corners, name, title, key, inside, past):
    near = budget.corner_budget(variant(tmp_path, **{key: inside}), corners[name])
    over = budget.corner_budget(variant(tmp_path, **{key: past}), corners[name])
    assert 0 <= window(near, title).margin < 0.02
    assert -0.02 < window(over, title).margin < 0
    assert window(over, title).binding


# VCE AT FAST_COLD (R4)
def test_fast_cold_vce_windows_are_met(found):
    fast = found["fast_cold"]
    assert window(fast, "Vce at the -10 dBm peak").value <= 1.4
    assert window(fast, "Vce at the -10 dBm peak").binding
    assert window(fast, "Vce with no collector current").value <= 1.5
    # bases set the no-current Vce
    no_current = fast.corner.vddbuf - fast.point.replica_v
    assert window(fast, "Vce with no collector current").value > no_current + 0.7


def test_minus_10_dbm_peak_is_split_between_two_bases(found):
    for b in found.values():
        per_base = power.dbm_to_voc(-10) * abs(b.front.gain) / 2
        assert b.swing.base_v == pytest.approx(per_base, rel=0.05)
        assert b.swing.base_v == pytest.approx(0.071, abs=0.005)


@pytest.mark.parametrize("upper, value, met", [
    (True, 1.3999, True), (True, 1.4001, False), (False, 0.2001, True), (False, 0.1999, False),
])
def test_window_sense(upper, value, met):
    limit = 1.4 if upper else 0.2
    each = buffer.Window("w", value, limit, upper)
    assert each.met is met
    assert (each.margin >= 0) is met


def test_windows_bind_at_the_corners_the_plan_names(found):
    assert [w.binding for w in found["slow_hot"].windows] == [True, True, True, False, True]
    assert [w.binding for w in found["fast_cold"].windows] == [False, True, False, True, True]
    assert [w.binding for w in found["tt"].windows] == [False, True, False, False, True]


# PICKS
class Fake:
    def __init__(self, name, current, margins):
        self.corner = replace(buffer.corner("tt"), name=name)
        self.current_ma = current
        self.windows = tuple(buffer.Window(f"w{k}", margin, 0.0, False) for k, margin in enumerate(margins))


def test_worst_current_in_both_orders():
    low, high = Fake("a", 6.0, [0.1]), Fake("b", 7.5, [0.1])
    assert budget.worst_current([low, high]) is high
    assert budget.worst_current([high, low]) is high


def test_largest_base_amplitude_in_both_orders():
    small, large = 0.3 + 0.4j, -0.6j
    assert budget.largest_amplitude([small, large, 0.1]) == pytest.approx(0.6)
    assert budget.largest_amplitude([large, small, 0.1]) == pytest.approx(0.6)


def test_the_sizing_check_needs_a_nominal_corner(found):
    assert budget.nominal_budget(list(found.values())).corner.name == "tt"
    with pytest.raises(budget.BudgetError, match="no typical corner at 1.8 V"):
        budget.nominal_budget([found["slow_hot"], found["fast_cold"]])


def test_tightest_window_in_both_orders():
    loose, tight = Fake("a", 6.0, [0.3, 0.05]), Fake("b", 6.0, [0.02, 0.4])
    for order in ([loose, tight], [tight, loose]):
        name, found_window = budget.tightest(order)
        assert (name, found_window.name) == ("b", "w0")


# BUDGET ROWS
def test_current_budget_counts_both_pairs_and_the_lo_estimate(found):
    for b in found.values():
        rows = dict(b.currents())
        assert rows["two buffer pairs"] == pytest.approx(4 * b.point.transistor_a * 1e3, rel=0.01)
        assert rows["LO chain (the plan's estimate)"] == 1.5
        assert b.current_ma == pytest.approx(sum(rows.values()))
    assert found["tt"].point.transistor_a == pytest.approx(1.0e-3, rel=0.02)
    assert found["fast_cold"].point.transistor_a == pytest.approx(1.3e-3, rel=0.05)
    assert max(b.current_ma for b in found.values()) <= budget.limits()["idd"]


def test_gain_total_is_the_sum_of_its_rows(found):
    for b in found.values():
        assert b.gain_db == pytest.approx(sum(value for _, value in b.rows()))
        assert b.back.mixer == pytest.approx(0.9003 * b.back.switch, rel=1e-3)


def test_buffer_iip3_referred_to_the_source_matches_the_plan(plan_found):
    # buffer term near +7 dBm
    assert plan_found["tt"].point.degeneration_ohm == pytest.approx(80, rel=0.01)
    assert power.voc_to_dbm(plan_found["tt"].buffer_iip3_v) == pytest.approx(7.0, abs=1.0)


def test_switch_intercept_grows_with_the_loop():
    fitted = budget.Switch(50.0, 5.0, 18.0)
    assert budget.switch_intercept(fitted, 2000) == pytest.approx(
        budget.switch_intercept(fitted, 1000) * math.sqrt(2), rel=0.05)


SWITCH_DECK = """one mixer switch always on between a 500 ohm source and an 800 ohm load, two tones
.lib cornerMOSlv.lib mos_tt
.option temp=27
Vg g 0 1.2
Vbias bias 0 {bias}
Vs1 s1 bias sin(0 {amp} 200meg)
Vs2 src s1 sin(0 {amp} 204meg)
Rs src a 500
Xsw a g b 0 sg13_lv_nmos w={w}u l={l}u ng={fingers}
Rl b bias 800
.control
tran 20p 1000n 750n 20p
linearize v(b)
let t = time
let fund = mean(v(b) * cos(2 * pi * 200e6 * t)) ^ 2 + mean(v(b) * sin(2 * pi * 200e6 * t)) ^ 2
let low = mean(v(b) * cos(2 * pi * 196e6 * t)) ^ 2 + mean(v(b) * sin(2 * pi * 196e6 * t)) ^ 2
let ratio_db = 10 * log10(fund / low)
print ratio_db
.endc
.end
"""


def test_switch_intercept_against_an_ngspice_two_tone(tmp_path, design, corners):
    # The formula takes the channel at the RF node, which overstates its swing and puts the hand
    # intercept about 0.2 dB low here.
    mixer = design.mixer
    fitted = budget.switch(corners["tt"], mixer)
    amplitude = 0.1
    deck = tmp_path / "switch.sp"
    deck.write_text(SWITCH_DECK.format(bias=mixer.rf_bias_v, amp=amplitude, w=mixer.switch_w_um,
                                       l=mixer.switch_l_um, fingers=mixer.fingers))
    ratio_db = spice.run(deck, ("ratio_db",), tmp_path / "runs").figures["ratio_db"]
    simulated = amplitude * 10 ** (ratio_db / 40)

    loop = 500 + fitted.ohm + 800
    at_node = budget.switch_intercept(fitted, loop)
    hand = at_node * loop / (fitted.ohm + 800)
    assert 0 < 20 * math.log10(simulated / hand) < 1.5


def test_budget_prints_every_table(design, found, capsys):
    text, closed = budget.report(design, list(found.values()), budget.limits())
    for heading in ("Gain at 200 MHz", "Gain plus IIP3", "Current, mA", "Headroom and Vce windows"):
        assert heading in text
    assert ("Does not close with the plan's margins" in text) is (not closed)
    assert ("Every budget closes" in text) is closed
    iip3_met = all(b.iip3_dbm >= budget.limits()["iip3"] for b in found.values())
    assert ("DOES NOT CLOSE" in text.split("Gain plus IIP3")[1].split("Current, mA")[0]) is (not iip3_met)


# CLOSURE
def test_shipped_description_closes_every_budget(design, found):
    bounds = budget.limits()
    text, closed = budget.report(design, list(found.values()), bounds)
    assert closed
    assert "Every budget closes with the plan's margins." in text
    assert all(b.iip3_dbm >= bounds["iip3"] for b in found.values())
    name, tightest = budget.tightest(list(found.values()))
    assert (name, tightest.name) == ("fast_cold", "Vbc at DC")


def test_plan_degeneration_misses_iip3_at_slow_hot(plan_design, plan_found):
    bounds = budget.limits()
    text, closed = budget.report(plan_design, list(plan_found.values()), bounds)
    assert not closed
    assert "Does not close with the plan's margins: gain and IIP3 rows." in text
    assert plan_found["slow_hot"].iip3_dbm < bounds["iip3"]
    assert plan_found["tt"].iip3_dbm >= bounds["iip3"]
    assert plan_found["fast_cold"].iip3_dbm >= bounds["iip3"]
    slow = [line for line in text.splitlines() if line.startswith("slow_hot: gain")]
    assert len(slow) == 1
    assert "iip3 missed by" in slow[0] and "(the buffer term sets it)" in slow[0]


def test_budget_refuses_a_description_without_the_chain(capsys):
    assert budget.main([str(CASES / "one_stage.yaml")]) == 2
    assert "mixer: missing section" in capsys.readouterr().err
