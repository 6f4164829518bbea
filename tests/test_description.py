import dataclasses
import math
import pathlib
import re
import shutil
import textwrap

import pytest

from sonnet_quad.description import Buffer, Coupling, Description, DescriptionError, Mixer, Polyphase, load

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "description"
SHIPPED = ROOT / "designs" / "dqdc.yaml"
README = ROOT / "README.md"


def relative_error(realized, asked):
    return (realized - asked) / asked


def rejected(path):
    with pytest.raises(DescriptionError) as caught:
        load(path)
    return str(caught.value)


# SHIPPED DESCRIPTION

def test_shipped_description_loads():
    description = load(SHIPPED)

    assert isinstance(description, Description)
    assert description.path == SHIPPED
    assert description.polyphase() == (description.qgen, description.irpf)

    qgen, irpf = description.polyphase()
    assert (qgen.name, qgen.stages, qgen.sense) == ("qgen", 3, "lead")
    assert qgen.r_units == (4, 8, 16)
    assert qgen.c_units == (3, 3, 3)
    assert (irpf.name, irpf.stages, irpf.sense) == ("irpf", 3, "lag")
    assert irpf.r_units == (4, 6, 8)
    assert irpf.c_units == (12, 10, 10)


def test_shipped_chain_sections_load():
    mixer, buffer, coupling = load(SHIPPED).chain()

    assert isinstance(mixer, Mixer) and isinstance(buffer, Buffer) and isinstance(coupling, Coupling)
    assert (mixer.switch_w_um, mixer.switch_l_um, mixer.fingers) == (20.0, 0.13, 10)
    assert isinstance(mixer.fingers, int)
    assert (buffer.current_ma, buffer.load_ohm, buffer.degeneration_ohm) == (1.0, 450.0, 110.0)
    assert isinstance(buffer.mirror_ratio, int)
    assert (coupling.input_pf, coupling.buffer_pf) == (5.0, 4.0)
    with pytest.raises(dataclasses.FrozenInstanceError):
        buffer.load_ohm = 500


def test_polyphase_only_description_has_no_chain():
    description = load(CASES / "one_stage.yaml")
    assert (description.mixer, description.buffer, description.coupling) == (None, None, None)
    with pytest.raises(DescriptionError) as caught:
        description.chain()
    assert str(caught.value).startswith(f"{CASES / 'one_stage.yaml'}: mixer: missing section")


def test_shipped_poles_realized_within_two_percent():
    for section in load(SHIPPED).polyphase():
        assert len(section.realized_poles_mhz) == section.stages
        for asked, realized in zip(section.poles_mhz, section.realized_poles_mhz):
            assert abs(relative_error(realized, asked)) <= 0.02


def test_realized_pole_follows_unit_counts():
    qgen = load(SHIPPED).qgen
    for stage in range(qgen.stages):
        resistance = qgen.r_units[stage] * qgen.unit_r_ohm
        capacitance = qgen.c_units[stage] * qgen.unit_c_ff * 1e-15
        expected = 1 / (2 * math.pi * resistance * capacitance) / 1e6
        assert qgen.realized_poles_mhz[stage] == pytest.approx(expected, rel=1e-12)


def test_sections_are_frozen_tuples():
    qgen = load(SHIPPED).qgen
    for field in ("poles_mhz", "impedance_ohm", "r_units", "c_units", "realized_poles_mhz"):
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
    assert qgen.r_units == (2,)
    assert qgen.c_units == (1,)
    assert abs(relative_error(qgen.realized_poles_mhz[0], 3183.1)) <= 0.02


@pytest.mark.parametrize("case", ["pole_inside_below.yaml", "pole_inside_above.yaml"])
def test_pole_just_inside_two_percent_loads(case):
    qgen = load(CASES / case).qgen
    error = relative_error(qgen.realized_poles_mhz[0], qgen.poles_mhz[0])
    assert 0.0198 < abs(error) <= 0.02
    assert qgen.c_units[0] == 3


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
]


@pytest.mark.parametrize("case, key, reason", REJECTED, ids=[row[0] for row in REJECTED])
def test_rejected_case_names_file_and_key(case, key, reason):
    path = CASES / case
    message = rejected(path)
    assert message.startswith(f"{path}: ")
    if key:
        assert message.startswith(f"{path}: {key}: ")
    assert reason in message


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
