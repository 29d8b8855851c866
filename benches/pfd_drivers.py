import sys

import numpy as np

import div5
import lock
import measure
import pfd_cp_measure as pm
import spice

TUNE_POINTS = (0.45, 0.60, 0.75)
PERIOD = lock.PFD_PERIOD
TANK_HZ = 6.25e9
ALIGNMENT_EDGE = 6e-9
# ref_x2's first edge comes no earlier than this, after the guard's clear pulse
EARLIEST = 0.6e-9
SETTLE_CYCLES = 6
STEP_CYCLES = 3
STEPS_PS = tuple(range(-45, 50, 10))
EDGE = 100e-12
SOURCE_OHMS = 100
CLEAR_END = 0.5e-9

# wires as doubler_fixed and eskquad draw them
DOUBLER_WIRE = "10f"
REF_X4_WIRE = "12f"
FB_WIRE = "10f"


def supplies():
    return """vsupply supply 0 dc {vdd}
rgrid supply vdd 0.2
cgrid vdd 0 100p
xregulator vdd vdd_clk 0 clock_regulator
"""


def reference(rises, stop, level):
    """ref_x2 and its fixed-delay copy into doubler_fixed's xor. ref_x4 rises on every ref_x2
    edge, so rises lists both of ref_x2's edges in turn."""
    rising, falling = rises[0::2], rises[1::2]
    quarter = PERIOD / 2
    return (f"vref_x2 ref_x2_source 0 pwl({lock.pwl(rising, falling, level, EDGE, stop)})\n"
            f"rref_x2 ref_x2_source ref_x2 {SOURCE_OHMS}\n"
            f"vdelayed delayed_source 0 pwl({lock.pwl(rising + quarter, falling + quarter, level, EDGE, stop)})\n"
            f"rdelayed delayed_source delayed {SOURCE_OHMS}\n"
            "xxor ref_x2 delayed ref_x4 vdd_clk 0 xor_gate\n"
            f"cwire_fixed ref_x4 0 {DOUBLER_WIRE}\ncwire_ref_x4 ref_x4 0 {REF_X4_WIRE}\n"
            "* the period detector's only load on ref_x4 is its sampler's clock inverter, whose\n"
            "* input is the same with clk_logic held low\n"
            "xsampler ref_x4 0 0 0 0 0 start 0 early vdd_clk vdd 0 detector_sampler\n")


def feedback():
    """fb from div5 behind div2_cml, whose quadrature output drives the output path's first
    div2_cml, as in eskquad."""
    return (div5.source(TANK_HZ)
            + "xprescaler clkp clkn div2p div2n div2qp div2qn vdd 0 div2_cml\n"
            + "xdivider div2p div2n fb vdd vdd_clk 0 div5\n"
            + "xoutput4 div2qp div2qn div4p div4n div4qp div4qn vdd 0 div2_cml\n"
            + f"cwire_fb fb 0 {FB_WIRE}\n"
            + div5.kick("div2n", 0.3e-9) + div5.kick("div4n", 1.0e-9))


def deck(env, vtune, rises, stop, level, name):
    body = f"""{supplies()}
{reference(rises, stop, level)}
{feedback()}
vclear clear_source 0 pwl(0 0 0.1n 0 0.15n {level:.4f} {CLEAR_END - 50e-12:.6e} {level:.4f} {CLEAR_END:.6e} 0)
rclear clear_source guard_clear {SOURCE_OHMS}
vpump_enable pump_enable 0 {{vdd}}
xpfd fb ref_x4 up upb dn dnb 0 guard_clear guard_tripped pump_enable vdd_clk 0 pfd
xpump up upb dn dnb vtune vdd 0 charge_pump
* vtune held, its current is the pump's
vtune vtune 0 {vtune:.4f}
.option rshunt=1e12
.ic v(xpfd.state_up)={level:.4f} v(xpfd.state_dn)={level:.4f} v(xpfd.reset)=0 v(xpfd.timer)=0 v(guard_tripped)=0
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 2p {stop:.6e} 0 2p
rusage all
wrdata {name}.dat v(ref_x4) v(fb) v(vdd_clk) i(vtune) v(up) v(dn) v(xpump.idle)
.endc
"""
    return spice.deck(env, "pfd and pump with the top level's drivers", body)


def alignment(env, level):
    """fb's first rising edge late enough for ref_x4 to lead it by the sweep's widest offset,
    and the delay from a ref_x2 edge's start to ref_x4's rising edge at the pfd, from a short
    run whose ref_x2 starts late, and vdd_clk's mean level. Both runs start from the same
    operating point, so fb's edges agree until ref_x4 starts."""
    cycles = 4
    rises = ALIGNMENT_EDGE + PERIOD * np.arange(cycles + 2)
    stop = ALIGNMENT_EDGE + cycles * PERIOD
    spice.run(deck(env, 0.6, rises, stop, level, "alignment"), env["dir"], "alignment")
    data = measure.load(env["dir"] / "alignment.dat")
    t = data["time"]
    half = 0.5 * float(np.mean(data["v(vdd_clk)"]))
    reference_edges = measure.edges_between(measure.crossings(t, data["v(ref_x4)"], half, "rise"),
                                            ALIGNMENT_EDGE, stop)
    if reference_edges.size < cycles - 1:
        raise measure.MeasurementError("the alignment run has too few ref_x4 edges")
    delay = float(np.median(reference_edges[:cycles - 1] - rises[:cycles - 1]))
    earliest = EARLIEST + delay + max(STEPS_PS) * 1e-12
    feedback_edges = measure.edges_between(measure.crossings(t, data["v(fb)"], half, "rise"),
                                           earliest, ALIGNMENT_EDGE)
    if feedback_edges.size == 0:
        raise measure.MeasurementError("fb has no rising edge before ref_x4 starts")
    return float(feedback_edges[0]), delay, 2 * half


def swept_rises(first_fb, delay):
    """ref_x2 edge starts that put ref_x4 SETTLE_CYCLES cycles at the first offset, then
    STEP_CYCLES cycles at each offset of STEPS_PS, fb less ref_x4."""
    offsets = [STEPS_PS[0]] * SETTLE_CYCLES + [step for step in STEPS_PS for _ in range(STEP_CYCLES)]
    fb_edges = first_fb + PERIOD * np.arange(len(offsets) + 2)
    offsets = np.array(offsets + [offsets[-1]] * 2, dtype=float) * 1e-12
    return fb_edges - offsets - delay


def offset_line(env, vtune, rises, level):
    name = f"swept_{int(round(vtune * 100)):03d}"
    stop = rises[-2] + 0.5 * PERIOD
    spice.run(deck(env, vtune, rises, stop, level, name), env["dir"], name)
    data = measure.load(env["dir"] / f"{name}.dat")
    t = data["time"]
    start = rises[SETTLE_CYCLES] - PERIOD / 2
    half = 0.5 * float(np.mean(data["v(vdd_clk)"]))
    reference_edges = measure.edges_between(measure.crossings(t, data["v(ref_x4)"], half, "rise"),
                                            start, stop)
    feedback_edges = measure.crossings(t, data["v(fb)"], half, "rise")
    current = data["i(vtune)"]
    offsets, charges = [], []
    for step in range(len(STEPS_PS)):
        for cycle in range(1, STEP_CYCLES):
            index = step * STEP_CYCLES + cycle
            if index + 1 >= reference_edges.size:
                raise measure.MeasurementError(f"{name} ends before its last step")
            edge = reference_edges[index]
            offsets.append(lock.pfd_errors([edge], feedback_edges, 1)[0])
            charges.append(lock.charge_per_cycle(t, current, reference_edges[index:index + 2],
                                                 edge - PERIOD / 4, 1))
    return pm.zero_charge_line(offsets, charges)


def main():
    env = spice.environment()
    # the sweep's sources swing to the rail that the alignment run measured
    first_fb, delay, level = alignment(env, 0.87 * env["vdd"])
    measure.report("ref_x4_delay_ps", delay * 1e12)
    measure.report("vdd_clk_v", level)
    rises = swept_rises(first_fb, delay)
    errors = []
    for vtune in TUNE_POINTS:
        gain, error = offset_line(env, vtune, rises, level)
        key = int(round(vtune * 100))
        measure.report(f"pump_gain_{key:03d}_ua", gain * 1e6)
        measure.report(f"static_phase_error_{key:03d}_ps", error * 1e12)
        errors.append(error)
    measure.report("static_phase_error_ps", abs(measure.worst(errors)) * 1e12)
    cells = open(env["netlist"]).read()
    measure.report("mosfets", sum(spice.mosfets(cells, cell) for cell in
                                  ("pfd", "charge_pump", "clock_regulator", "xor_gate", "detector_sampler",
                                   "div2_cml", "div5", "div2_cml")))
    measure.report("cpu_minutes", spice.cpu_minutes())


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, spice.SimulationError) as problem:
        print(f"pfd_drivers failed: {problem}", file=sys.stderr)
        sys.exit(1)
