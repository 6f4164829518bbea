import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from sonnet_quad import description
from sonnet_quad.checks import edge_dummies
from sonnet_quad.build import compile_all
from sonnet_quad.schema import DescriptionError

ROOT = Path(__file__).resolve().parents[1]
VARIANTS = sorted((Path(__file__).resolve().parent / "cases" / "variants").glob("*.yaml"))
CONFIG = "signoff/dqdc.toml"
CHECKS = ("drc", "lvs")
VIEWS = (("gds", "gds"), ("spice", "spice"), ("cells", "json"))
TIMEOUT_S = 1800                # hang guard only

pytestmark = pytest.mark.variants


def ids(path):
    return path.stem


def cell_names(variant):
    try:
        return [section.name for _, section in description.load(variant).cells()]
    except DescriptionError as error:
        pytest.fail(str(error))


def build_of(variant):
    """The variant's build folder, which make brings up to date with the block's builder."""
    folder = ROOT / "build" / "variants" / variant.stem
    if shutil.which("make") is None:
        pytest.fail("make is not installed")
    command = ["make", "-s", f"PYTHON={sys.executable}", f"{folder.relative_to(ROOT)}/.stamp"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode:
        pytest.fail(f"{' '.join(command)}: {result.stderr.strip() or result.stdout.strip()}")
    missing = [str(folder / view / f"{name}.{suffix}") for name in cell_names(variant) for view, suffix in VIEWS
               if not (folder / view / f"{name}.{suffix}").is_file()]
    if missing:
        pytest.fail(f"{' '.join(command)} left out {', '.join(missing)}")
    return folder


def signoff_report(variant, build):
    """report.json of signoff's drc and lvs on the variant's build, run now."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed")
    name = variant.stem
    report = ROOT / "build" / "signoff" / f"dqdc-{name}" / "report.json"
    report.unlink(missing_ok=True)
    command = ["signoff", "run", CONFIG, "-D", f"build={build.relative_to(ROOT)}", "-D", f"variant=-{name}",
               "--only", ",".join(CHECKS)]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{' '.join(command)}: no verdict in {TIMEOUT_S} s")
    if not report.is_file():
        pytest.fail(f"{' '.join(command)} wrote no {report.relative_to(ROOT)} (exit {result.returncode}):\n"
                    f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
    try:
        return json.loads(report.read_text())
    except ValueError as error:
        pytest.fail(f"{report}: {error}")


def failures(report, build, cells):
    """What keeps drc or lvs of the variant's own cells from passing, one line each."""
    found = []
    judged = set(report.get("inputs", {}))
    for name in cells:
        for view, suffix in VIEWS[:2]:
            path = f"{build.relative_to(ROOT)}/{view}/{name}.{suffix}"
            if path not in judged:
                found.append(f"inputs: {path} was not read")

    checks = report.get("checks")
    if not isinstance(checks, dict):
        return found + ["the report has no checks"]
    for check in CHECKS:
        items = checks.get(check, {}).get("items")
        if not items:
            found.append(f"{check}: not in the report")
            continue
        for name in cells:
            own = [item for item in items if item.get("name") == name or str(item.get("name")).startswith(f"{name}/")]
            if not own:
                found.append(f"{check}: no item for {name}")
            found += [f"{check}: {item.get('name')} {item.get('status')}: {item.get('text')}"
                      for item in own if item.get("status") != "pass"]
        others = [item for item in items if item.get("name", "").split("/")[0] not in cells]
        found += [f"{check}: {item.get('name')} {item.get('status')}, and it is not on the pending list"
                  for item in others if item.get("status") != "pass" and not item.get("pending")]
    return found


# LOADER AND DRAWING
@pytest.mark.parametrize("variant", VARIANTS, ids=ids)
def test_variant_draws_or_is_refused(variant):
    try:
        design = description.load(variant)
    except DescriptionError as error:
        message = str(error)
        assert "\n" not in message, message
        assert re.match(rf"{re.escape(str(variant))}: \w+\.\w+", message), message
        return
    try:
        compile_all(design)
    except ValueError as error:
        pytest.fail(f"{variant.name}: {error}")


# SIGN-OFF
@pytest.mark.parametrize("variant", VARIANTS, ids=ids)
def test_drc_and_lvs_pass(variant):
    cells = cell_names(variant)
    build = build_of(variant)
    report = signoff_report(variant, build)
    found = failures(report, build, cells)
    assert not found, "\n".join(found)


# EDGE DUMMIES
@pytest.mark.parametrize("variant", VARIANTS, ids=ids)
def test_edge_dummies_of_every_cell(variant):
    build = build_of(variant)
    for name in cell_names(variant):
        findings, summary = edge_dummies.check(build / "gds" / f"{name}.gds")
        assert findings == [], f"{variant.stem} {name}: " + "; ".join(str(finding) for finding in findings)
        # two resistor arrays a quadrant and one cmim array
        assert summary["arrays"] == 9, f"{variant.stem} {name}: {summary}"
