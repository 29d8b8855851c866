import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"

# lines that void a run; a failed measure keeps its old value, so it is never ignored
FATAL = re.compile(r"(failed!|^Error|error:|Fatal|timestep too small|"
                   r"could not find|unknown subckt|no such vector|Unable to find|"
                   r"ERROR|Cannot compute|not parsed|Unable to open input file|Icarus shim failed|time reversal)", re.IGNORECASE | re.MULTILINE)


class SimulationError(Exception):
    pass


def environment():
    """Corner, files and parameters that signoff hands a command bench."""
    need = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
            "SIGNOFF_TEMP")
    missing = [name for name in need if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
    Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "process": os.environ.get("SIGNOFF_PROCESS", ""),
        "seed": os.environ.get("SIGNOFF_SEED", ""),
        "ref_duty": float(os.environ.get("SIGNOFF_REF_DUTY", "0.5")),
    }


def parents(*names):
    """Include lines for parent netlists, which signoff does not list as cells."""
    return "".join(f".include {CIRCUITS / (name + '.cir')}\n" for name in names)


def deck(env, title, body, include=(), temp=None):
    lines = [title, f".include {env['header']}", f".include {env['netlist']}", parents(*include)]
    if temp is not None:
        lines.append(f".temp {temp}")
    lines.append(body)
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run(text, folder, name, allow=()):
    """Run one ngspice deck in its own folder and return its log; any error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {path}")
    for match in FATAL.finditer(output):
        line = output[output.rfind("\n", 0, match.start()) + 1:output.find("\n", match.end())]
        if not any(pattern in line for pattern in allow):
            raise SimulationError(f"{path}: {line.strip()}")
    return output


def values(output):
    """name = number lines of a log, by name."""
    found = {}
    for name, number in re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", output, re.MULTILINE):
        found[name] = float(number)
    return found


def cpu_minutes():
    """CPU time of every simulator and tool this process has run and waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60.0


def subcircuits(text):
    """Top-level lines and the body of each subcircuit by name, continuations joined and
    comments left out."""
    top, bodies, name = [], {}, None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        line = re.split(r"\s[;$]", " " + line)[0].strip()
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1].lower()
            bodies[name] = [line]
        elif keyword == ".ends":
            name = None
        elif name is not None:
            bodies[name].append(line)
        else:
            top.append(line)
    return top, bodies


def mosfets(text, top):
    """MOSFETs under one subcircuit, counting every instance of every level below it."""
    _, lines = subcircuits(text)
    bodies = {cell: [[word.lower() for word in line.split() if "=" not in word][-1]
                     for line in body[1:] if line.lower().startswith("x")]
              for cell, body in lines.items()}
    if top.lower() not in bodies:
        raise SimulationError(f"no subcircuit {top} to count")

    def count(cell, depth=0):
        if depth > 50:
            raise SimulationError(f"{cell} instantiates itself")
        total = 0
        for model in bodies[cell]:
            if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                total += 1
            elif model in bodies:
                total += count(model, depth + 1)
        return total

    return count(top.lower())
