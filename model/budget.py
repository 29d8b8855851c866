import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT / "benches") not in sys.path:
    sys.path.insert(0, str(ROOT / "benches"))

import fits  # noqa: E402
import measure  # noqa: E402
import quadrupler_converge  # noqa: E402
import spice  # noqa: E402
from measure import MeasurementError  # noqa: E402

DIVIDE = 10
PFD_HZ = 625e6
OSCILLATOR_HZ = 6.25e9
OUTPUT_HZ = 781.25e6
BAND_HZ = (1e4, 1e8)
PLOT = ROOT / "doc/plots/phase_noise.png"

LOOP_DEFAULTS = {"icp_a": 200e-6, "r1_ohm": 3.9e3, "c1_f": 65e-12, "c2_f": 3.2e-12,
                 "r3_ohm": 2.6e3, "c3_f": 1.6e-12, "pfd_delay_s": 0.0}

# noise sweeps reach far above the edge rates, so that white noise can be folded
SWEEP = "dec 10 1e3 1e11"
KICKS = 24
KICK_SPACING = 7
KICK_SKIP = 3
KICK_CHARGE = 10e-15
KICK_WIDTH = 5e-12
ISF_STEP = 0.8e-12
ISF_START = 3.5e-9
BIAS_POINTS = 16
SUPPLY_STEP = 10e-3
OUTPUT_LOAD = 230e-15
# the pump's sources reach vtune only while up and down are both on, for the reset pulse
RESET_PULSE = 200e-12

SOURCES = ("vco", "reference_path", "pfd_pump_filter", "feedback_divider", "output_path",
           "clock_regulator")


def spectrum(path):
    """Frequency and noise power density (unit squared per Hz) of an ngspice noise spectrum."""
    data = measure.load(path)
    names = [name for name in data if name.endswith("onoise_spectrum")]
    if "frequency" not in data or len(names) != 1:
        raise MeasurementError(f"{path} holds no noise spectrum")
    frequency, density = data["frequency"], data[names[0]]
    if frequency.size < 5:
        raise MeasurementError(f"{path} has fewer than five frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasurementError(f"{path} holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path} has frequencies out of order")
    if np.any(density < 0):
        raise MeasurementError(f"{path} has a negative noise density")
    return frequency, density ** 2


def quasi_static(path):
    """Output noise of a gate at its crossing over its low-frequency gain squared, so that
    divided by the input's slew squared it gives the timing noise of an edge slow against the
    gate; the output's own roll-off bounds its bandwidth."""
    data = measure.load(path)
    names = [name for name in data if name.endswith("inoise_spectrum")]
    frequency, power = spectrum(path)
    if len(names) != 1:
        raise MeasurementError(f"{path} holds no input-referred spectrum")
    referred = data[names[0]] ** 2
    if not np.all(np.isfinite(referred)) or referred[0] <= 0:
        raise MeasurementError(f"{path} has no gain at its lowest frequency")
    gain = power[0] / referred[0]
    if gain < 4:
        raise MeasurementError(f"{path}: the gate is not at its crossing, gain {math.sqrt(gain):.2f}")
    return frequency, power / gain


def at(frequency, power, points):
    """Log-log interpolation of a density, zero above its last frequency."""
    points = np.asarray(points, dtype=float)
    logged = np.log(np.maximum(power, 1e-300))
    values = np.exp(np.interp(np.log(np.maximum(points, frequency[0])), np.log(frequency), logged))
    return np.where(points > frequency[-1], 0.0, values)


def folded(frequency, power, rate, offsets):
    """One-sided density of a continuous one-sided density sampled at rate, below rate / 2."""
    offsets = np.asarray(offsets, dtype=float)
    if np.any(offsets >= rate / 2):
        raise MeasurementError("an offset lies above half the sampling rate")
    total = at(frequency, power, offsets)
    k = 1
    while k * rate - offsets.max() <= frequency[-1]:
        total = total + at(frequency, power, k * rate - offsets) + at(frequency, power, k * rate + offsets)
        k += 1
    return total


def loop_values(loop):
    unknown = set(loop) - set(LOOP_DEFAULTS) - {"kvco_hz_per_v", "band", "v0"}
    if unknown:
        raise MeasurementError("unknown loop parameters: " + ", ".join(sorted(unknown)))
    values = {**LOOP_DEFAULTS, **{key: value for key, value in loop.items() if value is not None}}
    if "kvco_hz_per_v" not in values:
        raise MeasurementError("the loop has no oscillator gain")
    return values


def open_loop(frequency, loop):
    """Open-loop gain of the pump, third-order filter, oscillator and divider."""
    values = loop_values(loop)
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    admittance = s * values["c2_f"] + 1 / (values["r1_ohm"] + 1 / (s * values["c1_f"]))
    pole = 1.0
    if values["c3_f"] > 0:
        admittance = admittance + 1 / (values["r3_ohm"] + 1 / (s * values["c3_f"]))
        pole = 1 / (1 + s * values["r3_ohm"] * values["c3_f"])
    gain = values["icp_a"] * abs(values["kvco_hz_per_v"]) / (DIVIDE * s)
    return gain * pole / admittance * np.exp(-s * values["pfd_delay_s"])


def closed_loop(frequency, loop):
    gain = open_loop(frequency, loop)
    return gain / (1 + gain)


def error_transfer(frequency, loop):
    return 1 / (1 + open_loop(frequency, loop))


def bandwidth(loop):
    """Highest frequency at which the closed loop is still within 3 dB of its DC gain."""
    grid = np.geomspace(1e3, 1e10, 2801)
    magnitude = np.abs(closed_loop(grid, loop))
    inside = np.nonzero(magnitude >= 1 / math.sqrt(2))[0]
    if inside.size == 0 or inside[-1] == grid.size - 1:
        raise MeasurementError("the closed loop has no -3 dB frequency in 1 kHz to 10 GHz")
    low, high = grid[inside[-1]], grid[inside[-1] + 1]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if abs(closed_loop(middle, loop)) >= 1 / math.sqrt(2):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def phase_margin(loop):
    """Crossover frequency and phase margin in degrees."""
    low, high = 1e3, 1e11
    if abs(open_loop(low, loop)) < 1 or abs(open_loop(high, loop)) > 1:
        raise MeasurementError("the open loop does not cross unity in 1 kHz to 100 GHz")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if abs(open_loop(middle, loop)) > 1:
            low = middle
        else:
            high = middle
    crossover = math.sqrt(low * high)
    return crossover, 180.0 + math.degrees(np.angle(open_loop(crossover, loop)))


def jitter_fs(frequency, phase_power, carrier=OUTPUT_HZ, band=BAND_HZ):
    """rms jitter of a one-sided phase noise density (rad^2/Hz) over band, in fs."""
    frequency = np.asarray(frequency, dtype=float)
    phase_power = np.asarray(phase_power, dtype=float)
    if frequency.shape != phase_power.shape or frequency.size < 2:
        raise MeasurementError("phase noise and frequency differ in length")
    if not (np.all(np.isfinite(phase_power)) and np.all(phase_power >= 0)):
        raise MeasurementError("phase noise holds a negative or non-finite value")
    if frequency[0] > band[0] * 1.0001 or frequency[-1] < band[1] * 0.9999:
        raise MeasurementError("phase noise does not cover the band")
    grid = np.geomspace(band[0], band[1], 4001)
    values = np.interp(np.log(grid), np.log(frequency), phase_power)
    return math.sqrt(np.trapezoid(values, grid)) / (2 * math.pi * carrier) * 1e15


def crossing_slew(t, v, level, edge, after=0.0):
    """Mean slope magnitude of v at its crossings of level after a time, in V/s."""
    t, v = measure.checked(t, v)
    times = measure.crossings(t, v, level, edge)
    times = times[times > after]
    if times.size == 0:
        raise MeasurementError(f"no {edge} crossing of {level:.3f} V to take a slope from")
    slopes = np.abs(np.gradient(v, t))
    return float(np.mean(np.interp(times, t, slopes)))


def crossing_level(sweep, values, level):
    """Sweep value at which values first cross level."""
    sweep, values = np.asarray(sweep, dtype=float), np.asarray(values, dtype=float)
    sign = np.sign(values - level)
    index = np.nonzero(sign[:-1] * sign[1:] <= 0)[0]
    if index.size == 0:
        raise MeasurementError(f"the sweep never crosses {level:.3f} V")
    i = index[0]
    if values[i + 1] == values[i]:
        return float(sweep[i])
    return float(sweep[i] + (level - values[i]) * (sweep[i + 1] - sweep[i]) / (values[i + 1] - values[i]))


def run_noise(env, folder, name, body, outputs):
    """One ngspice session with one noise sweep per (file, output, input) and its alters."""
    lines = [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale"]
    for data, output, source, alters in outputs:
        lines += alters
        lines.append(f"noise {output} {source} {SWEEP}")
        lines.append(f"wrdata {data} noise1.onoise_spectrum noise1.inoise_spectrum")
        lines.append("destroy all")
    lines.append(".endc")
    spice.run(spice.deck(env, name, body + "\n" + "\n".join(lines), include=()), folder, name)
    return {data: spectrum(Path(folder) / data) for data, _, _, _ in outputs}


def oscillator_lines(env, band, vctrl):
    return f"""vss vss 0 0
vsupply supply_pin vss {env['vdd']}
rgrid supply_pin supply 0.2
vcontrol vctrl vss {vctrl}
{fits.band_lines(band, env['vdd'])}
xvco_regulator supply vdd_vco vco_reference vss vco_regulator
xoscillator vctrl b0 b1 b2 b3 b4 tankp tankn vdd_vco vco_reference vss vco
xcoil tankp tankn vdd_vco vss coil
xprescaler tankp tankn div2p div2n div2qp div2qn supply vss div2_cml"""


def kick_times():
    period = 1 / OSCILLATOR_HZ
    return ISF_START + np.arange(KICKS) * (KICK_SPACING * period + period / KICKS)


def impulse_sensitivity(env, folder, band, vctrl):
    """Phase shift per unit charge of a differential kick across the tank, against the
    kick's phase, from KICKS kicks in one transient; also one unkicked tank cycle."""
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for time in kick_times():
        points += [f"{time:.6e} 0", f"{time + KICK_WIDTH / 2:.6e} {peak:.6e}", f"{time + KICK_WIDTH:.6e} 0"]
    stop = kick_times()[-1] + (KICK_SPACING + 1) / OSCILLATOR_HZ
    body = oscillator_lines(env, band, vctrl) + f"""
istart tankp tankn pulse(0 5m 10p 5p 5p 40p 1)
ikick tankp tankn pwl({' '.join(points)})
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran {ISF_STEP:.3e} {stop:.4e} 0 {ISF_STEP:.3e}
wrdata waves.txt v(tankp) v(tankn)
.endc"""
    spice.run(spice.deck(env, "oscillator impulse sensitivity", fits.grounded(body)), folder, "isf")
    waves = measure.load(Path(folder) / "waves.txt")
    t = waves["time"]
    difference = waves["v(tankp)"] - waves["v(tankn)"]
    kicks = kick_times() + KICK_WIDTH / 2
    phases, sensitivity = kick_response(t, difference, kicks, KICK_CHARGE)

    # one cycle before the first kick, for the noise bias points
    rises = measure.crossings(t, difference, 0.0, "rise")
    last = rises[rises < kicks[0] - KICK_WIDTH][-2:]
    cycle = np.linspace(last[0], last[1], BIAS_POINTS, endpoint=False)
    bias = [(float(np.interp(x, t, waves["v(tankp)"])), float(np.interp(x, t, waves["v(tankn)"]))) for x in cycle]
    return phases, sensitivity, bias


def kick_response(t, difference, kicks, charge):
    """Phase of each kick in the cycle (from a rising zero crossing) and the phase shift per
    unit charge that it leaves, in rad/C, sorted by phase; a later crossing is a negative shift."""
    rises = measure.crossings(t, difference, 0.0, "rise")
    if rises.size < 3 * (len(kicks) + 1):
        raise MeasurementError("the oscillator did not run through the kicks")
    period = float(np.median(np.diff(rises)))

    # one straight line through the settled crossings between each pair of kicks
    edges = np.concatenate([[kicks[0] - (KICK_SPACING - KICK_SKIP) * period], kicks, [t[-1]]])
    lines = []
    for k in range(edges.size - 1):
        start = edges[k] + (KICK_SKIP * period if k > 0 else 0.0)
        window = rises[(rises > start) & (rises < edges[k + 1] - KICK_WIDTH)]
        if window.size < 3:
            raise MeasurementError("too few settled crossings between two kicks")
        index = np.round((window - window[0]) / period)
        lines.append(np.polyfit(index, window, 1))

    def predicted(line, time):
        slope, intercept = line
        return intercept + slope * round((time - intercept) / slope)

    phases, sensitivity = [], []
    for k, kick in enumerate(kicks):
        before, after = lines[k], lines[k + 1]
        crossing = predicted(before, kick + period / 2)
        shift = predicted(after, crossing) - crossing
        previous = crossing - before[0] * math.ceil((crossing - kick) / before[0])
        phases.append(2 * math.pi * ((kick - previous) / before[0] % 1.0))
        sensitivity.append(-2 * math.pi * shift / before[0] / charge)
    order = np.argsort(phases)
    return np.array(phases)[order], np.array(sensitivity)[order]


def oscillator_noise(env, folder, band, vctrl, bias):
    """Differential noise current into the tank nodes held at each bias point, and that of
    the coil alone, whose low-frequency part the tank shunts and is taken out."""
    vdd = env["vdd"]
    body = oscillator_lines(env, band, vctrl) + f"""
vholdp tankp vss dc {vdd} ac 1
vholdn tankn vss dc {vdd}
hsensep sensep vss vholdp 1
hsense difference sensep vholdn -1
vcoilsupply coilpin vss {vdd}
rcoilgrid coilpin coilsupply 0.2
xcoilalone coilp coiln coilsupply vss coil
vcoilp coilp vss dc {vdd} ac 1
vcoiln coiln vss dc {vdd}
hcoilp coilsensep vss vcoilp 1
hcoil coildifference coilsensep vcoiln -1"""
    outputs = [("coil.txt", "v(coildifference)", "vcoilp", [])]
    for index, (vp, vn) in enumerate(bias):
        outputs.append((f"tank_{index}.txt", "v(difference)", "vholdp",
                        [f"alter vholdp dc = {vp:.6f}", f"alter vholdn dc = {vn:.6f}"]))
    found = run_noise(env, folder, "oscillator_noise", body, outputs)
    coil = found.pop("coil.txt")
    return [found[f"tank_{index}.txt"] for index in range(len(bias))], coil


def oscillator_phase_noise(phases, sensitivity, tanks, coil, offsets):
    """Free-running phase noise at 6.25 GHz (rad^2/Hz, one-sided) from the impulse sensitivity
    and the cyclostationary tank noise; the white part at the carrier, flicker through the
    sensitivity's mean."""
    bias_phase = np.linspace(0, 2 * math.pi, len(tanks), endpoint=False)
    h = np.interp(bias_phase, phases, sensitivity, period=2 * math.pi)

    # a differential kick moves charge between the nodes, so noise acts through half its difference
    white = np.array([at(f, p, [OSCILLATOR_HZ])[0] for f, p in tanks]) / 4
    low = np.array([np.maximum(at(f, p, offsets) - at(coil[0], coil[1], offsets), 0) for f, p in tanks]) / 4
    white_part = np.mean(h ** 2 * white)
    flicker_part = np.mean(h) ** 2 * np.mean(low, axis=0)
    return (white_part + flicker_part) / (2 * math.pi * offsets) ** 2


def loop_noise(env, folder, vtune):
    """Pump current noise with up and down on, filter noise at vctrl with the pump open, and
    the regulator's output noise at 8 mA."""
    vdd, vclk = env["vdd"], 0.87 * env["vdd"]
    body = f"""vss vss 0 0
vsupply supply_pin vss dc {vdd} ac 1
rgrid supply_pin supply 0.2
vup up vss {vclk}
vupb upb vss 0
vdn dn vss {vclk}
vdnb dnb vss 0
xpump up upb dn dnb vtune supply vss charge_pump
vhold vtune vss dc {vtune} ac 1
hpump pumpnoise vss vhold 1
iopen vss filtervtune dc 0 ac 1
* the hold is off, as in lock, and its divider's rail is grounded
xfilter filtervtune vctrl vss supply vss vss loop_filter
xregulator supply vdd_clk vss clock_regulator
rload vdd_clk vss {vclk / 8e-3:.2f}
.option rshunt=1e12"""
    outputs = [("pump.txt", "v(pumpnoise)", "vhold", []),
               ("filter.txt", "v(vctrl)", "iopen", []),
               ("regulator.txt", "v(vdd_clk)", "vsupply", [])]
    return run_noise(env, folder, "loop_noise", body, outputs)


def dtc_instance(name, node_in, node_out):
    """A dtc with every code line low."""
    return f"x{name} {node_in} {node_out} bias {' '.join(['vss'] * 46)} vdd_clk vss dtc"


def reference_body(env, levels, blocks=("ref", "xor", "pfd", "threshold", "current")):
    """Reference-path gates, each held at the crossing of its own edge, with their loads."""
    vclk = 0.87 * env["vdd"]
    parts = {
        "ref": f"""vref refsource vss dc {levels.get('ref', 0)} ac 1
rsource refsource ref 50
xbuffer ref ref_buf clk_logic vdd_clk vss ref_buffer
clogic clk_logic vss 10f
{dtc_instance('loada', 'ref_buf', 'qa')}
{dtc_instance('loadb', 'ref_buf', 'qb')}""",
        # The xor's pass network feeds its own input back, which through a dtc output stage's
        # 1 kohm would give the sweep two solutions, so the input is driven through 50 ohm. The
        # next xor's input would tie ref_x2 back to itself likewise, so it stands in as its gate
        # and wire capacitance.
        "xor": f"""vxor xorsource vss dc {levels.get('xor', 0)} ac 1
rxor xorsource xa 50
xxor xa vss ref_x2 vdd_clk vss xor_gate
cnextxor ref_x2 vss 8f
{dtc_instance('nextdtc', 'ref_x2', 'delayed')}""",
        "pfd": f"""vpfd pfdsource vss dc {levels.get('pfd', 0)} ac 1
rpfd pfdsource pfdref 1k
xpfd pfdref vss up upb dn dnb vss vss tripped vdd_clk vdd_clk vss pfd""",
        "threshold": f"""vthreshold thresholdramp vss dc {levels.get('threshold', 0)} ac 1
{dtc_instance('threshold', 'vdd_clk', 'thresholdout')}
vthresholdlink thresholdramp xthreshold.ramp_r 0
vthresholdf xthreshold.ramp_f vss 0""",
        # the falling ramp is held high so that the latch keeps every source current on the rising ramp
        "current": f"""vcurrent currentramp vss dc {levels.get('current', 0)} ac 1
{dtc_instance('current', 'vdd_clk', 'currentout')}
vcurrentlink currentramp xcurrent.ramp_r 0
vcurrentf xcurrent.ramp_f vdd_clk 0
hcurrent currentnoise vss vcurrentlink 1"""}
    needs_bias = any(block in blocks for block in ("ref", "xor", "threshold", "current"))
    return "\n".join([f"vss vss 0 0\nvclk vdd_clk vss {vclk}",
                      "xbias bias vdd_clk vss dtc_bias" if needs_bias else "",
                      *[parts[block] for block in blocks], ".option rshunt=1e12"])


SWEEPS = {"ref": ("vref", "v(ref_buf)"), "xor": ("vxor", "v(ref_x2)"),
          "pfd": ("vpfd", "v(xpfd.clock_ref)"), "threshold": ("vthreshold", "v(xthreshold.set_b)")}


def crossing_levels(env, folder, name, ranges):
    """Input level of each gate at which its output crosses half of vdd_clk, within a range,
    each gate swept in a deck of its own."""
    vclk = 0.87 * env["vdd"]
    levels = {}
    for block, (low, high, step) in ranges.items():
        source, node = SWEEPS[block]
        lines = [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
                 f"dc {source} {low:.7f} {high:.7f} {step:.3e}", f"wrdata {name}_{block}.txt {node}", ".endc"]
        spice.run(spice.deck(env, f"{block} sweep", reference_body(env, {}, (block,)) + "\n" + "\n".join(lines)),
                  folder, f"{name}_{block}")
    for block in ranges:
        node = SWEEPS[block][1]
        data = measure.load(Path(folder) / f"{name}_{block}.txt")
        sweep = data[[key for key in data if key != node][0]]
        levels[block] = crossing_level(sweep, data[node], vclk / 2)
    return levels


def reference_noise(env, folder):
    vclk = 0.87 * env["vdd"]
    levels = crossing_levels(env, folder, "coarse", {block: (0, vclk, 20e-3) for block in SWEEPS})
    levels = crossing_levels(env, folder, "fine", {block: (level - 20e-3, level + 20e-3, 1e-3)
                                                   for block, level in levels.items()})
    levels = crossing_levels(env, folder, "finest", {block: (level - 1e-3, level + 1e-3, 40e-6)
                                                     for block, level in levels.items()})
    levels["current"] = 0.8 * levels["threshold"]

    outputs = [("ref_buffer.txt", "v(ref_buf)", "vref", []),
               ("xor_gate.txt", "v(ref_x2)", "vxor", []),
               ("pfd.txt", "v(xpfd.clock_ref)", "vpfd", []),
               ("dtc_threshold.txt", "v(xthreshold.set_b)", "vthreshold", []),
               ("dtc_current.txt", "v(currentnoise)", "vcurrent", [])]
    body = reference_body(env, levels, ("current",)) + "\n.control\nset num_threads=1\nop\nprint i(vcurrentlink)\n.endc"
    output = spice.run(spice.deck(env, "reference path current", body), folder, "current")
    current = abs(spice.values(output.replace("i(vcurrentlink)", "current"))["current"])
    run_noise(env, folder, "reference_noise", reference_body(env, levels), outputs)
    found = {name: quasi_static(Path(folder) / name) for name in ("ref_buffer.txt", "xor_gate.txt", "pfd.txt",
                                                                  "dtc_threshold.txt")}
    found["dtc_current.txt"] = spectrum(Path(folder) / "dtc_current.txt")
    return found, current, levels


def reference_transient(env, folder, vclk):
    """The quadrupler at the register defaults behind the reference buffer, driving the pfd."""
    codes = quadrupler_converge.DEFAULT_CODES
    stop = 1e-9 + 2 * 6.4e-9
    body = f"""vss vss 0 0
vclk vdd_clk vss {vclk:.5f}
vpad pad vss pulse(0 {env['vdd']} 1n 150p 150p {0.5 * 6.4e-9 - 150e-12:.4e} 6.4n)
rsource pad ref 50
xbuffer ref ref_buf clk_logic vdd_clk vss ref_buffer
clogic clk_logic vss 10f
xbias bias vdd_clk vss dtc_bias
xquadrupler ref_buf ref_x4 qa qb bias {quadrupler_converge.code_ports()} vdd_clk vss quadrupler
csampler_a qa vss 3f
csampler_b qb vss 3f
cwire ref_x4 vss 12f
xpfd ref_x4 vss up upb dn dnb vss vss tripped vdd_clk vdd_clk vss pfd
{quadrupler_converge.code_sources([codes] * 3, 0.5)}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 2p {stop:.4e} 0 5p
wrdata reference.txt v(ref) v(ref_buf) v(qa) v(ref_x4) v(xquadrupler.xcalibrated.xdtc_a.ramp_r) v(xquadrupler.xcalibrated.xdtc_a.set_b)
.endc"""
    spice.run(spice.deck(env, "reference path edges", body, include=quadrupler_converge.PARENTS),
              folder, "reference")
    return measure.load(Path(folder) / "reference.txt")


def divider_lines(env, vclk, clock_source):
    vdd = env["vdd"]
    return f"""vclk vdd_clk vss {vclk:.5f}
{clock_source}
xdivider div2p div2n fb supply vdd_clk vss div5
cfb fb vss 10f
xoutput4 div2qp div2qn div4p div4n div4qp div4qn supply vss div2_cml
xoutput8 div4p div4n div8p div8n div8qp div8qn supply vss div2_cml
venable enable vss {vclk:.5f}
xdriver div8p div8n enable clk_out vdd_clk vss output_buffer
cfabric clk_out vss {OUTPUT_LOAD:.3e}
.option rshunt=1e9"""


# edge nodes of the dividers at their self-biased operating point: noise output, transient
# nodes and the path they serve. The CMOS stages behind the first one after each CML stage
# (fb's inverter, the buffer's second inverter, gate and driver) are left out: at this point
# the first stage's noise reaches them with its whole low-frequency gain, which their
# drive-limited edges never realise, and their own noise acts on fast edges.
DIVIDER_NODES = {"prescaler": ("v(div2p,div2n)", ("v(div2p)", "v(div2n)"), "feedback"),
                 "div5": ("v(xdivider.o2)", ("v(xdivider.o2)", None), "feedback"),
                 "output4": ("v(div4p,div4n)", ("v(div4p)", "v(div4n)"), "output"),
                 "output8": ("v(div8p,div8n)", ("v(div8p)", "v(div8n)"), "output"),
                 "output_buffer": ("v(xdriver.o1)", ("v(xdriver.o1)", None), "output")}


def divider_transient(env, folder, band, vctrl, vclk):
    stop = 3e-9 + 8e-9
    body = oscillator_lines(env, band, vctrl) + "\n" + divider_lines(env, vclk, "ikick tankp tankn pulse(0 5m 10p 5p 5p 40p 1)") + f"""
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 2p {stop:.4e} 0 2p
wrdata dividers.txt v(tankp) v(tankn) v(div2p) v(div2n) v(div4p) v(div4n) v(div8p) v(div8n) v(xdivider.o2) v(xdriver.o1) v(fb) v(clk_out)
.endc"""
    spice.run(spice.deck(env, "divider edges", fits.grounded(body)), folder, "dividers")
    return measure.load(Path(folder) / "dividers.txt")


def divider_noise(env, folder):
    """Feedback and output dividers at their self-biased operating point, clocks at rest."""
    vdd, vclk = env["vdd"], 0.87 * env["vdd"]
    clock = f"""vss vss 0 0
vsupply supply_pin vss {vdd}
rgrid supply_pin supply 0.2
vclockp clockp vss dc {vdd} ac 1
vclockn clockn vss dc {vdd}
rclockp clockp tankp 10
rclockn clockn tankn 10
xprescaler tankp tankn div2p div2n div2qp div2qn supply vss div2_cml"""
    body = divider_lines(env, vclk, clock)
    return run_noise(env, folder, "divider_noise", body,
                     [(f"{name}.txt", output, "vclockp", []) for name, (output, _, _) in DIVIDER_NODES.items()])


def edge_times(waves, node, level, after):
    times = measure.crossings(waves["time"], waves[node], level, "rise")
    return times[times > after]


def estimate(env, folder, loop, plot=False):
    """Random jitter at clk_out from 10 kHz to 100 MHz by source, in fs, estimated from
    block noise at the bias points of each edge and the oscillator's impulse sensitivity.

    loop holds kvco_hz_per_v and may hold icp_a, r1_ohm, c1_f, c2_f, r3_ohm, c3_f and
    pfd_delay_s; band and v0 place the oscillator, and without them and kvco_hz_per_v the
    oscillator is fitted here."""
    folder = Path(folder)
    vdd = env["vdd"]
    vclk = 0.87 * vdd
    loop = dict(loop)
    if not all(key in loop for key in ("kvco_hz_per_v", "band", "v0")):
        fit = fits.fit_oscillator(env, folder / "fit")
        loop.setdefault("kvco_hz_per_v", fit["kvco"])
        loop.setdefault("band", fit["band"])
        loop.setdefault("v0", fit["v0"])
    band, vctrl = int(loop["band"]), float(loop["v0"])
    offsets = np.geomspace(BAND_HZ[0], BAND_HZ[1], 301)
    closed = np.abs(closed_loop(offsets, loop)) ** 2
    error = np.abs(error_transfer(offsets, loop)) ** 2
    output_scale = (OUTPUT_HZ / OSCILLATOR_HZ) ** 2
    timing = (2 * math.pi * OUTPUT_HZ) ** 2
    noise = {}
    parts = {}

    # oscillator
    phases, sensitivity, bias = impulse_sensitivity(env, folder / "isf", band, vctrl)
    tanks, coil = oscillator_noise(env, folder / "oscillator_noise", band, vctrl, bias)
    free = oscillator_phase_noise(phases, sensitivity, tanks, coil, offsets)
    noise["vco"] = free * error * output_scale

    # pump, filter and regulator
    linear = loop_noise(env, folder / "loop_noise", vctrl)
    values = loop_values(loop)
    duty = RESET_PULSE * PFD_HZ
    pump_f, pump_p = linear["pump.txt"]
    white = at(pump_f, pump_p, [1e8])[0]
    pump = duty ** 2 * np.maximum(at(pump_f, pump_p, offsets) - white, 0) + duty * white
    pump_timing = pump / (values["icp_a"] * PFD_HZ) ** 2
    filter_phase = at(*linear["filter.txt"], offsets) * (values["kvco_hz_per_v"] / offsets) ** 2
    parts["charge_pump"] = timing * pump_timing * closed
    parts["loop_filter"] = filter_phase * error * output_scale

    # reference path and pfd input buffers
    found, ramp_current, levels = reference_noise(env, folder / "reference_noise")
    reference = {}
    for name, supply in (("nominal", vclk), ("raised", vclk + SUPPLY_STEP)):
        reference[name] = reference_transient(env, folder / f"reference_{name}", supply)
    waves = reference["nominal"]
    after = 1e-9 + 6.4e-9 * 0.9
    slew = {node: crossing_slew(waves["time"], waves[node], level, "rise", after)
            for node, level in (("v(ref)", levels["ref"]), ("v(qa)", levels["xor"]),
                                ("v(ref_x4)", levels["pfd"]),
                                ("v(xquadrupler.xcalibrated.xdtc_a.ramp_r)", levels["threshold"]))}
    ramp_slew = slew["v(xquadrupler.xcalibrated.xdtc_a.ramp_r)"]
    ramp_time = levels["threshold"] / ramp_slew
    edge_noise = {
        "ref_buffer": (found["ref_buffer.txt"], slew["v(ref)"], 1),
        "xor_gate": (found["xor_gate.txt"], slew["v(qa)"], 2),
        "dtc_threshold": (found["dtc_threshold.txt"], ramp_slew, 1),
        "pfd": (found["pfd.txt"], slew["v(ref_x4)"], 2)}
    for name, ((frequency, power), rate, count) in edge_noise.items():
        parts[name] = timing * count * folded(frequency, power / rate ** 2, PFD_HZ, offsets) * closed

    # the ramp integrates its current's noise over the ramp time
    current_f, current_p = found["dtc_current.txt"]
    window = np.sinc(current_f * ramp_time) ** 2
    parts["dtc_current"] = timing * closed * folded(
        current_f, current_p * window * (ramp_time / ramp_current) ** 2, PFD_HZ, offsets)
    noise["reference_path"] = parts["ref_buffer"] + parts["xor_gate"] + parts["dtc_threshold"] + \
        parts["dtc_current"]
    noise["pfd_pump_filter"] = parts["pfd"] + parts["charge_pump"] + parts["loop_filter"]

    # feedback and output dividers
    dividers = divider_noise(env, folder / "divider_noise")
    moved = {}
    for name, supply in (("nominal", vclk), ("raised", vclk + SUPPLY_STEP)):
        moved[name] = divider_transient(env, folder / f"dividers_{name}", band, vctrl, supply)
    waves = moved["nominal"]
    late = waves["time"] > 4e-9
    noise["feedback_divider"] = np.zeros_like(offsets)
    noise["output_path"] = np.zeros_like(offsets)
    for name, (_, (positive, negative), path) in DIVIDER_NODES.items():
        signal = waves[positive] - (waves[negative] if negative else 0.0)
        level = (signal[late].max() + signal[late].min()) / 2
        rate = crossing_slew(waves["time"], signal, level, "rise", 4e-9)
        if path == "feedback":
            parts[name] = timing * folded(*dividers[f"{name}.txt"], PFD_HZ, offsets) / rate ** 2 * closed
            noise["feedback_divider"] += parts[name]
        else:
            parts[name] = timing * folded(*dividers[f"{name}.txt"], OUTPUT_HZ, offsets) / rate ** 2
            noise["output_path"] += parts[name]

    # regulator noise through the measured supply sensitivities of each path
    def shift(runs, node, after):
        nominal = edge_times(runs["nominal"], node, vclk / 2, after)
        raised = edge_times(runs["raised"], node, (vclk + SUPPLY_STEP) / 2, after)
        count = min(nominal.size, raised.size)
        if count == 0:
            raise MeasurementError(f"no {node} edges to compare across the supply step")
        return float(np.mean(raised[:count] - nominal[:count])) / SUPPLY_STEP

    reference_sensitivity = shift(reference, "v(ref_x4)", after)
    feedback_sensitivity = shift(moved, "v(fb)", 4e-9)
    output_sensitivity = shift(moved, "v(clk_out)", 4e-9)
    through = output_sensitivity + (reference_sensitivity - feedback_sensitivity) * closed_loop(offsets, loop)
    noise["clock_regulator"] = timing * np.abs(through) ** 2 * at(*linear["regulator.txt"], offsets)

    result = {f"{name}_fs": jitter_fs(offsets, noise[name]) for name in SOURCES}
    result["jitter_fs"] = jitter_fs(offsets, sum(noise[name] for name in SOURCES))
    crossover, margin = phase_margin(loop)
    print(f"# random jitter at clk_out, 10 kHz to 100 MHz, estimated from device noise (.noise at "
          f"each edge's bias point) and sensitivities (oscillator impulse sensitivity, supply "
          f"sensitivity), not from any transient's jitter", flush=True)
    print(f"# loop: Kvco {values['kvco_hz_per_v'] / 1e6:.1f} MHz/V, bandwidth {bandwidth(loop) / 1e6:.2f} MHz, "
          f"crossover {crossover / 1e6:.2f} MHz, phase margin {margin:.1f} deg", flush=True)
    print(f"# supply sensitivity: reference path {reference_sensitivity * 1e9:.3f} ps/mV, feedback "
          f"{feedback_sensitivity * 1e9:.3f} ps/mV, output path {output_sensitivity * 1e9:.3f} ps/mV",
          flush=True)
    print("# estimated jitter by block: " + ", ".join(f"{name} {jitter_fs(offsets, part):.0f} fs"
                                                    for name, part in parts.items()), flush=True)
    for name in SOURCES:
        print(f"# estimated jitter {name}: {result[name + '_fs']:.0f} fs", flush=True)
    print(f"# estimated jitter total: {result['jitter_fs']:.0f} fs", flush=True)

    table = folder / "phase_noise.csv"
    columns = [offsets] + [noise[name] for name in SOURCES]
    np.savetxt(table, np.column_stack(columns), delimiter=",", fmt="%.6e",
               header="offset_hz," + ",".join(SOURCES), comments="")
    if plot:
        write_plot(table)
    return result


def write_plot(table, path=PLOT):
    """PNG of the one-sided phase noise of each source at clk_out, from a run's table."""
    lines = Path(table).read_text().splitlines()
    names = lines[0].split(",")[1:]
    if names != list(SOURCES):
        raise MeasurementError(f"{table} does not hold the budget's sources")
    data = np.loadtxt(table, delimiter=",", skiprows=1)
    offsets = data[:, 0]
    noise = {name: data[:, column + 1] for column, name in enumerate(names)}

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.5, 3.8), dpi=100)
    for name in SOURCES:
        axes.semilogx(offsets, 10 * np.log10(np.maximum(noise[name], 1e-30) / 2), linewidth=0.9, label=name)
    total = sum(noise[name] for name in SOURCES)
    axes.semilogx(offsets, 10 * np.log10(total / 2), color="k", linewidth=1.4, label="total")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) at clk_out (dBc/Hz)")
    axes.set_title("phase noise at clk_out by source, tt schematic,\nestimated from device noise and sensitivities",
                   fontsize=9)
    axes.set_ylim(-180, -80)
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)


def main():
    import argparse

    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", action="store_true", help="write doc/plots/phase_noise.png")
    parser.add_argument("--replot", help="write the plot from a run's phase_noise.csv, without simulating")
    arguments = parser.parse_args()
    if arguments.replot:
        write_plot(arguments.replot)
        return
    env = spice.environment()
    estimate(env, env["dir"] / "budget", {}, plot=arguments.plot)
    measure.report("cpu_minutes", spice.cpu_minutes())


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, spice.SimulationError) as error:
        print(f"budget failed: {error}", file=sys.stderr)
        sys.exit(1)
