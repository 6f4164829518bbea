import ast
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from sonnet_quad import kit, spice

ROOT = Path(__file__).resolve().parents[1]

CASES = os.path.join(os.path.dirname(__file__), "cases", "kit")


def ngspice_values(tmp_path, w_um, l_um, side_um):
    deck = open(os.path.join(CASES, "unit_values.sp")).read()
    deck = deck.replace(".param rw=3u rl=2.625u cs=12.6u", f".param rw={w_um}u rl={l_um}u cs={side_um}u")
    (tmp_path / "unit_values.sp").write_text(deck)
    return spice.run(tmp_path / "unit_values.sp", ("r_ohm", "c_ff"), tmp_path / "runs").figures


@pytest.mark.parametrize("w_um, r_ohm, c_ff", [(3.0, 250, 240), (2.0, 400, 100)])
def test_unit_values_agree_with_ngspice(tmp_path, w_um, r_ohm, c_ff):
    length = kit.rppd_length(r_ohm, w_um)
    side = kit.cmim_side(c_ff)
    simulated = ngspice_values(tmp_path, w_um, length, side)
    assert kit.rppd_resistance(w_um, length) == pytest.approx(simulated["r_ohm"], rel=2e-3)
    assert kit.cmim_capacitance(side, side) == pytest.approx(simulated["c_ff"], rel=2e-3)
    assert simulated["r_ohm"] == pytest.approx(r_ohm, rel=5e-3)
    assert simulated["c_ff"] == pytest.approx(c_ff, rel=5e-3)


def test_hand_values_of_the_shipped_units():
    # 260 ohm/sq over 3.012 um wide and 2 x 35e-6 ohm m / 3 um of ends
    assert kit.rppd_resistance(3.0, 2.625) == pytest.approx(260 * 2.625 / 3.012 + 2 * 35 / 3, rel=1e-9)
    # 1.5 fF/um2 and 0.04 fF/um of edge
    assert kit.cmim_capacitance(12.6, 12.6) == pytest.approx(1.5 * 12.6 ** 2 + 0.04 * 4 * 12.6, rel=1e-9)


def test_unit_sizes_sit_on_the_grid():
    for value in (kit.rppd_length(250, 3.0), kit.cmim_side(240), kit.cmim_side(100)):
        assert round(value * 1000) % kit.grid_nm() == 0
    assert round(kit.cmim_side(240) * 1000) % (2 * kit.grid_nm()) == 0


def test_a_resistor_below_its_end_resistance_fails():
    with pytest.raises(kit.KitError, match="end resistance"):
        kit.rppd_length(20, 3.0)


def test_a_kit_that_is_not_installed_fails(monkeypatch):
    with pytest.raises(kit.KitError, match="nokit"):
        kit.pdk_root("nokit")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.pdk_root()


def test_a_garbled_model_file_fails(tmp_path, monkeypatch):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    for name in ("cornerRES.lib", "cornerCAP.lib", "resistors_mod.lib", "capacitors_mod.lib"):
        (models / name).write_text("* nothing here\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    kit.passives.cache_clear()
    try:
        with pytest.raises(kit.KitError):
            kit.passives()
    finally:
        kit.passives.cache_clear()


# DESIGN RULES
def test_rules_come_from_the_kit_technology_file():
    assert kit.rule_nm("V1_a") == 190 and kit.rule_nm("TV2_b") == 1060
    assert kit.rule_um("rppd_minL") == 0.5 and kit.rule_um("rppd_maxL") == 1000.0
    assert kit.grid_nm() == 5


def test_a_rule_the_kit_lacks_fails():
    with pytest.raises(kit.KitError, match="has no rule nokit_a"):
        kit.rule("nokit_a")


@pytest.mark.parametrize("params, call, message", [
    ({"X_a": "0.5q"}, lambda: kit.rule_um("X_a"), "not a length"),
    ({"X_a": "fast"}, lambda: kit.rule("X_a"), "not a number"),
    ({"X_a": 0.0051}, lambda: kit.rule_nm("X_a"), "whole number of nm"),
    ({"X_a": True}, lambda: kit.rule("X_a"), "not a number"),
])
def test_a_garbled_rule_fails(tmp_path, monkeypatch, params, call, message):
    folder = tmp_path / "ihp-sg13g2" / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib"
    folder.mkdir(parents=True)
    (folder / kit.TECH_FILE).write_text(json.dumps({"techParams": params}))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    kit.rules.cache_clear()
    try:
        with pytest.raises(kit.KitError, match=message):
            call()
    finally:
        kit.rules.cache_clear()


def test_a_garbled_technology_file_fails(tmp_path, monkeypatch):
    folder = tmp_path / "ihp-sg13g2" / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib"
    folder.mkdir(parents=True)
    (folder / kit.TECH_FILE).write_text("{ not json")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    kit.rules.cache_clear()
    try:
        with pytest.raises(kit.KitError, match="cannot read the techParams"):
            kit.rules()
    finally:
        kit.rules.cache_clear()


def test_pcell_library_keeps_its_scratch_files_in_a_folder_of_its_own():
    # the library writes and deletes a module by a fixed name, which two builds at once would share
    probe = (
        "import os\n"
        "removed = []\n"
        "real = os.remove\n"
        "os.remove = lambda path, *a, **k: (removed.append(str(path)), real(path, *a, **k))[1]\n"
        "from sonnet_quad import kit\n"
        "kit.pcell_library()\n"
        "print(repr(removed))\n")
    run = subprocess.run([sys.executable, "-c", probe], cwd=ROOT, capture_output=True, text=True, check=True)
    removed = ast.literal_eval(run.stdout.strip().splitlines()[-1])
    scratch = [path for path in removed if path.endswith("_pre.py")]
    assert scratch
    assert all(os.path.basename(os.path.dirname(path)).startswith("sonnet_quad_pcells_") for path in scratch)
