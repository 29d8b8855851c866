import re
from pathlib import Path

import numpy as np

import measure
import spice
import vco_measure
from measure import MeasurementError

TARGET_HZ = 6.25e9
BANDS = 32
SETTLE = 3e-9
RUN = 6e-9


def band_lines(band, vdd):
    return "\n".join(f"vband{bit} b{bit} vss {vdd if band >> bit & 1 else 0}" for bit in range(5))


def oscillator_deck(env, band, vctrl, stop, extra="", probes="v(tankp) v(tankn)", ripple=""):
    vdd = env["vdd"]
    body = f"""vsupply supply_pin vss {vdd}{ripple}
rgrid supply_pin supply 0.2
vss vss 0 0
vcontrol vctrl vss {vctrl}
{band_lines(band, vdd)}
xvco_regulator supply vdd_vco vco_reference vss vco_regulator
xoscillator vctrl b0 b1 b2 b3 b4 tankp tankn vdd_vco vco_reference vss vco
xcoil tankp tankn vdd_vco vss coil
xprescaler tankp tankn div2p div2n div2qp div2qn supply vss div2_cml
ikick tankp tankn pulse(0 5m 10p 5p 5p 40p 1)
{extra}
* without it the first time step after some operating points of the regulator and oscillator fails
.option rshunt=1e9
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 3.2p {stop:.3e} 0 3.2p
wrdata waves.txt {probes}
.endc"""
    return spice.deck(env, "oscillator with its prescaler load", grounded(body))


def grounded(body):
    """The deck with vss as ngspice's ground itself.

    With vss on a 0 V source, the first time step after source stepping failed at fast on that
    source's branch once the oscillator's regulator was in the deck; the same deck with vss
    grounded ran."""
    return re.sub(r"\bvss\b", "0", body.replace("vss vss 0 0\n", ""))


def tank_crossings(waves, start):
    t = waves["time"]
    difference = waves["v(tankp)"] - waves["v(tankn)"]
    if np.max(np.abs(difference[t > start])) < 0.1:
        raise MeasurementError("the oscillator did not start")
    edges = measure.crossings(t, difference, 0.0, "rise")
    return edges[edges > start]


def oscillator_frequency(env, folder, band, vctrl):
    name = f"osc_b{band}_v{int(round(vctrl * 1000))}"
    run_folder = folder / name
    spice.run(oscillator_deck(env, band, vctrl, RUN), run_folder, "oscillator")
    return measure.frequency(tank_crossings(measure.load(run_folder / "waves.txt"), SETTLE))


def fit_oscillator(env, folder, window=(0.35, 0.85)):
    """Band nearest 6.25 GHz at mid-window, then a quadratic of frequency against vctrl in it."""
    middle = sum(window) / 2
    low, high = 0, BANDS - 1
    f_low = oscillator_frequency(env, folder, low, middle)
    f_high = oscillator_frequency(env, folder, high, middle)
    rising = f_high > f_low
    while high - low > 1:
        band = (low + high) // 2
        f = oscillator_frequency(env, folder, band, middle)
        if (f < TARGET_HZ) == rising:
            low, f_low = band, f
        else:
            high, f_high = band, f
    band, f_mid = min(((low, f_low), (high, f_high)), key=lambda pair: abs(pair[1] - TARGET_HZ))

    # the step between the two bands either side of 6.25 GHz, since the steps are not even across
    # the bank and the logic's search decides between these two
    band_step = f_high - f_low
    points = [middle - 0.1, middle, middle + 0.1]
    frequencies = [oscillator_frequency(env, folder, band, v) if v != middle else f_mid for v in points]
    curve, slope, offset = np.polyfit(np.array(points) - middle, frequencies, 2)
    roots = np.roots([curve, slope, offset - TARGET_HZ]).real
    v0 = middle + roots[np.argmin(np.abs(roots))]
    if not window[0] <= v0 <= window[1]:
        raise MeasurementError(f"6.25 GHz needs vctrl {v0:.3f} V in band {band}, outside the window")
    kvco = slope + 2 * curve * (v0 - middle)
    return {"band": band, "v0": float(v0), "f0": TARGET_HZ, "kvco": float(kvco), "curve": float(curve),
            "middle": middle, "f_middle": float(f_mid), "band_step": float(band_step)}


def supply_pushing(env, folder, band, vctrl, frequencies, amplitude=0.01, step=0.05):
    """Pushing against vdd with the oscillator's regulator in the deck, in Hz/V.

    The DC figure comes from two steady supplies step apart. The figure at each ripple frequency
    is complex, with the phase of the frequency against the ripple on vdd, from a run with a sine
    of amplitude on vdd from SETTLE less one quiet run of the same deck and start, so that the
    oscillator's own settling is not read as pushing."""
    folder = Path(folder)
    vdd = env["vdd"]
    probes = "v(tankp) v(tankn) v(supply)"

    steady = []
    for sign, name in ((-1, "pushing_low"), (1, "pushing_high")):
        moved = dict(env, vdd=vdd + sign * step)
        spice.run(oscillator_deck(moved, band, vctrl, RUN), folder / name, name)
        steady.append(measure.frequency(tank_crossings(measure.load(folder / name / "waves.txt"), SETTLE)))
    dc = (steady[1] - steady[0]) / (2 * step)

    def record(name, stop, ripple=""):
        spice.run(oscillator_deck(env, band, vctrl, stop, probes=probes, ripple=ripple), folder / name, name)
        waves = measure.load(folder / name / "waves.txt")
        return waves["time"], waves["v(tankp)"], waves["v(tankn)"], waves["v(supply)"]

    quiet = record("pushing_quiet", SETTLE + max(ripple_span(f) / f for f in frequencies))
    rippled = {}
    for frequency in frequencies:
        name = f"pushing_{frequency / 1e6:g}mhz"
        span = ripple_span(frequency)
        source = f" sin({vdd:.6g} {amplitude:.6g} {frequency:.6g} {SETTLE:.4g} 0 0)"
        rippled[frequency] = vco_measure.ripple_pushing(record(name, SETTLE + span / frequency, source),
                                                        quiet, SETTLE, frequency, span)
    return dc, rippled


def ripple_span(frequency):
    """Share of a ripple period that a pushing run holds.

    Below 2 MHz a quarter period is enough, because the quiet run removes the oscillator's
    settling, and it halves the longest pair of runs."""
    return 0.25 if frequency < 2e6 else 0.5

