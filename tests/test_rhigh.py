import shutil
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from sonnet_quad import compiler, kit, netlist, spice
from sonnet_quad import layout as lay
from sonnet_quad.analysis import buffer
from sonnet_quad.circuit import Circuit
from sonnet_quad.primitives import rhigh

ROOT = Path(__file__).resolve().parents[1]
DECK = Path(__file__).resolve().parent / "cases" / "kit" / "rhigh_values.sp"
FULL = ROOT / "signoff" / "dqdc_full.limits.toml"
CORNERS = buffer.corners(FULL)
FIGURES = ("r_ohm", "long_ohm", "cell_ohm", "c_ff")
EXTRA_UM = 10.0             # second device, longer by this, for the body alone


def ngspice(tmp_path, w_um, l_um, res="res_typ", temp=27.0):
    deck = DECK.read_text()
    for old, new in ((".lib cornerRES.lib res_typ", f".lib cornerRES.lib {res}"),
                     (".option temp=27", f".option temp={temp:g}"),
                     (".param rw=1u rl=7.805u rlong=17.805u",
                      f".param rw={w_um}u rl={l_um}u rlong={l_um + EXTRA_UM}u")):
        assert old in deck
        deck = deck.replace(old, new)
    (tmp_path / DECK.name).write_text(deck)
    cell = Circuit("rhigh_cell", ["a", "b", "vss"])
    cell.add(rhigh.device("R1", "a", "b", "vss", w_um, l_um))
    files = {"rhigh_cell.spice": netlist.subcircuit(cell)}
    return spice.run(tmp_path / DECK.name, FIGURES, tmp_path / "runs", files=files).figures


# TYPICAL VALUES
@pytest.mark.parametrize("r_ohm, w_um", [(11700, 1.0), (60000, 0.5)])
def test_length_for_a_value_and_back(tmp_path, r_ohm, w_um):
    length = kit.rhigh_length(r_ohm, w_um)
    simulated = ngspice(tmp_path, w_um, length)
    assert simulated["r_ohm"] == pytest.approx(r_ohm, rel=5e-3)
    assert kit.rhigh_resistance(w_um, length) == pytest.approx(simulated["r_ohm"], rel=2e-3)
    assert simulated["cell_ohm"] == pytest.approx(simulated["r_ohm"], rel=1e-9)
    assert 2 * kit.rhigh_end_capacitance(w_um, length) * 1e15 == pytest.approx(simulated["c_ff"], rel=1e-2)


def test_hand_values():
    # 1360 ohm/sq over 1 um less 0.04 um in the subcircuit and 0.04 um in the card,
    # and 80e-6 ohm m / 1 um at each end
    assert kit.rhigh_resistance(1.0, 7.805) == pytest.approx(1360 * 7.805 / 0.92 + 2 * 80, rel=1e-9)
    # body and ends share -2300 ppm/K and 2.1 ppm/K2, 98 K above 27 C
    law = 1 - 2300e-6 * 98 + 2.1e-6 * 98 ** 2
    assert kit.rhigh_resistance(1.0, 7.805, "res_bcs", 125) == pytest.approx(
        (1020 * 7.805 / 0.92 + 2 * 80) * law, rel=1e-9)
    # 0.09 fF/um2 over half of (l + 0.86 um) x w and 0.025 fF/um along l + 0.86 um + w
    assert kit.rhigh_end_capacitance(0.5, 18.43) == pytest.approx(
        (0.09 * 0.5 * (18.43 + 0.86) * 0.5 + 0.025 * (18.43 + 0.86 + 0.5)) * 1e-15, rel=1e-9)


def test_lengths_sit_on_the_grid():
    for r_ohm, w_um in ((11700, 1.0), (60000, 0.5), (26500, 1.0)):
        assert round(kit.rhigh_length(r_ohm, w_um) * 1000) % kit.grid_nm() == 0


# CORNERS AND TEMPERATURE
@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return ngspice(tmp_path_factory.mktemp("typical"), 1.0, kit.rhigh_length(11700, 1.0))


@pytest.mark.parametrize("corner", CORNERS, ids=[corner.name for corner in CORNERS])
def test_every_corner_of_the_full_set_agrees_with_ngspice(tmp_path, typical, corner):
    length = kit.rhigh_length(11700, 1.0)
    res = f"res_{corner.res}"
    simulated = ngspice(tmp_path, 1.0, length, res, corner.temp)
    assert kit.rhigh_resistance(1.0, length, res, corner.temp) == pytest.approx(simulated["r_ohm"], rel=5e-3)
    body = (simulated["long_ohm"] - simulated["r_ohm"]) / (typical["long_ohm"] - typical["r_ohm"])
    assert kit.rhigh_factor(res, corner.temp) == pytest.approx(body, rel=2e-3)


def test_least_and_greatest_factor_of_the_full_set():
    factors = {corner.name: kit.rhigh_factor(f"res_{corner.res}", corner.temp) for corner in CORNERS}
    least, greatest = min(factors, key=factors.get), max(factors, key=factors.get)
    assert (least, greatest) == ("fast_hot_low", "slow_cold")

    # sheet 1020 and 1700 against 1360 ohm/sq, 98 K above and 67 K below 27 C
    assert factors[least] == pytest.approx(1020 / 1360 * (1 - 2300e-6 * 98 + 2.1e-6 * 98 ** 2), rel=1e-9)
    assert factors[greatest] == pytest.approx(1700 / 1360 * (1 + 2300e-6 * 67 + 2.1e-6 * 67 ** 2), rel=1e-9)
    assert factors[least] == pytest.approx(0.596, abs=5e-4)
    assert factors[greatest] == pytest.approx(1.454, abs=5e-4)


def test_factor_is_one_at_the_typical_corner():
    assert kit.rhigh_factor("res_typ", 27.0) == 1.0
    assert kit.rhigh_factor("res_bcs", 27.0) < 1.0 < kit.rhigh_factor("res_wcs", 27.0)
    assert kit.rhigh_factor("res_typ", 125.0) < 1.0 < kit.rhigh_factor("res_typ", -40.0)


# REFUSALS
def test_a_value_below_the_end_resistance_fails():
    # two ends of 80 ohm on a 1 um rhigh
    for r_ohm in (159.9, 160.0):
        with pytest.raises(kit.KitError, match="end resistance"):
            kit.rhigh_length(r_ohm, 1.0)
    assert kit.rhigh_length(160 + 1360 * 0.005 / 0.92, 1.0) == pytest.approx(0.005)


def test_a_missing_corner_name_fails():
    with pytest.raises(kit.KitError, match="unknown rhigh corner 'res_nokit'"):
        kit.rhigh_resistance(1.0, 8.0, res="res_nokit")
    with pytest.raises(kit.KitError, match="unknown rhigh corner 'bcs'"):
        kit.rhigh_factor("bcs", 27.0)


@pytest.fixture
def kit_copy(tmp_path, monkeypatch):
    """The kit's resistor model files under a PDK_ROOT of their own, to be garbled."""
    models = tmp_path / kit.KIT / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    for name in ("cornerRES.lib", "resistors_mod.lib"):
        shutil.copy(kit.model_dir() / name, models / name)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    kit.rhigh_model.cache_clear()
    yield models
    kit.rhigh_model.cache_clear()


def test_the_kit_copy_reads_like_the_kit(kit_copy):
    assert kit.rhigh_resistance(1.0, 7.805) == pytest.approx(1360 * 7.805 / 0.92 + 2 * 80, rel=1e-9)


@pytest.mark.parametrize("name, old, new, message", [
    ("resistors_mod.lib", "+tc1=-2300e-6", "+tc1=-23OOe-6", "tc1"),
    ("resistors_mod.lib", "+tc2rc=2.1e-6", "+tc2rc=", "tc2rc"),
    ("resistors_mod.lib", "+xw=-0.04", "+xw=-0.04.1", "xw"),
    ("resistors_mod.lib", "+weff=w-0.04e-6", "+weff=w*0.92", "weff law"),
    ("resistors_mod.lib", "+rzspec=80e-6", "+rzspec=80e-6*", "rzspec"),
    ("resistors_mod.lib", "l=0.96e-6 mm_ok=1 b=0 trise=0 m=1 sw_et=0\n+postsim=0",
     "l=0.96e-6 mm_ok=1 b=0 trise=0 m=1 sw_et=0\n+postsim=1", "postsim"),
    ("resistors_mod.lib", "rshspec=1360\n+rqrc=4.5e-6\n+rz=rzspec/w-", "rshspec=1360\n+rqrc=4.5e-6\n+rz=rzspec/weff-",
     "rz law"),
    ("resistors_mod.lib", "rmod_rhigh L=leff W=weff", "rmod_rhigh L=leff W=w", "NR1"),
    ("resistors_mod.lib", ".subckt rhigh 1 2 bn", ".subckt rhigh2 1 2 bn", "subcircuit not found"),
    ("resistors_mod.lib", ".model rmod_rhigh r3_cmc", ".model rmod_rhigh r2_cmc", "card not found"),
    ("cornerRES.lib", ".LIB res_typ\n  .param rsh_rhigh = 1360", ".LIB res_typ\n  .param rsh_rhigh = fast", "rsh_rhigh"),
])
def test_a_garbled_model_file_fails(kit_copy, name, old, new, message):
    path = kit_copy / name
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    with pytest.raises(kit.KitError, match=message):
        kit.rhigh_resistance(1.0, 8.0)


def test_an_empty_model_file_fails(kit_copy):
    (kit_copy / "resistors_mod.lib").write_text("* nothing here\n")
    with pytest.raises(kit.KitError, match="rhigh subcircuit not found"):
        kit.rhigh_length(11700, 1.0)


def test_a_corner_the_kit_file_lacks_fails(kit_copy):
    path = kit_copy / "cornerRES.lib"
    path.write_text(path.read_text().replace(".LIB res_wcs\n", ".LIB res_nokit\n"))
    assert kit.rhigh_factor("res_bcs", 27.0) == pytest.approx(1020 / 1360)
    with pytest.raises(kit.KitError, match="section res_wcs missing"):
        kit.rhigh_factor("res_wcs", 27.0)


# PRIMITIVE
def test_limits_come_from_the_technology_file():
    assert kit.rhigh_limits() == ((0.5, 0.96), (1000.0, 1000.0))


@pytest.mark.parametrize("w_um, l_um", [(0.495, 8.0), (1.0, 0.955), (1000.005, 8.0), (1.0, 1000.005)])
def test_a_size_past_the_kit_limits_fails(w_um, l_um):
    with pytest.raises(kit.KitError, match="outside the kit's"):
        rhigh.draw(lay.new_layout(), w_um, l_um)


@pytest.mark.parametrize("w_um, l_um", [(1.0, 7.805), (0.5, 0.96)])
def test_the_primitive_draws_an_rhigh(w_um, l_um):
    layout = lay.new_layout()
    drawn = rhigh.draw(layout, w_um, l_um)
    width, length = round(w_um * 1000), round(l_um * 1000)

    # markers
    for name in rhigh.MARKERS:
        region = db.Region(drawn.cell.begin_shapes_rec(lay.layer(layout, name)))
        assert not region.is_empty(), name
    body = db.Region(drawn.cell.begin_shapes_rec(lay.layer(layout, "PolyRes")))
    assert body.bbox() == db.Box(0, 0, width, length)

    # heads, one beyond each end of the body, both pins
    assert drawn.first.top < 0 and drawn.second.bottom > length
    for head in (drawn.first, drawn.second):
        assert head.left >= 0 and head.right <= width
        assert drawn.bbox.contains(head.p1) and drawn.bbox.contains(head.p2)
    pins = db.Region(drawn.cell.begin_shapes_rec(lay.layer(layout, "Metal1", kit.PIN_DATATYPE)))
    assert sorted(box.bbox() for box in pins.each()) == sorted([drawn.first, drawn.second])


def test_the_netlister_writes_an_rhigh():
    line = netlist.device_line(rhigh.device("R1", "a", "b", "vss", 1.0, 7.805))
    assert line == "XR1 a b vss rhigh w=1u l=7.805u b=0 m=1"
    assert "rhigh" not in compiler.device_parameters()
    assert netlist.device_forms()["rhigh"] == rhigh.DEVICES["rhigh"]


def test_a_kind_may_not_give_rhigh_another_form(monkeypatch):
    clash = SimpleNamespace(__name__="clash", DEVICES={"rhigh": {"l": "u", "w": "u", "b": "", "m": ""}})
    monkeypatch.setattr(compiler, "KINDS", compiler.KINDS + (clash,))
    with pytest.raises(ValueError, match="primitives.rhigh: rhigh parameters differ"):
        netlist.device_forms()
    with pytest.raises(ValueError, match="clash: rhigh parameters differ"):
        compiler.device_parameters((rhigh, clash))
