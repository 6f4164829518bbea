import dataclasses
import re
from pathlib import Path

import pytest

from sonnet_quad import description
from sonnet_quad.analysis import budget, buffer, level, parasitics
from sonnet_quad.compiler import polyphase as compiler
from sonnet_quad.schema import DescriptionError

ROOT = Path(__file__).resolve().parents[1]
SHIPPED = ROOT / "designs" / "dqdc.yaml"
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def design():
    return description.load(SHIPPED)


@pytest.fixture(scope="module")
def found(design):
    return level.study(design)


# LEVELS
def test_every_level_loads_and_keeps_its_poles(design):
    for each in level.LEVELS:
        section = level.irpf_section(design, each)
        assert section.impedance_ohm == tuple(each.k * ohm for ohm in level.FIRST_OHM)
        for asked, realized in zip(section.poles_mhz, compiler.realized_poles(compiler.circuit(section))):
            assert abs(realized / asked - 1) <= 0.02


def test_the_description_takes_the_chosen_level(design, found):
    chosen = level.choose(found)
    assert chosen is not None and chosen.level.k == 2
    assert level.irpf_section(design, chosen.level) == compiler.untrimmed(design.irpf)
    # The study sized the mixer bias on the first extraction, and the description on the cells as drawn now.
    assert chosen.design.coupling.buffer_pf == design.coupling.buffer_pf
    assert chosen.design.coupling.input_bias == design.coupling.input_bias
    assert chosen.design.coupling.mixer_bias.ohm == pytest.approx(design.coupling.mixer_bias.ohm, rel=0.02)


def test_capacitors_fall_and_arms_grow_with_the_level(design):
    first, second = (compiler.circuit(level.irpf_section(design, level.LEVELS[i])) for i in (0, 2))
    for one, two in zip(compiler.group_capacitances(first), compiler.group_capacitances(second)):
        assert two == pytest.approx(one / 2, rel=0.02)
    for one, two in zip(compiler.arm_resistances(first), compiler.arm_resistances(second)):
        assert two == pytest.approx(2 * one, rel=0.001)


def test_a_four_stage_irpf_is_refused(tmp_path):
    text = SHIPPED.read_text().replace("poles_mhz: [55.3, 44.2, 33.2]", "poles_mhz: [55.3, 44.2, 33.2, 33.2]")
    text = text.replace("impedance_ohm: [2000, 3000, 4000]", "impedance_ohm: [2000, 3000, 4000, 4000]")
    text = text.replace("irpf:\n  stages: 3", "irpf:\n  stages: 4")
    text = re.sub(r"\n  arm_trim: \[0.970[^\n]*", "", text)
    path = tmp_path / "four.yaml"
    path.write_text(text)
    with pytest.raises(level.LevelError, match="3-stage"):
        level.irpf_section(description.load(path, drawn=False), level.LEVELS[0])


def test_a_level_the_loader_refuses_names_the_key(design):
    odd = level.Level(1.5, 250, 160)
    with pytest.raises(DescriptionError, match=r"irpf\.impedance_ohm\[1\].*odd count"):
        level.irpf_section(design, odd)


# FIGURES
def test_gain_rises_and_wiring_capacitance_bites_harder_with_the_level(found):
    gains = [figures.gain_db for figures in found]
    assert gains == sorted(gains)
    assert found[-1].wiring_farad_db < found[0].wiring_farad_db
    assert found[-1].wiring_ohm_db > found[0].wiring_ohm_db
    assert found[-1].irpf_nv > found[0].irpf_nv


def test_area_through_the_strip(found):
    chosen = found[-1]
    assert chosen.budget_area_um2 == pytest.approx((chosen.array_um + 2 * 47) ** 2)
    assert chosen.drawn_area_um2 == pytest.approx(chosen.box_um ** 2)
    assert chosen.strip_um == pytest.approx((chosen.box_um - chosen.array_um) / 2)
    assert [f.array_um for f in found] == sorted((f.array_um for f in found), reverse=True)


def test_planted_fault_stays_under_35_db_at_the_chosen_level(found):
    chosen = found[-1]
    assert chosen.fault_irr_db < 35
    assert chosen.fault_minus > level.FAULT_ERROR


# CHOICE
def figures_like(found, **values):
    return dataclasses.replace(found[-1], **values)


def test_choice_just_past_each_condition(found):
    fits = figures_like(found, array_um=level.AREA_BUDGET_UM2 ** 0.5 - 2 * level.STRIP_BUDGET_UM - 0.01,
                        gain_margin_db=level.GAIN_KEPT_DB, worst_db=level.WORST_FLOOR_DB)
    assert fits.chosen
    assert not dataclasses.replace(fits, array_um=fits.array_um + 0.02).chosen
    assert not dataclasses.replace(fits, gain_margin_db=level.GAIN_KEPT_DB - 0.01).chosen
    assert not dataclasses.replace(fits, worst_db=level.WORST_FLOOR_DB - 0.01).chosen


def test_choice_takes_the_lowest_passing_level_in_either_order(found):
    low = figures_like(found, level=level.LEVELS[1])
    high = figures_like(found, level=level.LEVELS[2])
    assert level.choose([low, high]).level.k == 1.5
    assert level.choose([high, low]).level.k == 1.5
    failing = dataclasses.replace(low, worst_db=50.0)
    assert level.choose([failing, high]).level.k == 2
    assert level.choose([failing]) is None


# THE FIRST DESCRIPTION
@pytest.mark.parametrize("table, gain_db", [("whole", -7.06), ("vss only", -6.67)])
def test_first_description_at_slow_hot(table, gain_db):
    # The earlier budget counted only the capacitance to vss and kept 1.27 dB; the whole table keeps less.
    # its 3 um qgen no longer fits the compact strip, and only its analysis is wanted here
    first = description.load(CASES / "level" / "first_description.yaml", drawn=False)
    wiring, _ = level.wiring(first, level.first_parasitics())
    if table == "vss only":
        wiring = {name: parasitics.Parasitics(
            {node: farad for node, farad in each.vss.items() if not node.startswith("float")}, (), each.scale)
            for name, each in wiring.items()}
    found = budget.corner_budget(first, buffer.corner("slow_hot"), wiring)
    assert found.gain_db == pytest.approx(gain_db, abs=0.05)


def test_wiring_of_a_cell_the_table_does_not_name(tmp_path, design):
    wiring, used = level.wiring(design)
    assert used == {"qgen": pytest.approx(1.0), "irpf": pytest.approx(1.0)}
    wiring, used = level.wiring(design, level.first_parasitics())
    assert used["irpf"] == pytest.approx(level.drawn_size(design.irpf)[0] / 208.8)
    # a one-stage qgen beside the first irpf
    other = description.load(CASES / "description" / "one_stage.yaml")
    wiring, used = level.wiring(other)
    assert used["qgen"] is None and "qgen" not in wiring
    assert used["irpf"] == pytest.approx(208.8 / 156.86, rel=1e-3)
