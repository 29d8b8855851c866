import sys
from pathlib import Path

import numpy as np

import detector_measure as dm
import detector_replay as dr
import measure
import spice
from measure import MeasurementError

# synthetic quadrupler cycle with the edge rates and delays of the transistor quadrupler at
# typical: four periods near 1.6 ns, 107 ps ref_x4 edges, 0.47 ns pulses, and qa or qb edges
# 0.4 ns ahead of the ref_x4 edge they launch
PERIODS = np.array([1.62e-9, 1.58e-9, 1.61e-9, 1.59e-9])
X4_EDGE = 107e-12
X4_WIDTH = 0.466e-9
Q_EDGE = 110e-12
LAUNCH = 0.4e-9
SELECT = 1
DTC_EDGE = 30e-12

# the decision must be taken this long after the sampling edge so that start is clear
# before ref_x4 falls at the fast corner
AVAILABLE = 0.25e-9
ROUNDS = 6
POINTS = 10


def synthetic_cycle():
    times = np.concatenate(([0.0], np.cumsum(PERIODS[:3])))
    edges = {"ref_x4": [], "qa": [], "qb": []}
    for index, time in enumerate(times):
        edges["ref_x4"] += [(time, X4_EDGE, True), (time + X4_WIDTH, X4_EDGE, False)]
        (edges["qa"] if index in (0, 2) else edges["qb"]).append(
            (time - LAUNCH, Q_EDGE, index in (0, 1)))
    return 0.0, times, PERIODS, edges


def run(env, folder, name, replay, offsets, level):
    """One transient with the dtc output rising the given offsets after the sampling edges."""
    cycles = len(offsets) + 1
    sampling = [replay.edge_time((SELECT + 1) % 4, 2 * k) for k in range(cycles)]
    dtc = [(0.0, 0.0)]
    for k, offset in enumerate([offsets[0]] + list(offsets)):
        rise = sampling[k] + offset
        dtc += [(rise - DTC_EDGE / 1.6, 0.0), (rise + DTC_EDGE / 1.6, level),
                (rise + 0.8e-9, level), (rise + 0.8e-9 + DTC_EDGE, 0.0)]
    sources = replay.sources(cycles)
    body = f"""
* a 1e12 ohm shunt on every node keeps the operating-point search of the regulator's
* high-impedance filter nodes from a singular matrix; at slow and cold without it the search
* failed and the transient began with vdd_clk at 0.74 V
.option rshunt=1e12

vsupply supply 0 {{vdd}}
rgrid supply vdd 0.2
xregulator vdd vdd_clk 0 clock_regulator
xsampler ref_x4 qa qb sel0 sel1 clk_logic start dtc_out early vdd_clk vdd 0 detector_sampler
cdtc_input start 0 10f
vsel0 sel0 0 {level * (SELECT & 1):.4g}
vsel1 sel1 0 {level * (SELECT >> 1):.4g}
vdtc dtc_source 0 pwl({dr.pwl_text(dtc)})
rdtc dtc_source dtc_out 50
{sources}
.option reltol=1e-4
.control
set num_threads=1
tran 1p {replay.stop(cycles):.6g} 0 20p
set wr_vecnames
set wr_singlescale
wrdata {name}.dat v(ref_x4) v(early) v(xsampler.early_low) v(xsampler.late_low)
.endc
"""
    spice.run(spice.deck(env, "sampler window", body), folder, name)
    wave = measure.load(Path(folder) / f"{name}.dat")
    t = wave["time"]
    clocks = np.array([replay.clock_rise(k) for k in range(cycles + 1)])
    decisions = dm.sampled(t, wave["v(early)"], clocks[1:], level / 2)[1:]
    resolve = []
    for k in range(1, cycles):
        keep = (t > sampling[k] - 0.1e-9) & (t < sampling[k] + 0.6e-9)
        crossing = measure.crossings(t[keep], wave["v(ref_x4)"][keep], level / 2, "rise")
        split = np.abs(wave["v(xsampler.early_low)"][keep] - wave["v(xsampler.late_low)"][keep])
        after = np.nonzero((split > level / 2) & (t[keep] > crossing[0]))[0]
        resolve.append(t[keep][after[0]] - crossing[0] if after.size else np.inf)
    return decisions, np.array(resolve)


def window(points, flip):
    """Offsets over which the resolution time exceeds what is available, from a fit of
    resolution time against the log of the distance to the flip point."""
    offsets = np.array([p[0] for p in points])
    times = np.array([p[1] for p in points])
    distance = np.abs(offsets - flip)
    keep = (distance > 0) & (distance < 2e-12) & np.isfinite(times)
    if keep.sum() < 4:
        raise MeasurementError("too few points near the flip for a fit")
    slope, intercept = np.polyfit(np.log(distance[keep]), times[keep], 1)
    tau = -slope
    if not tau > 0:
        raise MeasurementError("resolution time does not grow toward the flip point")
    return 2.0 * np.exp((intercept - AVAILABLE) / tau), tau


def main():
    env = spice.environment()
    folder = env["dir"]
    level = 0.87 * env["vdd"]
    replay = dr.Replay(synthetic_cycle(), level, 2.0e-9, 1.0e-9)
    low, high = -50e-12, 350e-12
    points = []
    for round_number in range(ROUNDS):
        offsets = np.linspace(low, high, POINTS)
        decisions, resolve = run(env, folder, f"window{round_number}", replay, offsets, level)
        points += list(zip(offsets, resolve))
        early = np.nonzero(decisions == 1)[0]
        late = np.nonzero(decisions == 0)[0]
        if not early.size or not late.size or early.max() > late.min():
            raise MeasurementError("the decision does not flip once across the offsets")
        low, high = offsets[early.max()], offsets[late.min()]
        print(f"# round {round_number}: flip between {low * 1e12:.6f} and {high * 1e12:.6f} ps")
    flip = 0.5 * (low + high)
    width, tau = window(points, flip)
    measure.report("flip_offset_ps", flip * 1e12)
    measure.report("sampler_tau_ps", tau * 1e12)
    measure.report("metastability_window_ps", width * 1e12)
    return 0


if __name__ == "__main__":
    sys.exit(main())
