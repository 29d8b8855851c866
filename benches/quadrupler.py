import resource
import sys

import numpy as np

import measure
import quadrupler_measure as qm
import spice
from measure import MeasurementError
from quadrupler_converge import (DEFAULT_CODES, EDGES, MEASURE_CYCLES, READING_ERROR,
                                 SETTLE_CYCLES, Run, fit, mean_periods, rtl_converge, show,
                                 steady_schedule, sweep_cycles, sweep_schedule,
                                 transistor_passes)

PASSES = 2
COLD = -40


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    return spice.cpu_minutes() + (own.ru_utime + own.ru_stime) / 60.0


def observed_edges(run):
    return run.edge_count(SETTLE_CYCLES, run.cycles - SETTLE_CYCLES)


def main():
    env = spice.environment()
    duty = env["ref_duty"]
    folder = env["dir"]
    error = np.array(READING_ERROR.get(env["corner"], (0.0,) * 4))
    edges = []

    # edge count and cpu time are printed even when a later step fails
    try:
        # slow and cold from the defaults first, so a lost edge there is always reported
        if env["corner"] == "slow":
            cold = Run(env, duty, steady_schedule(DEFAULT_CODES), folder, "cold", temp=COLD)
            measure.report("edges_per_period_cold", observed_edges(cold))
            measure.report("shortest_interval_cold_ps",
                           cold.shortest_x2(SETTLE_CYCLES, MEASURE_CYCLES) * 1e12)

        # code sweep, with the register defaults first
        sweep = Run(env, duty, sweep_schedule(DEFAULT_CODES), folder, "sweep")
        edges.append(sweep.edge_count(SETTLE_CYCLES, MEASURE_CYCLES))
        measure.report("mosfets", sweep.mosfets)
        measure.report("shortest_interval_ps", sweep.shortest_x2(SETTLE_CYCLES, MEASURE_CYCLES) * 1e12)
        before = mean_periods(sweep, "register defaults")
        show("register defaults", DEFAULT_CODES, before)
        fitted = fit(sweep, sweep_cycles())
        steps = np.array([fitted[name]["step"] for name in EDGES])
        for name in EDGES:
            print(f"# {name}: offset {fitted[name]['offset'] * 1e12:.1f} ps, step "
                  f"{fitted[name]['step'] * 1e12:.4f} ps, on to ref_x4 "
                  f"{fitted[name]['path'] * 1e12:.1f} ps")
        measure.report("spread_before_ps", qm.spread_of(before) * 1e12)
        measure.report("step_ps", float(np.mean(steps)) * 1e12)

        # dpa rtl on the fitted model
        rtl = rtl_converge(fitted, duty, DEFAULT_CODES, folder / "rtl", error)
        measure.report("converge_us", rtl["converge_us"])
        measure.report("range_exhausted", rtl["range_exhausted"])
        if rtl["converge_us"] < 0 or not rtl["converged"]:
            raise MeasurementError("the dpa did not converge on the fitted model")
        codes = [int(round(c)) for c in rtl["codes"]]
        show("dpa rtl on the model", codes, rtl["model_periods"])

        # transistors at the converged codes, then the fixed-point corrections
        result = transistor_passes(env, duty, codes, steps, error, folder, PASSES, edges)
        periods = result["periods"]
        measure.report("spread_rtl_ps", qm.spread_of(result["first"]) * 1e12)

        # spread at the last codes; then the worst over the dpa's remaining dither, every code
        # up to one step off, and the dither around the fixed point that the last run points to
        measure.report("spread_after_ps", qm.spread_of(periods) * 1e12)
        measure.report("spread_dither_ps", qm.dither_spread(periods, result["steps"]) * 1e12)
        measure.report("spread_fixed_point_ps",
                       qm.fixed_point_spread(periods, result["steps"], result["remaining"]) * 1e12)
    finally:
        if edges:
            measure.report("edges_per_period", min(edges))
        measure.report("cpu_minutes", cpu_minutes())
    return 0 if min(edges) == 4 else 1


if __name__ == "__main__":
    sys.exit(main())
