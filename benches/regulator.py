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


def start_up(env, vdd_clk):
    """Supply ramp from zero in 10 us into a resistor that draws the full load."""
    body = f"""vsup supply 0 pwl(0 0 10u {env['vdd']})
rgrid supply vdd 0.2
xreg vdd vdd_clk 0 clock_regulator
rload vdd_clk 0 {vdd_clk / LOAD}
.control
set num_threads=1
tran 10n 120u 0 20n
set wr_vecnames
set wr_singlescale
wrdata {env['dir']}/regulator_start.txt v(vdd_clk)
.endc
"""
    spice.run(spice.deck(env, "regulator start-up", body), env["dir"], "start")
    wave = measure.load(env["dir"] / "regulator_start.txt")
    t, v = wave["time"], wave["v(vdd_clk)"]
    final = float(v[-1])
    if abs(final - vdd_clk) > 0.02:
        raise measure.MeasurementError(f"start-up ends at {final:.3f} V, not near {vdd_clk:.3f} V")
    return rm.settling_time(t, v, 0.0, 0.01 * final), max(0.0, float(v.max()) - final)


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

    netlist = open(env["netlist"]).read()
    measure.report("mosfets_clock_regulator", spice.mosfets(netlist, "clock_regulator"))
    measure.report("mosfets_ref_buffer", spice.mosfets(netlist, "ref_buffer"))
    measure.report("cpu_minutes", spice.cpu_minutes())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"regulator bench failed: {error}", file=sys.stderr)
        sys.exit(1)
