import shutil
import tomllib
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


# EVERY PLANTED FAULT STILL APPLIES
def fault_entries():
    config = tomllib.loads((ROOT / "signoff" / "dqdc.toml").read_text())
    return {entry["name"]: entry.get("patch") for entry in config.get("fault", [])}


def test_every_fault_patch_has_an_entry_and_says_what_it_is():
    listed = {Path(patch).name for patch in fault_entries().values() if patch}
    present = {path.name for path in FAULTS.glob("*.patch")}
    assert present <= listed, f"patches without a [[fault]] entry: {sorted(present - listed)}"
    for path in FAULTS.glob("*.patch"):
        assert path.read_text().startswith("Deliberate test bug"), path.name


@pytest.mark.parametrize("name", sorted(path.name for path in FAULTS.glob("*.patch")))
def test_fault_patch_applies_to_the_product(tmp_path, name):
    # A patch that no longer applies makes its fault an error in signoff, so a change to the code it
    # touches must carry the patch along.
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")
    run = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(FAULTS / name)], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "FAILED" not in run.stdout and "fuzz" not in run.stdout, run.stdout


def test_a_patch_that_no_longer_applies_is_seen(tmp_path):
    broken = tmp_path / "broken.patch"
    broken.write_text((FAULTS / "record_asked_poles.patch").read_text().replace(
        "realized_poles(cell_circuit)],", "realized_poles(circuit)],", 1))
    run = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(broken)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0


# A FAILING CHECK IS REPORTED, NOT CRASHED
def test_failing_edge_dummy_tests_are_reported_rather_than_crash_pytest(tmp_path):
    # With every via array a column short, pytest once died of SIGSEGV while it printed an
    # argument that held a net of a freed extractor.
    for folder in ("sonnet_quad", "tests", "designs"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "pyproject.toml", tmp_path)
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(FAULTS / "via_column_cut.patch")], cwd=tmp_path, check=True)
    run = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "tests/test_edge_dummies.py"],
                         cwd=tmp_path, capture_output=True, text=True, timeout=900)
    assert run.returncode == 1, f"pytest exited {run.returncode}:\n{run.stdout[-3000:]}{run.stderr[-3000:]}"
    assert "FAILED tests/test_edge_dummies.py::test_block_cell_passes[qgen]" in run.stdout
