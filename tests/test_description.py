import dataclasses
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import textwrap

import pytest

from sonnet_quad import build, kit
from sonnet_quad.compiler import polyphase as compiler
from sonnet_quad.compiler.polyphase import Polyphase
from sonnet_quad.description import Buffer, Coupling, Description, DescriptionError, Mixer, load

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "description"
SHIPPED = ROOT / "designs" / "dqdc.yaml"
README = ROOT / "README.md"


def relative_error(realized, asked):
    return (realized - asked) / asked


def realized(section):
    """The poles the loader judges, those of the whole unit counts without the arm trims."""
    return compiler.realized_poles(compiler.circuit(compiler.untrimmed(section)))


def rejected(path):
    with pytest.raises(DescriptionError) as caught:
        load(path)
    return str(caught.value)


# SHIPPED DESCRIPTION

def test_shipped_description_loads():
    description = load(SHIPPED)

    assert isinstance(description, Description)
    assert description.path == SHIPPED
    assert [section for _, section in description.cells()] == [description.qgen, description.irpf]

    qgen, irpf = description.qgen, description.irpf
    assert (qgen.name, qgen.stages, qgen.sense) == ("qgen", 3, "lead")
    assert qgen.r_units == (4, 8, 16)
    assert qgen.c_units == (3, 3, 3)
    assert (irpf.name, irpf.stages, irpf.sense) == ("irpf", 3, "lag")
    assert irpf.r_units == (8, 12, 16)
    assert irpf.c_units == (12, 10, 10)


def test_shipped_chain_sections_load():
    mixer, buffer, coupling = load(SHIPPED).chain()

    assert isinstance(mixer, Mixer) and isinstance(buffer, Buffer) and isinstance(coupling, Coupling)
    assert (mixer.switch_w_um, mixer.switch_l_um, mixer.fingers) == (20.0, 0.13, 10)
    assert isinstance(mixer.fingers, int)
    assert (buffer.current_ma, buffer.load_ohm, buffer.degeneration_ohm) == (1.0, 450.0, 110.0)
    assert isinstance(buffer.mirror_ratio, int)
    assert (coupling.input_pf, coupling.buffer_pf) == (5.0, 2.0)
    assert (coupling.input_bias.device, coupling.input_bias.ohm) == ("rhigh", 9800.0)
    assert (coupling.mixer_bias.device, buffer.replica_feed.device) == ("rhigh", "rhigh")
    with pytest.raises(dataclasses.FrozenInstanceError):
        buffer.load_ohm = 500


def test_polyphase_only_description_has_no_chain():
    description = load(CASES / "one_stage.yaml")
    assert (description.mixer, description.buffer, description.coupling) == (None, None, None)
    with pytest.raises(DescriptionError) as caught:
        description.chain()
    assert str(caught.value).startswith(f"{CASES / 'one_stage.yaml'}: mixer: missing section")


def test_shipped_poles_realized_within_two_percent():
    for _, section in load(SHIPPED).cells():
        poles = realized(section)
        assert len(poles) == section.stages
        for asked, pole in zip(section.poles_mhz, poles):
            assert abs(relative_error(pole, asked)) <= 0.02


def test_realized_pole_follows_drawn_devices():
    # The loader judges the drawn halves and cmim units, not the description's round values.
    qgen = load(SHIPPED).qgen
    side = kit.cmim_side(qgen.unit_c_ff)
    for stage in range(qgen.stages):
        half = kit.rppd_length(qgen.r_units[stage] * qgen.unit_r_ohm / 2, qgen.rppd_w_um)
        resistance = 2 * kit.rppd_resistance(qgen.rppd_w_um, half)
        capacitance = qgen.c_units[stage] * kit.cmim_capacitance(side, side) * 1e-15
        expected = 1 / (2 * math.pi * resistance * capacitance) / 1e6
        assert realized(qgen)[stage] == pytest.approx(expected, rel=1e-12)
        ideal = 1 / (2 * math.pi * qgen.r_units[stage] * qgen.unit_r_ohm * qgen.c_units[stage] * qgen.unit_c_ff * 1e-15) / 1e6
        assert abs(relative_error(expected, ideal)) > 1e-4


def test_sections_are_frozen_tuples():
    qgen = load(SHIPPED).qgen
    for field in ("poles_mhz", "impedance_ohm", "r_units", "c_units"):
        assert isinstance(getattr(qgen, field), tuple)
    with pytest.raises(dataclasses.FrozenInstanceError):
        qgen.stages = 4
    assert isinstance(qgen, Polyphase)


def test_error_is_value_error():
    assert issubclass(DescriptionError, ValueError)


# ACCEPTED CASES

def test_one_stage_section_loads():
    qgen = load(CASES / "one_stage.yaml").qgen
    assert qgen.stages == 1
    assert qgen.r_units == (4,)
    assert qgen.c_units == (3,)
    assert abs(relative_error(realized(qgen)[0], 530.5)) <= 0.02


@pytest.mark.parametrize("case", ["pole_inside_below.yaml", "pole_inside_above.yaml"])
def test_pole_just_inside_two_percent_loads(case):
    qgen = load(CASES / case).qgen
    error = relative_error(realized(qgen)[0], qgen.poles_mhz[0])
    assert 0.0198 < abs(error) <= 0.02
    assert qgen.c_units[0] == 3


def test_level_two_capacitor_just_inside_two_percent_loads():
    irpf = load(CASES / "irpf_level_two_cap_inside.yaml").irpf
    error = relative_error(realized(irpf)[0], irpf.poles_mhz[0])
    assert 0.015 < abs(error) <= 0.02
    assert irpf.c_units == (12, 10, 10)


def test_impedance_just_inside_whole_tolerance_loads():
    qgen = load(CASES / "whole_inside.yaml").qgen
    assert qgen.r_units == (4, 8, 16)


def test_exponent_without_dot_is_a_number():
    description = load(CASES / "exponent.yaml")
    assert description.qgen.unit_c_ff == 100.0
    assert description.irpf.unit_c_ff == 240.0


# REJECTED CASES

REJECTED = [
    ("garbled_syntax.yaml", "", "parse error"),
    ("top_level_list.yaml", "", "top level must be a mapping"),
    ("empty.yaml", "", "top level must be a mapping"),
    ("not_utf8.yaml", "", "cannot read"),
    ("duplicate_key.yaml", "", "duplicate key 'stages'"),
    ("missing_section.yaml", "irpf", "missing section"),
    ("unknown_section.yaml", "mixr", "unknown section"),
    ("section_not_mapping.yaml", "irpf", "must be a mapping"),
    ("missing_key.yaml", "qgen.unit_c_ff", "missing key"),
    ("unknown_key.yaml", "irpf.pole_mhz", "unknown key"),
    ("bool_number.yaml", "irpf.unit_r_ohm", "must be a number"),
    ("string_list.yaml", "irpf.poles_mhz", "must be a list"),
    ("string_item.yaml", "qgen.impedance_ohm[1]", "must be a number"),
    ("float_stages.yaml", "qgen.stages", "must be an integer"),
    ("zero_stages.yaml", "qgen.stages", "at least 1"),
    ("zero_unit_c.yaml", "irpf.unit_c_ff", "greater than zero"),
    ("negative_impedance.yaml", "qgen.impedance_ohm[1]", "greater than zero"),
    ("negative_pole.yaml", "irpf.poles_mhz[1]", "greater than zero"),
    ("nan_pole.yaml", "qgen.poles_mhz[0]", "finite"),
    ("poles_length.yaml", "irpf.poles_mhz", "3 poles for 2 stages"),
    ("impedance_length.yaml", "qgen.impedance_ohm", "2 impedances for 3 stages"),
    ("impedance_fraction.yaml", "irpf.impedance_ohm[1]", "not a whole number"),
    ("whole_past.yaml", "qgen.impedance_ohm[0]", "not a whole number"),
    ("impedance_odd.yaml", "irpf.impedance_ohm[2]", "odd count"),
    ("pole_past_below.yaml", "qgen.poles_mhz[0]", "+2.01%"),
    ("pole_past_above.yaml", "qgen.poles_mhz[0]", "-2.01%"),
    ("pole_below_one_unit.yaml", "qgen.poles_mhz[2]", "1 x 100 fF"),
    ("sense_unknown.yaml", "irpf.sense", "must be lead or lag"),
    ("chain_missing_buffer_key.yaml", "buffer.load_ohm", "missing key"),
    ("chain_zero_current.yaml", "buffer.current_ma", "greater than zero"),
    ("chain_negative_coupling.yaml", "coupling.buffer_pf", "greater than zero"),
    ("chain_negative_bias.yaml", "mixer.rf_bias_v", "greater than zero"),
    ("chain_string_fingers.yaml", "mixer.fingers", "must be an integer"),
    ("chain_float_fingers.yaml", "mixer.fingers", "must be an integer"),
    ("chain_zero_ratio.yaml", "buffer.mirror_ratio", "at least 1"),
    ("chain_bool_load.yaml", "buffer.load_ohm", "must be a number"),
    ("chain_unknown_mixer_key.yaml", "mixer.finger_w_um", "unknown key"),
    ("chain_missing_section.yaml", "coupling", "missing section"),
    ("chain_section_not_mapping.yaml", "buffer", "must be a mapping"),
    ("chain_garbled.yaml", "", "parse error"),
    ("chain_bias_not_mapping.yaml", "coupling.input_bias", "must be a mapping of device and ohm"),
    ("chain_bias_unknown_device.yaml", "coupling.input_bias.device", "must be rhigh or rppd"),
    ("chain_bias_missing_ohm.yaml", "coupling.mixer_bias.ohm", "missing key"),
    ("chain_bias_zero_ohm.yaml", "buffer.replica_feed.ohm", "greater than zero"),
    ("chain_bias_unknown_key.yaml", "coupling.input_bias.w_um", "unknown key"),
    ("chain_bias_old_key.yaml", "coupling.input_bias_ohm", "unknown key"),
    ("irpf_level_two_odd.yaml", "irpf.impedance_ohm[1]", "13 units of 250 ohm, an odd count"),
    ("irpf_level_two_cap_off.yaml", "irpf.poles_mhz[0]", "(-2.03%), outside 2%"),
    ("one_unit_arm.yaml", "qgen.impedance_ohm[0]", "is 1 unit of 250 ohm, an odd count"),
    ("unit_r_tiny.yaml", "qgen.unit_r_ohm", "shorter than the kit's 0.5 um"),
    ("unit_r_twenty.yaml", "qgen.unit_r_ohm", "shorter than the kit's 0.5 um"),
    ("one_cap_per_stage.yaml", "qgen.stages", "3 stages need a tap column each"),
    ("tap_column_shared.yaml", "qgen.stages", "no free tap column for stage 2"),
    ("stages_thousand.yaml", "qgen.stages", "1000 stages need a tap column each"),
    ("alias_bomb.yaml", "qgen.unit_r_ohm", "must be a number"),
    ("unit_c_tiny.yaml", "qgen.unit_c_ff", "needs a cmim 0 um square, outside the kit"),
    ("unit_c_huge.yaml", "qgen.unit_c_ff", "needs a cmim 77.41 um square, outside the kit"),
    ("pole_tiny.yaml", "qgen.poles_mhz[0]", "a quadrant holds at most 4096"),
    ("impedance_huge.yaml", "qgen.impedance_ohm[0]", "longer than the kit's 1000 um rppd"),
    ("sexagesimal.yaml", "qgen.unit_r_ohm", "must be a number, got '4:10'"),
    ("hexadecimal.yaml", "qgen.unit_r_ohm", "must be a number, got '0xFA'"),
    ("underscore_number.yaml", "qgen.unit_r_ohm", "must be a number, got '2_50'"),
    ("huge_integer.yaml", "", "line 5, column 15: YAML parse error: cannot read"),
    ("deep_nesting.yaml", "", "nested too deep"),
]


@pytest.mark.parametrize("case, key, reason", REJECTED, ids=[row[0] for row in REJECTED])
def test_rejected_case_names_file_and_key(case, key, reason):
    path = CASES / case
    message = rejected(path)
    assert message.startswith(f"{path}: ")
    if key:
        assert message.startswith(f"{path}: {key}: ")
    assert reason in message


@pytest.mark.parametrize("case, key, reason", REJECTED, ids=[row[0] for row in REJECTED])
def test_rejected_case_builds_nothing(case, key, reason, tmp_path, capsys):
    out = tmp_path / "out"
    assert build.main([str(CASES / case), str(out)]) == 1
    message = capsys.readouterr().err
    assert message.startswith(f"error: {CASES / case}: {key}: " if key else f"error: {CASES / case}: ")
    assert message.count("\n") == 1 and len(message) < 600
    assert not out.exists()


def test_description_the_strip_cannot_hold_is_refused_in_one_line(tmp_path, capsys):
    # two 3 um qgen stages leave the band too long for the strip beside the tracks, so the key is the width
    case = CASES / "draw_band_two_stages.yaml"
    out = tmp_path / "out"
    assert build.main([str(case), str(out)]) == 1
    assert capsys.readouterr().err == (
        f"error: {case}: qgen.rppd_w_um: cannot be drawn: the resistor band beside the tracks ends 7.05 um "
        f"past the strip of a 82.88 um array; narrower arms or a wider array make room\n")
    assert not out.exists()
    with pytest.raises(DescriptionError, match=r"qgen\.rppd_w_um: cannot be drawn"):
        load(case)
    assert load(case, drawn=False).qgen.stages == 2


def test_four_stage_qgen_gets_a_deeper_corridor_for_its_lanes(tmp_path):
    # The first strips had no room for four lanes below the taps, and the corridor now deepens until they fit.
    assert build.main([str(CASES / "draw_lanes_four_stages.yaml"), str(tmp_path / "out")]) == 0
    record = json.loads((tmp_path / "out" / "cells" / "qgen.json").read_text())
    assert record["layout"]["corridor_nm"] > compiler.TRACK_TOP


def test_leading_zero_is_decimal():
    # YAML 1.1 would read 0250 as the octal 168
    assert load(CASES / "leading_zero.yaml").qgen.unit_r_ohm == 250.0


def test_build_into_a_file_fails_in_one_line(tmp_path, capsys):
    out = tmp_path / "out"
    out.write_text("")
    assert build.main([str(SHIPPED), str(out)]) == 1
    assert capsys.readouterr().err.startswith(f"error: {out}: cannot write: ")


def test_build_without_the_kit_fails_in_one_line(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path))
    run = subprocess.run([sys.executable, "-m", "sonnet_quad.build", str(SHIPPED), str(tmp_path / "out")],
                         cwd=ROOT, env=env, capture_output=True, text=True)
    assert run.returncode == 1
    assert run.stderr.strip().splitlines()[-1] == f"error: kit: no kit ihp-sg13g2 under PDK_ROOT ({tmp_path})"
    assert not (tmp_path / "out").exists()


# GENERATED CASES
# Cases too long to write out are made here, and the committed files must equal what these give.
def qgen_case(**changes):
    """A description whose qgen section is the shipped one with some values replaced, as written text."""
    qgen = {"stages": "3", "poles_mhz": "[530.5, 265.3, 132.6]", "impedance_ohm": "[1000, 2000, 4000]",
            "unit_r_ohm": "250", "unit_c_ff": "100", "sense": "lead", "rppd_w_um": "1.0", **changes}
    return ("qgen:\n" + "".join(f"  {key}: {value}\n" for key, value in qgen.items()) + "\n"
            + (CASES / "one_unit_arm.yaml").read_text().split("\n\n", 1)[1])


def alias_bomb():
    layers = ["&a [1, 1, 1, 1, 1, 1, 1, 1, 1]"]
    layers += [f"&{name} [" + ", ".join([f"*{below}"] * 9) + "]" for below, name in zip("abcdefgh", "bcdefghi")]
    return qgen_case(unit_r_ohm="[" + ", ".join(layers) + "]")


GENERATED = {
    "stages_thousand.yaml": lambda: qgen_case(stages="1000", poles_mhz="[" + ", ".join(["530.5"] * 1000) + "]",
                                              impedance_ohm="[" + ", ".join(["1000"] * 1000) + "]"),
    "deep_nesting.yaml": lambda: qgen_case(unit_r_ohm="[" * 2000 + "]" * 2000),
    "huge_integer.yaml": lambda: qgen_case(unit_r_ohm="1" + "0" * 5000),
    "alias_bomb.yaml": alias_bomb,
}


@pytest.mark.parametrize("case", GENERATED)
def test_generated_case_is_its_generator_output(case):
    assert (CASES / case).read_text() == GENERATED[case]()


def test_alias_bomb_message_stays_short():
    # The value nests nine lists nine deep, so a full repr would never end.
    message = rejected(CASES / "alias_bomb.yaml")
    assert len(message) < 400
    assert "..." in message


@pytest.mark.parametrize("step", [-0.01, 0.01])
def test_unit_resistor_limit(step):
    # The shortest rppd body the kit draws sets the least unit resistance, and a body
    # within half a grid step of it is drawn at that length.
    width = compiler.RES_WIDTH_UM
    shortest = kit.rule_um("rppd_minL")
    half_step = kit.grid_nm() / 2000
    least = kit.rppd_resistance(width, shortest - half_step)
    if step < 0:
        with pytest.raises(DescriptionError, match="shorter than"):
            compiler._check_unit_resistor(least + step, width, "case.unit_r_ohm")
    else:
        compiler._check_unit_resistor(least + step, width, "case.unit_r_ohm")


@pytest.mark.parametrize("narrow, fails", [(True, True), (True, False), (False, True), (False, False)])
def test_unit_capacitor_limits(narrow, fails):
    # each cmim side is snapped to 10 nm, so the limits are probed a side step away
    side = compiler._narrowest_tapped_unit() / 1000 if narrow else 75.0
    step = 0.01 if narrow != fails else -0.01
    value = kit.cmim_capacitance(side + step, side + step)
    if fails:
        with pytest.raises(DescriptionError, match="narrower than" if narrow else "outside the kit's"):
            compiler._check_unit_capacitor(value, "case.unit_c_ff")
    else:
        compiler._check_unit_capacitor(value, "case.unit_c_ff")


def test_narrowest_tapped_unit_by_hand():
    # 1 um inset each side plus one 0.19 um Via4 cut with 65 nm around it
    assert compiler._narrowest_tapped_unit() == 2 * 1000 + 190 + 2 * 65


@pytest.mark.parametrize("units, fails", [(4095.6, False), (4096.4, True)])
def test_most_units_in_a_quadrant(units, fails):
    # One stage of 1 kohm whose pole asks for just under or just over 4096 units of 100 fF.
    pole = 1 / (2 * math.pi * 1000 * units * 100e-15) / 1e6
    values = {"stages": 1, "poles_mhz": (pole,), "impedance_ohm": (1000.0,), "unit_r_ohm": 250.0,
              "unit_c_ff": 100.0, "sense": "lead"}
    if fails:
        with pytest.raises(DescriptionError, match="at most 4096"):
            compiler.section("qgen", values, "case")
    else:
        assert compiler.section("qgen", values, "case").c_units == (4096,)


def test_floorplan_shares_no_tap_column():
    with pytest.raises(ValueError, match="no free tap column for stage 2"):
        compiler.floorplan([1, 1, 7])
    plan = compiler.floorplan([3, 3, 3])
    columns = [site[0] for site in plan.taps.values()]
    assert len(set(columns)) == 3


def test_missing_file_is_rejected(tmp_path):
    path = tmp_path / "absent.yaml"
    message = rejected(path)
    assert message.startswith(f"{path}: ")
    assert "cannot read" in message


def test_directory_is_rejected(tmp_path):
    message = rejected(tmp_path)
    assert message.startswith(f"{tmp_path}: ")
    assert "cannot read" in message


def test_parse_error_gives_line():
    assert "line 4, column 16" in rejected(CASES / "garbled_syntax.yaml")


def test_garbled_chain_section_gives_line():
    assert "line 35, column 9" in rejected(CASES / "chain_garbled.yaml")


def test_string_path_is_accepted():
    assert load(str(SHIPPED)).qgen.r_units == (4, 8, 16)


def test_load_writes_nothing(tmp_path):
    shutil.copy(SHIPPED, tmp_path / "dqdc.yaml")
    shutil.copy(CASES / "impedance_odd.yaml", tmp_path / "impedance_odd.yaml")
    shutil.copy(CASES / "chain_zero_current.yaml", tmp_path / "chain_zero_current.yaml")
    before = sorted((path.name, path.stat().st_mtime_ns) for path in tmp_path.iterdir())

    load(tmp_path / "dqdc.yaml")
    with pytest.raises(DescriptionError):
        load(tmp_path / "impedance_odd.yaml")
    with pytest.raises(DescriptionError):
        load(tmp_path / "chain_zero_current.yaml")
    with pytest.raises(DescriptionError):
        load(tmp_path / "absent.yaml")

    after = sorted((path.name, path.stat().st_mtime_ns) for path in tmp_path.iterdir())
    assert after == before


# DOCUMENTATION EXAMPLES

FENCE_OPEN = re.compile(r"^( {0,3})(`{3,}|~{3,})\s*ya?ml\s*$")
DIRECTIVE = re.compile(r"^(\s*)\.\. code-block::\s*yaml\s*$")


def markdown_blocks(text):
    lines = text.splitlines()
    blocks = []
    index = 0
    while index < len(lines):
        opening = FENCE_OPEN.match(lines[index])
        if not opening:
            index += 1
            continue

        indent, fence = opening.groups()
        closing = re.compile(rf"^ {{0,3}}{fence[0]}{{{len(fence)},}}\s*$")
        start = index + 1
        end = start
        while end < len(lines) and not closing.match(lines[end]):
            end += 1
        if end == len(lines):
            raise ValueError(f"line {index + 1}: yaml fence is never closed")

        body = [line[len(indent):] if line.startswith(indent) else line.lstrip() for line in lines[start:end]]
        blocks.append((index + 1, "\n".join(body) + "\n"))
        index = end + 1
    return blocks


def rst_blocks(text):
    lines = text.splitlines()
    blocks = []
    for index, line in enumerate(lines):
        directive = DIRECTIVE.match(line)
        if not directive:
            continue

        depth = len(directive.group(1))
        body = []
        cursor = index + 1
        while cursor < len(lines):
            current = lines[cursor]
            if current.strip() and len(current) - len(current.lstrip()) <= depth:
                break
            body.append(current)
            cursor += 1

        # Directive options (":caption:" and the like) sit ahead of the first blank line.
        while body and body[0].strip().startswith(":"):
            body.pop(0)
        content = textwrap.dedent("\n".join(body)).strip("\n")
        if not content:
            raise ValueError(f"line {index + 1}: yaml code-block has no content")
        blocks.append((index + 1, content + "\n"))
    return blocks


def test_markdown_blocks_finds_yaml_fences():
    blocks = markdown_blocks((CASES / "doc_fences.md").read_text())
    assert blocks == [(5, "qgen:\n  stages: 1\n"), (16, "irpf:\n  stages: 2\n")]


def test_markdown_blocks_rejects_open_fence():
    with pytest.raises(ValueError, match="never closed"):
        markdown_blocks((CASES / "doc_unterminated.md").read_text())


def test_rst_blocks_finds_yaml_directives():
    blocks = rst_blocks((CASES / "doc_blocks.rst").read_text())
    assert blocks == [(4, "qgen:\n  stages: 1\n\n  sense: lead\n"), (18, "irpf:\n  stages: 2\n")]


def test_rst_blocks_rejects_empty_directive():
    with pytest.raises(ValueError, match="no content"):
        rst_blocks((CASES / "doc_empty_block.rst").read_text())


@pytest.mark.xfail(not README.exists(), reason="README.md does not exist yet", strict=False)
def test_documentation_examples_load(tmp_path):
    assert README.exists(), "README.md is missing"
    examples = [(f"README.md line {line}", text) for line, text in markdown_blocks(README.read_text())]
    assert examples, "README.md has no yaml example"
    for document in sorted((ROOT / "doc").glob("*.rst")):
        examples += [(f"doc/{document.name} line {line}", text) for line, text in rst_blocks(document.read_text())]

    failures = []
    for number, (where, text) in enumerate(examples):
        path = tmp_path / f"example_{number}.yaml"
        path.write_text(text)
        try:
            load(path)
        except DescriptionError as error:
            failures.append(f"{where}: {error}")
    assert not failures, "\n".join(failures)


# ARM TRIMS
@pytest.mark.parametrize("trim, loads", [(0.9499, False), (0.9501, True), (1.0499, True), (1.0501, False)])
def test_arm_trim_limit(tmp_path, trim, loads):
    text = SHIPPED.read_text().replace("arm_trim: [0.970, 1.010, 0.980]", f"arm_trim: [0.970, {trim}, 0.980]")
    assert f"{trim}, 0.980]" in text
    path = tmp_path / "trim.yaml"
    path.write_text(text)
    if loads:
        assert load(path).irpf.arm_trim == (0.97, trim, 0.98)
    else:
        with pytest.raises(DescriptionError, match=r"irpf\.arm_trim\[1\]: .* more than 5%"):
            load(path)


def test_arm_trim_scales_the_drawn_arm_and_not_the_judged_pole(tmp_path):
    irpf = load(SHIPPED).irpf
    plain = compiler.untrimmed(irpf)
    assert plain.arm_trim == (1.0, 1.0, 1.0)
    for stage, trim in enumerate(irpf.arm_trim):
        drawn = compiler.arm_resistances(compiler.circuit(irpf))[stage]
        whole = compiler.arm_resistances(compiler.circuit(plain))[stage]
        assert drawn == pytest.approx(whole * trim, rel=0.002)
    # a description without trims loads as all ones
    text = re.sub(r"\n  arm_trim: \[[^\]]*\][^\n]*", "", SHIPPED.read_text())
    path = tmp_path / "plain.yaml"
    path.write_text(text)
    assert load(path).irpf.arm_trim == (1.0, 1.0, 1.0)


def test_arm_trim_of_the_wrong_length_is_refused(tmp_path):
    path = tmp_path / "short.yaml"
    path.write_text(SHIPPED.read_text().replace("arm_trim: [0.970, 1.010, 0.980]", "arm_trim: [0.970, 1.010]"))
    with pytest.raises(DescriptionError, match=r"irpf\.arm_trim: 2 trims for 3 stages"):
        load(path)
