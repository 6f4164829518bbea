import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from sonnet_quad import kit

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
METAL3_SPACE_NM = 210       # kit rule M3.b


def copy_project(folder, patch=None):
    shutil.copytree(ROOT / "sonnet_quad", folder / "sonnet_quad", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "designs", folder / "designs")
    if patch:
        subprocess.run(["patch", "-p1", "--quiet", "-i", str(FAULTS / patch)], cwd=folder, check=True)
    subprocess.run([sys.executable, "-m", "sonnet_quad.build", "designs/dqdc.yaml", "build"], cwd=folder,
                   check=True, capture_output=True)
    return folder / "build" / "gds"


def metal3_spacing_faults(gds, cell):
    layout = db.Layout()
    layout.read(str(gds))
    metal = db.Region(layout.cell(cell).begin_shapes_rec(layout.layer(*kit.LAYERS["Metal3"]))).merged()
    return metal.space_check(METAL3_SPACE_NM).count()


@pytest.fixture(scope="module")
def spacing_builds(tmp_path_factory):
    clean = copy_project(tmp_path_factory.mktemp("clean"))
    planted = copy_project(tmp_path_factory.mktemp("planted"), "spacing_cut.patch")
    return clean, planted


@pytest.mark.parametrize("cell", ["qgen", "irpf"])
def test_spacing_cut_brings_metal3_below_its_space(spacing_builds, cell):
    # This stands in for signoff's fault check, which cannot match the per-rule DRC items (signoff/pending).
    clean, planted = spacing_builds
    assert metal3_spacing_faults(clean / f"{cell}.gds", cell) == 0
    assert metal3_spacing_faults(planted / f"{cell}.gds", cell) > 0


def test_every_fault_patch_says_it_is_deliberate():
    patches = sorted(FAULTS.glob("*.patch"))
    assert patches
    for patch in patches:
        assert "deliberate test bug" in patch.read_text().splitlines()[0].lower(), patch.name
