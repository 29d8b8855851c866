import math
import sys

import numpy as np

import measure
import pfd_cp_measure as pm
import spice

CYCLE = 1.6e-9
DEFAULT_KVCO = 200e6
TUNE_POINTS = (0.35, 0.60, 0.85)
SETTLE = 420e-9
ARM = 380e-9
AFTER_STOP = 200e-9
LATCH_CHECK = 30e-9
MEASURED_CYCLES = 32
EDGE = 40e-12
DUTY = 0.4
SOURCE_OHMS = 100
RIPPLE = 0.01
RIPPLE_HZ = (1e6, 5e6, 20e6)
RIPPLE_SETTLE = 400e-9
LOOP_RIPPLE_HZ = 5e6
RIPPLE_WINDOW = 400e-9
RELEASE = 3e-9
LONG_PULSE = 1.5e-9
LONG_PULSE_CYCLES = 4

# the filter with its hold off, as in lock. Its divider's rail is tied to ground rather than to an
# oscillator regulator, because with both switches off their leakage into the zero node is the
# same with the rail at 0 or 0.94 V (operating points of the filter alone at tt, slow and fast).
FILTER = "xfilter vtune vctrl 0 vdd 0 0 loop_filter"


def idle_pfd(level):
    """The pfd's flops start clear and its ramps empty.

    The flops' state nodes float while their clocks are low, so without these the operating point
    of the loop decks fails in gmin and source stepping."""
    return f".ic v(xpfd.state_up)={level:.4f} v(xpfd.state_dn)={level:.4f} v(xpfd.reset)=0 v(xpfd.timer)=0"


def supplies(env, ripple=""):
    return f"""vsupply supply 0 dc {{vdd}} {ripple}
rgrid supply vdd 0.2
* grid decoupling, which also lets the first time step after a preset operating point converge at fast
cgrid vdd 0 100p
xregulator vdd vdd_clk 0 clock_regulator
"""


def oscillator_frequency(env, vctrl):
    """Frequency of the transistor oscillator in band 16 at a held vctrl."""
    body = f"""{supplies(env)}
vctrl vctrl 0 {vctrl}
vband4 b4 0 {{vdd}}
xvco_regulator vdd vdd_vco vco_reference 0 vco_regulator
xvco vctrl 0 0 0 0 b4 tankp tankn vdd_vco vco_reference 0 vco
xcoil tankp tankn vdd_vco 0 coil
cdividerp tankp 0 15f
cdividern tankn 0 15f
ikick tankp tankn pulse(0 5m 10p 5p 5p 40p 1)
.option rshunt=1e12
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 2p 12n 0 2p
wrdata vco_{int(vctrl * 1000)}.dat v(tankp) v(tankn)
.endc
"""
    name = f"vco_{int(vctrl * 1000)}"
    spice.run(spice.deck(env, "oscillator gain point", body), env["dir"], name)
    data = measure.load(env["dir"] / f"{name}.dat")
    t = data["time"]
    difference = data["v(tankp)"] - data["v(tankn)"]
    edges = measure.edges_between(measure.crossings(t, difference, 0.0, "rise"), 6e-9, 12e-9)
    return measure.frequency(edges)


def pump_currents(env):
    """Net current with up and down both on, and down alone, into a stiff vtune."""
    rows = []
    for vtune in TUNE_POINTS:
        for state, (up, down) in (("both", (1, 1)), ("down", (0, 1))):
            rows.append(f"""alter vtune dc={vtune}
alter eup gain={up}
alter eupb gain={1 - up}
alter edn gain={down}
alter ednb gain={1 - down}
op
let current = i(vtune)
print current > {state}_{int(vtune * 100)}.txt""")
    body = f"""{supplies(env)}
eup up 0 vdd_clk 0 1
eupb upb 0 vdd_clk 0 0
edn dn 0 vdd_clk 0 1
ednb dnb 0 vdd_clk 0 0
vtune vtune 0 0.6
xpump up upb dn dnb vtune vdd 0 charge_pump
* a shunt on every node keeps the first operating point off a singular matrix in the regulator filter
.option rshunt=1e12
.control
set num_threads=1
{chr(10).join(rows)}
.endc
"""
    spice.run(spice.deck(env, "pump currents", body), env["dir"], "pump")
    found = {}
    for vtune in TUNE_POINTS:
        for state in ("both", "down"):
            path = env["dir"] / f"{state}_{int(vtune * 100)}.txt"
            values = spice.values(path.read_text()) if path.exists() else {}
            if "current" not in values:
                raise measure.MeasurementError(f"{path.name} holds no current")
            found[path.stem] = values["current"]
    return found


def pump_ripple(env):
    """Worst peak change of the down current and of the net current with both on, for 10 mV
    of ripple on vdd at 1, 5 and 20 MHz, vtune held at 0.6 V."""
    found = {"down": [], "both": []}
    for frequency in RIPPLE_HZ:
        for state, up in (("down", 0), ("both", 1)):
            name = f"ripple_{state}_{int(frequency / 1e6)}"
            body = f"""{supplies(env, f"sin({{vdd}} {RIPPLE} {frequency})")}
eup up 0 vdd_clk 0 {up}
eupb upb 0 vdd_clk 0 {1 - up}
edn dn 0 vdd_clk 0 1
ednb dnb 0 vdd_clk 0 0
vtune vtune 0 0.6
xpump up upb dn dnb vtune vdd 0 charge_pump
.option rshunt=1e12
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 1n {RIPPLE_SETTLE + 2 / frequency:.6e} 0 1n
wrdata {name}.dat i(vtune)
.endc
"""
            spice.run(spice.deck(env, "pump supply ripple", body), env["dir"], name)
            data = measure.load(env["dir"] / f"{name}.dat")
            window = data["time"] >= RIPPLE_SETTLE
            if np.count_nonzero(window) < 100:
                raise measure.MeasurementError(f"{name} holds too few points after settling")
            found[state].append(0.5 * measure.spread(data["i(vtune)"][window]))
    return max(found["down"]), max(found["both"])


def edge_source(name, node, phase, level, stop=None, start=None):
    """A 625 MHz square wave of duty DUTY whose edges have the slope of a 40 ps ramp at their middle;
    phase is in cycles, and the wave stays low before start and from stop on."""
    threshold = math.cos(DUTY * math.pi)
    sharpness = 1.0 / (EDGE * math.pi * 625e6 * math.sqrt(1 - threshold ** 2))
    gate = f"*(time<{stop:.6e})" if stop is not None else ""
    gate += f"*(time>{start:.6e})" if start is not None else ""
    return (f"b{name} {node} 0 v={level:.4f}*0.5*(1+tanh({sharpness:.4f}*"
            f"(sin(6.283185307*(625e6*time+{phase}))-{threshold:.6f}))){gate}")


def loop_deck(env, kvco, vlock, order, level, ripple="", name="loop"):
    """pfd, pump and filter closed by a phase integrator standing in for vco and divider.
    The reference stops after SETTLE unless ripple is given, in which case it runs to the end."""
    delay = 2e-9
    stop = SETTLE + 30e-9 if not ripple else SETTLE + RIPPLE_WINDOW + 30e-9
    last_edge = delay + math.floor((stop - delay) / CYCLE) * CYCLE
    missing = last_edge + CYCLE
    length = missing + AFTER_STOP + LATCH_CHECK if not ripple else stop
    arm = ARM if not ripple else 2 * length
    # after the vtune figure, arm falls (the trip must hold) and then clear is pulsed (it must release)
    disarm = missing + AFTER_STOP + 5e-9
    clear = disarm + 15e-9
    # both inputs come from the same wave shape, so the bench adds no skew of its own
    start_phase = math.asin(math.cos(DUTY * math.pi)) / (2 * math.pi) - 625e6 * delay
    reference = edge_source("ref", "ref_source", f"{start_phase:.9f}", level, last_edge + 0.8e-9)
    feedback = edge_source("fb", "fb_source", f"v(phase)", level)
    ref_pin, fb_pin = ("ref_x4", "fb") if order == "ref_first" else ("fb", "ref_x4")
    body = f"""{supplies(env, ripple)}
{reference}
rref ref_source ref_x4 {SOURCE_OHMS}

* oscillator and divide-by-ten stand-in, phase in fb cycles
bphase 0 phase i={kvco / 10:.6e}*(v(vctrl)-{vlock:.6f})
cphase phase 0 1
{feedback}
rfb fb_source fb {SOURCE_OHMS}

varm guard_arm 0 pwl(0 0 {arm:.6e} 0 {arm + 50e-12:.6e} {level:.4f} {disarm:.6e} {level:.4f} {disarm + 50e-12:.6e} 0)
vclear guard_clear 0 pwl(0 0 0.5n 0 0.55n {level:.4f} 1.5n {level:.4f} 1.55n 0 {clear:.6e} 0 {clear + 50e-12:.6e} {level:.4f} {clear + 1e-9:.6e} {level:.4f} {clear + 1.05e-9:.6e} 0)
vpfd_sense vdd_clk pfd_supply 0
vpump_sense vdd pump_supply 0
xpfd {ref_pin} {fb_pin} up upb dn dnb guard_arm guard_clear guard_tripped vdd pfd_supply 0 pfd
xpump up upb dn dnb vtune pump_supply 0 charge_pump
{FILTER}
.option rshunt=1e12
.ic v(vtune)={vlock:.6f} v(vctrl)={vlock:.6f} v(xfilter.zero)={vlock:.6f} v(phase)={start_phase:.9f}
{idle_pfd(level)}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 2p {length:.6e} 0 20p
wrdata {name}.dat v(ref_x4) v(fb) v(xpfd.clock_ref) v(xpfd.clock_fb) v(up) v(dn) v(vtune) v(vctrl) v(guard_tripped) v(vdd_clk) v(pump_supply) i(vpfd_sense) i(vpump_sense) v(xpump.idle)
.endc
"""
    return spice.deck(env, "pfd and pump loop", body), last_edge


def long_pulse_deck(env, vlock, order, level):
    """A loop release in acquisition: the guard cleared and not armed, both inputs quiet until
    RELEASE, and fb's first edge LONG_PULSE after ref_x4's."""
    rising = math.asin(math.cos(DUTY * math.pi)) / (2 * math.pi)
    # each wave is let through while it is low, half its low time before its first edge
    quiet = 0.5 * (1 - DUTY) * CYCLE
    reference = edge_source("ref", "ref_source", f"{rising - 625e6 * RELEASE:.9f}", level,
                            start=RELEASE - quiet)
    feedback = edge_source("fb", "fb_source", f"{rising - 625e6 * (RELEASE + LONG_PULSE):.9f}", level,
                           start=RELEASE + LONG_PULSE - quiet)
    ref_pin, fb_pin = ("ref_x4", "fb") if order == "ref_first" else ("fb", "ref_x4")
    length = RELEASE + LONG_PULSE_CYCLES * CYCLE
    body = f"""{supplies(env)}
{reference}
rref ref_source ref_x4 {SOURCE_OHMS}
{feedback}
rfb fb_source fb {SOURCE_OHMS}
varm guard_arm 0 0
vclear guard_clear 0 pwl(0 0 0.5n 0 0.55n {level:.4f} 1.5n {level:.4f} 1.55n 0)
xpfd {ref_pin} {fb_pin} up upb dn dnb guard_arm guard_clear guard_tripped vdd vdd_clk 0 pfd
xpump up upb dn dnb vtune vdd 0 charge_pump
{FILTER}
.option rshunt=1e12
.ic v(vtune)={vlock:.6f} v(vctrl)={vlock:.6f} v(xfilter.zero)={vlock:.6f}
{idle_pfd(level)}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 2p {length:.6e} 0 10p
wrdata long_pulse.dat v(ref_x4) v(fb) v(up) v(dn) v(guard_tripped) v(vdd_clk)
.endc
"""
    return spice.deck(env, "pfd long first pulse", body)


def kvco_and_lock(env):
    netlist = open(env["netlist"]).read().lower()
    if ".subckt vco " not in netlist or ".subckt coil " not in netlist:
        print("# oscillator cells absent, loop closed with 200 MHz/V", flush=True)
        return DEFAULT_KVCO, 0.6, False
    low, high = 0.55, 0.65
    f_low = oscillator_frequency(env, low)
    f_high = oscillator_frequency(env, high)
    gain = pm.kvco(f_low, f_high, low, high)
    measure.report("vco_f055_ghz", f_low / 1e9)
    measure.report("vco_f065_ghz", f_high / 1e9)
    vlock = low + (6.25e9 - f_low) / gain
    if not 0.35 <= vlock <= 0.85:
        print(f"# 6.25 GHz lies at {vlock:.3f} V in band 16, outside the window; stand-in centred at 0.6 V",
              flush=True)
        vlock = 0.6
    return gain, vlock, True


def report_pump(env):
    currents = pump_currents(env)
    mismatches = []
    for vtune in TUNE_POINTS:
        key = int(vtune * 100)
        value = 100 * pm.mismatch(currents[f"both_{key}"], currents[f"down_{key}"])
        mismatches.append(value)
        measure.report(f"mismatch_{key:03d}_pct", value)
    measure.report("mismatch_pct", measure.worst(mismatches))
    down = abs(currents["down_60"])
    icp = down + 0.5 * currents["both_60"]
    measure.report("icp_ua", icp * 1e6)
    down_ripple, net_ripple = pump_ripple(env)
    measure.report("supply_ripple_down_pct", 100 * down_ripple / icp)
    measure.report("supply_ripple_mismatch_pct", 100 * net_ripple / icp)


def locked_run(env, gain, vlock, order, level, name="loop"):
    """The loop deck run once: its waves, the ref_x4 and fb rising edges up to half a cycle after
    the last reference edge, that last edge and the pfd's mid-rail level."""
    text, last_edge = loop_deck(env, gain, vlock, order, level, name=name)
    spice.run(text, env["dir"], name)
    data = measure.load(env["dir"] / f"{name}.dat")
    t = data["time"]
    half = 0.5 * float(np.mean(data["v(vdd_clk)"]))
    window_end = last_edge + 0.5 * CYCLE
    reference = measure.edges_between(measure.crossings(t, data["v(ref_x4)"], half, "rise"), 0, window_end)
    feedback = measure.edges_between(measure.crossings(t, data["v(fb)"], half, "rise"), 0, window_end)
    return data, reference, feedback, last_edge, half


def report_lock_and_guard(env, gain, vlock, order, level):
    data, reference, feedback, last_edge, half = locked_run(env, gain, vlock, order, level)
    t = data["time"]
    measure.report("time_points", t.size)
    window_end = last_edge + 0.5 * CYCLE
    error = pm.static_phase_error(reference, feedback, MEASURED_CYCLES)
    earlier = pm.static_phase_error(reference[:-MEASURED_CYCLES], feedback, MEASURED_CYCLES)
    measure.report("static_phase_error_ps", abs(error) * 1e12)
    measure.report("static_phase_error_signed_ps", error * 1e12)
    measure.report("static_phase_error_drift_ps", abs(error - earlier) * 1e12)

    lock = (t >= reference[-MEASURED_CYCLES]) & (t <= window_end)
    widths = pm.overlaps(t[lock], data["v(up)"][lock], data["v(dn)"][lock], half)
    measure.report("reset_pulse_ps", float(np.mean(widths)) * 1e12)
    steering = np.concatenate([measure.crossings(t[lock], data[node][lock], half, kind)
                               for node in ("v(up)", "v(dn)") for kind in ("rise", "fall")])
    measure.report("idle_steering_offset_mv", pm.steering_offset(t, data["v(xpump.idle)"], data["v(vtune)"],
                                                                 steering) * 1e3)
    level = 2 * half
    slews = [float(np.mean(pm.rise_times(t[lock], data[node][lock], 0.2 * level, 0.8 * level)))
             for node in ("v(xpfd.clock_ref)", "v(xpfd.clock_fb)")]
    measure.report("input_slew_mismatch_ps", abs(slews[0] - slews[1]) * 1e12)
    pfd_power = measure.mean_power(t[lock], data["v(vdd_clk)"][lock], data["i(vpfd_sense)"][lock])
    pump_power = measure.mean_power(t[lock], data["v(pump_supply)"][lock], data["i(vpump_sense)"][lock])
    measure.report("power_mw", (pfd_power + pump_power) * 1e3)

    missing = last_edge + CYCLE
    guarded = t <= missing + AFTER_STOP
    measure.report("guard_tristate_ns", pm.guard_delay(t[guarded], data["v(up)"][guarded],
                                                       data["v(dn)"][guarded], half, missing) * 1e9)
    vtune_start = float(np.interp(missing, t, data["v(vtune)"]))
    vtune_end = float(np.interp(missing + AFTER_STOP, t, data["v(vtune)"]))
    measure.report("guard_vtune_mv", abs(vtune_end - vtune_start) * 1e3)
    tripped = data["v(guard_tripped)"]
    held = float(np.interp(missing + AFTER_STOP + 15e-9, t, tripped))
    released = float(np.interp(missing + AFTER_STOP + LATCH_CHECK, t, tripped))
    if float(np.interp(missing + AFTER_STOP, t, tripped)) < half:
        raise measure.MeasurementError("guard_tripped did not latch")
    if held < half:
        raise measure.MeasurementError("guard_tripped fell when guard_arm fell")
    if released > half:
        raise measure.MeasurementError("guard_clear did not release guard_tripped")


def report_long_pulse(env, vlock, order, level):
    """The guard is armed only once locked rises, so the long first pulse of an acquisition must pass
    to the pump whole and leave the guard untripped."""
    spice.run(long_pulse_deck(env, vlock, order, level), env["dir"], "long_pulse")
    data = measure.load(env["dir"] / "long_pulse.dat")
    t = data["time"]
    half = 0.5 * float(np.mean(data["v(vdd_clk)"]))
    # ref_x4 reaches the up flop only when ref leads
    first = data["v(up)"] if order == "ref_first" else data["v(dn)"]
    measure.report("long_pulse_ns", pm.first_pulse(t, first, half, RELEASE - 0.5 * CYCLE) * 1e9)
    cleared = t >= 2e-9
    if np.max(data["v(guard_tripped)"][cleared]) > half:
        raise measure.MeasurementError("the guard tripped on the long first pulse while not armed")


def report_ripple_loop(env, gain, vlock, order, level):
    ripple = f"sin({{vdd}} {RIPPLE} {LOOP_RIPPLE_HZ})"
    text, last_edge = loop_deck(env, gain, vlock, order, level, ripple, "loop_ripple")
    spice.run(text, env["dir"], "loop_ripple")
    data = measure.load(env["dir"] / "loop_ripple.dat")
    t = data["time"]
    half = 0.5 * float(np.mean(data["v(vdd_clk)"]))
    reference = measure.edges_between(measure.crossings(t, data["v(ref_x4)"], half, "rise"),
                                      last_edge - RIPPLE_WINDOW, last_edge + 0.5 * CYCLE)
    feedback = measure.crossings(t, data["v(fb)"], half, "rise")
    offsets = pm.pair_offsets(reference, feedback)
    if offsets.size < reference.size:
        raise measure.MeasurementError("a reference edge under ripple has no feedback edge")
    measure.report("static_phase_error_ripple_pp_ps", measure.spread(offsets) * 1e12)


def main():
    env = spice.environment()

    gain, vlock, measured = kvco_and_lock(env)
    measure.report("kvco_mhz_per_v", gain / 1e6)
    measure.report("kvco_measured", 1 if measured else 0)
    measure.report("vlock_v", vlock)
    # up charges vtune, so up must follow the edge that should move earlier
    order = "ref_first" if gain > 0 else "fb_first"
    level = 0.87 * env["vdd"]

    report_pump(env)
    report_lock_and_guard(env, gain, vlock, order, level)
    report_long_pulse(env, vlock, order, level)
    report_ripple_loop(env, gain, vlock, order, level)

    cells = open(env["netlist"]).read()
    measure.report("mosfets", spice.mosfets(cells, "pfd") + spice.mosfets(cells, "charge_pump")
                   + spice.mosfets(cells, "clock_regulator"))
    measure.report("cpu_minutes", spice.cpu_minutes())


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, spice.SimulationError) as problem:
        print(f"pfd_cp failed: {problem}", file=sys.stderr)
        sys.exit(1)
