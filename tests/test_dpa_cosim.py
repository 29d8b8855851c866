import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import dpa_cosim  # noqa: E402


def bracket_groups(text):
    return [group.split() for group in re.findall(r"\[([^\]]*)\]", text)]


def test_output_order_is_the_wrapper_concatenation():
    names = dpa_cosim.output_names()
    assert len(names) == 2 + 5 * 23 + 2
    assert names[:3] == ["sel1", "sel0", "d22"]
    assert names[-2:] == ["converged", "range_exhausted"]
    assert names.index("d0") < names.index("ar22") < names.index("af22")
    assert names.index("af0") < names.index("br22") < names.index("bf22")
    assert len(set(names)) == len(names)


def test_wrapper_ports_fit_the_icarus_bridge():
    source = (ROOT / "tb/cosim/dpa_cosim.sv").read_text()
    ports = re.findall(r"(input|output)\s+logic\s+\[(\d+):0\]\s+(\w+)", source)
    outputs = [(int(msb) + 1, name) for direction, msb, name in ports if direction == "output"]
    inputs = [(int(msb) + 1, name) for direction, msb, name in ports if direction == "input"]
    assert [name for _, name in outputs] == ["select", "d", "ar", "af", "br", "bf", "status"]
    assert sum(width for width, _ in outputs) == len(dpa_cosim.output_names())
    assert inputs == [(len(dpa_cosim.INPUTS), "in")]
    assert all(width <= 32 for width, _ in outputs + inputs)


@pytest.mark.parametrize("code, lines", [
    (0, [0] * 23),
    (4095, [1] * 23),
    (255, [1] * 8 + [0] * 15),
    (256, [0] * 8 + [1] + [0] * 14),
    (0x123, [1, 1, 0, 0, 0, 1, 0, 0] + [1] + [0] * 14),
    (0xd01, [1] + [0] * 7 + [1] * 13 + [0] * 2),
])
def test_lines_from_code(code, lines):
    assert dpa_cosim.lines_from_code(code) == lines
    assert dpa_cosim.code_from_lines(lines) == code


@pytest.mark.parametrize("code", [-1, 4096, 1.5, True, "7"])
def test_lines_from_code_rejects_bad_codes(code):
    with pytest.raises(ValueError):
        dpa_cosim.lines_from_code(code)


def test_code_from_lines_round_trip_both_directions():
    for code in (1, 1000, 2047, 2048, 3000, 4094):
        assert dpa_cosim.code_from_lines(dpa_cosim.lines_from_code(code)) == code
    assert dpa_cosim.code_from_lines(dpa_cosim.lines_from_code(2470)) > \
        dpa_cosim.code_from_lines(dpa_cosim.lines_from_code(720))


@pytest.mark.parametrize("lines", [
    [0] * 22,
    [0] * 24,
    [0] * 8 + [0, 1] + [0] * 13,
    [0] * 8 + [1, 1, 0, 1] + [0] * 11,
    [2] + [0] * 22,
])
def test_code_from_lines_rejects_garbled_lines(lines):
    with pytest.raises(ValueError):
        dpa_cosim.code_from_lines(lines)


def test_build_command_with_preset():
    preset = {"a_rise": 700, "b_rise": 2500, "a_fall": 710, "b_fall": 2490, "detector": 1650}
    command = dpa_cosim.build_command("out.vvp", preset=preset, cycles_per_select=12, fine_gear=4)
    assert command[:4] == ["iverilog", "-g2012", "-o", "out.vvp"]
    assert "-Pdpa_cosim.PRESET_A_RISE=700" in command
    assert "-Pdpa_cosim.PRESET_B_RISE=2500" in command
    assert "-Pdpa_cosim.PRESET_A_FALL=710" in command
    assert "-Pdpa_cosim.PRESET_B_FALL=2490" in command
    assert "-Pdpa_cosim.PRESET_DETECTOR=1650" in command
    assert "-Pdpa_cosim.PRESET_TRACKING=1" in command
    assert "-Pdpa_cosim.CYCLES_PER_SELECT=12" in command
    assert "-Pdpa_cosim.FINE_GEAR=4" in command
    sources = [Path(part) for part in command if part.endswith(".sv")]
    assert len(sources) == 4 and all(source.is_file() for source in sources)


def test_build_command_without_preset_runs_the_start_read():
    command = dpa_cosim.build_command("out.vvp")
    assert not any("PRESET" in part for part in command)


@pytest.mark.parametrize("options", [
    {"preset": {"a_rise": 700, "b_rise": 2500, "a_fall": 710, "b_fall": 2490}},
    {"preset": {"a_rise": 700, "b_rise": 2500, "a_fall": 710, "b_fall": 2490,
                "detector": 1650, "extra": 1}},
    {"preset": {"a_rise": 700, "b_rise": 4096, "a_fall": 710, "b_fall": 2490,
                "detector": 1650}},
    {"cycles_per_select": 256},
    {"fine_gear": 8},
])
def test_build_command_rejects_bad_options(options):
    with pytest.raises(ValueError):
        dpa_cosim.build_command("out.vvp", **options)


def test_spice_instance_nets_and_levels(tmp_path):
    vvp = tmp_path / "x.vvp"
    text = dpa_cosim.spice("q_", vvp, 1.2, inputs={"clk_logic": "clk_logic"})
    groups = bracket_groups(text)
    assert groups[0] == ["clk_logic", "q_ref_buf", "q_early", "q_rst_n", "q_enable"]
    assert groups[1] == [f"q_dig_{name}" for name in dpa_cosim.INPUTS]
    assert groups[3] == [f"q_dig_{name}" for name in dpa_cosim.output_names()]
    assert groups[4] == [f'"{vvp}"']
    assert groups[5] == groups[3]
    assert groups[6] == ["q_" + name for name in dpa_cosim.output_names()]
    assert "in_low=0.6 in_high=0.6" in text
    assert "out_high=1.2 " in text and "out_undef=0.6 " in text
    assert "rise_delay=20p fall_delay=20p" in text
    assert "t_rise=20p t_fall=20p" in text
    assert f'simulation="ivlng" sim_args=["{vvp}"] delay=20p' in text
    assert text.count(".model q_dpa_") == 3


def test_spice_delay_and_level_follow_arguments():
    text = dpa_cosim.spice("", "a.vvp", 1.044, delay=5e-12, edge=30e-12)
    assert "in_low=0.522" in text and "out_high=1.044" in text
    assert "rise_delay=5p" in text and "t_rise=30p" in text


@pytest.mark.parametrize("arguments", [
    {"prefix": "bad prefix"},
    {"level": 0.0},
    {"level": -1.0},
    {"delay": 0.5e-12},
    {"edge": 0.0},
    {"inputs": {"clock": "clk"}},
    {"inputs": {"early": ""}},
    {"vvp": "my build/a.vvp"},
])
def test_spice_rejects_bad_arguments(arguments):
    call = {"prefix": "", "vvp": "a.vvp", "level": 1.044}
    call.update(arguments)
    with pytest.raises(ValueError):
        dpa_cosim.spice(**call)


def test_check_log():
    assert dpa_cosim.check_log("all fine\n") == "all fine\n"
    with pytest.raises(RuntimeError):
        dpa_cosim.check_log("build/cosim/x.vvp: Unable to open input file.\n")


def test_example_deck_uses_the_helper_text():
    deck = (ROOT / "tb/cosim/example.sp").read_text()
    assert dpa_cosim.spice("", "build/cosim/dpa_cosim_example.vvp", 1.044) in deck


def test_build_makes_a_vvp(tmp_path):
    output = dpa_cosim.build(tmp_path / "dpa.vvp")
    assert output.stat().st_size > 0
