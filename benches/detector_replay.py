import numpy as np

import dpa_cosim
import measure
from measure import MeasurementError

REF_PERIOD = 6.4e-9
LOGIC_PERIOD = 2 * REF_PERIOD
LINES = 23

# the ref_buffer's divide-by-2 delay from ref_buf rising to clk_logic, an estimate
DIVIDER_DELAY = 80e-12
CLOCK_EDGE = 40e-12
LINE_DELAY = 50e-12
LINE_EDGE = 40e-12
SOURCE_OHMS = 50


def ramp_points(edges, level, initial):
    """PWL points of a signal from (mid time, 10 to 90 % duration, rising) edges."""
    points = [(0.0, level * initial)]
    state = initial
    for middle, duration, rising in sorted(edges):
        if bool(rising) == bool(state):
            raise MeasurementError(f"two edges of one direction at {middle:.4g} s")
        full = duration / 0.8
        start, stop = middle - full / 2, middle + full / 2
        if start <= points[-1][0]:
            raise MeasurementError(f"edges overlap at {middle:.4g} s")
        points += [(start, level * state), (stop, level * (1 - state))]
        state = 1 - state
    return points


def pwl_text(points):
    return " ".join(f"{t:.12g} {v:.6g}" for t, v in points)


class Replay:
    """A measured reference cycle of ref_x4, qa and qb repeated with its own period.

    first is the time of the first replayed A edge. clk_logic rises every second
    reference period, the given placement before the A edge of that reference period as
    the ref_buffer's divider would put it; phases moves single logic cycles."""

    def __init__(self, cycle, level, first, clock_advance):
        start, times, periods, edges = cycle
        self.times = np.asarray(times, dtype=float)
        self.periods = np.asarray(periods, dtype=float)
        self.edges = edges
        self.level = level
        self.first = first
        self.clock_advance = clock_advance
        if not 0 < clock_advance < REF_PERIOD:
            raise MeasurementError("clk_logic must lead the A edge by under a reference period")

    def clock_rise(self, cycle, phase=0.0):
        return self.first - self.clock_advance + cycle * LOGIC_PERIOD + phase

    def edge_time(self, period, cycle_of_reference):
        """Rising ref_x4 edge that starts a period in a given reference cycle."""
        return self.first + cycle_of_reference * REF_PERIOD + self.times[period]

    def sources(self, cycles, phases=None):
        """ref_x4, qa, qb and clk_logic sources through 50 ohm, for a number of logic cycles."""
        phases = [0.0] * cycles if phases is None else list(phases)
        if len(phases) != cycles:
            raise MeasurementError("one phase a logic cycle")
        references = 2 * cycles + 2
        text = []
        for name in ("ref_x4", "qa", "qb"):
            listed = [(self.first + n * REF_PERIOD + t, d, r)
                      for n in range(-1, references) for t, d, r in self.edges[name]]
            listed = sorted(e for e in listed if e[0] > 0.2e-9)
            initial = 0 if listed[0][2] else 1
            points = ramp_points(listed, self.level, initial)
            text.append(f"v{name}_source {name}_source 0 pwl({pwl_text(points)})")
            text.append(f"r{name}_source {name}_source {name} {SOURCE_OHMS}")
        clock = []
        for cycle in range(cycles + 1):
            rise = self.clock_rise(cycle, phases[min(cycle, cycles - 1)])
            clock += [(rise, CLOCK_EDGE * 0.8, True), (rise + REF_PERIOD, CLOCK_EDGE * 0.8, False)]
        if any(b[0] <= a[0] for a, b in zip(clock[:-1], clock[1:])):
            raise MeasurementError("clk_logic phases overlap")
        text.append(f"vclk_source clk_source 0 pwl({pwl_text(ramp_points(clock, self.level, 0))})")
        text.append(f"rclk_source clk_source clk_logic {SOURCE_OHMS}")
        return "\n".join(text) + "\n"

    def stop(self, cycles, phases=None):
        last = 0.0 if phases is None else phases[-1]
        return self.clock_rise(cycles, last) + 0.5e-9


def scripted_lines(schedule, replay, phases, level):
    """sel0, sel1 and d0..d22 drivers for a schedule of (select, code), one per logic cycle.

    As from the logic's flip-flops, the code lines change 50 ps after the rising clk_logic edge
    of their cycle and the select lines 50 ps after the falling edge before it."""
    text = []
    values = {"sel0": [s & 1 for s, _ in schedule], "sel1": [(s >> 1) & 1 for s, _ in schedule]}
    for line, bits in enumerate(zip(*[dpa_cosim.lines_from_code(int(c)) for _, c in schedule])):
        values[f"d{line}"] = list(bits)
    for net, bits in values.items():
        points = [(0.0, level * bits[0])]
        for cycle in range(1, len(bits)):
            if bits[cycle] == bits[cycle - 1]:
                continue
            if net.startswith("sel"):
                when = replay.clock_rise(cycle - 1, phases[cycle - 1]) + REF_PERIOD + LINE_DELAY
            else:
                when = replay.clock_rise(cycle, phases[cycle]) + LINE_DELAY
            points += [(when, level * bits[cycle - 1]), (when + LINE_EDGE, level * bits[cycle])]
        text.append(f"v{net} {net} 0 pwl({pwl_text(points)})")
    return "\n".join(text) + "\n"


def detector_body(sources, lines, stop, data, step=100e-12):
    """The transistor period detector on its regulator and bias, driven by the sources."""
    ports = " ".join(f"d{k}" for k in range(LINES))
    return f"""
vsupply supply 0 {{vdd}}
rgrid supply vdd 0.2
xregulator vdd vdd_clk 0 clock_regulator
xbias bias vdd_clk 0 dtc_bias
xdetector ref_x4 qa qb sel0 sel1 clk_logic early bias {ports} vdd_clk vdd 0 period_detector

{sources}
{lines}
* ngspice lowers trtol to 1 by itself in a deck with d_cosim, so the scripted decks set it too.
* At the default of 7 the detector dtc's delay moved by about a step between decks, and the
* code sweeps no longer met the readings.
.option reltol=1e-4 trtol=1
.control
set num_threads=1
save v(ref_x4) v(clk_logic) v(early) v(xdetector.start) v(xdetector.dtc_out) v(vdd_clk) v(sel0) v(sel1) {" ".join(f"v(d{k})" for k in range(LINES))}
tran 1p {stop:.6g} 0 {step:.6g}
set wr_vecnames
set wr_singlescale
wrdata {data} v(ref_x4) v(clk_logic) v(early) v(xdetector.start) v(xdetector.dtc_out) v(vdd_clk) v(sel0) v(sel1) {" ".join(f"v(d{k})" for k in range(LINES))}
.endc
"""


def codes_from_wave(wave, times, level):
    """Detector codes and selects on the lines at the given times."""
    t = wave["time"]
    bits = {}
    for net in ["sel0", "sel1"] + [f"d{k}" for k in range(LINES)]:
        bits[net] = (np.interp(times, t, wave[f"v({net})"]) > level / 2).astype(int)
    selects = bits["sel0"] + 2 * bits["sel1"]
    codes = []
    for index in range(len(times)):
        codes.append(dpa_cosim.code_from_lines([int(bits[f"d{k}"][index]) for k in range(LINES)]))
    return selects, np.array(codes)


def activity(wave, clocks, level):
    """For each logic cycle, the number of start pulses that begin in it and the time after
    its clk_logic edge at which the last start pulse or dtc output pulse ends."""
    t = wave["time"]
    rises = measure.crossings(t, wave["v(xdetector.start)"], level / 2, "rise")
    ends = np.sort(np.concatenate([
        measure.crossings(t, wave["v(xdetector.start)"], level / 2, "fall"),
        measure.crossings(t, wave["v(xdetector.dtc_out)"], level / 2, "fall")]))
    counts, latest = [], []
    for begin, end in zip(clocks[:-1], clocks[1:]):
        counts.append(measure.edges_between(rises, begin, end).size)
        inside = measure.edges_between(ends, begin, end)
        latest.append(float(inside.max() - begin) if inside.size else 0.0)
    return np.array(counts), np.array(latest)
