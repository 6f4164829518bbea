import os
from pathlib import Path

import pytest

# Small dense solves run faster on one BLAS thread, and CI may have two cores.
os.environ.setdefault("OMP_NUM_THREADS", "1")
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

MISSES = Path(__file__).with_name("misses.txt")


def read_misses(path=MISSES):
    """Known failing cases, one per line: the test id, then its reason after two or more spaces."""
    misses = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split("  ", 1)
        if len(parts) != 2 or not parts[1].strip():
            raise ValueError(f"{path.name}, line {number}: a test id and a reason are needed")
        misses[parts[0].strip()] = parts[1].strip()
    return misses


def pytest_collection_modifyitems(config, items):
    misses = read_misses()
    seen = set()
    for item in items:
        reason = misses.get(item.nodeid)
        if reason:
            seen.add(item.nodeid)
            item.add_marker(pytest.mark.xfail(reason=f"listed miss: {reason}", strict=False))

    # A listed case that no longer exists is an error once the whole suite is collected.
    whole = not config.args or [str(Path(a)) for a in config.args] == ["tests"]
    stale = sorted(set(misses) - seen)
    if whole and stale and not config.option.keyword and not config.option.markexpr:
        raise pytest.UsageError(f"{MISSES.name} lists cases that do not exist: {', '.join(stale)}")


def pytest_terminal_summary(terminalreporter):
    misses = read_misses()
    outcomes = {}
    for key in ("xfailed", "xpassed"):
        for report in terminalreporter.stats.get(key, []):
            outcomes[report.nodeid] = "still fails" if key == "xfailed" else "now passes"
    if not outcomes:
        return
    terminalreporter.section("listed misses (tests/misses.txt)")
    for nodeid, reason in misses.items():
        if nodeid in outcomes:
            terminalreporter.write_line(f"{outcomes[nodeid]:12s} {nodeid}  ({reason})")
