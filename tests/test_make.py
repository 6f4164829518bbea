import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SHIPPED = ROOT / "designs" / "dqdc.yaml"
OTHER = ROOT / "tests" / "cases" / "variants" / "qgen_400_80.yaml"


def make(*arguments):
    if shutil.which("make") is None:
        pytest.fail("make is not installed")
    run = subprocess.run(["make", f"PYTHON={sys.executable}", *arguments], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return run.stdout


def asked(build, cell="qgen"):
    return json.loads((build / "cells" / f"{cell}.json").read_text())["asked_poles_mhz"]


# STALE OUTPUTS
def test_a_second_description_into_one_folder_is_built(tmp_path):
    build = tmp_path / "build"
    make("cells", f"BUILD={build}", f"DESIGN={SHIPPED}")
    assert asked(build) == [530.5, 265.3, 132.6]

    # The other description is older than the first build, so only its path tells make to rebuild.
    make("cells", f"BUILD={build}", f"DESIGN={OTHER}")
    assert asked(build) == [568, 398, 265]
    make("cells", f"BUILD={build}", f"DESIGN={SHIPPED}")
    assert asked(build) == [530.5, 265.3, 132.6]


def test_a_description_changed_in_place_is_rebuilt(tmp_path):
    build, description = tmp_path / "build", tmp_path / "design.yaml"
    shutil.copy(SHIPPED, description)
    make("cells", f"BUILD={build}", f"DESIGN={description}")
    stamp = (build / "cells" / ".stamp").stat().st_mtime

    # an unchanged description builds nothing
    assert "sonnet_quad.build" not in make("cells", f"BUILD={build}", f"DESIGN={description}")
    assert (build / "cells" / ".stamp").stat().st_mtime == stamp

    # new content with an old time stamp still rebuilds
    text = description.read_text().replace("arm_trim: [0.980, 0.990, 0.987]", "arm_trim: [0.981, 0.990, 0.987]")
    assert "0.981" in text
    description.write_text(text)
    os.utime(description, (stamp - 3600, stamp - 3600))
    assert "sonnet_quad.build" in make("cells", f"BUILD={build}", f"DESIGN={description}")
    record = json.loads((build / "cells" / "qgen.json").read_text())
    assert record["arm_trim"] == [0.981, 0.99, 0.987]


def test_the_record_names_the_description_and_its_content(tmp_path):
    build = tmp_path / "build"
    make("cells", f"BUILD={build}", f"DESIGN={SHIPPED}")
    path, digest = (build / "description.id").read_text().splitlines()
    assert path == str(SHIPPED)
    assert len(digest.split()[0]) == 64


# CHECKS ON WHAT MAKE BUILT
def test_check_cells_judges_the_built_folder(tmp_path):
    build = tmp_path / "build"
    make("cells", f"BUILD={build}", f"DESIGN={OTHER}")
    printed = make("check-cells", f"BUILD={build}", f"DESIGN={OTHER}")
    assert "passed" in printed
    # a folder without cells fails instead of judging another build
    empty = tmp_path / "empty"
    empty.mkdir()
    run = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "tests/test_cells.py"],
                         cwd=ROOT, capture_output=True, text=True, env={**os.environ, "SONNET_BUILD": str(empty)})
    assert run.returncode == 1
    assert "no built cells" in run.stdout
