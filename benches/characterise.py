import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

import detector
import detector_replay
import div5
import dpa_cosim
import fits
import lock
import measure
import model_measure
import quadrupler_converge
import quadrupler_measure
import spice
import start

LOCK_WINDOW = 64
STEP_AT = 100e-9
STEP = 100e-12
SETTLE = 0.8e-6
REFERENCE_EDGE = 150e-12
VCTRL_LOAD = 100e-15
CHARGE_PUMP_AMPS = 200e-6
FILTER_FARADS = {"zero": 65e-12, "vtune": 3.2e-12, "vctrl": 1.6e-12}
# the settling run starts with fb where the pfd and pump give no charge, and the pump is
# released 0.4 ns after a ref_x4 edge once both run; that offset comes from short runs with vtune
# held, fb on its ref_x4 edge, fb early by HELD_EARLY and fb where those two put the offset, and
# the gain near it from the last two
ALIGNMENT_RUN = 16e-9
ALIGNMENT_AFTER = 8e-9
RELEASE_AFTER = 12e-9
RELEASE_DELAY = 0.4e-9
CLEAR_WIDTH = 0.4e-9
HELD_EARLY = 20e-12
HELD_SKIP = 2
HELD_CYCLES = 8
HELD_RUNS = 3
LOGIC_EDGE = 30e-12

# fb as the div5 retimer drives it, from two divider chains that differ only in load, and the
# fitted source through trial steepnesses
DIVIDER_INPUT_HZ = 6.25e9 / 2
FEEDBACK_WIRE = 10e-15
FEEDBACK_EXTRA = 20e-15
FEEDBACK_SETTLE = 8e-9
FEEDBACK_CYCLES = 6
FEEDBACK_STEEPNESS = (1.5, 3.0, 6.0, 12.0, 24.0)

# the pump node that takes the idle current and the pump and pfd nodes probed beside it
IDLE_NODE = "xpump.idle"
PUMP_PROBES = ("xpump.source_up", "xpump.sink", "up", "upb", "dn", "dnb")
IDLE_BEFORE = 100e-12
PROBES = tuple(dict.fromkeys(
    ("xdut.ref_x4", "fb", "xdut.phase", "xdut.vctrl", "xdut.vdd_clk", "guard_tripped", "xdut.vtune",
     "xdut.xfilter.zero", "xdut.xpump.trim", "xdut.xpump.replica", f"xdut.{IDLE_NODE}")
    + tuple(f"xdut.{node}" for node in PUMP_PROBES)))

# blocks that the settling run replaces by the fitted phase integrator. The vco regulator feeds
# the oscillator and the filter's hold divider, whose switches stay open in these runs, so the
# divider's rail is left to the deck's shunt.
OSCILLATOR_AND_DIVIDERS = ("xoscillator", "xcoil", "xvco_regulator", "xprescaler", "xdivider", "xoutput4",
                           "xoutput8", "xdriver")


def bus(prefix, width=23):
    return " ".join(f"{prefix}{bit}" for bit in range(width))


def top_ports():
    text = spice.CIRCUITS.joinpath("eskquad.cir").read_text()
    header = re.search(r"^\.subckt\s+eskquad\s+(.*?)\n(?!\+)", text, re.S | re.M)
    return header.group(1).replace("\n+", " ").split()


def feedback_expression(phase, vclk, rise, fall):
    """fb's source voltage against its phase in cycles: a tanh edge whose steepness is rise at
    the rising edge and fall at the falling one."""
    middle, half = (rise + fall) / 2, (rise - fall) / 2
    return (f"{vclk / 2:.4f}*(1+tanh(({middle:.4f}+{half:.4f}*cos(2*pi*{phase}))"
            f"*sin(2*pi*{phase})))")


def pfd_load(name, node):
    """The pfd with fb on the input that eskquad gives it, and the estimated wire of fb."""
    return (f"xpfd_{name} {node} 0 up_{name} upb_{name} dn_{name} dnb_{name} 0 0 tripped_{name} "
            f"vdd_clk vdd_clk 0 pfd\ncwire_{name} {node} 0 {FEEDBACK_WIRE:.3e}\n")


def feedback_edge(env, folder):
    """Edge times and source resistance of fb at the pfd, from div2_cml and div5 driven as in the
    div5 bench, and the steepnesses that give a source through that resistance the same edges."""
    folder = Path(folder)
    vclk = 0.87 * env["vdd"]
    stop = FEEDBACK_SETTLE + FEEDBACK_CYCLES * lock.PFD_PERIOD
    chains = div5.source(2 * DIVIDER_INPUT_HZ) + div5.supply("vdd_div", "{vdd}") + \
        div5.supply("vdd_clk", "{0.87*vdd}")
    for name in ("light", "heavy"):
        chains += (f"x1_{name} clkp clkn i1p_{name} i1n_{name} q1p_{name} q1n_{name} vdd_div 0 div2_cml\n"
                   f"x5_{name} i1p_{name} i1n_{name} fb_{name} vdd_div vdd_clk 0 div5\n"
                   f"x2_{name} q1p_{name} q1n_{name} i2p_{name} i2n_{name} q2p_{name} q2n_{name} vdd_div 0 "
                   f"div2_cml\n" + div5.kick(f"i1n_{name}", 0.3e-9) + div5.kick(f"i2n_{name}", 1.0e-9)
                   + pfd_load(name, f"fb_{name}"))
    chains += f"cextra fb_heavy 0 {FEEDBACK_EXTRA:.3e}\n"
    # the counter's operating point with the clock at mid-rail can fail, as in the div5 bench
    chains += (".control\nset num_threads=1\nset wr_vecnames\nset wr_singlescale\n"
               f"tran 2p {stop:.4e} 0 2p uic\nwrdata chains.txt v(fb_light) v(fb_heavy)\n.endc")
    spice.run(spice.deck(env, "fb at the pfd from the divider chain", chains), folder, "chains")
    waves = measure.load(folder / "chains.txt")
    t = waves["time"]
    result = {}
    for edge in ("rise", "fall"):
        light, heavy = (measure.crossings(t, waves[f"v(fb_{name})"], vclk / 2, edge)
                        for name in ("light", "heavy"))
        shift = lock.folded_shift(light[light > FEEDBACK_SETTLE], heavy[heavy > FEEDBACK_SETTLE],
                                  1 / DIVIDER_INPUT_HZ)
        result[f"{edge}_ohms"] = lock.source_ohms(shift, FEEDBACK_EXTRA)
        result[edge] = lock.transition_time(t, waves["v(fb_light)"], 0.2 * vclk, 0.8 * vclk, edge,
                                            FEEDBACK_SETTLE)

    # the pfd acts on the rising edge, so the source takes its resistance
    trials = div5.supply("vdd_clk", "{0.87*vdd}")
    for index, value in enumerate(FEEDBACK_STEEPNESS):
        expression = feedback_expression(f"{1 / lock.PFD_PERIOD:.6e}*time", vclk, value, value)
        trials += (f"btrial_{index} source_{index} 0 v={expression}\n"
                   f"rtrial_{index} source_{index} pin_{index} {result['rise_ohms']:.1f}\n"
                   + pfd_load(f"trial_{index}", f"pin_{index}"))
    pins = " ".join(f"v(pin_{index})" for index in range(len(FEEDBACK_STEEPNESS)))
    trials += (".control\nset num_threads=1\nset wr_vecnames\nset wr_singlescale\n"
               f"tran 1p {4 * lock.PFD_PERIOD:.4e} 0 1p uic\nwrdata trials.txt {pins}\n.endc")
    spice.run(spice.deck(env, "fb source trials at the pfd", trials), folder, "trials")
    waves = measure.load(folder / "trials.txt")
    for edge in ("rise", "fall"):
        times = [lock.transition_time(waves["time"], waves[f"v(pin_{index})"], 0.2 * vclk, 0.8 * vclk,
                                      edge, lock.PFD_PERIOD)
                 for index in range(len(FEEDBACK_STEEPNESS))]
        result[f"{edge}_steepness"] = lock.steepness(result[edge], FEEDBACK_STEEPNESS, times)
    return result


def oscillator(fit, vclk, feedback):
    """Phase integrator standing for the oscillator and both dividers, in feedback cycles.

    The integrator holds the phase, so the deck never carries a 6.25 GHz waveform and its time
    step is set by the 625 MHz edges alone. It is referred to node 0 because a current of 6e8 A
    into the supply return stalled Newton's method. Its capacitor is 1 pF, because the deck's
    1e12 ohm shunt on every node leaks t / RC of the phase, which at 1 fF was 800 ppm of the
    frequency by the end of the run and held the loop 35 ps off."""
    v0, f0, slope, curve = fit["v0"], fit["f0"], fit["kvco"], fit["curve"]
    return f"""
* oscillator and dividers, fitted at this corner
bphase 0 phase i=1e-12*({f0:.9e}+{slope:.9e}*(v(vctrl)-{v0:.6f})+{curve:.9e}*(v(vctrl)-{v0:.6f})^2)/10
cphase phase 0 1p
bfeedback fbsource vss v={feedback_expression("v(phase)", vclk, feedback["rise_steepness"],
                                             feedback["fall_steepness"])}
rfeedback fbsource fb {feedback["rise_ohms"]:.1f}
cvctrl vctrl vss {VCTRL_LOAD:.3e}
"""


def settling_top(fit, vclk, folder, feedback, held=None):
    """eskquad with its oscillator and dividers replaced by the fitted phase integrator, and
    with held, vtune held at that voltage."""
    text = spice.CIRCUITS.joinpath("eskquad.cir").read_text()
    kept = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() in OSCILLATOR_AND_DIVIDERS:
            continue
        kept.append(line)
    text = "\n".join(kept).replace(".subckt eskquad ", ".subckt eskquad_settling ")
    hold = "" if held is None else f"vhold vtune vss {held:.6f}\n"
    text = text.replace("\n.ends", oscillator(fit, vclk, feedback) + hold + "\n.ends")
    path = Path(folder) / "eskquad_settling.cir"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text + "\n")
    return path


def supply_and_reference(env, rises, falls, stop):
    vdd = env["vdd"]
    reference = lock.pwl(rises, falls, vdd, REFERENCE_EDGE, stop)
    return "\n".join([
        "vss vss 0 0",
        f"vsupply supply_pin vss {vdd}",
        "rgrid supply_pin supply 0.2",
        f"vreference refsource vss pwl({reference})",
        "rsource refsource ref 50",
    ])


def logic(folder, codes, vclk):
    """The dpa RTL in d_cosim, started in tracking from the given codes, with its reset."""
    preset = {name: int(codes[name]) for name in dpa_cosim.PRESET_NAMES}
    vvp = dpa_cosim.build(Path(folder) / "dpa.vvp", preset=preset)
    return dpa_cosim.spice("", vvp, vclk, inputs={"rst_n": "logic_reset_n", "enable": "logic_enable"}) + \
        f"vlogic_reset logic_reset_n vss pwl(0 0 0.4n 0 0.45n {vclk:.4f})\n" \
        f"vlogic_enable logic_enable vss {vclk:.4f}\n"


def top_instance(name, cell, connections):
    """An instance of the top with every port on its own net unless connections name another.

    The supply net is called supply, never vdd: on a long instance line ngspice took the net vdd
    for the parameter vdd and left the whole IP unpowered."""
    connections = {"vdd": "supply", **connections}
    return f"x{name} " + " ".join(connections.get(port, port) for port in top_ports()) + f" {cell}"


def guard_lines(release, vclk, stop):
    """Guard trip latch set at the start, then cleared and armed at the release, as the
    sequencer does at loop release; no release leaves the pump off for the whole run."""
    if release is None:
        return "vclear clear vss 0\nvarm armed vss 0"
    rise, fall = release, release + CLEAR_WIDTH
    return "\n".join([
        f"vclear clear vss pwl(0 0 {rise:.6e} 0 {rise + LOGIC_EDGE:.6e} {vclk:.4f} "
        f"{fall:.6e} {vclk:.4f} {fall + LOGIC_EDGE:.6e} 0 {stop:.6e} 0)",
        f"varm armed vss pwl(0 0 {rise:.6e} 0 {rise + LOGIC_EDGE:.6e} {vclk:.4f} {stop:.6e} {vclk:.4f})",
    ])


def loop_deck(env, fit, feedback, codes, folder, stop, start_nodes=None, delay=0.0, release=None,
              held=None):
    vclk = 0.87 * env["vdd"]
    rises, falls = lock.reference_edges(env["ref_duty"], stop, first=1e-9 + delay, step_at=STEP_AT,
                                        step=STEP)
    top = settling_top(fit, vclk, folder, feedback, held)
    connections = {"b0": "vss", "b1": "vss", "b2": "vss", "b3": "vss", "b4": "vss",
                   "out_enable": "vss", "guard_arm": "armed", "guard_clear": "clear",
                   "vtune_hold": "vss", "pump_enable": "supply",
                   "guard_tripped": "guard_tripped", "clk_out": "clk_out"}
    body = "\n".join([
        supply_and_reference(env, rises, falls, stop),
        f".include {top}",
        top_instance("dut", "eskquad_settling", connections),
        guard_lines(release, vclk, stop),
        logic(folder, codes, vclk),
        # the phase starts a quarter cycle before an fb edge, so fb starts low rather than at the
        # pfd's input threshold
        start.ic_lines(start_nodes, supply=env["vdd"]),
        f".ic v(xdut.phase)={codes['phase']}",
        f".ic v(guard_tripped)={vclk:.4f} v(xdut.xpfd.tripped_n)=0",
        # the pfd's state nodes float while its clocks are low, so its flops start clear
        f".ic v(xdut.xpfd.state_up)={vclk:.4f} v(xdut.xpfd.state_dn)={vclk:.4f} "
        "v(xdut.xpfd.reset)=0 v(xdut.xpfd.timer)=0",
        ".option rshunt=1e12",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        f"tran 2p {stop:.4e} 0 20p",
        "wrdata waves.txt " + " ".join(f"v({node})" for node in PROBES)
        + ("" if held is None else " i(v.xdut.vhold)"),
        "rusage all",
        ".endc",
    ])
    return spice.deck(env, "closed loop settling run", body, include=("quadrupler", "doubler_calibrated",
                                                                      "doubler_fixed", "period_detector"))


def loop_edges(folder):
    waves = measure.load(Path(folder) / "waves.txt")
    t = waves["time"]
    level = float(np.median(waves["v(xdut.vdd_clk)"])) / 2
    reference = measure.crossings(t, waves["v(xdut.ref_x4)"], level, "rise")
    feedback = measure.crossings(t, waves["v(fb)"], level, "rise")
    return waves, reference, feedback, level


def settle(env, fit, feedback, codes, folder):
    """Short run with the pump off to place ref_x4 on fb, short runs with vtune held for the fb
    offset at which the pfd and pump give no charge, then the settling run from that offset."""
    folder = Path(folder)
    nodes, _ = start.initial_conditions(env, folder / "start", fit)
    spice.run(loop_deck(env, fit, feedback, codes, folder / "align", ALIGNMENT_RUN, nodes),
              folder / "align", "align", allow=("d_cosim",))
    _, aligned, aligned_edges, _ = loop_edges(folder / "align")

    def placed(offset):
        delay = lock.reference_delay(aligned[aligned > ALIGNMENT_AFTER],
                                     aligned_edges[aligned_edges > ALIGNMENT_AFTER], offset)
        shifted = aligned + delay
        return delay, shifted[shifted > RELEASE_AFTER][0] + RELEASE_DELAY

    held_errors, charges = [], []
    for run in range(HELD_RUNS):
        target = (0.0, -HELD_EARLY)[run] if run < 2 else lock.zero_charge(held_errors, charges)[1]
        delay, release = placed(target)
        stop = release + (HELD_SKIP + HELD_CYCLES + 1) * lock.PFD_PERIOD
        name = f"held_{run}"
        spice.run(loop_deck(env, fit, feedback, codes, folder / name, stop, nodes, delay, release,
                            held=fit["v0"]), folder / name, "held", allow=("d_cosim",))
        waves, reference, edges, _ = loop_edges(folder / name)
        after = release + HELD_SKIP * lock.PFD_PERIOD
        window = reference[reference > after][:HELD_CYCLES]
        held_errors.append(float(np.mean(lock.pfd_errors(window, edges, HELD_CYCLES))))
        charges.append(lock.charge_per_cycle(waves["time"], waves["i(v.xdut.vhold)"], reference, after,
                                             HELD_CYCLES))
        print(f"# vtune held: pfd error {held_errors[-1] * 1e12:.2f} ps, charge {charges[-1] * 1e15:.3f} fC a cycle",
              flush=True)
    gain, offset = lock.zero_charge(held_errors, charges)
    delay, release = placed(offset)

    output = spice.run(loop_deck(env, fit, feedback, codes, folder, SETTLE, nodes, delay, release),
                       folder, "loop", allow=("d_cosim",))
    waves, reference, edges, level = loop_edges(folder)
    t = waves["time"]
    errors = lock.pfd_errors(reference, edges, LOCK_WINDOW)
    ppm = lock.frequency_error_ppm(t, waves["v(xdut.phase)"], reference[-LOCK_WINDOW], reference[-1])
    state = {"reference_delay_ps": delay * 1e12, "release_ns": release * 1e9,
             "zero_charge_offset_ps": offset * 1e12, "held_pump_gain_ua": gain * 1e6,
             "start_offset_ps": lock.first_offset(reference, edges, release) * 1e12,
             "guard_tripped": float(waves["v(guard_tripped)"][-1] > level),
             "mean_pfd_error_ps": float(np.mean(errors)) * 1e12,
             "idle_offset_mv": abs(lock.idle_offset(t, waves[f"v(xdut.{IDLE_NODE})"], waves["v(xdut.vtune)"],
                                                    reference, LOCK_WINDOW, IDLE_BEFORE)) * 1e3}
    return errors, ppm, state, output


def preset_codes(env, folder, read=True, fitted_out=None):
    """The DPA's converged state at this corner and duty.

    The edge codes are the dpa RTL's, converged on the quadrupler model fitted from a code
    sweep of the transistor quadrupler, with its detector code. With read, the transistor
    quadrupler is run at those codes, the edge codes are moved once to equalise its four
    periods, and the detector code is set where the transistor detector reads the mean
    period. The settling run needs the read, because the model's periods at its converged
    codes are off the transistors' by up to about 30 ps and its detector by about 100 steps,
    and a detector off the mean drives every decision one way; the ten-cycle run holds only
    five decisions and does without it."""
    folder = Path(folder)
    duty = env["ref_duty"]
    error = np.array(quadrupler_converge.READING_ERROR.get(env["corner"], (0.0,) * 4))
    defaults = quadrupler_converge.DEFAULT_CODES
    sweep = quadrupler_converge.Run(env, duty, quadrupler_converge.sweep_schedule(defaults), folder,
                                    "sweep")
    fitted = quadrupler_converge.fit(sweep, quadrupler_converge.sweep_cycles())
    if fitted_out is not None:
        fitted_out.update(fitted)
    rtl = quadrupler_converge.rtl_converge(fitted, duty, defaults, folder / "rtl", error)
    if rtl["converge_us"] < 0 or rtl["range_exhausted"]:
        raise measure.MeasurementError("the dpa did not converge on the fitted model")
    codes = [int(round(code)) for code in rtl["codes"]]
    preset = dict(zip(("a_rise", "b_rise", "a_fall", "b_fall"), codes))
    if not read:
        preset["detector"] = int(round(rtl["detector"]))
        print("# preset codes " + " ".join(f"{name} {preset[name]}" for name in dpa_cosim.PRESET_NAMES)
              + " from the dpa rtl on the model", flush=True)
        return preset

    converged = quadrupler_converge.Run(env, duty, [tuple(codes)] * 3, folder, "converged")
    cycle, level, advance = detector.quadrupler_cycle(converged, 1)
    replay = detector_replay.Replay(cycle, level, advance + detector.FIRST_CLOCK, advance)
    periods = np.asarray(replay.periods, dtype=float)
    steps = np.array([fitted[name]["step"] for name in quadrupler_converge.EDGES])

    # T0 alone is read, a third of the four reads' cost; the detector's step is taken as the
    # edges' mean step, as in the model, and the dpa's reading errors of under a step are left
    readings, counts, _, _ = detector.read_periods(env, folder, "read", replay, level,
                                                   detector.FIRST_READ_CYCLES, wanted=(0,))
    if np.any(counts != 1):
        raise measure.MeasurementError("a logic cycle of the detector read without one measurement")
    preset["detector"] = int(round(readings[0] - (periods[0] - np.mean(periods)) / np.mean(steps)))

    moves = quadrupler_measure.correction(periods, steps)
    for name, move in zip(quadrupler_converge.EDGES, moves):
        preset[name] = int(round(preset[name] + move))
    print("# preset codes " + " ".join(f"{name} {preset[name]}" for name in dpa_cosim.PRESET_NAMES)
          + ", dpa rtl codes " + " ".join(str(code) for code in codes)
          + f", T0 reading {int(readings[0])}, transistor periods ps "
          + " ".join(f"{p * 1e12:.1f}" for p in periods)
          + ", model periods ps " + " ".join(f"{p * 1e12:.1f}" for p in rtl["model_periods"]),
          flush=True)
    return preset


def model_step(env, fit, codes, fitted, folder, state):
    """The fitted model on the settling run's reference step from the same state, and the
    largest difference of its pfd error response from the transistor run's, in % of the step.

    The model's ref_x4 edges take the delays that the settling run's own ref_x4 shows before
    the step, and its oscillator phase is set so that its first fb edge after the release lies
    where the transistor run's does."""
    import model_bench
    import model_run

    _, reference, feedback, _ = loop_edges(folder)
    delay, release = state["reference_delay_ps"] * 1e-12, state["release_ns"] * 1e-9
    first = 1e-9 + delay
    rises, falls = lock.reference_edges(env["ref_duty"], SETTLE, first=first, step_at=STEP_AT, step=STEP)
    measured = model_measure.quadrupler_delays(rises + REFERENCE_EDGE / 2, falls + REFERENCE_EDGE / 2,
                                               reference, release, STEP_AT)
    names = quadrupler_converge.EDGES
    steps = np.array([fitted[name]["step"] for name in names])
    offsets = np.array([fitted[name]["offset"] for name in names])
    four = [codes[name] for name in names]
    quad = {"offsets": offsets, "steps": steps, "codes": four, "detector": codes["detector"],
            "paths": model_measure.path_delays(measured, four, offsets, steps),
            "error": np.array(quadrupler_converge.READING_ERROR.get(env["corner"], (0.0,) * 4))}
    pump = model_bench.pump(env, folder / "model_pump", fit["v0"], ripple=False)
    # the pump bench drives both pfd inputs with like edges, so the offset and gain come from the
    # runs with vtune held, whose fb and ref_x4 edges are the settling run's
    print(f"# pump bench gain {pump['gain'] * 1e6:.1f} uA and offset {pump['static_offset'] * 1e12:.2f} ps, "
          f"held runs {state['held_pump_gain_ua']:.1f} uA and {-state['zero_charge_offset_ps']:.2f} ps",
          flush=True)
    pump.update(gain=state["held_pump_gain_ua"] * 1e-6, static_offset=-state["zero_charge_offset_ps"] * 1e-12)
    filter_fit = model_bench.loop_filter(env, folder / "model_filter", VCTRL_LOAD + 8e-15)
    oscillator_fit = dict(fit, slope_middle=fit["kvco"] - 2 * fit["curve"] * (fit["v0"] - fit["middle"]))
    values = model_bench.parameters(env, oscillator_fit, quad, pump, filter_fit=filter_fit)
    model_codes = model_bench.model_codes(quad)
    start = first + REFERENCE_EDGE / 2

    # alignment with the pump held off, then the phase that places fb as in the transistor run;
    # the model's reference edges fall at the middle of the deck's, so its step comes as late
    _, edges, _ = model_run.simulate(folder / "model_align", values, model_codes, fit["band"], fit["v0"],
                                     (release + 20e-9) * 1e6, 1.0, env["ref_duty"], first_ns=start * 1e9,
                                     release_ns=1e3)
    offset = model_measure.folded_offset(edges["r"], edges["f"], release)
    # fb is moved later by the needed shift modulo its period, as a negative start phase, because
    # the model's dividers count from the oscillator's first edge and cannot start earlier
    phase = -(((state["start_offset_ps"] * 1e-12 - offset) * fit["f0"]) % 10.0)
    _, edges, _ = model_run.simulate(folder / "model_step", values, model_codes, fit["band"], fit["v0"],
                                     SETTLE * 1e6, SETTLE * 1e6, env["ref_duty"],
                                     step_at_us=(STEP_AT + REFERENCE_EDGE / 2) * 1e6,
                                     step_ps=STEP * 1e12, phase=phase, first_ns=start * 1e9,
                                     release_ns=release * 1e9)
    check = lock.first_offset(edges["r"], edges["f"], release)
    print(f"# model first fb offset {check * 1e12:.1f} ps after the release, transistor run "
          f"{state['start_offset_ps']:.1f} ps", flush=True)
    if abs(check * 1e12 - state["start_offset_ps"]) > 5:
        raise measure.MeasurementError("the model does not start from the transistor run's fb offset")
    transistor = model_measure.pfd_error_sequence(reference, feedback)
    model = model_measure.pfd_error_sequence(edges["r"], edges["f"])
    return model_measure.step_mismatch_pct(model, transistor, STEP_AT, STEP)


def run_loop(env):
    folder = env["dir"] / "loop"
    fit = fits.fit_oscillator(env, folder / "fit")
    fitted = {}
    codes = preset_codes(env, folder / "codes", fitted_out=fitted)
    codes["phase"] = 0.75
    feedback = feedback_edge(env, folder / "feedback")
    for edge in ("rise", "fall"):
        measure.report(f"fb_{edge}_ps", feedback[edge] * 1e12)
        measure.report(f"fb_{edge}_ohms", feedback[f"{edge}_ohms"])
        measure.report(f"fb_{edge}_steepness", feedback[f"{edge}_steepness"])
    errors, ppm, state, _ = settle(env, fit, feedback, codes, folder)
    flat = (folder / "eskquad_settling.cir").read_text() + "".join(
        spice.CIRCUITS.joinpath(name + ".cir").read_text()
        for name in ("quadrupler", "doubler_calibrated", "doubler_fixed", "period_detector")) + \
        Path(env["netlist"]).read_text()
    measure.report("lock_phase_error_ps", np.max(np.abs(errors)) * 1e12)
    measure.report("lock_frequency_error_ppm", abs(ppm))
    measure.report("kvco_mhz_per_v", fit["kvco"] / 1e6)
    measure.report("band", fit["band"])
    measure.report("vtune_start", fit["v0"])
    for name, value in state.items():
        measure.report(name, value)
    measure.report("mosfets", spice.mosfets(flat, "eskquad_settling"))
    # the model's step is a second measurement on the same run; when it cannot be made, its row
    # gets no value and fails, while the settling run's figures above still stand
    try:
        measure.report("step_mismatch_pct", model_step(env, fit, codes, fitted, folder, state))
    except (measure.MeasurementError, spice.SimulationError) as error:
        print(f"# step_mismatch_pct not computed: {error}", flush=True)
    measure.report("cpu_minutes", spice.cpu_minutes())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["loop", "cycles", "settle_transistors", "model"])
    arguments = parser.parse_args()
    env = spice.environment()
    if arguments.bench == "loop":
        run_loop(env)
    elif arguments.bench == "model":
        import model_bench
        model_bench.run(env)
    elif arguments.bench == "cycles":
        import cycles
        cycles.run(env)
    else:
        import cycles
        cycles.run(env, settle=True)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, spice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
