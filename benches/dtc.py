import sys

import numpy as np

import dtc_measure as dm
import measure
import spice

SPAN = (1000, 3500)
TABLE = (0, 1024, 2048, 3072, 4095)
CYCLE = 11e-9
REF_PERIOD = 6.4e-9
POWER_CODE = 2048
POWER_CYCLES = 6
SUPPLY_STEP = 0.02
EDGE = 100e-12
CODE_EDGE = 50e-12
STEP = 10e-12
RESET_LEVEL = 0.05
WARM_UP = 4
SETTLE = 2
LONG_JUMP = 64


def sweep_codes():
    """Warm-up cycles, then the codes in rising order, and the two ends last. A ramp's delay follows
    the length of the ramps before it for about two cycles, through the local bias filter, so a
    code reached by a long jump is repeated before the one above it is measured."""
    codes = {*TABLE, *SPAN}
    for pair in dm.carry_pairs(*SPAN):
        codes.update(pair)
    middle = sorted(code for code in codes if SPAN[0] <= code <= SPAN[1])
    ends = sorted(code for code in codes if not SPAN[0] <= code <= SPAN[1])
    sequence = [SPAN[0]] * WARM_UP
    for code in middle:
        repeats = SETTLE if code - sequence[-1] > LONG_JUMP else 0
        sequence += [code] * (repeats + 1)
    return sequence + ends


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def input_points(count, period, high):
    points = [(0.0, 0.0)]
    for index in range(count):
        start = (index + 1) * period
        points += [(start, 0.0), (start + EDGE, high), (start + period / 2, high),
                   (start + period / 2 + EDGE, 0.0)]
    return points


def code_points(codes, period, bank, bit):
    # a rise code changes a quarter period before its rising input edge, while the input is low,
    # and a fall code a quarter period after it, while the input is high: both ramps are idle then
    shift = -period / 4 if bank == "r" else period / 4
    points, previous = [], None
    for index, code in enumerate(codes):
        state = dm.code_bits(code)[bit]
        when = (index + 1) * period + shift
        if previous is None:
            points.append((0.0, state))
        elif state != previous:
            points += [(when, previous), (when + CODE_EDGE, state)]
        previous = state
    return points


def body(codes, period, supply, nominal_clk, wave):
    names = " ".join(f"r{k}" for k in range(23)) + " " + " ".join(f"f{k}" for k in range(23))
    lines = [
        "* supply through the grid and the regulator",
        f"vsupply pad 0 {supply:.6g}",
        "rgrid pad vdd 0.2",
        "xregulator vdd vdd_clk 0 clock_regulator",
        "vmeter vdd_clk dtc_supply 0",
        "vmeter_bias vdd_clk bias_supply 0",
        "",
        "* bias and the dtc under test",
        "xbias bias bias_supply 0 dtc_bias",
        f"xdut in out bias {names} dtc_supply 0 dtc",
        "",
        "* xor input as the load",
        "xload out 0 y vdd_clk 0 xor_gate",
        "",
        "* input through 50 ohm and two inverters on vdd_clk",
        f"vdrive pad_in 0 {pwl(input_points(len(codes), period, nominal_clk))}",
        "rdrive pad_in drive 50",
        "xd1 mid drive 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u",
        "xd2 mid drive vdd_clk vdd_clk sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u",
        "xd3 in mid 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u",
        "xd4 in mid vdd_clk vdd_clk sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u",
        "cwire_in in 0 5f",
        "",
        "* code lines, full swing on vdd_clk, standing for the register latches",
    ]
    for bank in ("r", "f"):
        for bit in range(23):
            lines.append(f"vc{bank}{bit} c{bank}{bit} 0 {pwl(code_points(codes, period, bank, bit))}")
            lines.append(f"bc{bank}{bit} {bank}{bit} 0 v=v(vdd_clk)*v(c{bank}{bit})")
    stop = (len(codes) + 1) * period
    lines += [
        "",
        "* the latch is bistable, and an operating point reached by source stepping can leave it",
        "* midway; the input starts low, so the output starts low",
        f".ic v(xdut.q)=0 v(xdut.qb)={nominal_clk:.4g}",
        f".tran {STEP:g} {stop:.6g}",
        ".control",
        "set num_threads=1",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {wave} v(in) v(out) v(vdd_clk) v(xdut.ramp_r) v(xdut.ramp_f) i(vmeter) i(vmeter_bias)",
        ".endc",
    ]
    return "\n".join(lines)


def simulate(env, name, codes, period, supply):
    nominal_clk = 0.87 * env["vdd"]
    wave = env["dir"] / f"{name}.txt"
    text = spice.deck(env, f"dtc {name}", body(codes, period, supply, nominal_clk, wave))
    # the operating point search may pass through a singular matrix before source stepping
    # finds the solution; that warning is accepted only when the search then completed
    log = spice.run(text, env["dir"], name, allow=("Warning: singular matrix",))
    if "singular matrix" in log and "stepping completed" not in log:
        raise spice.SimulationError(f"{name}: no operating point after a singular matrix")
    data = measure.load(wave)
    for key in ("time", "v(in)", "v(out)", "v(vdd_clk)", "i(vmeter)"):
        if key not in data:
            raise measure.MeasurementError(f"{wave} lacks {key}")
    return data, text


def delays(data, period, count):
    level = float(np.mean(data["v(vdd_clk)"])) / 2
    t = data["time"]
    rise = dm.edge_delays(t, data["v(in)"], data["v(out)"], level, "rise", period / 2)
    fall = dm.edge_delays(t, data["v(in)"], data["v(out)"], level, "fall", period / 2)
    if rise.size != count or fall.size != count:
        raise measure.MeasurementError(f"{rise.size} rising and {fall.size} falling delays for {count} cycles")
    return rise, fall


def window_mean(t, v, start, stop):
    inside = (t >= start) & (t < stop)
    if not np.any(inside):
        raise measure.MeasurementError("no samples in the power window")
    return measure.mean_power(t[inside], np.ones(int(inside.sum())), v[inside])


def main():
    env = spice.environment()
    seed = env["seed"]
    header = open(env["header"]).read()
    print(f"# corner {env['corner']}, vdd {env['vdd']} V, {env['temp']} C, schematic")
    print(f"# mismatch sample: {'seed ' + seed if seed else 'none'}, kit mismatch models "
          f"{'on' if '_mismatch' in header else 'off'} in the header")

    # code sweep
    codes = sweep_codes()
    data, text = simulate(env, "sweep", codes, CYCLE, env["vdd"])
    rise, fall = delays(data, CYCLE, len(codes))
    rise_table = dm.by_code(codes[WARM_UP:], rise[WARM_UP:])
    fall_table = dm.by_code(codes[WARM_UP:], fall[WARM_UP:])
    pairs = dm.carry_pairs(*SPAN)
    step = dm.mean_step(rise_table, *SPAN)
    step_fall = dm.mean_step(fall_table, *SPAN)
    dnl = max(dm.dnl(rise_table, pairs, step), dm.dnl(fall_table, pairs, step_fall))
    largest = max(abs(dm.largest_step(rise_table, pairs)), abs(dm.largest_step(fall_table, pairs)))

    # ramp reset after the longest ramp
    t = data["time"]
    level = RESET_LEVEL * float(np.mean(data["v(vdd_clk)"]))
    index = codes.index(dm.FULL)
    out_rise = measure.crossings(t, data["v(out)"], float(np.mean(data["v(vdd_clk)"])) / 2, "rise")
    start = out_rise[(out_rise > (index + 1) * CYCLE) & (out_rise < (index + 1.5) * CYCLE)]
    if start.size != 1:
        raise measure.MeasurementError("no single output edge after the longest rising ramp")
    reset = dm.settle_time(t, data["v(xdut.ramp_r)"], start[0], level, CYCLE / 2)

    print("# code, rise delay ns, fall delay ns")
    for code in TABLE:
        print(f"# {code:5d} {rise_table[code] * 1e9:.4f} {fall_table[code] * 1e9:.4f}")
    print("# pair, rise step ps, fall step ps")
    for pair, up, down in zip(pairs, dm.local_steps(rise_table, pairs), dm.local_steps(fall_table, pairs)):
        print(f"# {pair[0]}-{pair[1]} {up * 1e12:.3f} {down * 1e12:.3f}")

    # power at the reference rate, and the supply run a little higher
    power_codes = [POWER_CODE] * POWER_CYCLES
    nominal, _ = simulate(env, "power", power_codes, REF_PERIOD, env["vdd"])
    raised, _ = simulate(env, "supply", power_codes, REF_PERIOD, env["vdd"] + SUPPLY_STEP)
    start, stop = 2 * REF_PERIOD, (POWER_CYCLES + 1) * REF_PERIOD
    tn = nominal["time"]
    clk = window_mean(tn, nominal["v(vdd_clk)"], start, stop)
    power = window_mean(tn, nominal["v(vdd_clk)"] * nominal["i(vmeter)"], start, stop)
    bias_power = window_mean(tn, nominal["v(vdd_clk)"] * nominal["i(vmeter_bias)"], start, stop)
    clk_raised = window_mean(raised["time"], raised["v(vdd_clk)"], start, stop)
    if clk_raised - clk < 1e-3:
        raise measure.MeasurementError("vdd_clk did not follow the raised supply")
    sensitivity = []
    for one, two in zip(delays(nominal, REF_PERIOD, POWER_CYCLES), delays(raised, REF_PERIOD, POWER_CYCLES)):
        sensitivity.append((np.mean(two[1:]) - np.mean(one[1:])) * 1e12 / ((clk_raised - clk) * 1e3))
    supply = abs(measure.worst(sensitivity))
    print(f"# vdd_clk {clk:.5f} V, raised {clk_raised:.5f} V")

    measure.report("step_ps", step * 1e12)
    measure.report("step_fall_ps", step_fall * 1e12)
    measure.report("full_scale_ns", (rise_table[dm.FULL] - rise_table[0]) * 1e9)
    measure.report("full_scale_fall_ns", (fall_table[dm.FULL] - fall_table[0]) * 1e9)
    measure.report("offset_ns", rise_table[0] * 1e9)
    measure.report("offset_fall_ns", fall_table[0] * 1e9)
    measure.report("dnl_lsb", dnl)
    measure.report("largest_step_ps", largest * 1e12)
    measure.report("reset_ns", reset * 1e9)
    measure.report("supply_ps_per_mv", supply)
    measure.report("power_mw", power * 1e3)
    measure.report("bias_power_mw", bias_power * 1e3)
    netlist = open(env["netlist"]).read()
    measure.report("dtc_mosfets", spice.mosfets(netlist, "dtc"))
    measure.report("bias_mosfets", spice.mosfets(netlist, "dtc_bias"))
    measure.report("cpu_minutes", spice.cpu_minutes())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"dtc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
