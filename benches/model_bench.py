import copy
import importlib.util
import math
import re
import resource
from pathlib import Path

import numpy as np

import div5
import fits
import measure
import model_measure as mm
import model_run
import pfd_cp
import pfd_cp_measure as pm
import quadrupler_converge as qc
import quadrupler_measure as qm
import regulator
import spice
from measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SPUR_OFFSETS = (156.25e6, 312.5e6, 625e6)
RIPPLE = 0.01

# the worst supply jitter lies near the loop's peaking, so the grid is fine from 1 to 3 MHz
RIPPLE_HZ = tuple(1e6 + 0.25e6 * step for step in range(9)) + (4e6, 5e6, 7e6, 10e6, 15e6, 20e6)
PUSHING_HZ = (1e6, 5e6, 20e6)
REGULATOR_HZ = (1e6, 5e6, 20e6)
SUPPLY_STEP = 0.05
RAIL_STEP = 0.01

# supply budget lines of the plan
NET_PATH_BUDGET_PS_PER_MV = 0.05
OUTPUT_PATH_BUDGET_PS_PER_MV = 0.05
REFERENCE_AFTER = 1e-9 + 6.4e-9 * 0.9
DIVIDER_AFTER = 4e-9
DIVIDER_SETTLE = 6e-9
SETTLE_US = 3.0

# the ripple's share of the edges settles within 1 us of the start to 0.01 ps, and a line and a
# sine need a little more than one ripple period
RIPPLE_SETTLE_US = 1.0
RIPPLE_PERIODS = 1.25
RIPPLE_RECORD_US = 0.25

# the model's parameters of each supply path, which the path split sets to zero for the others
SUPPLY_PATHS = {
    "oscillator pushing": ("PUSHING_DC", "PUSHING_1MHZ", "PUSHING_5MHZ", "PUSHING_20MHZ"),
    "reference path": ("REFERENCE_PS_PER_MV",),
    "feedback divider": ("FEEDBACK_PS_PER_MV",),
    "output path": ("OUTPUT_PS_PER_MV",),
    "pump current": ("PUMP_SUPPLY_PER_V",),
}

# the specification binds supply-induced jitter at the slow corner
SUPPLY_CORNERS = ("slow",)
COLD_START_TIMEOUT_US = 60.0
# the pfd and pump deck at the cold start's vtune stays this far inside the supply
COLD_START_LOOP_MARGIN = 0.05
SPUR_RECORD_US = 0.64
PFD_EARLY = 20e-12
PFD_CYCLES = 16
PFD_MEASURED = 8
CYCLE = 1.6e-9
FILTER_HZ = (38e6, 100e6)

# the oscillator's vctrl input and its wire, as the loop decks' stand-in has them
VCTRL_LOAD = 108e-15

# current into vtune that reads the hold's resistance, a few millivolts on the zero node
HOLD_PROBE = 10e-6


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    return spice.cpu_minutes() + (own.ru_utime + own.ru_stime) / 60.0


def moved(env, folder, **changes):
    """A copy of the environment that writes into its own folder."""
    other = copy.deepcopy(env)
    other["dir"] = Path(folder)
    other["dir"].mkdir(parents=True, exist_ok=True)
    other.update(changes)
    return other


def oscillator(env, folder, pushing=True):
    """Band, gain and curve around mid-window, band step and, with pushing, the pushing of the
    transistor oscillator."""
    fit = fits.fit_oscillator(env, folder / "fit")
    if pushing:
        # DC in Hz/V, and at each ripple frequency the magnitude in Hz/V with the phase of the
        # frequency against the ripple on vdd
        dc, rippled = fits.supply_pushing(env, folder / "pushing", fit["band"], fit["v0"], REGULATOR_HZ,
                                          RIPPLE, SUPPLY_STEP)
        fit["pushing"] = dc
        fit["pushing_ripple"] = {frequency: {"hz_per_v": abs(value), "phase_deg": float(np.degrees(np.angle(value)))}
                                 for frequency, value in rippled.items()}
    fit["slope_middle"] = fit["kvco"] - 2 * fit["curve"] * (fit["v0"] - fit["middle"])
    return fit


def quadrupler(env, folder):
    """Edge tables of the transistor quadrupler, the dpa RTL's codes on them, and the edges
    after one transistor correction, as the dpa's tracking would make them."""
    duty = env["ref_duty"]
    error = np.array(qc.READING_ERROR.get(env["corner"], (0.0,) * 4))
    sweep = qc.Run(env, duty, qc.sweep_schedule(qc.DEFAULT_CODES), folder, "sweep")
    fitted = qc.fit(sweep, qc.sweep_cycles())
    rtl = qc.rtl_converge(fitted, duty, qc.DEFAULT_CODES, folder / "rtl", error)
    steps = np.array([fitted[name]["step"] for name in qc.EDGES])
    offsets = np.array([fitted[name]["offset"] for name in qc.EDGES])

    # without a converged dpa the loop still runs, for the supply rows, on the register
    # defaults' edges as the sweep measured them
    if rtl["converge_us"] < 0 or rtl["range_exhausted"]:
        print(f"# the dpa rtl on the fitted quadrupler model gives converge_us {rtl['converge_us']:.3f} "
              f"and range_exhausted {rtl['range_exhausted']}; the loop runs on the register defaults",
              flush=True)
        codes = list(qc.DEFAULT_CODES)
        delays = sweep.edge_delays(qc.SETTLE_CYCLES, qc.MEASURE_CYCLES)
        return {"codes": codes, "steps": steps, "offsets": offsets, "error": error,
                "paths": mm.path_delays(delays, codes, offsets, steps),
                "periods": qc.mean_periods(sweep, "register defaults"),
                "detector": int(rtl["detector"]), "after_dpa": False}

    codes = [int(round(code)) for code in rtl["codes"]]
    run = qc.Run(env, duty, qc.steady_schedule(codes), folder, "converged")
    periods = qc.mean_periods(run, "converged codes")
    codes = qc.corrected(codes, periods, steps, error)
    run = qc.Run(env, duty, qc.steady_schedule(codes), folder, "corrected")
    periods = qc.mean_periods(run, "corrected codes")
    delays = run.edge_delays(qc.SETTLE_CYCLES, qc.MEASURE_CYCLES)
    paths = mm.path_delays(delays, codes, offsets, steps)
    qc.show("after one correction", codes, periods)
    return {"codes": codes, "steps": steps, "offsets": offsets, "paths": paths, "periods": periods,
            "detector": int(rtl["detector"]), "error": error, "after_dpa": True}


def pump_leakage(env, vtune):
    """Current into vtune with up and down both off."""
    body = f"""{pfd_cp.supplies(env)}
vup up 0 0
vupb upb 0 {{vdd}}
vdn dn 0 0
vdnb dnb 0 {{vdd}}
vtune vtune 0 {vtune:.6f}
xpump up upb dn dnb vtune vdd 0 charge_pump
.option rshunt=1e12
.control
set num_threads=1
op
let current = i(vtune)
print current
.endc
"""
    log = spice.run(spice.deck(env, "pump leakage", body), env["dir"], "leakage")
    values = spice.values(log)
    if "current" not in values:
        raise MeasurementError("the leakage run printed no current")
    return values["current"]


def pfd_charge(env, vtune, early, name):
    """Net charge a cycle into a held vtune and the up and down overlap, with the pfd input
    whose pulse charges vtune early by the given seconds."""
    level = 0.87 * env["vdd"]
    stop = PFD_CYCLES * CYCLE
    base = math.asin(math.cos(pfd_cp.DUTY * math.pi)) / (2 * math.pi) - 625e6 * 1e-9
    first = pfd_cp.edge_source("first", "first_source", f"{base + early * 625e6:.9f}", level)
    second = pfd_cp.edge_source("second", "second_source", f"{base:.9f}", level)
    body = f"""{pfd_cp.supplies(env)}
{first}
{second}
rfirst first_source first {pfd_cp.SOURCE_OHMS}
rsecond second_source second {pfd_cp.SOURCE_OHMS}
varm guard_arm 0 0
vclear guard_clear 0 pwl(0 0 0.2n 0 0.25n {level:.4f} 0.6n {level:.4f} 0.65n 0)
xpfd first second up upb dn dnb guard_arm guard_clear guard_tripped vdd vdd_clk 0 pfd
xpump up upb dn dnb vtune vdd 0 charge_pump
vtune vtune 0 {vtune:.6f}
.option rshunt=1e12
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 2p {stop:.6e} 0 4p
wrdata {name}.dat v(first) v(up) v(dn) i(vtune) v(vdd_clk)
.endc
"""
    spice.run(spice.deck(env, "pfd and pump charge", body), env["dir"], name)
    data = measure.load(env["dir"] / f"{name}.dat")
    t = data["time"]
    half = 0.5 * float(np.mean(data["v(vdd_clk)"]))
    edges = measure.crossings(t, data["v(first)"], half, "rise")
    edges = edges[edges > (PFD_CYCLES - PFD_MEASURED - 1) * CYCLE]
    if edges.size < PFD_MEASURED:
        raise MeasurementError(f"{name}: fewer than {PFD_MEASURED} input edges to measure")
    start = edges[0] - CYCLE / 2
    stop_at = start + (PFD_MEASURED - 1) * CYCLE
    inside = (t >= start) & (t <= stop_at)
    charge = float(np.trapezoid(data["i(vtune)"][inside], t[inside])) / (PFD_MEASURED - 1)
    widths = pm.overlaps(t[inside], data["v(up)"][inside], data["v(dn)"][inside], half)
    return charge, float(np.mean(widths))


def pump(env, folder, vtune, ripple=True):
    """Pump current, signed up less down mismatch, leakage, reset pulse, the pfd's own offset
    and, with ripple, the current's supply sensitivity."""
    local = moved(env, folder)
    currents = pfd_cp.pump_currents(local)
    points = np.array(pfd_cp.TUNE_POINTS)
    mismatch, current = [], []
    for point in points:
        key = int(point * 100)
        # net is up less down, so up is down plus net
        down = abs(currents[f"down_{key}"])
        net = currents[f"both_{key}"]
        if not down > 0 or not np.isfinite(net):
            raise MeasurementError(f"pump currents at {point} V missing or zero")
        mismatch.append(net / (down + 0.5 * net))
        current.append(down + 0.5 * net)
    result = {"current": float(np.interp(vtune, points, current)),
              "mismatch": float(np.interp(vtune, points, mismatch)),
              "leakage": pump_leakage(local, vtune)}
    charge_zero, reset = pfd_charge(local, vtune, 0.0, "pfd_zero")
    charge_early, _ = pfd_charge(local, vtune, PFD_EARLY, "pfd_early")
    gain, offset = mm.static_offset(charge_zero, charge_early, PFD_EARLY)
    result.update({"reset": reset, "gain": gain, "static_offset": offset})
    if ripple:
        down_ripple, _ = pfd_cp.pump_ripple(local)
        result["supply_per_v"] = down_ripple / result["current"] / RIPPLE
    return result


def load_budget():
    """The noise budget module, which also holds the transients of the paths' edges."""
    path = ROOT / "model" / "budget.py"
    if not path.exists():
        raise MeasurementError("model/budget.py, which holds the path transients, is missing")
    spec = importlib.util.spec_from_file_location("budget", path)
    budget = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(budget)
    return budget


def supply(env, folder, band, vtune):
    """Smallest regulator rejection at the trough of 10 mV ripple over 1, 5 and 20 MHz, and the
    signed delay change per mV of vdd_clk of the reference path (buffer, quadrupler at the
    register defaults, pfd input) and the feedback divider, from the noise budget's edge
    transients with vdd_clk at its level and 10 mV higher, and of the output path from the div5
    bench's runs 10 mV either side."""
    local = moved(env, folder)
    rejections = []
    for frequency in REGULATOR_HZ:
        ripple_in, ripple_out, _ = regulator.ripple(local, frequency)
        rejections.append(20 * np.log10(ripple_in / ripple_out))
    budget = load_budget()
    rail = 0.87 * env["vdd"]
    levels = {"nominal": rail, "raised": rail + RAIL_STEP}
    reference = {name: budget.reference_transient(local, folder / f"reference_{name}", level)
                 for name, level in levels.items()}
    dividers = {name: budget.divider_transient(local, folder / f"dividers_{name}", band, vtune, level)
                for name, level in levels.items()}
    sensitivity = {}
    for path, runs, node, after in (("reference", reference, "v(ref_x4)", REFERENCE_AFTER),
                                    ("feedback", dividers, "v(fb)", DIVIDER_AFTER)):
        edges = {name: budget.edge_times(runs[name], node, levels[name] / 2, after) for name in levels}
        sensitivity[path] = mm.edge_shift(edges["nominal"], edges["raised"]) / (RAIL_STEP * 1e3) * 1e12

    # the output dividers need longer to start at slow than the budget's transient gives them,
    # so the output path comes from the div5 bench's own runs
    sensitivity["output"] = div5.output_path_sensitivity(local, DIVIDER_SETTLE)
    return {"rejection_db": float(min(rejections)), **{f"{path}_ps_per_mv": float(value)
                                                       for path, value in sensitivity.items()}}


def loop_filter(env, folder, vctrl_load=0.0):
    """Filter values at this corner from one small-signal run of the drawn filter, with the
    extra capacitance on vctrl that the oscillator's input adds."""
    body = f"""vdrive vtune 0 dc 0.6 ac 1
vsupply vdd 0 {env["vdd"]}
{pfd_cp.FILTER}
.control
set num_threads=1
ac lin 1 {FILTER_HZ[0]:.6e} {FILTER_HZ[0]:.6e}
let transfer_real = real(v(vctrl))
let transfer_imag = imag(v(vctrl))
print transfer_real transfer_imag
ac lin 1 {FILTER_HZ[1]:.6e} {FILTER_HZ[1]:.6e}
let current_real = real(i(vdrive))
print current_real
.endc
"""
    log = spice.run(spice.deck(env, "loop filter small signal", body), folder, "filter")
    found = spice.values(log)
    for name in ("current_real", "transfer_real", "transfer_imag"):
        if name not in found:
            raise MeasurementError(f"the filter run printed no {name}")
    values = mm.filter_values(-found["current_real"],
                              complex(found["transfer_real"], found["transfer_imag"]),
                              2 * np.pi * FILTER_HZ[0], 2 * np.pi * FILTER_HZ[1])
    values["C3"] += vctrl_load
    return values


def filter_hold(env, folder, oscillator_fit):
    """The hold's level and its resistance onto the zero node, from one operating point of two
    held filters on the oscillator's rail, one of them with HOLD_PROBE into vtune. The oscillator
    and its regulator stand as in the whole deck, at the fitted band and lock point."""
    body = "\n".join([
        f"vsupply vdd vss {env['vdd']}",
        f"vcontrol vctrl vss {oscillator_fit['v0']:.6f}",
        fits.band_lines(oscillator_fit["band"], env["vdd"]),
        "xvco_regulator vdd vdd_vco vco_reference vss vco_regulator",
        "xoscillator vctrl b0 b1 b2 b3 b4 tankp tankn vdd_vco vco_reference vss vco",
        "xcoil tankp tankn vdd_vco vss coil",
        "xfree free_vtune free_vctrl vdd vdd vdd_vco vss loop_filter",
        "xloaded loaded_vtune loaded_vctrl vdd vdd vdd_vco vss loop_filter",
        f"iprobe vss loaded_vtune {HOLD_PROBE:.3e}",
        ".option rshunt=1e12",
        ".control",
        "op",
        "let hold_level = v(free_vtune)",
        "let hold_loaded = v(xloaded.zero)",
        "let vdd_vco_level = v(vdd_vco)",
        "print hold_level hold_loaded vdd_vco_level",
        ".endc",
    ])
    found = spice.values(spice.run(spice.deck(env, "loop filter hold", fits.grounded(body)), folder, "hold"))
    for name in ("hold_level", "hold_loaded", "vdd_vco_level"):
        if name not in found:
            raise MeasurementError(f"the hold run printed no {name}")
    return mm.hold_values(found["hold_level"], found["hold_loaded"], HOLD_PROBE, found["vdd_vco_level"])


def pushing_parameters(oscillator_fit):
    """The model's signed pushing at DC and, at each ripple point, its magnitude with its phase
    against the ripple on vdd in degrees."""
    result = {"PUSHING_DC": float(oscillator_fit["pushing"])}
    for frequency in PUSHING_HZ:
        found = oscillator_fit["pushing_ripple"].get(frequency)
        if found is None:
            raise MeasurementError(f"the oscillator fit gives no pushing at {frequency / 1e6:g} MHz")
        result[f"PUSHING_{frequency / 1e6:.0f}MHZ"] = float(found["hz_per_v"])
        result[f"PUSHING_PHASE_{frequency / 1e6:.0f}MHZ"] = float(found["phase_deg"])
    return result


def parameters(env, oscillator_fit, quad, pump_fit, supply_fit=None, filter_fit=None, hold_fit=None):
    """pll_model parameters at this corner, from the block fits. Without the supply fits the
    supply terms keep the model's defaults, which act only under ripple.

    The pump current is the charge a cycle per second of pfd error from the pfd and pump
    transient, not the static current, because the switches add charge with the pulse width
    (about a fifth more at tt) and the loop answers to that gain."""
    mismatch = pump_fit["mismatch"]
    # the model's own zero-charge input offset from mismatch alone; the pfd's skew makes up the rest
    model_offset = -mismatch * pump_fit["reset"] / (1 + 0.5 * mismatch)
    names = ("A_RISE", "B_RISE", "A_FALL", "B_FALL")
    result = {
        "VDD": env["vdd"],
        "PUMP_CURRENT": pump_fit["gain"],
        "PUMP_MISMATCH": mismatch,
        "PUMP_LEAKAGE": pump_fit["leakage"],
        "PFD_RESET": pump_fit["reset"] * 1e9,
        "PFD_SKEW": (pump_fit["static_offset"] - model_offset) * 1e9,
        "VTUNE_MID": oscillator_fit["middle"],
        "F_BAND0": oscillator_fit["f_middle"] - oscillator_fit["band"] * oscillator_fit["band_step"],
        "BAND_STEP": oscillator_fit["band_step"],
        "KVCO": oscillator_fit["slope_middle"],
        "KVCO_CURVE": oscillator_fit["curve"],
        "DETECTOR_OFFSET": float(np.mean(quad["offsets"][:2])) * 1e9,
        "DETECTOR_STEP": float(np.mean(quad["steps"])) * 1e12,
    }
    if filter_fit is not None:
        result.update(filter_fit)
    if hold_fit is not None:
        result.update({"HOLD_LEVEL": hold_fit["level"], "HOLD_OHMS": hold_fit["ohms"]})
    if supply_fit is not None:
        result.update({
            "REJECTION_DB": supply_fit["rejection_db"],
            "PUMP_SUPPLY_PER_V": pump_fit["supply_per_v"],
            **pushing_parameters(oscillator_fit),
            "REFERENCE_PS_PER_MV": supply_fit["reference_ps_per_mv"],
            "FEEDBACK_PS_PER_MV": supply_fit["feedback_ps_per_mv"],
            "OUTPUT_PS_PER_MV": supply_fit["output_ps_per_mv"],
        })
    for index, name in enumerate(names):
        result[f"OFFSET_{name}"] = quad["offsets"][index] * 1e9
        result[f"STEP_{name}"] = quad["steps"][index] * 1e12
        result[f"PATH_{name}"] = quad["paths"][index] * 1e9
        result[f"READING_ERROR_{index}"] = quad["error"][index] * 1e9
    return result


def model_codes(quad):
    return dict(zip(model_run.CODE_NAMES, list(quad["codes"]) + [quad["detector"]]))


def spurs(env, folder, values, codes, band, vtune):
    """Oscillator spurs at the reference harmonics, read on its phase after settling."""
    stop = SETTLE_US + SPUR_RECORD_US + 0.01
    _, _, phase = model_run.simulate(folder, values, codes, band, vtune, stop, SETTLE_US,
                                     env["ref_duty"])
    if phase is None:
        raise MeasurementError("the spur run recorded no phase")
    return mm.spurs_dbc(phase["time"], phase["phase"], SPUR_OFFSETS)


def ripple_record_us(frequency):
    return max(RIPPLE_PERIODS / frequency * 1e6, RIPPLE_RECORD_US)


def supply_jitter(env, folder, values, codes, band, vtune):
    """Worst peak-to-peak sine that 10 mV of ripple on the grid from 1 to 20 MHz puts on the
    clk_out edges, each run against the same run without ripple, so that what is left of the
    start is not counted, and fitted with a line and a sine at the ripple frequency.

    Each run records from the same time, so the quiet run, as long as the longest, gives the
    baseline edge for edge."""
    stop = RIPPLE_SETTLE_US + max(ripple_record_us(frequency) for frequency in RIPPLE_HZ)
    _, quiet, _ = model_run.simulate(folder / "quiet", values, codes, band, vtune, stop, RIPPLE_SETTLE_US,
                                     env["ref_duty"])
    readings = {}
    for frequency in RIPPLE_HZ:
        rippled = dict(values, RIPPLE=RIPPLE, RIPPLE_HZ=frequency)
        stop = RIPPLE_SETTLE_US + ripple_record_us(frequency)
        _, edges, _ = model_run.simulate(folder / f"ripple_{frequency / 1e3:.0f}khz", rippled, codes,
                                         band, vtune, stop, RIPPLE_SETTLE_US, env["ref_duty"])
        count = edges["o"].size
        if quiet["o"].size < count:
            raise MeasurementError(f"the quiet run holds {quiet['o'].size} clk_out edges, "
                                   f"fewer than the {count} of the {frequency / 1e6:g} MHz run")
        readings[frequency], phase, residual = mm.ripple_jitter_pp(edges["o"], quiet["o"][:count], frequency)
        print(f"# ripple {frequency / 1e6:g} MHz: {readings[frequency] * 1e12:.3f} ps p-p at clk_out, "
              f"phase {phase:.1f} deg (line and sine fit over {count} edges, residual "
              f"{residual * 1e12:.3f} ps p-p)", flush=True)
    worst, frequency = mm.worst_reading(readings)
    print(f"# supply jitter worst at {frequency / 1e6:g} MHz", flush=True)

    # the loop is linear in the ripple, so the paths alone add as phasors to the whole
    stop = RIPPLE_SETTLE_US + ripple_record_us(frequency)
    for path in SUPPLY_PATHS:
        alone = dict(values, RIPPLE=RIPPLE, RIPPLE_HZ=frequency)
        for other, zeroed in SUPPLY_PATHS.items():
            if other != path:
                alone.update({name: 0.0 for name in zeroed})
        _, edges, _ = model_run.simulate(folder / f"path_{path.split()[0]}", alone, codes, band, vtune, stop,
                                         RIPPLE_SETTLE_US, env["ref_duty"])
        count = edges["o"].size
        reading, phase, _ = mm.ripple_jitter_pp(edges["o"], quiet["o"][:count], frequency)
        print(f"# at {frequency / 1e6:g} MHz, {path} alone: {reading * 1e12:.3f} ps p-p at clk_out, "
              f"phase {phase:.1f} deg", flush=True)
    return worst


def noise_budget(env, folder, fitted):
    """Integrated jitter from the noise budget, with the loop fitted here."""
    oscillator_fit, pump_fit, filter_fit = fitted["oscillator"], fitted["pump"], fitted["filter"]
    loop = {"kvco_hz_per_v": oscillator_fit["kvco"], "band": oscillator_fit["band"],
            "v0": oscillator_fit["v0"], "icp_a": pump_fit["gain"], "r1_ohm": filter_fit["R1"],
            "c1_f": filter_fit["C1"], "c2_f": filter_fit["C2"], "r3_ohm": filter_fit["R3"],
            "c3_f": filter_fit["C3"]}
    estimate = load_budget().estimate(env, folder, loop)
    if "jitter_fs" not in estimate:
        raise MeasurementError("the noise budget gave no jitter_fs")
    return float(estimate["jitter_fs"])


def fit_all(env, folder):
    """Every block fit at this corner, and the model parameters, codes and start state. The
    supply fits are made only where the supply-induced jitter is judged."""
    judged = env["corner"] in SUPPLY_CORNERS
    oscillator_fit = oscillator(env, folder / "oscillator", pushing=judged)
    quad = quadrupler(env, folder / "quadrupler")
    pump_fit = pump(env, folder / "pump", oscillator_fit["v0"], ripple=judged)
    supply_fit = supply(env, folder / "supply", oscillator_fit["band"], oscillator_fit["v0"]) \
        if judged else None
    filter_fit = loop_filter(env, folder / "filter", VCTRL_LOAD)
    hold_fit = filter_hold(env, folder / "hold", oscillator_fit)
    values = parameters(env, oscillator_fit, quad, pump_fit, supply_fit, filter_fit, hold_fit)
    return {"oscillator": oscillator_fit, "quadrupler": quad, "pump": pump_fit, "supply": supply_fit,
            "filter": filter_fit, "hold": hold_fit, "values": values, "codes": model_codes(quad)}


def report_fit(fitted):
    oscillator_fit, quad, pump_fit, supply_fit = (fitted[name] for name in
                                                  ("oscillator", "quadrupler", "pump", "supply"))
    measure.report("band", oscillator_fit["band"])
    measure.report("vtune_lock_v", oscillator_fit["v0"])
    measure.report("kvco_mhz_per_v", oscillator_fit["kvco"] / 1e6)
    measure.report("kvco_curve_mhz_per_v2", oscillator_fit["curve"] / 1e6)
    measure.report("band_step_mhz", oscillator_fit["band_step"] / 1e6)
    measure.report("pump_current_ua", pump_fit["current"] * 1e6)
    measure.report("pump_gain_ua", pump_fit["gain"] * 1e6)
    measure.report("pump_mismatch_pct", pump_fit["mismatch"] * 100)
    measure.report("pump_leakage_na", pump_fit["leakage"] * 1e9)
    measure.report("pfd_reset_ps", pump_fit["reset"] * 1e12)
    measure.report("pfd_static_offset_ps", pump_fit["static_offset"] * 1e12)
    if supply_fit is not None:
        measure.report("pushing_mhz_per_v", oscillator_fit["pushing"] / 1e6)
        for frequency, value in oscillator_fit["pushing_ripple"].items():
            measure.report(f"pushing_{frequency / 1e6:g}mhz_mhz_per_v", value["hz_per_v"] / 1e6)
            measure.report(f"pushing_{frequency / 1e6:g}mhz_phase_deg", value["phase_deg"])
        measure.report("pump_supply_pct_per_10mv", pump_fit["supply_per_v"] * RIPPLE * 100)
        measure.report("regulator_rejection_db", supply_fit["rejection_db"])
        for path in ("reference", "feedback", "output"):
            measure.report(f"{path}_path_ps_per_mv", supply_fit[f"{path}_ps_per_mv"])
        measure.report("reference_less_feedback_ps_per_mv",
                       supply_fit["reference_ps_per_mv"] - supply_fit["feedback_ps_per_mv"])
        print(f"# the plan's supply budget at slow gives the reference path less the divider path "
              f"at most {NET_PATH_BUDGET_PS_PER_MV} ps/mV and the output path at most "
              f"{OUTPUT_PATH_BUDGET_PS_PER_MV} ps/mV on vdd_clk", flush=True)
    for index, name in enumerate(qc.EDGES):
        measure.report(f"dtc_offset_{name}_ps", quad["offsets"][index] * 1e12)
        measure.report(f"dtc_step_{name}_ps", quad["steps"][index] * 1e12)
        measure.report(f"path_{name}_ps", quad["paths"][index] * 1e12)
        measure.report(f"code_{name}", quad["codes"][index])
    measure.report("residual_spread_ps", qm.spread_of(quad["periods"]) * 1e12)
    for name, value in fitted["filter"].items():
        unit, scale = ("pf", 1e12) if name.startswith("C") else ("kohm", 1e-3)
        measure.report(f"filter_{name.lower()}_{unit}", value * scale)
    measure.report("hold_level_v", fitted["hold"]["level"])
    measure.report("hold_kohm", fitted["hold"]["ohms"] * 1e-3)
    measure.report("hold_share_of_vdd_vco", fitted["hold"]["share"])
    if supply_fit is not None:
        print("# the pump's current is taken to rise with vdd, its ripple run giving only the amplitude",
              flush=True)


def run(env):
    folder = env["dir"] / "model"
    fitted = fit_all(env, folder)
    report_fit(fitted)
    values, codes = fitted["values"], fitted["codes"]
    band, vtune = fitted["oscillator"]["band"], fitted["oscillator"]["v0"]

    # a spur after DPA needs the DPA's codes; without them the rows stay unmeasured
    if fitted["quadrupler"]["after_dpa"]:
        low, middle, high = spurs(env, folder / "spurs", values, codes, band, vtune)
        measure.report("spur_156_dbc", low)
        measure.report("spur_312_dbc", middle)
        measure.report("spur_625_dbc", high)
    else:
        print("# spur_156_dbc, spur_312_dbc and spur_625_dbc not computed: no DPA codes at this corner",
              flush=True)
    if fitted["supply"] is not None:
        measure.report("supply_jitter_pp_ps", supply_jitter(env, folder, values, codes, band, vtune) * 1e12)
    else:
        print("# supply_jitter_pp_ps is judged at slow alone and is not computed at this corner",
              flush=True)

    if env["corner"] == "tt":
        measure.report("jitter_fs", noise_budget(env, folder / "budget", fitted))
    else:
        print("# jitter_fs is judged at tt alone and is not computed at this corner", flush=True)
    wiring = model_run.top_wiring(model_run.TOP.read_text())
    for name, wired in wiring.items():
        print(f"# cold start: {name} " + ("from the logic, as the top level takes it" if wired["wired"] else
                                          f"at {wired['level']}, because the top level has no such port"),
              flush=True)
    lock_time, details = model_run.cold_start(folder / "cold_start", values, env["ref_duty"],
                                               COLD_START_TIMEOUT_US, wiring)
    print(f"# cold start: band {details['band_locked']:.0f}, alarm {details['alarm_at_end']:.0f}, "
          f"vtune {details['vtune_at_end']:.3f} V at the end", flush=True)
    if lock_time is None:
        print(f"# lock_time_us not computed: the logic did not lock the model within "
              f"{COLD_START_TIMEOUT_US:.0f} us of reset", flush=True)
    else:
        measure.report("lock_time_us", lock_time)
    report_cold_start_lock(env, folder / "cold_start_loop", fitted["oscillator"], details)
    measure.report("cpu_minutes", cpu_minutes())


def report_cold_start_lock(env, folder, oscillator_fit, details):
    """Where the cold start leaves the loop: its band against the band nearest 6.25 GHz at
    mid-window, vtune against mid-window, and the transistor pfd and pump's static phase error
    at that vtune, from the pfd_cp bench's loop deck closed with the oscillator's gain there."""
    band = details["band_locked"]
    measure.report("cold_start_band", band)
    measure.report("cold_start_band_offset", abs(band - oscillator_fit["band"]))
    vtune = details["vtune_at_end"]
    measure.report("cold_start_vtune_v", vtune)
    measure.report("cold_start_vtune_offset_v", abs(vtune - oscillator_fit["middle"]))
    low, high = COLD_START_LOOP_MARGIN, env["vdd"] - COLD_START_LOOP_MARGIN
    if not low <= vtune <= high:
        print(f"# the pfd and pump deck closes at {min(max(vtune, low), high):.3f} V, the nearest level "
              f"within the supply to the {vtune:.3f} V of the model", flush=True)
        vtune = min(max(vtune, low), high)
    gain = oscillator_fit["slope_middle"] + 2 * oscillator_fit["curve"] * (vtune - oscillator_fit["middle"])
    order = "ref_first" if gain > 0 else "fb_first"
    _, reference, feedback, _, _ = pfd_cp.locked_run(moved(env, folder), gain, vtune, order, 0.87 * env["vdd"],
                                                     "cold_start_loop")
    error = pm.static_phase_error(reference, feedback, pfd_cp.MEASURED_CYCLES)
    measure.report("cold_start_static_phase_error_ps", abs(error) * 1e12)
    measure.report("cold_start_static_phase_error_signed_ps", error * 1e12)
