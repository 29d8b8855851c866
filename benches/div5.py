import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

import div5_measure as dm
import measure
import spice

AMPLITUDE = 0.425
SOURCE_OHMS = 150
VCO = 6.25e9
OUTPUT_PERIOD = 8 / VCO
FB_LOAD = "5f"
WIRE = "200f"
COARSE = [2.5e9, 3.0e9, 3.5e9, 4.0e9, 4.5e9]
BISECTIONS = 4
# the bias and coupling networks settle in about 5 ns at the slow corner
TOGGLE_SETTLE = 6e-9
HOT, COLD = 125, -40
SUPPLIES = ("vdd_div2", "vdd_next", "vdd_div5", "vdd_clk_div5", "vdd_clk_out")
ENABLE_TIMES = [8.0e-9 + OUTPUT_PERIOD * (n + k / 6) for k, n in enumerate([0, 8, 11, 19, 22, 28])]
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def source(frequency):
    # the tank stands as a differential sine around vdd behind its own impedance
    return (f"vsp sp 0 sin({{vdd}} {AMPLITUDE} {frequency} 0 0 0)\n"
            f"vsn sn 0 sin({{vdd}} {AMPLITUDE} {frequency} 0 0 180)\n"
            f"rsp sp clkp {SOURCE_OHMS}\n"
            f"rsn sn clkn {SOURCE_OHMS}\n")


def supply(name, value):
    return f"vsup_{name} {name}_s 0 {value}\nrgrid_{name} {name}_s {name} 0.2\n"


def kick(node, at):
    # A noiseless run leaves a symmetric divider balanced, so a short charge starts it.
    return f"ikick_{node} {node} 0 pulse(0 100u {at:.3e} 20p 20p 100p)\n"


def divider_chain():
    return ("x1 clkp clkn i1p i1n q1p q1n vdd_div2 0 div2_cml\n"
            "x5 i1p i1n fb vdd_div5 vdd_clk_div5 0 div5\n"
            f"cfb fb 0 {FB_LOAD}\n"
            "x2 q1p q1n i2p i2n q2p q2n vdd_next 0 div2_cml\n"
            + kick("i1n", 0.3e-9) + kick("i2n", 1.0e-9))


def output_chain(enable):
    return ("x3 i2p i2n i3p i3n q3p q3n vdd_next 0 div2_cml\n"
            "x6 i3p i3n en clk_out vdd_clk_out 0 output_buffer\n"
            + kick("i3n", 2.0e-9)
            + f"renable en_s en 200\n{enable}\n"
            + "".join(f"xload{k} fabric{k} clk_out vdd_fabric 0 sg13g2_buf_8\n" for k in range(4))
            + f"cfabric clk_out 0 {WIRE}\n")


def enable_pwl(times, high):
    points = ["0 0"]
    level = 0.0
    for time_point in times:
        points.append(f"{time_point:.6e} {level}")
        level = high - level
        points.append(f"{time_point + 50e-12:.6e} {level}")
    return "venable en_s 0 pwl(" + " ".join(points) + ")"


def control(stop, step, start, vectors, name):
    # The counter's operating point with the clock at mid-rail can fail to converge, so every
    # run starts from zero with the supplies on, as at power-up.
    return (".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            f"tran {step:.4e} {stop:.4e} 0 {step:.4e} uic\n"
            + "".join(f"meas tran i_{supply_name} avg i(vsup_{supply_name}) from={start:.4e} to={stop:.4e}\n"
                      for supply_name in SUPPLIES)
            + "".join(f"print i_{supply_name}\n" for supply_name in SUPPLIES)
            + f"wrdata {name}.txt {' '.join(f'v({vector})' for vector in vectors)}\n.endc\n")


def body(frequency, stop, step, start, vectors, name, enable=None, clk_offset=0.0):
    text = source(frequency)
    text += supply("vdd_div2", "{vdd}") + supply("vdd_div5", "{vdd}") + supply("vdd_next", "{vdd}")
    text += supply("vdd_fabric", "{vdd}")
    text += supply("vdd_clk_div5", "{0.87*vdd}") + supply("vdd_clk_out", f"{{0.87*vdd+{clk_offset}}}")
    text += divider_chain()
    if enable is not None:
        text += f".include {STDCELL}\n" + output_chain(enable)
    return text + control(stop, step, start, vectors, name)


def simulate(env, frequency, stop, vectors, name, temp=None, enable=None, clk_offset=0.0, start=None):
    step = 1 / (frequency * 50)
    start = stop / 3 if start is None else start
    text = spice.deck(env, f"divider chain {name}",
                      body(frequency, stop, step, start, vectors, name, enable, clk_offset), temp=temp)
    log = spice.run(text, env["dir"], name)
    return measure.load(env["dir"] / f"{name}.txt"), spice.values(log)


def toggles(env, div5_frequency, temp, name):
    """True when the chain's fb runs at the input over ten for eight whole cycles."""
    vco = 2 * div5_frequency
    period = 10 / vco
    stop = TOGGLE_SETTLE + 9 * period
    data, _ = simulate(env, vco, stop, ["fb"], name, temp=temp)
    edges = dm.rising(data["time"], data["v(fb)"], 0.87 * env["vdd"] / 2)
    return dm.divides(edges, period, TOGGLE_SETTLE, 8)


def highest(env, temp, label):
    passed = None
    failed = None
    for frequency in COARSE:
        if toggles(env, frequency, temp, f"fmax_{label}_{frequency / 1e9:.3f}"):
            passed = frequency
        else:
            failed = frequency
            break
    if passed is None:
        print(f"note: the chain does not divide at {COARSE[0] / 1e9} GHz at {temp} C", flush=True)
        return 0.0
    if failed is None:
        print(f"note: the chain divides up to the top of the sweep at {temp} C", flush=True)
        return passed
    for _ in range(BISECTIONS):
        middle = (passed + failed) / 2
        if toggles(env, middle, temp, f"fmax_{label}_{middle / 1e9:.4f}"):
            passed = middle
        else:
            failed = middle
    return passed


def output_path_sensitivity(env, settle):
    """Signed change of the output buffer's delay per mV of vdd_clk, from two runs 10 mV
    either side."""
    vdd_clk = 0.87 * env["vdd"]
    offsets = [-0.01, 0.01]
    delays = []
    for offset in offsets:
        data, _ = simulate(env, VCO, settle + 12 * OUTPUT_PERIOD, ["i3p", "i3n", "clk_out"],
                           f"supply_{offset * 1e3:+.0f}mv", enable=f"venable en_s 0 {vdd_clk}",
                           clk_offset=offset, start=settle)
        t = data["time"]
        edges = dm.rising(t, data["v(clk_out)"], vdd_clk / 2)
        delays.append(dm.chain_delay(edges, dm.rising(t, data["v(i3p)"] - data["v(i3n)"], 0.0),
                                     start=settle))
    return dm.slope(np.array(offsets) * 1e3, np.array(delays) * 1e12)


def main():
    env = spice.environment()
    vdd = env["vdd"]
    vdd_clk = 0.87 * vdd
    settle = 6e-9

    hot = highest(env, HOT, "hot")
    cold = highest(env, COLD, "cold")
    measure.report("f_max_hot_ghz", hot / 1e9)
    measure.report("f_max_cold_ghz", cold / 1e9)
    measure.report("f_max_ghz", min(hot, cold) / 1e9)

    vectors = ["clkp", "clkn", "i1p", "i1n", "fb", "i3p", "i3n", "clk_out"]
    stop = ENABLE_TIMES[-1] + 4 * OUTPUT_PERIOD
    data, values = simulate(env, VCO, stop, vectors, "chain", enable=enable_pwl(ENABLE_TIMES, vdd_clk),
                            start=settle)
    t = data["time"]
    clock = data["v(clkp)"] - data["v(clkn)"]
    div2 = data["v(i1p)"] - data["v(i1n)"]
    fb = data["v(fb)"]
    fb_rise = dm.rising(t, fb, vdd_clk / 2)
    if not dm.divides(fb_rise, 10 / VCO, settle, 8):
        raise measure.MeasurementError("the chain does not divide by ten at 6.25 GHz")
    delay = dm.chain_delay(fb_rise, dm.falling(t, div2, 0.0), dm.rising(t, clock, 0.0), start=settle)
    measure.report("div_delay_ps", delay * 1e12)
    measure.report("fb_duty_pct", dm.duty(fb_rise, dm.falling(t, fb, vdd_clk / 2), start=settle))

    out = data["v(clk_out)"]
    out_rise = dm.rising(t, out, vdd_clk / 2)
    out_fall = dm.falling(t, out, vdd_clk / 2)
    first_on = ENABLE_TIMES[0] + 2 * OUTPUT_PERIOD
    first_off = ENABLE_TIMES[1] - OUTPUT_PERIOD
    enabled = out_rise[(out_rise > first_on) & (out_rise < first_off)]
    measure.report("out_duty_pct", dm.duty(enabled, out_fall, start=first_on))
    window = t > ENABLE_TIMES[0] - OUTPUT_PERIOD
    measure.report("enable_runt", dm.runt(t[window], out[window], 0.2 * vdd_clk, 0.5 * vdd_clk,
                                          0.8 * vdd_clk, OUTPUT_PERIOD))
    if out_rise[out_rise > ENABLE_TIMES[-1] + OUTPUT_PERIOD].size:
        raise measure.MeasurementError("clk_out still runs after enable fell")

    measure.report("div2_power_mw", -values["i_vdd_div2"] * vdd * 1e3)
    measure.report("div2_three_power_mw", -(values["i_vdd_div2"] + values["i_vdd_next"]) * vdd * 1e3)
    measure.report("div5_power_mw", -(values["i_vdd_div5"] * vdd + values["i_vdd_clk_div5"] * vdd_clk) * 1e3)
    measure.report("output_power_mw", -values["i_vdd_clk_out"] * vdd_clk * 1e3)

    measure.report("out_path_ps_per_mv", abs(output_path_sensitivity(env, settle)))
    netlist = Path(env["netlist"]).read_text()
    for cell in ("div2_cml", "div5", "output_buffer"):
        measure.report(f"{cell}_mosfets", spice.mosfets(netlist, cell))
    measure.report("cpu_minutes", spice.cpu_minutes())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"div5 bench failed: {error}", file=sys.stderr)
        sys.exit(1)
