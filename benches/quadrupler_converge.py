import subprocess
from pathlib import Path

import numpy as np

import measure
import quadrupler_measure as qm
import spice
from measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
REF_PERIOD = 6.4e-9
FIRST_EDGE = 1.0e-9
PAD_EDGE = 150e-12
LINE_EDGE = 50e-12
SETTLE_CYCLES = 2
MEASURE_CYCLES = 4
EDGES = qm.NAMES

# register defaults (A rise, B rise, A fall, B fall), B - A 1420 steps, 1.14 ns at typical; the
# dpa's start read replaces them, so they only have to give four ref_x4 edges for that read. B
# stays low enough for its ramps to end 0.2 ns before ref_buf's opposite edge at slow and 44 %
DEFAULT_CODES = (220, 1640, 220, 1640)

# the code sweep moves all four codes down together, because at slow the B ramps have no room
# above the defaults, and A at 220 leaves 4 steps at the bottom. Each sweep cycle sits between two
# cycles at the defaults, from which fit takes the drift of the delays out
SWEEP = (-72, 0, -144, 0, -216, 0)

# per-period reading error of the period detector at each corner, in seconds; zero
# until the detector bench measures it
READING_ERROR = {"tt": (0.0, 0.0, 0.0, 0.0), "slow": (0.0, 0.0, 0.0, 0.0),
                 "fast": (0.0, 0.0, 0.0, 0.0)}

RTL = ("rtl/dtc_code.sv", "rtl/edge_codes.sv", "rtl/dpa.sv", "model/quadrupler.sv", "model/period_detector.sv",
       "tb/quadrupler_converge_tb.sv")

# ref_x4 drives the pfd input inverter and the detector sampler's clock inputs, about
# 12 um of gate, and qa, qb drive the sampler's match gates; plain capacitors stand in
BODY = """
* a 1e12 ohm shunt on every node keeps the operating-point search of the regulator's
* high-impedance filter nodes from a singular matrix; it is negligible over nanoseconds
.option rshunt=1e12

vsupply supply 0 {vdd}
rgrid supply vdd 0.2
xregulator vdd vdd_clk 0 clock_regulator

vpad pad 0 pulse(0 {vdd} {first} {pad_edge} {pad_edge} {width} {period})
rsource pad ref 50
xbuffer ref ref_buf clk_logic vdd_clk 0 ref_buffer
clogic clk_logic 0 10f

xbias bias vdd_clk 0 dtc_bias
xquadrupler ref_buf ref_x4 qa qb bias {lines} vdd_clk 0 quadrupler
cnext ref_x4 0 15f
cwire ref_x4 0 10f
csampler_a qa 0 3f
csampler_b qb 0 3f

{sources}

* the dtc latch is bistable, and the operating point can leave it midway with its current source
* nearly off; the first edge then kicks the shared bias, which takes about 100 ns to recover.
* ref_buf and ref_x2 start low, so every dtc output starts low
{latches}

.control
set num_threads=1
save v(pad) v(ref_buf) v(qa) v(qb) v(ref_x4) v(xquadrupler.ref_x2) v(vdd_clk)
tran {step} {stop} 0 {step}
set wr_vecnames
set wr_singlescale
wrdata {data} v(pad) v(ref_buf) v(qa) v(qb) v(ref_x4) v(xquadrupler.ref_x2) v(vdd_clk)
.endc
"""

PARENTS = ("doubler_calibrated", "doubler_fixed", "quadrupler")
TOP_CELLS = ("clock_regulator", "ref_buffer", "dtc_bias", "quadrupler")
PREFIX = {"a_rise": "ar", "b_rise": "br", "a_fall": "af", "b_fall": "bf"}
LATCHES = ("xquadrupler.xcalibrated.xdtc_a", "xquadrupler.xcalibrated.xdtc_b",
           "xquadrupler.xfixed.xdtc")


def line_bits(code):
    if not 0 <= code <= 4095:
        raise ValueError(f"code {code} outside 0 to 4095")
    return [(code >> k) & 1 for k in range(8)] + [int((code >> 8) > k) for k in range(15)]


def rise_time(cycle):
    return FIRST_EDGE + PAD_EDGE / 2 + cycle * REF_PERIOD


def fall_time(cycle, duty):
    return rise_time(cycle) + duty * REF_PERIOD


def code_sources(schedule, duty):
    """Line drivers standing in for the code retiming flops.

    Rise lines for cycle k switch 0.5 ns after the pad falls in cycle k - 1 and fall lines
    0.5 ns after the pad rises in cycle k, each while its ramp is idle."""
    sources = []
    for name in EDGES:
        prefix = PREFIX[name]
        index = EDGES.index(name)
        rising = name.endswith("rise")
        bits = [line_bits(int(codes[index])) for codes in schedule]
        for line in range(23):
            levels = [b[line] for b in bits]
            node = f"{prefix}{line}"
            if all(level == levels[0] for level in levels):
                sources.append(f"b{node} {node} 0 v=v(vdd_clk)*{levels[0]}")
                continue
            points = [(0.0, levels[0])]
            for cycle in range(1, len(schedule)):
                if levels[cycle] == levels[cycle - 1]:
                    continue
                when = fall_time(cycle - 1, duty) if rising else rise_time(cycle)
                when += 0.5e-9
                points += [(when, levels[cycle - 1]), (when + LINE_EDGE, levels[cycle])]
            pwl = " ".join(f"{t:.6g} {v}" for t, v in points)
            sources.append(f"vctl_{node} ctl_{node} 0 pwl({pwl})")
            sources.append(f"b{node} {node} 0 v=v(vdd_clk)*v(ctl_{node})")
    return "\n".join(sources)


def latch_lines(supply):
    """Initial state of the dtc latches for inputs that start low."""
    pairs = [f"v({path}.q)=0 v({path}.qb)={supply:.4g}" for path in LATCHES]
    return ".ic " + " ".join(pairs)


def code_ports():
    return " ".join(f"{PREFIX[name]}{k}" for name in ("a_rise", "a_fall", "b_rise", "b_fall")
                    for k in range(23))


class Run:
    """One transient of the transistor quadrupler under a code schedule, measured."""

    def __init__(self, env, duty, schedule, folder, name, temp=None, step=10e-12):
        self.duty = duty
        self.schedule = [tuple(int(c) for c in codes) for codes in schedule]
        self.cycles = len(schedule)
        stop = rise_time(self.cycles) + 2.0e-9
        data = f"{name}.dat"
        body = BODY.format(
            vdd="{vdd}", first=f"{FIRST_EDGE:.6g}", pad_edge=f"{PAD_EDGE:.6g}",
            width=f"{duty * REF_PERIOD - PAD_EDGE:.6g}", period=f"{REF_PERIOD:.6g}",
            lines=code_ports(), sources=code_sources(self.schedule, duty),
            latches=latch_lines(0.87 * env["vdd"]),
            step=f"{step:.6g}", stop=f"{stop:.6g}", data=data)
        text = spice.deck(env, "quadrupler transient", body,
                          include=PARENTS,
                          temp=temp)
        parents = "".join((spice.CIRCUITS / f"{cell}.cir").read_text() for cell in PARENTS)
        cells = Path(env["netlist"]).read_text() + parents
        self.mosfets = sum(spice.mosfets(cells, cell) for cell in TOP_CELLS)
        spice.run(text, folder, name)
        self.wave = measure.load(Path(folder) / data)
        self._measure()

    def _measure(self):
        w = self.wave
        t = w["time"]
        supply = float(np.mean(w["v(vdd_clk)"][t > rise_time(SETTLE_CYCLES)]))
        half = supply / 2.0
        self.supply = supply
        self.qa_rise = measure.crossings(t, w["v(qa)"], half, "rise")
        self.qa_fall = measure.crossings(t, w["v(qa)"], half, "fall")
        self.qb_rise = measure.crossings(t, w["v(qb)"], half, "rise")
        self.qb_fall = measure.crossings(t, w["v(qb)"], half, "fall")
        self.x2_rise = measure.crossings(t, w["v(xquadrupler.ref_x2)"], half, "rise")
        self.x2_fall = measure.crossings(t, w["v(xquadrupler.ref_x2)"], half, "fall")
        x4 = measure.crossings(t, w["v(ref_x4)"], half, "rise")
        self.x4 = x4[x4 < t[-1] - 0.2e-9]
        probe = self.x4 + 0.1e-9
        self.labels = qm.label_edges(qm.level(t, w["v(qa)"], probe, half),
                                     qm.level(t, w["v(qb)"], probe, half))

        # each edge's delay from its pad edge, and its path on to ref_x4
        self.delay = {name: np.full(self.cycles, np.nan) for name in EDGES}
        self.path = {name: np.full(self.cycles, np.nan) for name in EDGES}
        sources = {"a_rise": self.qa_rise, "b_rise": self.qb_rise, "a_fall": self.qa_fall,
                   "b_fall": self.qb_fall}
        for cycle in range(self.cycles):
            for index, name in enumerate(EDGES):
                start = rise_time(cycle) if name.endswith("rise") else fall_time(cycle, self.duty)
                found = measure.edges_between(sources[name], start, start + REF_PERIOD)
                if found.size != 1:
                    continue
                self.delay[name][cycle] = found[0] - start
                after = self.x4[(self.x4 > found[0]) & (self.labels == index)]
                if after.size and after[0] - found[0] < 1.0e-9:
                    self.path[name][cycle] = after[0] - found[0]

    def edge_delays(self, first, count):
        """Mean delay from each pad edge to the ref_x4 edge it makes, over the cycles."""
        result = []
        for index, name in enumerate(EDGES):
            values = []
            for cycle in range(first, first + count):
                start = rise_time(cycle) if index < 2 else fall_time(cycle, self.duty)
                found = self.x4[(self.labels == index) & (self.x4 > start)
                                & (self.x4 < start + 0.75 * REF_PERIOD)]
                if found.size != 1:
                    raise MeasurementError(f"{name}: no single ref_x4 edge in cycle {cycle}")
                values.append(found[0] - start)
            result.append(float(np.mean(values)))
        return np.array(result)

    def window(self, first, count):
        return rise_time(first), rise_time(first + count)

    def periods(self, first, count):
        """Four periods of each whole cycle that starts in the window."""
        start, stop = self.window(first, count)
        keep = (self.x4 >= start) & (self.x4 < stop + REF_PERIOD / 2)
        rows = qm.four_periods(self.x4[keep], self.labels[keep])
        starts = self.x4[keep][self.labels[keep] == 0][:len(rows)]
        rows = rows[(starts >= start) & (starts < stop)]
        if len(rows) < count - 1:
            raise MeasurementError(f"only {len(rows)} whole cycles in a window of {count}")
        return rows

    def edge_count(self, first, count):
        reference = np.array([rise_time(cycle) for cycle in range(first, first + count + 1)])
        return qm.edges_per_period(reference, self.x4)

    def shortest_x2(self, first, count):
        start, stop = self.window(first, count)
        return qm.shortest_interval(self.x2_rise, self.x2_fall, start, stop)


def fit(run, cycles):
    """Delay table, offset and step of every edge from the cycles of a code sweep, in seconds.

    A sweep cycle that drops an edge (its ramp outlasting the reference half period) leaves
    that point out; two codes or more must remain. The delays are first taken back to the
    measured cycles' state by the drift of the cycles at the first code."""
    result = {}
    for index, name in enumerate(EDGES):
        codes = np.array([run.schedule[c][index] for c in cycles], dtype=float)
        delays = run.delay[name][list(cycles)]
        paths = run.path[name][list(cycles)]
        kept = ~(np.isnan(delays) | np.isnan(paths))
        if np.unique(codes[kept]).size < 2:
            raise MeasurementError(f"{name}: fewer than two codes of the sweep gave an edge")
        delays = delays - drift(np.array(cycles), codes, delays, kept)
        codes, delays, paths = codes[kept], delays[kept], paths[kept]
        offset, step = qm.fit_line(codes, delays)
        table = [(code, float(np.mean(delays[codes == code]))) for code in np.unique(codes)]

        # the sweep spans about 220 steps, so the ends of the table come from the fitted line,
        # which the model then follows beyond the swept codes instead of the last segment
        if table[0][0] > 0:
            table.insert(0, (0.0, offset))
        if table[-1][0] < 4095:
            table.append((4095.0, offset + 4095 * step))
        result[name] = {"offset": offset, "step": step, "path": float(np.mean(paths)),
                        "table": table}
    return result


def drift(cycles, codes, delays, kept):
    """Drift of the delays in each cycle from their mean over the measured cycles.

    The delays at fixed codes settle over tens of nanoseconds after the start, so the cycles at
    the first code give the drift, taken between the two cycles around each other cycle."""
    reference = kept & (codes == codes[0])
    if np.count_nonzero(reference) < 2:
        raise MeasurementError("fewer than two cycles at the defaults to take the drift from")
    at = np.interp(cycles, cycles[reference], delays[reference])
    measured = (cycles >= SETTLE_CYCLES) & (cycles < SETTLE_CYCLES + MEASURE_CYCLES) & reference
    if not np.any(measured):
        raise MeasurementError("no measured cycle at the defaults")
    return at - np.mean(at[measured])


def rtl_converge(fitted, duty, defaults, folder, reading_error=(0.0, 0.0, 0.0, 0.0)):
    """DPA RTL around the fitted model: edge and detector codes after convergence, time and
    range flag."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "converge.vvp"
    compile_log = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tb"), "-o", str(binary)]
                                 + [str(ROOT / path) for path in RTL],
                                 capture_output=True, text=True)
    if compile_log.returncode != 0 or "error" in compile_log.stderr.lower():
        raise RuntimeError("iverilog failed: " + compile_log.stderr.strip())
    steps = [fitted[name]["step"] for name in EDGES]
    offsets = [fitted[name]["offset"] for name in EDGES]
    arguments = [f"+duty={duty}"]
    for index, name in enumerate(EDGES):
        table = fitted[name]["table"]
        arguments.append(f"+{name}_points={len(table)}")
        for point, (code, delay) in enumerate(table):
            arguments += [f"+{name}_code_{point}={int(code)}",
                          f"+{name}_delay_{point}={delay * 1e9:.6f}"]
        arguments += [f"+path_{name}={fitted[name]['path'] * 1e9:.6f}",
                      f"+default_{name}={int(defaults[index])}",
                      f"+reading_error_{index}={reading_error[index] * 1e9:.6f}"]
    arguments += [f"+detector_offset={np.mean(offsets[:2]) * 1e9:.6f}",
                  f"+detector_step={np.mean(steps) * 1e12:.6f}"]
    result = subprocess.run(["vvp", "-n", str(binary)] + arguments, capture_output=True,
                            text=True, cwd=folder)
    (folder / "converge.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout.lower():
        raise RuntimeError("converge bench failed: " + result.stdout[-500:] + result.stderr[-500:])
    found = spice.values(result.stdout)
    need = (["converge_us", "range_exhausted", "converged", "code_detector"]
            + [f"code_{name}" for name in EDGES])
    missing = [name for name in need if name not in found]
    if missing:
        raise MeasurementError("converge bench printed no " + ", ".join(missing))
    model = [found.get(f"model_period_{index}") for index in range(4)]
    if None in model:
        raise MeasurementError("converge bench printed no model periods")
    return {"codes": [found[f"code_{name}"] for name in EDGES],
            "converge_us": found["converge_us"], "converged": int(found["converged"]),
            "range_exhausted": int(found["range_exhausted"]),
            "detector": int(found["code_detector"]),
            "model_periods": [value * 1e-12 for value in model]}


def sweep_schedule(defaults):
    """Settling and measuring cycles at the defaults, one more so that the last measured
    period ends at the defaults too, then one cycle at each sweep offset."""
    schedule = [tuple(defaults)] * (SETTLE_CYCLES + MEASURE_CYCLES + 1)
    for offset in SWEEP:
        codes = tuple(code + offset for code in defaults)
        if min(codes) < 0 or max(codes) > 4095:
            raise ValueError(f"sweep codes {codes} outside 0 to 4095")
        schedule.append(codes)
    return schedule


def sweep_cycles():
    return list(range(SETTLE_CYCLES, SETTLE_CYCLES + MEASURE_CYCLES + 1 + len(SWEEP)))


def steady_schedule(codes):
    return [tuple(int(round(c)) for c in codes)] * (SETTLE_CYCLES + MEASURE_CYCLES)


def corrected(codes, periods, steps, reading_error):
    moves = qm.correction(periods, steps, reading_error)
    return [int(round(c + m)) for c, m in zip(codes, moves)]


def show(label, codes, periods):
    print(f"# {label}: codes " + " ".join(str(c) for c in codes) + ", periods ps "
          + " ".join(f"{p * 1e12:.2f}" for p in periods), flush=True)


def mean_periods(run, what):
    """Mean of each period over the measured cycles, with every edge in place."""
    count = run.edge_count(SETTLE_CYCLES, MEASURE_CYCLES)
    if count != 4:
        raise MeasurementError(f"{what}: ref_x4 has {count} rising edges in a reference period")
    return run.periods(SETTLE_CYCLES, MEASURE_CYCLES).mean(axis=0)


def transistor_passes(env, duty, codes, steps, error, folder, passes, edges):
    """Transistor runs from the given codes, each followed by a fixed-point correction.

    The first correction uses the swept steps and later ones the local slope between runs.
    Returns the first and last periods, the last codes and the local steps."""
    run = Run(env, duty, steady_schedule(codes), folder, "converged")
    edges.append(run.edge_count(SETTLE_CYCLES, run.cycles - SETTLE_CYCLES))
    periods = mean_periods(run, "converged codes")
    first = periods
    delays = run.edge_delays(SETTLE_CYCLES, MEASURE_CYCLES)
    local = np.asarray(steps, dtype=float)
    for number in range(passes):
        show(f"pass {number}", codes, periods)
        moved = corrected(codes, periods, local, error)
        if moved == list(codes):
            break
        run = Run(env, duty, steady_schedule(moved), folder, f"corrected{number}")
        edges.append(run.edge_count(SETTLE_CYCLES, run.cycles - SETTLE_CYCLES))
        periods = mean_periods(run, f"correction {number + 1}")
        new_delays = run.edge_delays(SETTLE_CYCLES, MEASURE_CYCLES)
        local = qm.secant_steps(codes, delays, moved, new_delays, local)
        codes, delays = moved, new_delays
    show("final", codes, periods)
    remaining = qm.correction(periods, local, error)
    return {"first": first, "periods": periods, "codes": list(codes), "steps": local,
            "remaining": remaining}

