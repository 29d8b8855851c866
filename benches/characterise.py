import argparse
import math
import sys
from pathlib import Path

import numpy as np

import lock
import measure
import spice

STAND_INS = Path(__file__).resolve().parent / "stand_ins.cir"
LOCK_WINDOW = 64
STEP_AT = 100e-9
STEP = 100e-12
SETTLE = 0.8e-6
REFERENCE_EDGE = 150e-12
FEEDBACK_SOURCE_OHMS = 300
VCTRL_LOAD = 100e-15
DIVIDER_DELAY_CYCLES = 0.0


def oscillator(fit, vclk, delay_cycles):
    """Phase integrator standing for the oscillator and both dividers, in feedback cycles.

    The integrator holds the phase, so the deck never carries a 6.25 GHz waveform: its time
    step is set by the 625 MHz edges alone."""
    v0, f0, slope, curve = fit["v0"], fit["f0"], fit["kvco"], fit["curve"]
    return f"""
* oscillator and dividers, fitted at this corner
bphase vss phase i=({f0:.9e}+{slope:.9e}*(v(vctrl)-{v0:.6f})+{curve:.9e}*(v(vctrl)-{v0:.6f})^2)/10
cphase phase vss 1
bfeedback fbsource vss v={vclk / 2:.4f}*(1+tanh(8*sin(2*pi*(v(phase)-{delay_cycles:.6f}))))
rfeedback fbsource fb {FEEDBACK_SOURCE_OHMS}
cvctrl vctrl vss {VCTRL_LOAD:.3e}
"""


def loop_deck(env, fit, stand_in, duty, phase0, stop):
    vdd = env["vdd"]
    rises, falls = lock.reference_edges(duty, stop, step_at=STEP_AT, step=STEP)
    reference = lock.pwl(rises, falls, vdd, REFERENCE_EDGE, stop)
    body = [f"vsupply vdd_pin vss {vdd}", "rgrid vdd_pin vdd 0.2", f"vreference refsource vss pwl({reference})",
            "rsource refsource ref 50", "vss vss 0 0"]
    if "quadrupler" in stand_in:
        x4_rises = np.sort(np.concatenate([rises + 0.5e-9 + k * lock.PFD_PERIOD for k in range(4)]))
        x4 = lock.pwl(x4_rises, x4_rises + lock.PFD_PERIOD / 2, 1.044, 40e-12, stop)
        body.append(f"vquadrupler ref_x4 vss pwl({x4})")
    regulator = "clock_regulator_stand_in" if "clock_regulator" in stand_in else "clock_regulator"
    pfd = "pfd_stand_in" if "pfd" in stand_in else "pfd"
    pump = "charge_pump_stand_in" if "charge_pump" in stand_in else "charge_pump"
    loop_filter = "loop_filter_stand_in" if "loop_filter" in stand_in else "loop_filter"
    first, second = ("ref_x4", "fb") if fit["kvco"] > 0 else ("fb", "ref_x4")
    body += [
        f"xregulator vdd vdd_clk vss {regulator}",
        f"xpfd {first} {second} up upb dn dnb vdd_clk vss guard_tripped vdd_clk vss {pfd}",
        f"xpump up upb dn dnb vtune vdd vss {pump}",
        f"xfilter vtune vctrl vss {loop_filter}",
        oscillator(fit, 1.044, phase0),
        f".ic v(vtune)={fit['v0']} v(vctrl)={fit['v0']} v(xfilter.zero)={fit['v0']} v(phase)=0",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        f"tran 2p {stop:.4e} 0 20p",
        "wrdata waves.txt v(ref_x4) v(fb) v(phase) v(vctrl)",
        ".endc",
    ]
    return spice.deck(env, "closed loop settling run", "\n".join(body), include=()) \
        .replace(".include " + env["netlist"], ".include " + env["netlist"] + f"\n.include {STAND_INS}")


def settle(env, fit, stand_in, duty, folder):
    stop = SETTLE
    output = spice.run(loop_deck(env, fit, stand_in, duty, 0.0, stop), folder, "loop")
    waves = measure.load(Path(folder) / "waves.txt")
    t = waves["time"]
    level = 1.044 / 2
    reference = measure.crossings(t, waves["v(ref_x4)"], level, "rise")
    feedback = measure.crossings(t, waves["v(fb)"], level, "rise")
    errors = lock.pfd_errors(reference, feedback, LOCK_WINDOW)
    start = reference[-LOCK_WINDOW]
    ppm = lock.frequency_error_ppm(t, waves["v(phase)"], start, reference[-1])
    return errors, ppm, output


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["loop", "cycles"])
    parser.add_argument("--stand-in", default="", help="comma-separated blocks replaced by stand-ins")
    arguments = parser.parse_args()
    env = spice.environment()
    stand_in = set(filter(None, arguments.stand_in.split(",")))
    fit = {"v0": 0.6, "f0": 6.25e9, "kvco": 200e6, "curve": 0.0}
    errors, ppm, _ = settle(env, fit, stand_in, env["ref_duty"], env["dir"] / "loop")
    measure.report("lock_phase_error_ps", np.max(np.abs(errors)) * 1e12)
    measure.report("lock_frequency_error_ppm", abs(ppm))
    measure.report("cpu_minutes", spice.cpu_minutes())


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, spice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
