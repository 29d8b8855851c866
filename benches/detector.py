import resource
import sys
from pathlib import Path

import numpy as np

import detector_measure as dm
import detector_replay as dr
import detector_cosim
import detector_step
import measure
import spice
from measure import MeasurementError
from quadrupler_converge import (DEFAULT_CODES, READING_ERROR, Run, fit, rise_time, rtl_converge,
                                 sweep_cycles, sweep_schedule)

# logic cycles of a read: reset, the move to the read state, four reads of twelve, the last
# decision
READ_CYCLES = 52
# two cycles of reset, then twelve on T0, judged at the next clk_logic edge, and one spare
FIRST_READ_CYCLES = 16
SWEEP_STEPS = (-3, -2, -1, 0, 1, 2, 3)
PLACEMENTS = np.arange(0.0, 2.01e-9, 0.25e-9)
PLACEMENT_MARGIN = 2
FIRST_CLOCK = 0.5e-9
# the sampler arms about 1 ns after clk_logic rises
ARM_DELAY = 1.0e-9
REPLAY_CELLS = ("clock_regulator", "dtc_bias", "period_detector")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def quadrupler_cycle(run, reference):
    """Edges of one reference cycle of a transistor quadrupler run, and where its
    clk_logic would rise."""
    w = run.wave
    t = w["time"]
    level = run.supply
    records = {name: dm.edges_with_rates(t, w[f"v({name})"], 0.0, level)
               for name in ("ref_x4", "qa", "qb")}
    cycle = dm.one_cycle(records["ref_x4"], records["qa"], records["qb"], dr.REF_PERIOD,
                         rise_time(reference))
    buffered = measure.crossings(t, w["v(ref_buf)"], level / 2, "rise")
    before = buffered[(buffered < cycle[0]) & (buffered > cycle[0] - dr.REF_PERIOD)]
    if before.size != 1:
        raise MeasurementError("no ref_buf edge in the reference period before the A edge")
    advance = cycle[0] - before[0] - dr.DIVIDER_DELAY
    return cycle, level, advance


def replay_run(env, folder, name, replay, cycles, lines, phases=None):
    stop = replay.stop(cycles, phases)
    body = dr.detector_body(replay.sources(cycles, phases), lines, stop, f"{name}.dat")
    text = spice.deck(env, "period detector on replayed quadrupler edges", body,
                      include=("period_detector",))
    spice.run(text, folder, name)
    wave = measure.load(Path(folder) / f"{name}.dat")
    cells = Path(env["netlist"]).read_text() + (spice.CIRCUITS / "period_detector.cir").read_text()
    count = sum(spice.mosfets(cells, cell) for cell in REPLAY_CELLS)
    return wave, count


def decisions(wave, clocks, level):
    """Codes and selects applied in each logic cycle, and the early level judged at the
    next clk_logic edge. The select lines change on the falling clk_logic edge before their
    cycle and the code lines on its rising edge, so both are read at the arm."""
    applied = clocks[:-1] + ARM_DELAY
    selects, codes = dr.codes_from_wave(wave, applied, level)
    early = dm.sampled(wave["time"], wave["v(early)"], clocks[1:], level / 2)
    return selects, codes, early


def read_periods(env, folder, name, replay, level, cycles=READ_CYCLES, wanted=(0, 1, 2, 3)):
    """Readings by the dpa rtl's successive-approximation search in d_cosim, which reads T0
    to T3 in turn; FIRST_READ_CYCLES is enough for T0 alone."""
    vvp = detector_cosim.build(Path(folder) / name)
    release = replay.clock_rise(1) + 1.0e-9
    lines = (f"vreset rst_n 0 pwl(0 0 {release:.6g} 0 {release + 50e-12:.6g} {level:.4g})\n"
             + detector_cosim.spice(vvp, level))
    wave, count = replay_run(env, folder, name, replay, cycles, lines)
    clocks = np.array([replay.clock_rise(k) for k in range(cycles + 1)])
    selects, codes, early = decisions(wave, clocks, level)
    counts, latest = dr.activity(wave, clocks, level)
    return dm.sar_readings(selects, codes, early, wanted), counts[2:], latest[2:].max(), count


def checks(replay, readings):
    """Code sweeps around each reading, then start edges placed 0 to 2 ns after clk_logic."""
    schedule, phases, groups = [(0, int(readings[0]))], [0.0], []
    for period in range(4):
        for offset in SWEEP_STEPS:
            groups.append(("sweep", period, offset, len(schedule)))
            schedule.append((period, int(readings[period]) + offset))
            phases.append(0.0)
    # each placement delays clk_logic so that the chosen period starts that long after it;
    # the delays only grow, so no logic cycle is cut short before its measurement ends
    cases = []
    for index, placement in enumerate(PLACEMENTS):
        period = index % 4
        edge = replay.edge_time(period, 0) - replay.clock_rise(0)
        cases.append(((edge - placement) % dr.REF_PERIOD, period, placement))
    for phase, period, placement in sorted(cases):
        for offset in (-PLACEMENT_MARGIN, PLACEMENT_MARGIN):
            groups.append(("placement", period, offset, len(schedule)))
            schedule.append((period, int(readings[period]) + offset))
            phases.append(phase)
    schedule.append(schedule[-1])
    phases.append(phases[-1])
    return schedule, phases, groups


def main():
    env = spice.environment()
    duty = env["ref_duty"]
    folder = env["dir"]
    figures = {}
    try:
        # transistor quadrupler at the register defaults, then at the codes the dpa reaches
        sweep = Run(env, duty, sweep_schedule(DEFAULT_CODES), folder, "quadrupler_defaults")
        fitted = fit(sweep, sweep_cycles())
        error = np.array(READING_ERROR.get(env["corner"], (0.0,) * 4))
        rtl = rtl_converge(fitted, duty, DEFAULT_CODES, Path(folder) / "rtl", error)
        # a dpa that has not converged still leaves codes near equal periods, which serve,
        # but codes that reached an end of the range lose ref_x4 edges
        figures["dpa_converged"] = int(rtl["converged"])
        figures["dpa_range_exhausted"] = int(rtl["range_exhausted"])
        codes = [int(round(c)) for c in rtl["codes"]]
        print("# converged codes " + " ".join(map(str, codes)))

        sets = {}
        for label in ("before", "after"):
            if label == "before":
                run, reference = sweep, 3
            elif rtl["range_exhausted"]:
                break
            else:
                run = Run(env, duty, [tuple(codes)] * 3, folder, "quadrupler_converged")
                reference = 1
            cycle, level, advance = quadrupler_cycle(run, reference)
            replay = dr.Replay(cycle, level, advance + FIRST_CLOCK, advance)
            readings, counts, latest, count = read_periods(env, folder, f"read_{label}", replay,
                                                           level)
            print(f"# {label}: periods ps " + " ".join(f"{p * 1e12:.2f}" for p in replay.periods)
                  + ", readings " + " ".join(str(r) for r in readings), flush=True)
            if np.any(counts != 1):
                raise MeasurementError(f"{label}: a logic cycle without exactly one measurement")
            sets[label] = (replay, readings, level)
            figures["mosfets"] = count
            figures["latest_end_ns"] = max(figures.get("latest_end_ns", 0.0), latest * 1e9)
            setup, hold = dm.decode_margins(cycle[1], cycle[3], dr.REF_PERIOD, allow_negative=True)
            figures["decode_setup_ps"] = min(figures.get("decode_setup_ps", np.inf), setup * 1e12)
            figures["decode_hold_ps"] = min(figures.get("decode_hold_ps", np.inf), hold * 1e12)
            if setup <= 0 or hold <= 0:
                raise MeasurementError(f"{label}: a ref_x4 falling edge lies outside its state")

        # the step is the detector dtc's own, from its delays at codes around the readings in a
        # short deck at this corner, and never fitted to the replayed periods
        step, step_codes, step_delays = detector_step.measure_step(
            env, folder, [sets[k][1] for k in sets], sets["before"][2])
        print("# detector dtc delays ps at codes " + " ".join(
            f"{c}:{d * 1e12:.2f}" for c, d in zip(step_codes, step_delays)), flush=True)
        figures["step_ps"] = step * 1e12
        errors, worst = dm.monitor_errors({k: sets[k][1] for k in sets},
                                          {k: sets[k][0].periods for k in sets}, step)
        for label in worst:
            print(f"# {label}: reading errors ps " + " ".join(f"{e * 1e12:.2f}" for e in errors[label]),
                  flush=True)
        for label in worst:
            figures[f"monitor_error_{label}_ps"] = worst[label] * 1e12
        if "after" not in worst:
            raise MeasurementError("the dpa ran out of code range at this corner, so there are "
                                   "no converged codes to read after dpa")
        for period in range(4):
            figures[f"reading_error_T{period}_ps"] = errors["after"][period] * 1e12
        figures["monitor_error_ps"] = max(worst.values()) * 1e12

        # sweeps and start-edge placements at the converged codes
        replay, readings, level = sets["after"]
        schedule, phases, groups = checks(replay, readings)
        lines = dr.scripted_lines(schedule, replay, phases, level)
        wave, _ = replay_run(env, folder, "checks", replay, len(schedule), lines, phases)
        clocks = np.array([replay.clock_rise(k, phases[min(k, len(phases) - 1)])
                           for k in range(len(schedule) + 1)])
        selects, applied, early = decisions(wave, clocks, level)
        if list(applied) != [c for _, c in schedule] or list(selects) != [s for s, _ in schedule]:
            raise MeasurementError("the lines do not carry the scheduled codes")
        widths = []
        for period in range(4):
            cycles = [g[3] for g in groups if g[0] == "sweep" and g[1] == period]
            widths.append(dm.flip_width(applied[cycles], early[cycles]))
        figures["flip_width_steps"] = max(widths)

        # a placement reads correctly when the code below the reading is early and the code
        # above it late
        placed = [g for g in groups if g[0] == "placement"]
        figures["start_edge_cases"] = sum(int(early[low[3]] == 1 and early[high[3]] == 0)
                                          for low, high in zip(placed[0::2], placed[1::2]))
        figures["start_edge_cases_tried"] = len(PLACEMENTS)
    finally:
        for name, value in figures.items():
            measure.report(name, value)
        measure.report("cpu_minutes", cpu_seconds() / 60.0)
    return 0


if __name__ == "__main__":
    sys.exit(main())
