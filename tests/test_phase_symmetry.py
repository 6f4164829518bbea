import math
import subprocess
import sys
from pathlib import Path

import pytest

from sonnet_quad.checks import phase_symmetry
from sonnet_quad.checks.phase_symmetry import NetlistError, check, compare, main

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "phase_symmetry"
RINGS = {"irpf": [0, 3, 2, 1], "qgen": [0, 1, 2, 3]}
ENDS = {"first": 0, "last": -1}
LINK = "m_1"                # link between first-stage halves


def extracted(cell):
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make extract (signoff extract signoff/dqdc.toml irpf qgen)")
    return path


def reverse(order):
    return order[:1] + order[:0:-1]


def both_ways(order):
    return [order, reverse(order)]


# FAULTED COPIES

class Copy:
    def __init__(self, path, order):
        self.order = order
        self.lines = Path(path).read_text().splitlines()
        self.section = phase_symmetry.Section(phase_symmetry.parse(path), order)

    def net(self, role, phase):
        (net,) = self.section.members(role, phase)
        return net

    def along(self, phase, steps):
        return self.order[(self.order.index(phase) + steps) % len(self.order)]

    def segments(self, net):
        return [index for index, line in enumerate(self.lines)
                if line.startswith("Rw") and phase_symmetry.net_of(line.split()[1]) == net.name]

    def shift(self, index, change):
        tokens = self.lines[index].split()
        value = float(tokens[3])
        tokens[3] = repr(value + change(value))
        self.lines[index] = " ".join(tokens)
        return value

    def write(self, tmp_path, name):
        path = tmp_path / f"{name}.spice"
        path.write_text("\n".join(self.lines) + "\n")
        return path


def real(cell):
    return Copy(extracted(cell), RINGS[cell])


def only_path(copy, net):
    """Index of the largest segment of net whose loss splits the net in two."""
    for index in sorted(copy.segments(net), key=lambda i: -float(copy.lines[i].split()[3])):
        _, first, second, _ = copy.lines[index].split()
        rest = [segment for segment in net.segments if segment[:2] != (first, second)]
        if phase_symmetry._pieces(phase_symmetry.Net(net.name, nodes=net.nodes, segments=rest)) > 1:
            return index
    raise AssertionError(f"{net.name} has no segment that is its only path")


def lengthen(copy, phase, share):
    index = only_path(copy, copy.net(LINK, phase))
    return copy.shift(index, lambda ohms: share * phase_symmetry.resistance_tolerance(ohms))


def drop_segment(copy, phase, opens):
    if opens:
        return copy.lines.pop(only_path(copy, copy.net(LINK, phase)))

    # largest segment of a loop
    net = copy.net("n_1", phase)
    for index in sorted(copy.segments(net), key=lambda i: -float(copy.lines[i].split()[3])):
        _, first, second, _ = copy.lines[index].split()
        rest = [segment for segment in net.segments if segment[:2] != (first, second)]
        if phase_symmetry._pieces(phase_symmetry.Net(net.name, nodes=net.nodes, segments=rest)) == 1:
            return copy.lines.pop(index)
    raise AssertionError(f"{net.name} has no loop")


def move_coupling(copy, phase):
    """Move the largest coupling between the phase and the next one onto the phase two along."""
    nets = copy.section.nets
    following = copy.along(phase, 1)
    best = None
    for index, line in enumerate(copy.lines):
        tokens = line.split()
        if not tokens or not tokens[0].startswith("Cw"):
            continue
        ends = [nets[phase_symmetry.net_of(node)] for node in tokens[1:3]]
        for own, other in ((0, 1), (1, 0)):
            if (ends[own].phase, ends[other].phase) == (phase, following) \
                    and not ends[own].floating and not ends[other].floating:
                if best is None or float(tokens[3]) > best[0]:
                    best = (float(tokens[3]), index, other + 1, ends[own].role, ends[other].role)
    farads, index, position, role, neighbour = best
    tokens = copy.lines[index].split()
    tokens[position] = sorted(copy.net(neighbour, copy.along(phase, 2)).nodes)[0]
    copy.lines[index] = " ".join(tokens)
    return farads, role


# EXTRACTED CELLS

@pytest.mark.parametrize("cell", sorted(RINGS))
def test_extracted_cell_passes_both_ways_round(cell):
    path = extracted(cell)
    forward, summary = compare(path, RINGS[cell])
    backward, other = compare(path, reverse(RINGS[cell]))
    assert forward == [] and backward == []
    # seven nets in each phase
    assert summary["cell"] == cell and summary["phases"] == 4 and summary["nets"] == 28
    assert summary["worst_resistance_ohm"] == pytest.approx(other["worst_resistance_ohm"], abs=1e-12)
    assert summary["worst_capacitance_f"] == pytest.approx(other["worst_capacitance_f"], abs=1e-24)


def test_order_that_is_no_ring_fails():
    found = check(extracted("qgen"), [0, 2, 1, 3])
    assert any("capacitance to" in mismatch.quantity for mismatch in found)


@pytest.mark.parametrize("end", sorted(ENDS))
@pytest.mark.parametrize("cell", sorted(RINGS))
def test_segment_just_past_tolerance_fails(tmp_path, cell, end):
    copy = real(cell)
    phase = copy.order[ENDS[end]]
    ohms = lengthen(copy, phase, 1.1)
    path = copy.write(tmp_path, "longer")
    for order in both_ways(copy.order):
        found = check(path, order)
        assert len(found) == 2, [str(mismatch) for mismatch in found]
        for mismatch in found:
            assert mismatch.role == LINK and phase in mismatch.phases
            # untouched phase keeps its value
            assert min(mismatch.values) == pytest.approx(ohms, abs=phase_symmetry.resistance_tolerance(ohms))
            assert max(mismatch.values) == pytest.approx(ohms + 1.1 * phase_symmetry.resistance_tolerance(ohms))


@pytest.mark.parametrize("end", sorted(ENDS))
@pytest.mark.parametrize("cell", sorted(RINGS))
def test_segment_just_inside_tolerance_passes(tmp_path, cell, end):
    copy = real(cell)
    lengthen(copy, copy.order[ENDS[end]], 0.9)
    path = copy.write(tmp_path, "longer")
    for order in both_ways(copy.order):
        assert check(path, order) == []


@pytest.mark.parametrize("opens", [False, True], ids=["loop", "only_path"])
@pytest.mark.parametrize("end", sorted(ENDS))
@pytest.mark.parametrize("cell", sorted(RINGS))
def test_missing_segment_fails(tmp_path, cell, end, opens):
    copy = real(cell)
    phase = copy.order[ENDS[end]]
    drop_segment(copy, phase, opens)
    path = copy.write(tmp_path, "missing")
    for order in both_ways(copy.order):
        found = check(path, order)
        assert found
        assert all(phase in mismatch.phases for mismatch in found)
        assert {mismatch.role for mismatch in found} == {LINK if opens else "n_1"}
        if opens:
            assert any(mismatch.quantity == "separate pieces of wire" for mismatch in found)
            assert any(math.inf in mismatch.values for mismatch in found)


@pytest.mark.parametrize("end", sorted(ENDS))
@pytest.mark.parametrize("cell", sorted(RINGS))
def test_coupling_moved_to_another_phase_fails(tmp_path, cell, end):
    copy = real(cell)
    phase = copy.order[ENDS[end]]
    farads, role = move_coupling(copy, phase)
    path = copy.write(tmp_path, "moved")
    for order in both_ways(copy.order):
        found = [mismatch for mismatch in check(path, order)
                 if mismatch.role == role and phase in mismatch.phases]
        assert len(found) == 4, [str(mismatch) for mismatch in found]
        assert all(mismatch.quantity.startswith("capacitance to ") for mismatch in found)
        assert all(abs(mismatch.values[0] - mismatch.values[1]) == pytest.approx(farads) for mismatch in found)


def test_command_line():
    run = subprocess.run([sys.executable, "-m", "sonnet_quad.checks.phase_symmetry", str(extracted("irpf")),
                          "--order", "0", "3", "2", "1"], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.splitlines()[-1].startswith("phase symmetry: PASS (irpf, 4 phases,")


def test_command_line_reports_each_mismatch(tmp_path, capsys):
    copy = real("qgen")
    lengthen(copy, 3, 2.0)
    path = copy.write(tmp_path, "longer")
    assert main([str(path), "--order", "0", "1", "2", "3"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 3
    assert lines[0].startswith(f"{LINK}: resistance between rppd to in(k) and rppd to n_1(k): ")
    assert "in phase 3 (" in lines[0]
    assert lines[-1].startswith("phase symmetry: FAIL (2 mismatches, qgen,")


# HAND-WRITTEN RING

def test_hand_written_ring_passes_both_ways_round():
    for order in both_ways([0, 1, 2, 3]):
        found, summary = compare(CASES / "ring.spice", order)
        assert found == []
        assert summary["roles"] == 4  # in, m_1, out, floating


@pytest.mark.parametrize("share, fails", [(0.9, False), (1.1, True)])
@pytest.mark.parametrize("phase", [0, 3])
def test_capacitance_at_the_tolerance(tmp_path, share, fails, phase):
    copy = Copy(CASES / "ring.spice", [0, 1, 2, 3])
    index = copy.lines.index(f"Cw{phase}0 in{phase}__t1 vss 3.1e-15")
    copy.shift(index, lambda farads: share * phase_symmetry.capacitance_tolerance(farads))
    path = copy.write(tmp_path, "ring")
    for order in both_ways(copy.order):
        found = check(path, order)
        if fails:
            assert [(mismatch.role, mismatch.quantity) for mismatch in found] == [("in", "capacitance to vss")] * 2
        else:
            assert found == []


@pytest.mark.parametrize("share, fails", [(0.9, False), (1.1, True)])
@pytest.mark.parametrize("phase", [0, 3])
def test_resistance_at_the_tolerance(tmp_path, share, fails, phase):
    copy = Copy(CASES / "ring.spice", [0, 1, 2, 3])
    (index,) = [i for i, line in enumerate(copy.lines) if line.startswith(f"Rw{phase}7 ")]
    ohms = copy.shift(index, lambda value: share * phase_symmetry.resistance_tolerance(value))
    path = copy.write(tmp_path, "ring")
    for order in both_ways(copy.order):
        found = check(path, order)
        if fails:
            assert [mismatch.role for mismatch in found] == [LINK] * 2
            assert all(min(mismatch.values) == pytest.approx(ohms) for mismatch in found)
        else:
            assert found == []


@pytest.mark.parametrize("element, shifts", [
    ("Rw{}7", (0.004, 0.007)), ("Rw{}7", (0.007, 0.004)),
    ("Cw{}0", (0.004e-15, 0.008e-15)), ("Cw{}0", (0.008e-15, 0.004e-15)),
])
def test_worst_difference_is_the_greatest(tmp_path, element, shifts):
    copy = Copy(CASES / "ring.spice", [0, 1, 2, 3])
    for phase, shift in zip((1, 3), shifts):
        name = element.format(phase)
        (index,) = [i for i, line in enumerate(copy.lines) if line.startswith(name + " ")]
        copy.shift(index, lambda value: shift)
    path = copy.write(tmp_path, "ring")
    key = "worst_resistance" if element.startswith("Rw") else "worst_capacitance"
    unit = "_ohm" if element.startswith("Rw") else "_f"
    faulted = 1 if shifts[0] > shifts[1] else 3
    for order in both_ways(copy.order):
        found, summary = compare(path, order)
        assert found == []
        assert summary[key + unit] == pytest.approx(max(shifts))
        assert str(faulted) in summary[key + "_at"].split("phases ")[1]


# UNREADABLE INPUT

def test_missing_file_fails(tmp_path, capsys):
    path = tmp_path / "absent.spice"
    with pytest.raises(NetlistError, match="no such file"):
        check(path, [0, 1, 2, 3])
    assert main([str(path), "--order", "0", "1", "2", "3"]) == 2
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == f"{path}: no such file"
    assert lines[-1] == "phase symmetry: FAIL (cannot read the netlist)"


@pytest.mark.parametrize("name, message", [
    ("empty.spice", "empty"),
    ("garbled.spice", "'0.2S' is not a value"),
    ("no_subckt.spice", "no .subckt"),
    ("phase_missing.spice", "phase 3 has no nets"),
    ("role_missing.spice", "role m_1 is in phase 0 1 2 but not in phase 3"),
])
def test_unreadable_netlist_fails(name, message):
    path = CASES / name
    with pytest.raises(NetlistError) as error:
        check(path, [0, 1, 2, 3])
    assert str(error.value).startswith(str(path)) and message in str(error.value)
    assert main([str(path), "--order", "0", "1", "2", "3"]) == 2


def test_truncated_netlist_fails(tmp_path):
    text = extracted("irpf").read_text()
    path = tmp_path / "truncated.spice"
    path.write_text(text[: len(text) // 2].rsplit("\n", 1)[0] + "\n")
    with pytest.raises(NetlistError, match="no .ends"):
        check(path, RINGS["irpf"])


def test_binary_file_fails(tmp_path):
    path = tmp_path / "binary.spice"
    path.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(NetlistError, match="cannot be read"):
        check(path, [0, 1, 2, 3])


@pytest.mark.parametrize("order, message", [
    ([0, 1, 2, 4], "phase 4 has no nets"),
    ([0, 1, 2], r"phases \[3\] are not in the ring order"),
    ([0, 1, 1, 2], "must name three or more phases once each"),
])
def test_order_not_matching_the_netlist_fails(order, message):
    with pytest.raises(NetlistError, match=message):
        check(CASES / "ring.spice", order)
