import fcntl
import hashlib
import os
import re
import resource
import shutil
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


def run(text, folder, name, allow=(), shared=None):
    """Run one ngspice deck in its own folder and return its log; any error raises.

    A deck that names the files it writes in shared may be run once for all benches of the
    checkout: the first run is kept under build/shared_decks, keyed by the circuit it
    simulates, and a later deck with the same circuit takes its log and files."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if shared is not None:
        return run_shared(text, folder, name, allow, shared)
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


SHARED_DECKS = ROOT / "build" / "shared_decks"


def expanded(text, depth=0):
    """Deck lines with every .include outside the kit replaced by its file's lines."""
    if depth > 10:
        raise SimulationError("includes nested more than ten deep")
    kit = os.environ.get("PDK_ROOT", "/nonexistent")
    lines = []
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not words[1].startswith(kit):
            lines += expanded(Path(words[1]).read_text(), depth + 1)
        else:
            lines.append(line)
    return lines


def circuit_key(text, outputs):
    """Hash of what a deck simulates: its own lines, and the subcircuits that it reaches, in
    name order, with comments, the title and the names of its output files left out."""
    lines = expanded(text)[1:]
    for index, output in enumerate(outputs):
        lines = [line.replace(output, f"@output{index}") for line in lines]
    top, bodies = subcircuits("\n".join(lines))
    # a subcircuit counts as reached wherever its name stands as a word, which may take in one
    # that is not used but never leaves out one that is
    reached, waiting = set(), [top]
    while waiting:
        for line in waiting.pop():
            for word in re.split(r"[\s{}()=,]+", line.lower()):
                if word in bodies and word not in reached:
                    reached.add(word)
                    waiting.append(bodies[word])
    text = "\n".join(top + [line for cell in sorted(reached) for line in bodies[cell]])
    return hashlib.sha256(text.encode()).hexdigest()


def run_shared(text, folder, name, allow, outputs):
    key = circuit_key(text, outputs)
    store = SHARED_DECKS / key
    SHARED_DECKS.mkdir(parents=True, exist_ok=True)
    with open(SHARED_DECKS / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not (store / "complete").exists():
            output = run(text, folder, name, allow)
            store.mkdir(exist_ok=True)
            shutil.copyfile(folder / f"{name}.log", store / "log")
            for index, output_name in enumerate(outputs):
                shutil.copyfile(folder / output_name, store / f"output{index}")
            (store / "complete").write_text(str(folder / f"{name}.sp") + "\n")
            return output
    (folder / f"{name}.sp").write_text(text)
    shutil.copyfile(store / "log", folder / f"{name}.log")
    for index, output_name in enumerate(outputs):
        shutil.copyfile(store / f"output{index}", folder / output_name)
    print(f"# {folder / name}.sp: the same circuit as {(store / 'complete').read_text().strip()}, "
          "whose results it takes", flush=True)
    return (folder / f"{name}.log").read_text(errors="replace")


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
