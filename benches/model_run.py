import re
import subprocess
from pathlib import Path

import numpy as np

import measure
import spice
from measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "model_tb.sv"
TOP = ROOT / "circuits" / "eskquad.cir"
CODE_NAMES = ("a_rise", "b_rise", "a_fall", "b_fall", "detector")
# the logic's outputs that the model's filter and pump take, and the level each has when the
# transistor top level has no port for it
LOGIC_CONTROLS = {"vtune_hold": 0, "pump_enable": 1}


def model_sources():
    found = sorted((ROOT / "model").glob("*.sv"))
    if not any(path.name == "pll_model.sv" for path in found):
        raise MeasurementError("model/pll_model.sv is missing")
    return found + [BENCH]


# Icarus makes such a process sensitive to the whole vector, which changes no result
BENIGN = "sorry: constant selects in always_* processes are not fully supported"


def unexpected(messages):
    """Compiler messages other than the one that Icarus gives for a bit select in always_comb."""
    return [line for line in messages.splitlines() if line.strip() and BENIGN not in line]


def parameter_text(parameters):
    """The macro that the bench expands into pll_model's parameter overrides."""
    items = []
    for name, value in sorted(parameters.items()):
        value = float(value)
        if not np.isfinite(value):
            raise MeasurementError(f"model parameter {name} is not finite")
        # an exponent keeps every value a real literal, never a 32-bit integer
        items.append(f".{name}({value:.12e})")
    return "`define MODEL_PARAMETERS " + ", ".join(items) + "\n"


def read_edges(path):
    """Reference, feedback and output edge times in seconds from the bench's edge file."""
    found = {"r": [], "f": [], "o": []}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    for line in lines:
        words = line.split()
        if len(words) != 2 or words[0] not in found:
            raise MeasurementError(f"{path}: unreadable line {line!r}")
        try:
            found[words[0]].append(float(words[1]) * 1e-9)
        except ValueError as error:
            raise MeasurementError(f"{path}: unreadable line {line!r}") from error
    return {name: np.array(times) for name, times in found.items()}


def run(binary, arguments, log, what, required):
    """One vvp run in the binary's folder, its log kept; any error or warning line fails it, and
    so does a required value that it did not print."""
    result = subprocess.run(["vvp", "-n", str(binary.resolve())] + arguments, capture_output=True, text=True,
                            cwd=binary.parent)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^(error|warning)", result.stdout + result.stderr,
                                           re.IGNORECASE | re.MULTILINE):
        raise spice.SimulationError(f"{what} failed: " + (result.stdout + result.stderr)[-500:])
    values = spice.values(result.stdout)
    for name in required:
        if name not in values:
            raise MeasurementError(f"the {what} printed no {name}")
    return values


def simulate(folder, parameters, codes, band, vtune, stop_us, record_us, duty,
             step_at_us=None, step_ps=0.0, phase=0.0, first_ns=1.0, release_ns=1.0):
    """One run of the closed-loop model with fitted parameters; returns the printed values,
    the edge times and the oscillator phase record (s, cycles)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "parameters.svh"
    header.write_text(parameter_text(parameters))
    binary = folder / "model.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tb"), "-o", str(binary), str(header)]
                           + [str(path) for path in model_sources()], capture_output=True, text=True)
    (folder / "build.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0 or built.stderr.strip():
        raise spice.SimulationError("iverilog failed on the model: " + built.stderr.strip()[-500:])
    arguments = [f"+band={int(band)}", f"+vtune={vtune:.6f}", f"+stop_us={stop_us:.6f}",
                 f"+record_us={record_us:.6f}", f"+duty={duty:.6f}", f"+phase={phase:.9f}",
                 f"+first_ns={first_ns:.6f}", f"+release_ns={release_ns:.6f}"]
    for name in CODE_NAMES:
        arguments.append(f"+code_{name}={int(codes[name])}")
    if step_at_us is not None:
        arguments += [f"+step_at_us={step_at_us:.6f}", f"+step_ps={step_ps:.6f}"]
    values = run(binary, arguments, folder / "model.log", "model run",
                 ("vtune_end", "frequency_end_hz", "pfd_error_end_ps"))
    edges = read_edges(folder / "edges.txt")
    phase_record = None
    if len((folder / "phase.txt").read_text().splitlines()) > 1:
        phase_record = measure.load(folder / "phase.txt")
        phase_record["time"] = phase_record["time"] * 1e-9
    return values, edges, phase_record


def top_wiring(text):
    """For each of the logic's controls of the filter and pump, 1 when the transistor top level
    eskquad takes it as a port, and otherwise the level it stands at there."""
    header = re.search(r"^\.subckt\s+eskquad\s+(.*?)\n(?!\+)", text, re.S | re.M | re.I)
    if header is None:
        raise MeasurementError("the top level holds no subcircuit eskquad")
    ports = header.group(1).replace("\n+", " ").split()
    if not {"vdd", "vss", "ref", "fb"} <= set(ports):
        raise MeasurementError("the ports of eskquad are unreadable: " + " ".join(ports[:8]))
    return {name: {"wired": name in ports, "level": level} for name, level in LOGIC_CONTROLS.items()}


def wiring_arguments(wiring):
    """Plusargs that give the cold-start bench the top level's wiring of the logic's controls."""
    arguments = []
    for name in LOGIC_CONTROLS:
        if name not in wiring:
            raise MeasurementError(f"no wiring given for {name}")
        wired, level = int(wiring[name]["wired"]), int(wiring[name]["level"])
        arguments += [f"+{name}_wired={wired}", f"+{name}_level={level}"]
    return arguments


def cold_start(folder, parameters, duty, timeout_us, wiring):
    """Reset to locked of the logic's top around the fitted model, in microseconds, or None
    when the logic does not lock within the time-out. The filter's hold and the pump's enable
    reach the model as wiring says the transistor top level takes them."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    logic = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.name == "eskquad_logic.sv" for path in logic):
        raise MeasurementError("rtl/eskquad_logic.sv, the logic's top, is missing")
    header = folder / "parameters.svh"
    header.write_text(parameter_text(parameters))
    binary = folder / "cold_start.vvp"
    bench = ROOT / "benches" / "cold_start_tb.sv"
    sources = [path for path in model_sources() if path != BENCH] + logic + [bench]
    built = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(header)]
                           + [str(path) for path in sources], capture_output=True, text=True)
    (folder / "build.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0 or unexpected(built.stderr):
        raise spice.SimulationError("iverilog failed on the cold start: " + built.stderr.strip()[-500:])
    values = run(binary, [f"+duty={duty:.6f}", f"+timeout_us={timeout_us:.3f}"] + wiring_arguments(wiring),
                 folder / "cold_start.log",
                 "cold start run", ("band_locked", "alarm_at_end", "vtune_at_end"))
    return values.get("lock_time_us"), values
