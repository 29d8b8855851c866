import os
from pathlib import Path

import numpy as np

import characterise
import fits
import lock
import measure
import spice
import start
from measure import MeasurementError

START_UP = 20e-9
CYCLES = 10
OFFSET = 20e-12
FIRST_EDGE = 1e-9
STANDARD_CELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PROBES = ("v(xdut.ref_x4) v(fb) v(xdut.tankp) v(xdut.tankn) v(xdut.vtune) v(xdut.xfilter.zero) "
          "v(xdut.vctrl) v(xdut.vdd_clk) v(supply_pin) i(vsupply)")


def fabric_load():
    """Four sg13g2_buf_8 inputs and 200 fF of wire on clk_out."""
    lines = [f"xload{k} fabric{k} clk_out supply vss sg13g2_buf_8" for k in range(4)]
    return "\n".join(lines + ["cwire_fabric clk_out vss 200f"])


def deck(env, fit, codes, vtune, delay, stop, nodes):
    vdd = env["vdd"]
    rises, falls = lock.reference_edges(env["ref_duty"], stop, first=FIRST_EDGE + delay)
    connections = {f"b{bit}": ("supply" if fit["band"] >> bit & 1 else "vss") for bit in range(5)}
    connections.update({"out_enable": "vdd_clk_out", "guard_arm": "armed", "guard_clear": "vss",
                        "clk_out": "clk_out"})
    body = "\n".join([
        characterise.supply_and_reference(env, rises, falls, stop),
        f".include {os.path.expandvars(STANDARD_CELLS)}",
        characterise.top_instance("dut", "eskquad", connections),
        f"varm armed vss pwl(0 0 {START_UP:.3e} 0 {START_UP + 50e-12:.3e} {0.87 * vdd:.4f})",
        f"venable vdd_clk_out vss {0.87 * vdd:.4f}",
        fabric_load(),
        characterise.logic(Path(env["dir"]) / "cycles", codes, 0.87 * vdd),
        "ikick xdut.tankp xdut.tankn pulse(0 5m 10p 5p 5p 40p 1)",
        start.ic_lines({**nodes, "vtune": vtune, "vctrl": vtune, "xfilter.zero": vtune}, supply=vdd),
        ".option rshunt=1e12",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        f"tran 2p {stop:.4e} 0 3.2p",
        f"wrdata waves.txt {PROBES}",
        ".endc",
    ])
    return spice.deck(env, "whole transistor deck started in lock", body,
                      include=("eskquad", "quadrupler", "doubler_calibrated", "doubler_fixed",
                               "period_detector"))


def edges(waves, after):
    t = waves["time"]
    level = float(np.median(waves["v(xdut.vdd_clk)"])) / 2
    reference = measure.crossings(t, waves["v(xdut.ref_x4)"], level, "rise")
    feedback = measure.crossings(t, waves["v(fb)"], level, "rise")
    tank = measure.crossings(t, waves["v(xdut.tankp)"] - waves["v(xdut.tankn)"], 0.0, "rise")
    return reference[reference > after], feedback[feedback > after], tank[tank > after]


def alignment(waves):
    """Reference delay that puts each ref_x4 edge OFFSET ahead of an fb edge after start-up."""
    reference, feedback, _ = edges(waves, START_UP - 4e-9)
    if reference.size < 2 or feedback.size < 2:
        raise MeasurementError("the short run gave no ref_x4 or fb edges after start-up")
    error = (feedback[0] - OFFSET) - reference[0]
    return error % lock.PFD_PERIOD, measure.frequency(feedback)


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
    reference = measure.edges_between(reference, start, stop)
    errors = lock.pfd_errors(reference, feedback, reference.size)
    total = sum(characterise.FILTER_FARADS.values())
    charge = sum(farads * (np.interp(stop, t, nodes[node]) - np.interp(start, t, nodes[node]))
                 for node, farads in characterise.FILTER_FARADS.items())
    expected = characterise.CHARGE_PUMP_AMPS * float(np.sum(errors)) / total
    if expected == 0:
        raise MeasurementError("no PFD time error to correct")
    return (charge / total) * np.sign(kvco) / expected, errors


def run(env):
    folder = Path(env["dir"]) / "cycles"
    fit = fits.fit_oscillator(env, folder / "fit")
    codes = characterise.preset_codes(env, folder / "codes")
    nodes, _ = start.initial_conditions(env, folder / "start", fit, oscillator=True)
    vtune = fit["v0"]
    delay = 0.0
    short = START_UP + 4 * lock.PFD_PERIOD

    # two short runs place ref_x4 ahead of fb; the second runs with the pump nearly idle
    for attempt in range(2):
        spice.run(deck(env, fit, codes, vtune, delay, short, nodes), folder / f"short{attempt}", "short",
                  allow=("d_cosim",))
        shift, frequency = alignment(measure.load(folder / f"short{attempt}" / "waves.txt"))
        delay = (delay + shift) % lock.PFD_PERIOD
        if attempt == 0:
            vtune -= (10 * frequency - lock.OSCILLATOR_HZ) / fit["kvco"]

    stop = START_UP + CYCLES * lock.REFERENCE_PERIOD + 0.5e-9
    spice.run(deck(env, fit, codes, vtune, delay, stop, nodes), folder / "full", "full", allow=("d_cosim",))
    waves = measure.load(folder / "full" / "waves.txt")
    t = waves["time"]
    reference, feedback, tank = edges(waves, START_UP)
    first = reference[0] - 0.1e-9
    end = first + CYCLES * lock.REFERENCE_PERIOD
    nodes = {"zero": waves["v(xdut.xfilter.zero)"], "vtune": waves["v(xdut.vtune)"],
             "vctrl": waves["v(xdut.vctrl)"]}
    ratio, errors = correction_ratio(t, nodes, reference, feedback, first, end, fit["kvco"])
    window = (t >= first) & (t <= end)
    power = measure.mean_power(t[window], waves["v(supply_pin)"][window], -waves["i(vsupply)"][window])

    flat = "".join(spice.CIRCUITS.joinpath(name + ".cir").read_text()
                   for name in ("eskquad", "quadrupler", "doubler_calibrated", "doubler_fixed",
                                "period_detector")) + Path(env["netlist"]).read_text()
    measure.report("count_error", count_error(reference, feedback, tank, first, end))
    measure.report("correction_ratio", ratio)
    measure.report("mean_pfd_error_ps", np.mean(errors) * 1e12)
    measure.report("power_mw", power * 1e3)
    measure.report("mosfets", spice.mosfets(flat, "eskquad"))
    measure.report("cpu_minutes", spice.cpu_minutes())
