from pathlib import Path

import numpy as np
import pytest

from sonnet_quad import spice, timing

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
CASES = Path(__file__).resolve().parent / "cases" / "timing"
STOP = 300e-9

# The default solver takes about 0.5 CPU-s per ns of the extracted qgen, so only the first 10 ns
# (2008 time points) are compared.
KLU_CELL = "qgen"
KLU_STOP = 10e-9


def extracted_netlist(cell, folder=EXTRACTED):
    path = folder / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make extract (signoff extract signoff/dqdc.toml irpf qgen)")
    return path


def case(name):
    return (CASES / name).read_text()


# LOG
def test_a_good_log_is_read():
    measurement = timing.parse_log(case("good_run.txt"), STOP, "default")
    assert measurement.cpu_s == pytest.approx(55.12)
    assert measurement.points == 60008
    assert measurement.stop_s == pytest.approx(STOP)
    assert measurement.amplitudes == pytest.approx((0.07731601, 0.07731608, 0.07731601, 0.07731608))


def test_a_klu_log_is_read():
    measurement = timing.parse_log(case("good_klu.txt"), STOP, "klu")
    assert measurement.cpu_s == pytest.approx(2.63)
    assert measurement.solver == "klu"


@pytest.mark.parametrize("name, solver", [("good_run.txt", "klu"), ("good_klu.txt", "default")])
def test_a_log_from_the_other_solver_fails(name, solver):
    with pytest.raises(timing.TimingError, match="ngspice used"):
        timing.parse_log(case(name), STOP, solver)


@pytest.mark.parametrize("name, message", [
    ("no_cpu.txt", "no CPU time line"),
    ("garbled_cpu.txt", "CPU time '55.1.20' is not a number"),
    ("garbled_points.txt", "time points '6OO08' is not a whole number"),
    ("truncated.txt", "no time points line"),
    ("stopped_early.txt", "stopped at 1.87513e-07 s, before 3e-07 s"),
    ("aborted.txt", "aborted"),
])
def test_a_bad_log_fails(name, message):
    with pytest.raises(timing.TimingError, match=message):
        timing.parse_log(case(name), STOP, "default", name)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(timing.TimingError, match="no such log"):
        timing.read_log(tmp_path / "ppf_tran.log", STOP, "default")


def test_a_log_is_read_from_its_file():
    assert timing.read_log(CASES / "good_run.txt", STOP, "default").points == 60008


@pytest.mark.parametrize("old, new, message", [
    ("stop_time = 3.000000e-07", "stop_time = 2.999990e-07", "stopped at"),
    ("amplitude_out2 = 7.731601e-02", "amplitude_out2 = nan", "amplitude_out2 = nan"),
    ("amplitude_out3 = 7.731608e-02\n", "", "amplitude_out3 was not printed"),
    ("(seconds) = 55.120", "(seconds) = 0.000", "CPU time 0.000"),
    ("(seconds) = 55.120", "(seconds) = ", "is not a number"),
    ("Using SPARSE 1.3 as Direct Linear Solver\n", "", "no solver line"),
    ("Transient timepoints = 60008", "Transient timepoints = 60008\nTransient timepoints = 60009",
     "different values"),
])
def test_an_edited_log_fails(old, new, message):
    text = case("good_run.txt")
    assert old in text
    with pytest.raises(timing.TimingError, match=message):
        timing.parse_log(text.replace(old, new), STOP, "default")


def test_a_stop_within_rounding_passes():
    text = case("good_run.txt").replace("stop_time = 3.000000e-07", "stop_time = 2.999999e-07")
    assert timing.parse_log(text, STOP, "default").stop_s == pytest.approx(STOP, rel=1e-6)


# WAVEFORMS
def write_waves(path, time, values):
    lines = [" time " + " ".join(f"v({output})" for output in timing.OUTPUTS)]
    for t, row in zip(time, values):
        lines.append(" " + " ".join(f"{x:.12e}" for x in [t, *row]))
    path.write_text("\n".join(lines) + "\n")
    return path


def sine_waves(time):
    phases = np.arange(4) * np.pi / 2
    return 0.08 * np.sin(2 * np.pi * 44e6 * time[:, None] + phases[None, :])


@pytest.fixture
def grid():
    return np.linspace(0, 50e-12, 21)


def test_equal_waves_pass(tmp_path, grid):
    values = sine_waves(grid)
    first = write_waves(tmp_path / "a.dat", grid, values)
    second = write_waves(tmp_path / "b.dat", grid, values)
    comparison = timing.compare_waves(first, second, 50e-12)
    assert comparison.passes and comparison.worst_v == 0


@pytest.mark.parametrize("factor, passes", [(1.01, False), (0.99, True)])
def test_a_difference_at_the_tolerance(tmp_path, grid, factor, passes):
    values = sine_waves(grid)
    values[0, 1] = 0.1
    other = values.copy()
    other[7, 2] += factor * timing.KLU_TOLERANCE * 0.1
    comparison = timing.compare_waves(write_waves(tmp_path / "a.dat", grid, values),
                                      write_waves(tmp_path / "b.dat", grid, other), 50e-12)
    assert comparison.amplitude_v == pytest.approx(0.1)
    assert comparison.passes is passes
    assert comparison.output == "out2" and comparison.time_s == pytest.approx(grid[7])


@pytest.mark.parametrize("first, second, output, index", [
    (("out1", 3, 2e-6), ("out3", 12, 3e-6), "out3", 12),
    (("out1", 3, 3e-6), ("out3", 12, 2e-6), "out1", 3),
])
def test_the_worst_difference_is_reported(tmp_path, grid, first, second, output, index):
    values = sine_waves(grid)
    other = values.copy()
    for name, row, delta in (first, second):
        other[row, timing.OUTPUTS.index(name)] -= delta
    comparison = timing.compare_waves(write_waves(tmp_path / "a.dat", grid, values),
                                      write_waves(tmp_path / "b.dat", grid, other), 50e-12)
    assert comparison.output == output
    assert comparison.time_s == pytest.approx(grid[index])
    assert comparison.worst_v == pytest.approx(max(first[2], second[2]), rel=1e-6)


@pytest.mark.parametrize("high, low, amplitude", [(0.2, -0.1, 0.2), (0.1, -0.2, 0.2)])
def test_the_tolerance_follows_the_greatest_reference_voltage(tmp_path, grid, high, low, amplitude):
    values = np.zeros((len(grid), 4))
    values[3, 0] = high
    values[9, 3] = low
    path = write_waves(tmp_path / "a.dat", grid, values)
    comparison = timing.compare_waves(path, path, 50e-12)
    assert comparison.amplitude_v == pytest.approx(amplitude)
    assert comparison.limit_v == pytest.approx(amplitude * timing.KLU_TOLERANCE)


def test_runs_on_different_time_points_are_compared_on_both(tmp_path):
    coarse = np.linspace(0, 50e-12, 11)
    fine = np.linspace(0, 50e-12, 41)
    slope = np.array([1e9, -1e9, 2e9, -2e9])
    first = write_waves(tmp_path / "a.dat", coarse, coarse[:, None] * slope)
    second = write_waves(tmp_path / "b.dat", fine, fine[:, None] * slope)
    assert timing.compare_waves(first, second, 50e-12).worst_v < 1e-15

    bent = fine[:, None] * slope
    bent[5, 0] += 1e-3
    second = write_waves(tmp_path / "c.dat", fine, bent)
    comparison = timing.compare_waves(first, second, 50e-12)
    assert comparison.time_s == pytest.approx(fine[5]) and not comparison.passes


@pytest.mark.parametrize("which", [0, 1])
def test_a_run_that_ends_early_fails(tmp_path, grid, which):
    paths = [write_waves(tmp_path / "a.dat", grid, sine_waves(grid)),
             write_waves(tmp_path / "b.dat", grid[:-2], sine_waves(grid[:-2]))]
    if which:
        paths.reverse()
    with pytest.raises(timing.TimingError, match="ends at"):
        timing.compare_waves(*paths, 50e-12)


def test_a_missing_waveform_file_fails(tmp_path, grid):
    present = write_waves(tmp_path / "a.dat", grid, sine_waves(grid))
    with pytest.raises(timing.TimingError, match="no such waveform file"):
        timing.compare_waves(present, tmp_path / "none.dat", 50e-12)


@pytest.mark.parametrize("name, message", [
    ("garbled_waves.dat", "line 3: .* is not a row of numbers"),
    ("short_row.dat", "line 3: 4 columns, not 5"),
])
def test_a_garbled_waveform_file_fails(name, message):
    with pytest.raises(timing.TimingError, match=message):
        timing.read_waves(CASES / name)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time v(out0) v(out1) v(out2)\n 0 0 0 0\n", "header"),
    (" time v(out0) v(out1) v(out2) v(out3)\n 0 0 0 0 0\n", "fewer than two"),
    (" time v(out0) v(out1) v(out2) v(out3)\n 0 0 0 0 0\n 1e-12 0 nan 0 0\n", "not finite"),
    (" time v(out0) v(out1) v(out2) v(out3)\n 0 0 0 0 0\n 0 0 0 0 0\n", "does not rise"),
])
def test_a_malformed_waveform_file_fails(tmp_path, text, message):
    path = tmp_path / "ppf_tran.dat"
    path.write_text(text)
    with pytest.raises(timing.TimingError, match=message):
        timing.read_waves(path)


# TABLE
def measured(cpu_s):
    return timing.Measurement(cpu_s, 60008, STOP, (0.0773, 0.0773, 0.0773, 0.0773), "klu")


@pytest.mark.parametrize("irpf, qgen, verdict", [
    (20.0, 20.0, "which meets it"),
    (20.0, 20.1, "which does not meet it"),
    (20.1, 20.0, "which does not meet it"),
])
def test_the_target_sum(irpf, qgen, verdict):
    rows = [timing.Row("irpf", "extracted", "klu", measured(irpf)),
            timing.Row("irpf", "extracted", "default"),
            timing.Row("qgen", "extracted", "klu", measured(qgen))]
    sentence = timing.target_sentence(rows, ["irpf", "qgen"])
    assert verdict in sentence and f"{irpf + qgen:.1f} CPU-s" in sentence


@pytest.mark.parametrize("rows, cells", [
    ([timing.Row("irpf", "extracted", "klu", measured(10.0))], ["irpf"]),
    ([timing.Row("irpf", "extracted", "klu", measured(10.0)), timing.Row("qgen", "extracted", "klu")],
     ["irpf", "qgen"]),
    ([timing.Row("irpf", "extracted", "klu", measured(10.0)), timing.Row("qgen", "schematic", "klu", measured(1.0))],
     ["irpf", "qgen"]),
])
def test_the_target_is_not_judged_without_both_extracted_klu_runs(rows, cells):
    assert "is not judged here" in timing.target_sentence(rows, cells)


@pytest.mark.parametrize("amplitudes", [(0.0401, 0.0399, 0.04, 0.04), (0.0399, 0.04, 0.04, 0.0401)])
def test_the_amplitude_shows_the_least_and_greatest_output(amplitudes):
    measurement = timing.Measurement(20.0, 60010, STOP, amplitudes, "klu")
    text = timing.table([timing.Row("qgen", "extracted", "klu", measurement)], ["qgen"], 300, "", "")
    assert any(line.split()[-3:] == ["39.9", "to", "40.1"] for line in text.splitlines())


def test_the_table_lists_every_row():
    rows = [timing.Row("irpf", "extracted", "default"),
            timing.Row("irpf", "extracted", "klu", measured(12.34)),
            timing.Row("qgen", "extracted", "klu",
                       timing.Measurement(20.0, 60010, STOP, (0.0401, 0.0399, 0.04, 0.04), "klu"))]
    text = timing.table(rows, ["irpf", "qgen"], 300, "Run line.", "build/extracted", ["A note."])
    lines = text.splitlines()
    assert any(line.split()[:5] == ["irpf", "extracted", "default", "not", "run"] for line in lines)
    assert any(line.split() == ["irpf", "extracted", "KLU", "12.3", "60008", "77.3"] for line in lines)
    assert any(line.split() == ["qgen", "extracted", "KLU", "20.0", "60010", "39.9", "to", "40.1"] for line in lines)
    assert "CPU-s per 300 ns" in text and "32.3 CPU-s" in text and lines[-1] == "A note."


# RUNS
def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="run make extract"):
        extracted_netlist("qgen", tmp_path)


def test_a_netlist_with_other_port_order_is_refused(tmp_path):
    netlist = tmp_path / "qgen.spice"
    netlist.write_text(".subckt qgen in0 in1 in2 in3 out1 out0 out2 out3 vss\n.ends qgen\n")
    with pytest.raises(timing.TimingError, match="no '.subckt qgen"):
        timing.cell_include("qgen", netlist, "lead", "klu", STOP)


def test_a_missing_netlist_is_refused(tmp_path):
    with pytest.raises(timing.TimingError, match="no such netlist"):
        timing.cell_include("qgen", tmp_path / "qgen.spice", "lead", "klu", STOP)


def test_more_than_two_runs_at_once_are_refused():
    with pytest.raises(timing.TimingError, match="at most 2 runs at once"):
        timing.run_all([], jobs=3)


def test_a_failed_run_keeps_the_others_and_fails_the_batch(tmp_path):
    schematic = tmp_path / "irpf.spice"
    schematic.write_text(f".subckt irpf {spice.PPF_PORTS}\n"
                         + "".join(f"R{k} in{k} out{k} 1k\n" for k in range(4)) + ".ends irpf\n")
    tasks = [("irpf", tmp_path / "none" / "irpf.spice", "lag", "klu", 1e-9, tmp_path, False, 60),
             ("irpf", schematic, "lag", "klu", 1e-9, tmp_path, False, 60)]
    finished = []
    with pytest.raises(timing.TimingError, match=r"1 of 2 runs failed:\n  .*none/irpf.spice: no such netlist"):
        timing.run_all(tasks, finished=lambda index, result: finished.append((index, result[0].points)))
    assert finished == [(1, 208)]


def test_klu_matches_the_default_solver_on_an_extracted_cell(tmp_path):
    netlist = extracted_netlist(KLU_CELL)
    tasks = [(KLU_CELL, netlist, "lead", solver, KLU_STOP, tmp_path, True, 600) for solver in ("default", "klu")]
    (default, default_folder), (klu, klu_folder) = timing.run_all(tasks)
    comparison = timing.compare_waves(default_folder / timing.WAVES, klu_folder / timing.WAVES, KLU_STOP)
    print(f"{KLU_CELL} extracted, {KLU_STOP * 1e9:g} ns: default {default.cpu_s:.1f} CPU-s, "
          f"KLU {klu.cpu_s:.1f} CPU-s, worst difference {comparison.worst_v:.3g} V")
    assert comparison.passes, (
        f"KLU differs from the default solver by {comparison.worst_v:.3g} V on {comparison.output} at "
        f"{comparison.time_s:.4g} s, above {comparison.limit_v:.3g} V ({timing.KLU_TOLERANCE:g} of "
        f"{comparison.amplitude_v:.3g} V)")


def test_the_script_writes_a_table(tmp_path):
    out = tmp_path / "timing.rst"
    code = timing.main([str(out), "--cells", "irpf", "--views", "schematic", "--stop-ns", "1",
                        "--runs", str(tmp_path / "runs"), "--logs", str(tmp_path / "logs"),
                        "--skip", "schematic:default"])
    assert code == 0
    text = out.read_text()
    assert "Run at commit " in text and "CPU-s per 1 ns" in text
    assert any(line.split()[:4] == ["irpf", "schematic", "default", "not"] for line in text.splitlines())
    assert "is not judged here" in text
    assert sorted(path.name for path in (tmp_path / "logs").iterdir()) == ["irpf_schematic_klu.log"]


def test_the_script_fails_on_a_missing_netlist(tmp_path, capsys):
    code = timing.main([str(tmp_path / "timing.rst"), "--before", str(tmp_path), "--views", "extracted"])
    assert code == 1
    assert "no such netlist" in capsys.readouterr().err
    assert not (tmp_path / "timing.rst").exists()
