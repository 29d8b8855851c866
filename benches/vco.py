import sys

import numpy as np

import fits
import measure
import spice
import vco_measure
from measure import MeasurementError

STEP = 3.2e-12
SETTLE = 3.5e-9
STOP = 5.5e-9
BANDS = 32
MIDDLE = 0.6
CURVE = (0.35, 0.475, 0.6, 0.725, 0.85)
TARGET = 6.25e9
REQUIRED = (6.10e9, 6.40e9)
SUPPLY_STEP = 0.05
RIPPLE = 0.01
RIPPLE_FREQUENCIES = (1e6, 5e6, 20e6)
COLD, HOT = -40, 125
LOW_RAIL = 0.90
RAIL_LOAD = 200

# the divider input stands in as gate load plus wire
BODY = """
vsupply supply 0 {supply}
rgrid supply vdd 0.2
{rail}
vctl ctrlsource 0 0.6
rctl ctrlsource vctrl 2.6k
cctl vctrl 0 1.6p
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
xcoil tankp tankn vdd_vco 0 coil
xvco vctrl b0 b1 b2 b3 b4 tankp tankn vdd_vco vco_reference 0 vco
cdividerp tankp 0 15f
cdividern tankn 0 15f
cwirep tankp 0 10f
cwiren tankn 0 10f
ikick tankp tankn pulse(0 5m 10p 5p 5p 40p 1)
.option rshunt=1e9
"""


def control(cases, prefix):
    lines = [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale"]
    for index, (code, vctrl, supply) in enumerate(cases):
        lines.append(f"alter vsupply dc = {supply:.6g}")
        lines.append(f"alter vctl dc = {vctrl:.6g}")
        for bit in range(5):
            level = supply if (code >> bit) & 1 else 0.0
            lines.append(f"alter vb{bit} dc = {level:.6g}")
        lines.append(f"tran {STEP:.4g} {STOP:.4g} 0 {STEP:.4g}")
        lines.append(f"wrdata {prefix}_{index}.dat v(tankp) v(tankn) v(vdd) i(vsupply) v(vdd_vco)")
        lines.append("destroy all")
        lines.append("reset")
    lines.append(".endc")
    return "\n".join(lines)


REGULATED = "xvco_regulator vdd vdd_vco vco_reference 0 vco_regulator"

# The core alone on a low rail, with the regulator loaded as by the core and giving its reference.
LOW = f"""xvco_regulator vdd regulated vco_reference 0 vco_regulator
rregulated regulated 0 {RAIL_LOAD}
vrail railsource 0 {{low}}
rrail railsource vdd_vco 0.2"""


def sweep(env, prefix, cases, temp=None, rail=REGULATED):
    """Run every (code, vctrl, supply) case in one ngspice session; frequency, peak, common mode,
    power from vdd and the oscillator's rail."""
    body = BODY.format(supply=env["vdd"], rail=rail) + control(cases, prefix)
    text = spice.deck(env, f"vco {prefix}", body, temp=temp)
    spice.run(text, env["dir"], prefix)
    results = []
    for index in range(len(cases)):
        data = measure.load(env["dir"] / f"{prefix}_{index}.dat")
        t = data["time"]
        frequency, peak, common = vco_measure.oscillation(t, data["v(tankp)"], data["v(tankn)"], SETTLE)
        late = t >= SETTLE
        power = measure.mean_power(t[late], data["v(vdd)"][late], -data["i(vsupply)"][late])
        results.append((frequency, peak, common, power, float(np.mean(data["v(vdd_vco)"][late]))))
    return results


def main():
    env = spice.environment()
    supply = env["vdd"]

    ends = [(code, vctrl, supply) for code in range(BANDS) for vctrl in (CURVE[0], CURVE[-1])]
    found = sweep(env, "bands", ends)
    low_end = np.array([found[2 * code][0] for code in range(BANDS)])
    high_end = np.array([found[2 * code + 1][0] for code in range(BANDS)])
    used = vco_measure.covering(low_end, high_end, *REQUIRED)
    centre = vco_measure.nearest(low_end, high_end, TARGET)

    inner = [(code, vctrl, supply) for code in used for vctrl in CURVE[1:-1]]
    nominal_cases = [(centre, MIDDLE - 0.05, supply), (centre, MIDDLE + 0.05, supply)]
    extra = sweep(env, "curves", inner + nominal_cases)
    inner_found, nominal_found = extra[:len(inner)], extra[-2:]

    curves = {}
    for position, code in enumerate(used):
        middle = [inner_found[3 * position + k][0] for k in range(3)]
        curves[int(code)] = np.array([low_end[code], *middle, high_end[code]])
    if centre not in curves:
        raise MeasurementError(f"band {centre} nearest {TARGET / 1e9} GHz does not cover the required range")
    nominal = (nominal_found[1][0] - nominal_found[0][0]) / 0.1
    ratio_min, ratio_max = vco_measure.kvco_ratios([(CURVE, curve) for curve in curves.values()], nominal)
    step = vco_measure.band_step(low_end, high_end, used)

    middle_run = [entry for entry in zip(inner, inner_found) if entry[0][0] == centre and entry[0][1] == MIDDLE]
    (_, (f_middle, peak, common, power, rail)), = middle_run
    cold, = sweep(env, "cold", [(centre, MIDDLE, supply)], temp=COLD)
    hot, = sweep(env, "hot", [(centre, MIDDLE, supply)], temp=HOT)
    drift = hot[0] - cold[0]
    curve = curves[centre]
    margin = vco_measure.drift_margin((curve[0], curve[-1]), f_middle, step, drift)

    pushing, rippled = fits.supply_pushing(env, env["dir"] / "pushing", centre, MIDDLE, RIPPLE_FREQUENCIES,
                                           RIPPLE, SUPPLY_STEP)
    low, = sweep(env, "low_rail", [(centre, MIDDLE, supply)], rail=LOW.format(low=LOW_RAIL))

    order = np.argsort(curve)
    lock_vctrl = float(np.interp(TARGET, curve[order], np.array(CURVE)[order]))
    with open(env["dir"] / "tuning.csv", "w") as handle:
        handle.write("band," + ",".join(f"{v:g}" for v in CURVE) + "\n")
        for code in range(BANDS):
            row = curves.get(code, [low_end[code], *[float("nan")] * 3, high_end[code]])
            handle.write(f"{code}," + ",".join(f"{f / 1e9:.5f}" for f in row) + "\n")

    bottom, top = vco_measure.band_ranges(low_end, high_end)
    measure.report("f_min_ghz", bottom.min() / 1e9)
    measure.report("f_max_ghz", top.max() / 1e9)
    measure.report("overlap_min_mhz", vco_measure.overlaps(low_end, high_end).min() / 1e6)
    measure.report("kvco_mhz_per_v", nominal / 1e6)
    measure.report("kvco_ratio_min", ratio_min)
    measure.report("kvco_ratio_max", ratio_max)
    measure.report("band_step_mhz", step / 1e6)
    measure.report("fine_range_mhz", abs(curve[0] - curve[-1]) / 1e6)
    figures = {"pushing_dc_mhz_per_v": abs(pushing) / 1e6}
    phases = {"pushing_dc_phase_deg": 0.0 if pushing >= 0 else 180.0}
    for ripple, (magnitude, phase) in vco_measure.pushing_figures(rippled).items():
        figures[f"pushing_{ripple / 1e6:g}mhz_mhz_per_v"] = magnitude / 1e6
        phases[f"pushing_{ripple / 1e6:g}mhz_phase_deg"] = phase
    for name, value in {**figures, **phases}.items():
        measure.report(name, value)
    measure.report("pushing_mhz_per_v", vco_measure.worst(figures)[0])
    measure.report("drift_mhz", abs(drift) / 1e6)
    measure.report("drift_margin_mhz", margin / 1e6)
    measure.report("power_mw", power * 1e3)
    measure.report("vdd_vco_v", rail)
    measure.report("amplitude_v", peak)
    measure.report("tank_common_mode_v", common)
    measure.report("low_rail_v", low[4])
    measure.report("low_rail_amplitude_v", low[1])
    measure.report("low_rail_frequency_ghz", low[0] / 1e9)
    measure.report("lock_band", centre)
    measure.report("lock_vctrl_v", lock_vctrl)
    measure.report("bands_used", used.size)
    measure.report("mosfets", spice.mosfets(open(env["netlist"]).read(), "vco"))
    measure.report("regulator_mosfets", spice.mosfets(open(env["netlist"]).read(), "vco_regulator"))
    measure.report("cpu_minutes", spice.cpu_minutes())


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, spice.SimulationError, OSError, ValueError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
