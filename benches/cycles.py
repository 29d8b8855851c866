import os
import re
from pathlib import Path

import numpy as np

import characterise
import fits
import lock
import measure
import spice
import start
from measure import MeasurementError

START_UP = 10e-9
CYCLES = 10
OFFSET = 20e-12
FIRST_EDGE = 1e-9
STANDARD_CELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PROBES = ("v(xdut.ref_x4) v(fb) v(xdut.tankp) v(xdut.tankn) v(xdut.vtune) v(xdut.xfilter.zero) "
          "v(xdut.vctrl) v(xdut.vdd_clk) v(supply_pin) i(vsupply) v(guard_tripped) v(guard_clear)")

# the sequencer's guard_clear pulse, ending well inside the idle part of the pfd cycle before
# the release edge, from a logic cell's output resistance
CLEAR_WIDTH = 0.3e-9
CLEAR_LEAD = 0.5e-9
LOGIC_EDGE = 50e-12
LOGIC_OHMS = 1e3

# vtune is read this long before a ref_x4 edge, where the pump has been idle for a whole period
READ_AHEAD = 0.1e-9


def fabric_load():
    """Four sg13g2_buf_8 inputs and 200 fF of wire on clk_out."""
    lines = [f"xload{k} fabric{k} clk_out supply vss sg13g2_buf_8" for k in range(4)]
    return "\n".join(lines + ["cwire_fabric clk_out vss 200f"])


def clear_times(release):
    """Start and end of the guard_clear pulse that ends CLEAR_LEAD before the release edge."""
    end = release - CLEAR_LEAD
    begin = end - CLEAR_WIDTH - 2 * LOGIC_EDGE
    if begin <= 0:
        raise MeasurementError("the release edge comes before the clear pulse can start")
    return begin, end


def clear_pulse(release, high):
    begin, end = clear_times(release)
    return f"pwl(0 0 {begin:.6e} 0 {begin + LOGIC_EDGE:.6e} {high:.4f} {end - LOGIC_EDGE:.6e} " \
           f"{high:.4f} {end:.6e} 0)"


def guard_lines(nodes, release):
    """The guard armed as in lock, its trip latch set at the start, and cleared at release.

    The latch is set by .ic, so the pump stays off whatever the start-up pulses are until
    guard_clear is pulsed. The alignment run never pulses it."""
    high = nodes["vdd_clk"]
    clear = clear_pulse(release, high) if release is not None else "0"
    return "\n".join([
        f"varm armsource vss {high:.4f}",
        f"rarm armsource guard_arm {LOGIC_OHMS:g}",
        f"vclear clearsource vss {clear}",
        f"rclear clearsource guard_clear {LOGIC_OHMS:g}",
        f".ic v(guard_tripped)={high:.4f} v(xdut.xpfd.tripped_n)=0",
    ])


def deck(env, fit, codes, vtune, delay, stop, nodes, release=None, guesses=None, step_at=None):
    vdd = env["vdd"]
    rises, falls = lock.reference_edges(env["ref_duty"], stop, first=FIRST_EDGE + delay,
                                        step_at=step_at, step=characterise.STEP)
    connections = {f"b{bit}": ("supply" if fit["band"] >> bit & 1 else "vss") for bit in range(5)}
    connections.update({"out_enable": "vdd_clk_out", "clk_out": "clk_out", "vtune_hold": "vss",
                        "pump_enable": "supply"})
    held = {**nodes, "vtune": vtune, "vctrl": vtune, "xfilter.zero": vtune}
    # vss is ngspice's ground itself: on a 0 V source the short deck's time step collapsed at slow
    # and 55 % duty on a reference edge, at the dpa's output bridge
    body = fits.grounded("\n".join([
        characterise.supply_and_reference(env, rises, falls, stop),
        f".include {os.path.expandvars(STANDARD_CELLS)}",
        characterise.top_instance("dut", "eskquad", connections),
        guard_lines(nodes, release),
        f"venable vdd_clk_out vss {0.87 * vdd:.4f}",
        fabric_load(),
        characterise.logic(Path(env["dir"]) / "cycles", codes, 0.87 * vdd),
        "ikick xdut.tankp xdut.tankn pulse(0 5m 10p 5p 5p 40p 1)",
        start.ic_lines(held, supply=vdd),
        nodeset_lines(guesses or {}, held),
        # at 1e12 the time step collapsed on the first reference edge with the oscillator's
        # regulator in the deck, as in the oscillator decks of the fits
        ".option rshunt=1e9",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        # XSPICE lowers trtol from 7 to 1 for the whole deck because of the logic's bridges, which
        # cost a third more time points. The default comes back, and the 3.2 ps ceiling stays.
        "set xtrtol=7",
        f"tran 2p {stop:.4e} 0 3.2p",
        "rusage all",
        f"wrdata waves.txt {PROBES}",
        ".endc",
    ]))
    return spice.deck(env, "whole transistor deck started in lock", body,
                      include=("eskquad", "quadrupler", "doubler_calibrated", "doubler_fixed",
                               "period_detector"))


def operating_point(log):
    """Node voltages of the initial transient solution that ngspice prints, branches left out."""
    head = re.search(r"^Initial Transient Solution\n-+\n\s*\nNode\s+Voltage\n-+\s+-+\n", log, re.M)
    if head is None:
        raise MeasurementError("the log holds no initial transient solution")
    found = {}
    for line in log[head.end():].splitlines():
        if not line.strip():
            break
        words = line.split()
        if len(words) != 2:
            raise MeasurementError(f"unreadable line in the initial transient solution: {line!r}")
        try:
            value = float(words[1])
        except ValueError:
            raise MeasurementError(f"unreadable line in the initial transient solution: {line!r}")
        if "#" not in words[0]:
            found[words[0]] = value
    if not found:
        raise MeasurementError("the initial transient solution lists no node")
    return found


def nodeset_lines(guesses, held):
    """Starting guesses for the operating point from an earlier run of the same deck.

    Left to gmin stepping the operating point took 130 to 210 s, as long as 4 ns of the
    transient. The guesses also put the divider's latches in the states of the alignment run, so
    the fb edges of the full run are those that it found."""
    skip = {f"xdut.{node}" for node in held} | {"vss", "guard_tripped", "xdut.xpfd.tripped_n"}
    pairs = [f"v({node})={value:.6g}" for node, value in sorted(guesses.items()) if node not in skip]
    return "\n".join(".nodeset " + " ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8))


def edges(waves, after):
    t = waves["time"]
    level = float(np.median(waves["v(xdut.vdd_clk)"])) / 2
    reference = measure.crossings(t, waves["v(xdut.ref_x4)"], level, "rise")
    feedback = measure.crossings(t, waves["v(fb)"], level, "rise")
    tank = measure.crossings(t, waves["v(xdut.tankp)"] - waves["v(xdut.tankn)"], 0.0, "rise")
    return reference[reference > after], feedback[feedback > after], tank[tank > after]


def window(reference, feedback, release, cycles=CYCLES):
    """Times to read vtune, at the same phase before the release edge and cycles later.

    Both pfd inputs must have run for two edges before release."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size == 0 or np.any(np.diff(reference) <= 0) or np.any(np.diff(feedback) <= 0):
        raise MeasurementError("ref_x4 or fb edges missing or out of order")
    first = int(np.argmin(np.abs(reference - release)))
    if abs(reference[first] - release) > lock.PFD_PERIOD / 4:
        raise MeasurementError("no ref_x4 edge at the release time")
    early = reference[first] - lock.PFD_PERIOD / 4
    if first < 2 or np.count_nonzero(feedback < early) < 2:
        raise MeasurementError("ref_x4 and fb did not both run before release")
    last = first + 4 * cycles
    if last >= reference.size:
        raise MeasurementError(f"fewer than {4 * cycles} ref_x4 cycles after release")
    return reference[first] - READ_AHEAD, reference[last] - READ_AHEAD


def guard_state(t, tripped, level, clear, stop):
    """Level of the trip latch after the clear pulse up to stop, as 0 or 1.

    A latch that was not set from the start up to the clear pulse fails the run, because the
    pump then ran during start-up."""
    t, tripped = measure.checked(t, tripped)
    begin, end = clear
    before = tripped[t < begin]
    after = tripped[(t > end) & (t <= stop)]
    if before.size == 0 or after.size == 0:
        raise MeasurementError("guard_tripped not recorded before and after the clear pulse")
    if np.any(before < level):
        raise MeasurementError("the guard was not tripped before the clear pulse")
    return int(np.any(after > level))


def alignment(waves):
    """Reference delay that puts the four ref_x4 edges of the first reference period after
    start-up OFFSET ahead of their fb edges on average, the first of those ref_x4 edges, the
    first fb edge after start-up, and the fb frequency from the tank over the last 4 ns of the run.

    The four ref_x4 periods differ by up to tens of picoseconds while the fb periods are equal,
    so the offset is placed on their mean, which is what the correction ratio divides by. Placed
    on the first edge alone, it left a mean error of 3 ps at fast and 55 % duty, and the pump's
    own charge then set the ratio. The release edge is the first edge moved by the delay."""
    reference, feedback, _ = edges(waves, START_UP)
    if reference.size < 4 or feedback.size < 4:
        raise MeasurementError("the short run gave fewer than four ref_x4 or fb edges after start-up")
    _, _, tank = edges(waves, waves["time"][-1] - 4e-9)
    if tank.size < 10:
        raise MeasurementError("the tank does not oscillate at the end of the short run")
    delay = lock.reference_delay(reference[:4], feedback, OFFSET)
    return delay, reference[0], feedback[0], measure.frequency(tank) / 10


def count_error(reference, feedback, tank, start, stop):
    """Oscillator cycles per fb cycle that differ from 10, plus fb and ref_x4 edges that differ."""
    reference = measure.edges_between(reference, start, stop)
    feedback = measure.edges_between(feedback, start, stop)
    if feedback.size < 2:
        raise MeasurementError("fewer than two fb edges in the window")
    counts = [np.count_nonzero((tank >= first) & (tank < second))
              for first, second in zip(feedback[:-1], feedback[1:])]
    return int(sum(abs(count - 10) for count in counts) + abs(reference.size - feedback.size))


def correction_ratio(t, nodes, reference, feedback, start, stop, kvco):
    """Charge added to the filter over the window against the pump charge the errors call for.

    The filter's charge is read from all three capacitor nodes, so charge still moving between
    C1 and C2 at the window's ends does not count as error."""
    if not t[0] <= start < stop <= t[-1]:
        raise MeasurementError("the correction window lies outside the record")
    reference = measure.edges_between(reference, start, stop)
    errors = lock.pfd_errors(reference, feedback, reference.size)
    total = sum(characterise.FILTER_FARADS.values())
    charge = sum(farads * (np.interp(stop, t, nodes[node]) - np.interp(start, t, nodes[node]))
                 for node, farads in characterise.FILTER_FARADS.items())
    expected = characterise.CHARGE_PUMP_AMPS * float(np.sum(errors)) / total
    if expected == 0:
        raise MeasurementError("no PFD time error to correct")
    return (charge / total) * np.sign(kvco) / expected, errors


def run(env, settle=False):
    """Ten reference cycles from lock, or with settle the whole transistor deck's settling run:
    the loop bench's 100 ps reference step at 100 ns after release and its 0.8 us."""
    folder = Path(env["dir"]) / ("settle" if settle else "cycles")
    fit = fits.fit_oscillator(env, folder / "fit")
    codes = characterise.preset_codes(env, folder / "codes", read=settle)
    nodes, _ = start.initial_conditions(env, folder / "start", fit, oscillator=True)
    vtune = fit["v0"]
    short = START_UP + 5 * lock.PFD_PERIOD

    # one short run with the pump held off finds the fb edges and frequency, and its operating
    # point is the full run's starting guess
    output = spice.run(deck(env, fit, codes, vtune, 0.0, short, nodes), folder / "short", "short",
                       allow=("d_cosim",))
    guesses = operating_point(output)
    shift, reference, feedback, frequency = alignment(measure.load(folder / "short" / "waves.txt"))

    # vtune moves to 625 MHz at fb; the fb edges do not depend on ref while the pump is off, and
    # the tank runs from the start, so they come later by the frequency ratio
    vtune -= (10 * frequency - lock.OSCILLATOR_HZ) / fit["kvco"]
    moved = feedback * 10 * frequency / lock.OSCILLATOR_HZ
    delay = (shift + moved - feedback) % lock.PFD_PERIOD
    release = reference + delay
    if settle:
        stop = release + characterise.SETTLE
        spice.run(deck(env, fit, codes, vtune, delay, stop, nodes, release, guesses,
                       step_at=release + characterise.STEP_AT), folder / "full", "full", allow=("d_cosim",))
        settled(env, folder / "full" / "waves.txt")
        return
    stop = release + CYCLES * lock.REFERENCE_PERIOD + 0.5e-9
    spice.run(deck(env, fit, codes, vtune, delay, stop, nodes, release, guesses), folder / "full", "full",
              allow=("d_cosim",))
    waves = measure.load(folder / "full" / "waves.txt")
    t = waves["time"]
    level = float(np.median(waves["v(xdut.vdd_clk)"])) / 2
    reference, feedback, tank = edges(waves, 0.0)
    first, end = window(reference, feedback, release, CYCLES)
    tripped = guard_state(t, waves["v(guard_tripped)"], level, clear_times(release), end)
    nodes = {"zero": waves["v(xdut.xfilter.zero)"], "vtune": waves["v(xdut.vtune)"],
             "vctrl": waves["v(xdut.vctrl)"]}
    ratio, errors = correction_ratio(t, nodes, reference, feedback, first, end, fit["kvco"])
    inside = (t >= first) & (t <= end)
    power = measure.mean_power(t[inside], waves["v(supply_pin)"][inside], -waves["i(vsupply)"][inside])

    flat = "".join(spice.CIRCUITS.joinpath(name + ".cir").read_text()
                   for name in ("eskquad", "quadrupler", "doubler_calibrated", "doubler_fixed",
                                "period_detector")) + Path(env["netlist"]).read_text()
    measure.report("count_error", count_error(reference, feedback, tank, first, end))
    measure.report("correction_ratio", ratio)
    measure.report("guard_tripped", tripped)
    measure.report("release_error_ps", errors[0] * 1e12)
    measure.report("mean_pfd_error_ps", np.mean(errors) * 1e12)
    measure.report("power_mw", power * 1e3)
    measure.report("mosfets", spice.mosfets(flat, "eskquad"))
    measure.report("cpu_minutes", spice.cpu_minutes())


def settled(env, path):
    """Lock figures of the whole transistor deck's settling run, as the loop bench prints them."""
    waves = measure.load(path)
    reference, feedback, tank = edges(waves, 0.0)
    errors = lock.pfd_errors(reference, feedback, characterise.LOCK_WINDOW)
    start, stop = reference[-characterise.LOCK_WINDOW], reference[-1]
    ppm = lock.frequency_error_ppm_from_edges(tank, start, stop, divide=1)
    measure.report("lock_phase_error_ps", np.max(np.abs(errors)) * 1e12)
    measure.report("lock_frequency_error_ppm", abs(ppm))
    measure.report("cpu_minutes", spice.cpu_minutes())
