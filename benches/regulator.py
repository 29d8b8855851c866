import sys

import measure
import regulator_measure as rm
import spice

LOAD = 8e-3
RIPPLE = 0.01
FREQUENCIES = (1e6, 5e6, 20e6)
REF_PERIOD = 6.4e-9
REF_EDGE = 150e-12
SHIFT = 0.01
OSCILLATOR_LOADS = (3e-3, 5e-3, 7e-3)
MIRROR = 100
TAIL_WIDTH = 1000
STEP_SETTLE_BAND = 2e-3

SUPPLY = """vsup supply 0 {source}
rgrid supply vdd 0.2
xreg vdd vdd_clk 0 clock_regulator
iload vdd_clk 0 {load}
"""

# the doubler's two dtc inputs, and the logic clock input
LOADS = """cdoubler ref_buf 0 10f
cwire_ref ref_buf 0 20f
clogic clk_logic 0 5f
cwire_logic clk_logic 0 20f
"""


VCO_SUPPLY = """vsup supply 0 {source}
rgrid supply vdd 0.2
xvreg vdd vdd_vco reference 0 vco_regulator
"""

# the oscillator's tail current, a long-channel mirror of a bench current whose drain sits near
# the diode's level, and the centre tap and bias wiring that the core hangs on its rail
OSCILLATOR = """iosc 0 oscbias {current}
xoscdiode oscbias oscbias 0 0 sg13_lv_nmos w=10u l=2u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
vosc vdd_vco oscdrain 0
xosctail oscdrain oscbias 0 0 sg13_lv_nmos w={width}u l=2u ng=200 ad=190p as=191p pd=1.08e+03u ps=1.08e+03u
ccentre vdd_vco 0 10f
cbias vdd_vco 0 0.5p
"""


def oscillator(current):
    return OSCILLATOR.format(current=current, width=TAIL_WIDTH)


def reference(env):
    high = env["ref_duty"] * REF_PERIOD - REF_EDGE
    return (f"vref pad 0 pulse(0 {env['vdd']} 0.5n {REF_EDGE} {REF_EDGE} {high} {REF_PERIOD})\n"
            "rsource pad ref 50\n"
            "cpad ref 0 50f\n")


def operating_point(env):
    vdd = env["vdd"]
    body = SUPPLY.format(source=f"dc {vdd} ac 1", load=LOAD) + f"""
.control
set num_threads=1
op
let output = v(vdd_clk)
let supply = -i(vsup)
print output supply
noise v(vdd_clk) vsup dec 40 200k 5meg
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata {env['dir']}/regulator_noise.txt onoise_spectrum
alter vsup dc = {vdd - 2 * RIPPLE}
op
print @n.xreg.xm11.nsg13_lv_pmos[vdss]
.endc
"""
    log = spice.run(spice.deck(env, "regulator operating point and noise", body), env["dir"], "operating")
    found = spice.values(log)
    for name in ("output", "supply"):
        if name not in found:
            raise measure.MeasurementError(f"{name} missing from the operating point")
    spectrum = measure.load(env["dir"] / "regulator_noise.txt")
    noise = rm.log_interpolate(spectrum["frequency"], spectrum["onoise_spectrum"], 1e6)
    # saturation voltage of the pass device as PSP 103 reports it among its operating-point
    # outputs, at the trough of the supply
    vdss = rm.device_value(log, "xreg.xm11", "vdss")
    return found["output"], found["supply"], noise, vdss


def ripple(env, frequency):
    mean = env["vdd"] - RIPPLE
    settle = max(2 / frequency, 1e-6)
    window = max(3 / frequency, 0.5e-6)
    stop = settle + window
    step = 1 / (frequency * 200)
    body = SUPPLY.format(source=f"dc {mean} sin({mean} {RIPPLE} {frequency})", load=LOAD) + f"""
.control
set num_threads=1
tran {step} {stop} 0 {step}
set wr_vecnames
set wr_singlescale
wrdata {env['dir']}/regulator_ripple_{frequency:.0f}.txt v(vdd) v(vdd_clk)
.endc
"""
    spice.run(spice.deck(env, "regulator ripple rejection", body), env["dir"], f"ripple_{frequency:.0f}")
    wave = measure.load(env["dir"] / f"regulator_ripple_{frequency:.0f}.txt")
    t = wave["time"]
    ripple_in = rm.sine_amplitude(t, wave["v(vdd)"], frequency, settle, stop)
    ripple_out = rm.sine_amplitude(t, wave["v(vdd_clk)"], frequency, settle, stop)
    inside = (t >= settle) & (t <= stop)
    drop = wave["v(vdd)"][inside] - wave["v(vdd_clk)"][inside]
    return ripple_in, ripple_out, float(drop.min())


def load_step(env, low, high, name):
    """Load steps from low to high in 100 ps after the regulator has settled at low."""
    body = SUPPLY.format(source=f"dc {env['vdd']}", load=f"pwl(0 {low} 2u {low} 2.0001u {high})") + f"""
.control
set num_threads=1
tran 0.1n 5u 0 0.5n
set wr_vecnames
set wr_singlescale
wrdata {env['dir']}/regulator_{name}.txt v(vdd_clk)
.endc
"""
    spice.run(spice.deck(env, "regulator load step", body), env["dir"], name)
    wave = measure.load(env["dir"] / f"regulator_{name}.txt")
    return rm.step_response(wave["time"], wave["v(vdd_clk)"], 2e-6, 5e-6, -1, 200e-9)


def ramp_start(env, name, circuit, node, stop, level, tolerance, since, ramp=10e-6):
    """Settling time from since, and overshoot, of a regulator's output after the supply ramps
    from zero in ramp."""
    body = f"""vsup supply 0 pwl(0 0 {ramp} {env['vdd']})
rgrid supply vdd 0.2
{circuit}
.control
set num_threads=1
tran 10n {stop} 0 20n
set wr_vecnames
set wr_singlescale
wrdata {env['dir']}/{name}.txt v({node})
.endc
"""
    spice.run(spice.deck(env, name.replace("_", " "), body), env["dir"], name)
    wave = measure.load(env["dir"] / f"{name}.txt")
    t, v = wave["time"], wave[f"v({node})"]
    final = float(v[-1])
    if abs(final - level) > tolerance:
        raise measure.MeasurementError(f"{name} ends at {final:.3f} V, not near {level:.3f} V")
    return rm.settling_time(t, v, since, 0.01 * final), max(0.0, float(v.max()) - final)


def start_up(env, vdd_clk):
    """Supply ramp into a resistor that draws the full load."""
    circuit = f"xreg vdd vdd_clk 0 clock_regulator\nrload vdd_clk 0 {vdd_clk / LOAD}"
    return ramp_start(env, "regulator_start", circuit, "vdd_clk", "120u", vdd_clk, 0.02, since=0.0)


def buffer_edges(env, supply, name):
    """ref_buffer edges over eight reference periods, on the regulator or on a fixed rail."""
    stop = 8 * REF_PERIOD + 0.5e-9
    body = supply + reference(env) + LOADS + f"""xbuf ref ref_buf clk_logic vdd_clk 0 ref_buffer
.control
set num_threads=1
tran 2p {stop} 0 2p
set wr_vecnames
set wr_singlescale
wrdata {env['dir']}/regulator_{name}.txt v(ref) v(ref_buf) v(clk_logic) v(vdd_clk)
.endc
"""
    spice.run(spice.deck(env, "reference buffer", body), env["dir"], name)
    return measure.load(env["dir"] / f"regulator_{name}.txt")


def edge_delays(env, wave, rail):
    t = wave["time"]
    start = 2 * REF_PERIOD
    result = {}
    for edge in ("rise", "fall"):
        inputs = measure.edges_between(measure.crossings(t, wave["v(ref)"], env["vdd"] / 2, edge),
                                       start, t[-1])
        outputs = measure.crossings(t, wave["v(ref_buf)"], rail / 2, edge)
        result[edge] = float(rm.delays(inputs, outputs, REF_PERIOD / 2).mean())
    return result


def vco_levels(env):
    """Rail and load current at each oscillator current, at the corner's supply and at the trough
    of the ripple."""
    vdd = env["vdd"]
    body = VCO_SUPPLY.format(source=f"dc {vdd}") + oscillator(OSCILLATOR_LOADS[0] / MIRROR) + """
.control
set num_threads=1
"""
    # the values are printed after the last solution from each solution's plot, so that the
    # solver's convergence notes cannot fall into a printed line
    plots = []
    for index, load in enumerate(OSCILLATOR_LOADS):
        for name, supply in (("nominal", vdd), ("trough", vdd - 2 * RIPPLE)):
            body += f"""alter iosc dc = {load / MIRROR}
alter vsup dc = {supply}
op
"""
            plots.append((f"op{len(plots) + 1}", name, index))
    for plot, name, index in plots:
        body += f"""let rail_{name}_{index} = {plot}.v(vdd_vco)
let load_{name}_{index} = {plot}.vosc#branch
let supply_{name}_{index} = -{plot}.vsup#branch
print rail_{name}_{index}
print load_{name}_{index}
print supply_{name}_{index}
"""
    body += """let reference_level = v(reference)
print reference_level
.endc
"""
    log = spice.run(spice.deck(env, "oscillator regulator levels", body), env["dir"], "vco_levels")
    found = spice.values(log)
    rails, loads, supplies = {}, {}, {}
    for index in range(len(OSCILLATOR_LOADS)):
        for name in ("nominal", "trough"):
            for table, prefix in ((rails, "rail"), (loads, "load"), (supplies, "supply")):
                key = f"{prefix}_{name}_{index}"
                if key not in found:
                    raise measure.MeasurementError(f"{key} missing from the operating points")
                table[name, index] = found[key]
    if "reference_level" not in found:
        raise measure.MeasurementError("reference_level missing from the operating points")
    return rails, loads, supplies, found["reference_level"]


def vco_ripple(env, frequency, load):
    mean = env["vdd"] - RIPPLE
    settle = max(2 / frequency, 1e-6)
    window = max(3 / frequency, 0.5e-6)
    stop = settle + window
    step = 1 / (frequency * 200)
    name = f"vco_ripple_{frequency:.0f}_{load * 1e3:.0f}ma"
    body = VCO_SUPPLY.format(source=f"dc {mean} sin({mean} {RIPPLE} {frequency})") + \
        oscillator(load / MIRROR) + f"""
.control
set num_threads=1
tran {step} {stop} 0 {step}
set wr_vecnames
set wr_singlescale
wrdata {env['dir']}/regulator_{name}.txt v(vdd) v(vdd_vco)
.endc
"""
    spice.run(spice.deck(env, "oscillator regulator ripple rejection", body), env["dir"], name)
    wave = measure.load(env["dir"] / f"regulator_{name}.txt")
    t = wave["time"]
    ripple_in = rm.sine_amplitude(t, wave["v(vdd)"], frequency, settle, stop)
    ripple_out = rm.sine_amplitude(t, wave["v(vdd_vco)"], frequency, settle, stop)
    return rm.rejection_db(ripple_in, ripple_out)


# a second tail for the difference between the high and the low current, switched in 100 ps so
# that the step reaches the regulator faster than its loop settles
STEP = """xoscextra stepdrain oscbias 0 0 sg13_lv_nmos w={width}u l=2u ng=200 ad=253p as=255p pd=1.41e+03u ps=1.42e+03u
xoscswitch vdd_vco stepgate stepdrain 0 sg13_lv_nmos w=400u l=0.13u ng=40 ad=76p as=79p pd=415u ps=436u
vstep stepdrive 0 pwl(0 0 2u 0 2.0001u {vdd} 5u {vdd} 5.0001u 0)
rstep stepdrive stepgate 50
"""


def vco_load_step(env):
    """Oscillator current from the low to the high load at 2 us and back at 5 us."""
    low, high = OSCILLATOR_LOADS[0], OSCILLATOR_LOADS[-1]
    width = TAIL_WIDTH * (high - low) / low
    body = VCO_SUPPLY.format(source=f"dc {env['vdd']}") + oscillator(low / MIRROR) + \
        STEP.format(width=f"{width:.0f}", vdd=env["vdd"]) + """
.control
set num_threads=1
tran 0.1n 8u 0 0.5n
set wr_vecnames
set wr_singlescale
wrdata {folder}/regulator_vco_step.txt v(vdd_vco)
.endc
""".format(folder=env["dir"])
    spice.run(spice.deck(env, "oscillator regulator load step", body), env["dir"], "vco_step")
    wave = measure.load(env["dir"] / "regulator_vco_step.txt")
    t, v = wave["time"], wave["v(vdd_vco)"]
    results = []
    for start, stop, sign in ((2e-6, 5e-6, -1), (5e-6, 8e-6, 1)):
        excursion, overshoot = rm.step_figures(t, v, start, stop, sign)
        inside = (t >= start) & (t <= stop)
        settle = rm.settling_time(t[inside], v[inside], start, STEP_SETTLE_BAND)
        results.append((excursion, overshoot, settle))
    return results


def vco_start_up(env, level):
    """Supply ramp with the oscillator's nominal current on the rail."""
    circuit = "xvreg vdd vdd_vco reference 0 vco_regulator\n" + oscillator(OSCILLATOR_LOADS[1] / MIRROR)
    return ramp_start(env, "regulator_vco_start", circuit, "vdd_vco", "60u", level, 0.005, since=10e-6)


def oscillator_regulator(env):
    rails, loads, supplies, reference_level = vco_levels(env)
    nominal = [rails["nominal", index] for index in range(len(OSCILLATOR_LOADS))]
    measure.report("vdd_vco_mv", rails["nominal", 1] * 1e3)
    measure.report("vdd_vco_low_mv", rm.smallest(nominal) * 1e3)
    measure.report("vdd_vco_high_mv", rm.largest(nominal) * 1e3)
    measure.report("vco_reference_mv", reference_level * 1e3)
    measure.report("vco_load_low_ma", loads["nominal", 0] * 1e3)
    measure.report("vco_load_high_ma", loads["nominal", len(OSCILLATOR_LOADS) - 1] * 1e3)
    measure.report("vco_power_overhead_mw", env["vdd"] * (supplies["nominal", 1] - loads["nominal", 1]) * 1e3)

    # each rejection is the worse of the lightest and the heaviest oscillator current
    ends = (0, len(OSCILLATOR_LOADS) - 1)
    rejections = [rm.smallest([rm.dc_rejection_db(2 * RIPPLE, rails["nominal", index] - rails["trough", index])
                               for index in ends])]
    measure.report("vco_rejection_dc_db", rejections[0])
    for frequency in FREQUENCIES:
        rejections.append(rm.smallest([vco_ripple(env, frequency, OSCILLATOR_LOADS[index]) for index in ends]))
        measure.report(f"vco_rejection_{frequency / 1e6:.0f}mhz_db", rejections[-1])
    measure.report("vco_rejection_db", rm.smallest(rejections))

    (droop, droop_overshoot, droop_settle), (rise, rise_overshoot, rise_settle) = vco_load_step(env)
    measure.report("vco_step_droop_mv", droop * 1e3)
    measure.report("vco_step_rise_mv", rise * 1e3)
    measure.report("vco_step_overshoot_pct", rm.largest([droop_overshoot / droop, rise_overshoot / rise]) * 100)
    measure.report("vco_step_settling_ns", rm.largest([droop_settle, rise_settle]) * 1e9)

    settle, overshoot = vco_start_up(env, rails["nominal", 1])
    measure.report("vco_start_up_us", settle * 1e6)
    measure.report("vco_start_up_overshoot_mv", overshoot * 1e3)


def main():
    env = spice.environment()

    vdd_clk, supply_current, noise, vdss = operating_point(env)
    measure.report("vdd_clk_v", vdd_clk)
    measure.report("vdd_clk_ratio", vdd_clk / env["vdd"])

    rejections = []
    transfers = []
    drops = []
    for frequency in FREQUENCIES:
        ripple_in, ripple_out, drop = ripple(env, frequency)
        rejections.append(rm.rejection_db(ripple_in, ripple_out))
        transfers.append(ripple_out / ripple_in)
        drops.append(drop)
        measure.report(f"rejection_{frequency / 1e6:.0f}mhz_db", rejections[-1])
    measure.report("rejection_db", rm.smallest(rejections))
    measure.report("pass_vds_trough_mv", min(drops) * 1e3)
    measure.report("pass_vdsat_mv", abs(vdss) * 1e3)
    measure.report("headroom_mv", (min(drops) - abs(vdss)) * 1e3)
    measure.report("noise_nv", noise * 1e9)
    measure.report("power_overhead_mw", env["vdd"] * (supply_current - LOAD) * 1e3)

    droop, ringing, shift = load_step(env, 0, LOAD, "step")
    measure.report("load_step_droop_mv", droop * 1e3)
    measure.report("load_step_ringing_mv", ringing * 1e3)
    measure.report("load_regulation_mv", abs(shift) * 1e3)
    droop, ringing, shift = load_step(env, 0.2e-3, 1e-3, "light_step")
    measure.report("light_step_droop_mv", droop * 1e3)
    measure.report("light_step_ringing_mv", ringing * 1e3)
    settle, overshoot = start_up(env, vdd_clk)
    measure.report("start_up_us", settle * 1e6)
    measure.report("start_up_overshoot_mv", overshoot * 1e3)

    # duty on the regulated rail with its full load
    wave = buffer_edges(env, SUPPLY.format(source=f"dc {env['vdd']}", load=LOAD), "duty")
    t = wave["time"]
    start = 2 * REF_PERIOD
    keep = t >= start
    duty_in = rm.duty(t[keep], wave["v(ref)"][keep], env["vdd"] / 2)
    duty_out = rm.duty(t[keep], wave["v(ref_buf)"][keep], vdd_clk / 2)
    measure.report("ref_duty_error_pct", abs(duty_out - duty_in) * 100)
    logic_edges = measure.edges_between(measure.crossings(t, wave["v(clk_logic)"], vdd_clk / 2, "rise"),
                                        start, t[-1])
    logic = measure.frequency(logic_edges)
    if abs(logic * 2 * REF_PERIOD - 1) > 0.01:
        raise measure.MeasurementError(f"clk_logic runs at {logic / 1e6:.2f} MHz")
    measure.report("clk_logic_mhz", logic / 1e6)

    # delay sensitivity on a fixed rail either side of the regulated level; ripple reaches
    # the buffer only through the regulator's transfer, and 20 MHz is slow beside an edge
    sensitivity = {}
    for sign in (-1, 1):
        rail = vdd_clk + sign * SHIFT
        supply = f"vsup vdd_clk 0 dc {rail}\n"
        sensitivity[sign] = edge_delays(env, buffer_edges(env, supply, f"rail_{sign:+d}"), rail)
    per_mv = [abs(sensitivity[1][edge] - sensitivity[-1][edge]) / (2 * SHIFT * 1e3) * 1e12
              for edge in ("rise", "fall")]
    measure.report("ref_buffer_ps_per_mv_rail", measure.worst(per_mv))
    measure.report("ref_path_ps_per_mv", measure.worst(per_mv) * measure.worst(transfers))

    oscillator_regulator(env)

    netlist = open(env["netlist"]).read()
    measure.report("mosfets_clock_regulator", spice.mosfets(netlist, "clock_regulator"))
    measure.report("mosfets_vco_regulator", spice.mosfets(netlist, "vco_regulator"))
    measure.report("mosfets_ref_buffer", spice.mosfets(netlist, "ref_buffer"))
    measure.report("cpu_minutes", spice.cpu_minutes())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"regulator bench failed: {error}", file=sys.stderr)
        sys.exit(1)
