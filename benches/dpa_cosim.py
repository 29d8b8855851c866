import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("tb/cosim/dpa_cosim.sv", "rtl/dpa.sv", "rtl/edge_codes.sv", "rtl/dtc_code.sv")

# vector order of the wrapper, most significant bit first as d_cosim maps it
INPUTS = ("clk_logic", "ref_buf", "early", "rst_n", "enable")
LINE_GROUPS = ("d", "ar", "af", "br", "bf")
LINES = 23
PRESET_NAMES = ("a_rise", "b_rise", "a_fall", "b_fall", "detector")

# d_cosim refuses delays under 1 ps
SHORTEST_DELAY = 1e-12

TOKEN = re.compile(r"^[A-Za-z0-9_.]*$")


def output_names():
    names = ["sel1", "sel0"]
    for group in LINE_GROUPS:
        names += [f"{group}{k}" for k in range(LINES - 1, -1, -1)]
    return names + ["converged", "range_exhausted"]


def lines_from_code(code):
    """The 23 dtc control lines of a 12-bit code, line 0 first."""
    if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code <= 4095:
        raise ValueError(f"code {code!r} is not an integer from 0 to 4095")
    binary = [(code >> bit) & 1 for bit in range(8)]
    unary = [1 if code >> 8 > k else 0 for k in range(15)]
    return binary + unary


def code_from_lines(lines):
    """The code that 23 control lines (line 0 first) carry; a broken thermometer raises."""
    lines = list(lines)
    if len(lines) != LINES:
        raise ValueError(f"{len(lines)} lines, expected {LINES}")
    if any(line not in (0, 1) for line in lines):
        raise ValueError("lines must be 0 or 1")
    unary = lines[8:]
    ones = sum(unary)
    if unary != [1] * ones + [0] * (15 - ones):
        raise ValueError("unary lines are not a thermometer code")
    return sum(line << bit for bit, line in enumerate(lines[:8])) + 256 * ones


def _check_token(text, what):
    if not isinstance(text, str) or not TOKEN.match(text):
        raise ValueError(f"{what} {text!r} is not a plain net name")


def build_command(output, preset=None, cycles_per_select=16, fine_gear=5):
    """iverilog command for the wrapper; a preset starts it in tracking at those codes."""
    flags = []
    if preset is not None:
        missing = [name for name in PRESET_NAMES if name not in preset]
        extra = [name for name in preset if name not in PRESET_NAMES]
        if missing or extra:
            raise ValueError(f"preset needs exactly {', '.join(PRESET_NAMES)}")
        for name in PRESET_NAMES:
            lines_from_code(preset[name])
            flags.append(f"-Pdpa_cosim.PRESET_{name.upper()}={preset[name]}")
        flags.append("-Pdpa_cosim.PRESET_TRACKING=1")
    if not isinstance(cycles_per_select, int) or not 0 <= cycles_per_select <= 255:
        raise ValueError(f"cycles_per_select {cycles_per_select!r} is not 0 to 255")
    if not isinstance(fine_gear, int) or not 0 <= fine_gear <= 7:
        raise ValueError(f"fine_gear {fine_gear!r} is not 0 to 7")
    flags.append(f"-Pdpa_cosim.CYCLES_PER_SELECT={cycles_per_select}")
    flags.append(f"-Pdpa_cosim.FINE_GEAR={fine_gear}")
    return ["iverilog", "-g2012", "-o", str(output), *flags,
            *(str(ROOT / source) for source in SOURCES)]


def build(output, **options):
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(build_command(output, **options), capture_output=True, text=True)
    if result.returncode != 0 or not output.exists():
        raise RuntimeError(f"iverilog failed on the dpa wrapper: {result.stderr.strip()}")
    return output


def spice(prefix, vvp, level, inputs=None, delay=20e-12, edge=20e-12):
    """Bridges and the d_cosim instance of the dpa wrapper.

    Input nets default to prefix + the wrapper's input names and can be renamed with
    inputs = {"clk_logic": "net", ...}; output nets are prefix + sel0, sel1, d0..d22,
    ar0..ar22, af0..af22, br0..br22, bf0..bf22, converged, range_exhausted, driven from
    0 to level (the supply of the receiving block) with the given delay and edges.
    """
    _check_token(prefix, "prefix")
    if not isinstance(level, (int, float)) or not level > 0:
        raise ValueError(f"level {level!r} must be a positive voltage")
    for name, value in (("delay", delay), ("edge", edge)):
        if not isinstance(value, (int, float)) or value < SHORTEST_DELAY:
            raise ValueError(f"{name} {value!r} must be at least 1 ps")
    nets = {name: prefix + name for name in INPUTS}
    for name, net in (inputs or {}).items():
        if name not in INPUTS:
            raise ValueError(f"{name!r} is not a wrapper input")
        _check_token(net, "net")
        if not net:
            raise ValueError(f"empty net for {name}")
        nets[name] = net
    vvp = str(vvp)
    if '"' in vvp or " " in vvp:
        raise ValueError(f"vvp path {vvp!r} holds a quote or a space")

    analog_in = " ".join(nets[name] for name in INPUTS)
    digital_in = " ".join(f"{prefix}dig_{name}" for name in INPUTS)
    outputs = output_names()
    digital_out = " ".join(f"{prefix}dig_{name}" for name in outputs)
    analog_out = " ".join(prefix + name for name in outputs)
    threshold = f"{level / 2:.4g}"
    delay = f"{delay * 1e12:.4g}p"
    edge = f"{edge * 1e12:.4g}p"
    return "\n".join([
        f"a{prefix}dpa_in [{analog_in}] [{digital_in}] {prefix}dpa_adc",
        f".model {prefix}dpa_adc adc_bridge(in_low={threshold} in_high={threshold} "
        f"rise_delay={delay} fall_delay={delay})",
        f"a{prefix}dpa [{digital_in}] [{digital_out}] {prefix}dpa_logic",
        f'.model {prefix}dpa_logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={delay}',
        f"a{prefix}dpa_out [{digital_out}] [{analog_out}] {prefix}dpa_dac",
        f".model {prefix}dpa_dac dac_bridge(out_low=0 out_high={level:.4g} "
        f"out_undef={threshold} t_rise={edge} t_fall={edge})",
    ]) + "\n"


def check_log(output):
    """A d_cosim that cannot open its .vvp runs on with its outputs at 0, so the log is read."""
    for message in ("Unable to open input file", "Icarus shim failed", "time reversal"):
        if message in output:
            raise RuntimeError(f"dpa co-simulation failed: {message}")
    return output
