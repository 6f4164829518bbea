import re
from pathlib import Path

import pytest

from sonnet_quad import description, kit
from sonnet_quad.analysis import bias, buffer, level
from sonnet_quad.compiler import polyphase as compiler

ROOT = Path(__file__).resolve().parents[1]
SHIPPED = ROOT / "designs" / "dqdc.yaml"


@pytest.fixture(scope="module")
def design():
    return description.load(SHIPPED)


@pytest.fixture(scope="module")
def full():
    return bias.full_corners()


def variant(tmp_path, key, ohm):
    text = SHIPPED.read_text()
    text, count = re.subn(rf"(\n  {key}: {{device: rhigh, ohm: )\d+", rf"\g<1>{ohm}", text)
    assert count == 1, key
    path = tmp_path / "variant.yaml"
    path.write_text(text)
    return description.load(path)


# SPREAD
def test_rhigh_spread_over_the_full_set_against_the_kit(full):
    factors = {at.name: bias.resistor_factor("rhigh", at) for at in full}
    # 1020 ohm/sq at 125 C and 1700 ohm/sq at -40 C over 1360 ohm/sq, with tc1 -2300 and tc2 2.1 ppm
    assert factors["fast_hot_low"] == pytest.approx(1020 / 1360 * (1 - 2300e-6 * 98 + 2.1e-6 * 98 ** 2), rel=0.01)
    assert factors["slow_cold"] == pytest.approx(1700 / 1360 * (1 + 2300e-6 * 67 + 2.1e-6 * 67 ** 2), rel=0.01)
    assert min(factors.values()) == factors["fast_hot_low"]
    assert max(factors.values()) == factors["slow_cold"]


def test_rc_is_longest_at_slow_cold_in_either_order(full):
    forward = bias.widest("rhigh", full)
    backward = bias.widest("rhigh", tuple(reversed(full)))
    assert forward == backward
    assert forward.corner == "slow_cold"
    # the resistor's 1.454 and the MIM's 1.1
    assert forward.factor == pytest.approx(1.454 * 1.1, rel=0.005)


def test_no_corners_fails():
    with pytest.raises(bias.BiasError, match="no corners"):
        bias.widest("rhigh", ())


def test_a_missing_corner_file_fails(tmp_path):
    with pytest.raises(bias.BiasError, match="cannot read"):
        bias.full_corners(tmp_path / "nothing.toml")


# NODE CAPACITANCE
@pytest.fixture(scope="module")
def farads(design):
    wiring, _ = level.wiring(design)
    point = buffer.operating_point(buffer.corner("tt"), design)
    return bias.node_farads(design, wiring, point)


def test_node_capacitance_by_parts(design):
    wiring, _ = level.wiring(design)
    irpf = compiler.circuit(design.irpf)
    common = bias.common_mode_farad(irpf, wiring["irpf"])
    assert bias.mixer_node_farad(design, wiring["irpf"]) == pytest.approx(2e-12 + common / 4 + 0.25e-12, rel=1e-12)
    # the irpf's rppd ends and its wiring to vss, with the wiring nets that no device reaches
    table = wiring["irpf"]
    to_vss = table.scale * sum(table.vss.values())
    floating = table.scale * sum(farad for a, b, farad in table.couplings
                                 if a.startswith("float") or b.startswith("float"))
    ends = sum(2 * kit.rppd_end_capacitance(d.params["w"], d.params["l"])
               for d in irpf.devices if d.model == "rppd" and not d.dummy)
    assert common == pytest.approx(to_vss + floating + ends, rel=1e-9)
    assert bias.common_mode_farad(irpf) == pytest.approx(ends, rel=1e-9)


def test_nodes_carry_more_than_their_coupling_capacitor(design, farads):
    assert 5.4e-12 < farads["input bias"] < 6e-12
    assert 2.3e-12 < farads["mixer bias"] < 2.8e-12


# SIZING
def test_sized_values_of_the_shipped_description(design, full, farads):
    assert bias.sized_ohm(farads["input bias"], "rhigh", full) == design.coupling.input_bias.ohm
    assert bias.sized_ohm(farads["mixer bias"], "rhigh", full) == design.coupling.mixer_bias.ohm


def test_a_capacitance_that_is_not_positive_fails(full):
    with pytest.raises(bias.BiasError, match="positive"):
        bias.sized_ohm(0.0, "rhigh", full)


def test_time_constants_of_the_shipped_description_settle(design, full, farads):
    found = bias.time_constants(design, full, farads)
    assert [t.name for t in found] == ["input bias", "mixer bias"]
    for each in found:
        assert each.met
        assert each.spread.corner == "slow_cold"
        assert 0.98 * bias.SETTLE_S < each.longest_s <= bias.SETTLE_S


def test_coupling_capacitor_alone_would_pass_a_value_the_node_fails(design, full, farads):
    # sized for Cin alone, the input bias overshoots at its node
    alone = bias.sized_ohm(design.coupling.input_pf * 1e-12, "rhigh", full)
    assert alone > design.coupling.input_bias.ohm
    longest = alone * farads["input bias"] * bias.widest("rhigh", full).factor
    assert longest > 1.05 * bias.SETTLE_S


@pytest.mark.parametrize("key", ["input_bias", "mixer_bias"])
def test_one_step_more_misses_the_settling(tmp_path, full, farads, key):
    design = description.load(SHIPPED)
    ohm = int(getattr(design.coupling, key).ohm) + bias.STEP_OHM
    longer = variant(tmp_path, key, ohm)
    name = key.replace("_", " ")
    each = {t.name: t for t in bias.time_constants(longer, full, farads)}[name]
    assert not each.met
    assert each.longest_s == pytest.approx(ohm * farads[name] * 1.454 * 1.1, rel=0.005)


# REPLICA FEED AND THE BASE-CURRENT DROP
def test_replica_feed_copies_two_bias_resistors_and_the_qgen_path(design):
    typical = bias.TYPICAL
    width = design.qgen.rppd_w_um
    path = kit.rppd_resistance(width, kit.rppd_length(250, width)) * (4 + 8 + 16)
    expected = 2 * (2 * buffer.resistor(design.coupling.input_bias, typical) + path)
    assert bias.replica_feed_ohm(design) == pytest.approx(expected, rel=1e-9)
    assert design.buffer.replica_feed.ohm == pytest.approx(expected, rel=0.001)


@pytest.fixture(scope="module")
def slow_drop(design):
    return bias.base_current_drop(design, buffer.corner("slow_hot"))


def test_without_the_feed_the_drop_takes_the_tail_under_its_window(slow_drop):
    assert slow_drop.tail_bare_v < bias.TAIL_WINDOW_V
    assert slow_drop.margin_fed > 0
    assert slow_drop.tail_fed_v - slow_drop.tail_bare_v == pytest.approx(slow_drop.drop_v, rel=0.25)


def test_drop_by_hand(design, slow_drop):
    at = buffer.corner("slow_hot")
    point = buffer.operating_point(at, design)
    base = 2 * point.device.ib
    expected = base * (2 * buffer.resistor(design.coupling.input_bias, at) + buffer.qgen_path_ohm(design.qgen, at))
    assert slow_drop.drop_v == pytest.approx(expected, rel=1e-9)
    assert 0.05 < slow_drop.drop_v < 0.12
