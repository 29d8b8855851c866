import re

import measure
import spice
from measure import MeasurementError

DTCS = ("xquadrupler.xcalibrated.xdtc_a", "xquadrupler.xcalibrated.xdtc_b", "xquadrupler.xfixed.xdtc",
        "xdetector.xdtc")
ZERO_CODE = " ".join(["vss"] * 46)


def parse_nodes(output):
    """Node voltages of an operating point printed by print all, branch currents left out."""
    found = {name: float(value) for name, value in re.findall(r"^(\S+) = (\S+)$", output, re.M)
             if "#" not in name}
    if not found:
        raise MeasurementError("the operating point printed no node")
    return found


def renamed(nodes, names):
    """Nodes under the deck's names: names maps an instance or net of the small deck to the top's."""
    result = {}
    for node, value in nodes.items():
        head, _, rest = node.partition(".")
        if head in names:
            result[names[head] + ("." + rest if rest else "")] = value
    return result


def block_nodes(env, folder, name, lines):
    """Operating point of blocks alone, driven from ideal DC sources at their ports."""
    body = "\n".join(["vss vss 0 0", *lines, ".option rshunt=1e12", ".control", "op", "print all",
                      ".endc"])
    output = spice.run(spice.deck(env, f"operating point of {name}", body), folder / name, "op")
    return parse_nodes(output)


def settled_nodes(env, folder, name, lines, held, stop=2e-9):
    """Node voltages of blocks alone at the end of a short transient from held latch states.

    The transient's own operating point holds the given nodes, so a latch that an operating point
    would leave midway starts in the state named."""
    pairs = [f"v({node})={value:.6g}" for node, value in sorted(held.items())]
    body = "\n".join(["vss vss 0 0", *lines, ".ic " + " ".join(pairs), ".option rshunt=1e12",
                      ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
                      f"tran 10p {stop:.3e}", "wrdata nodes.txt all", ".endc"])
    spice.run(spice.deck(env, f"settled state of {name}", body), folder / name, "settle")
    return last_values(measure.load(folder / name / "nodes.txt"))


def last_values(waves):
    """Last value of every node of a wrdata record, branch currents and time left out."""
    found = {name: float(values[-1]) for name, values in waves.items()
             if "#" not in name and name != "time"}
    if not found:
        raise MeasurementError("the transient recorded no node")
    return found


def initial_conditions(env, folder, fit, oscillator=False):
    """Node voltages that hold the slow blocks while the whole deck finds its operating point.

    Left to itself the whole deck's operating point fails in gmin and source stepping and then
    stalls in ngspice's pseudo-transient. The blocks with slow nodes are therefore solved alone,
    and their voltages, inner nodes of the kit's capacitors included, are held by .ic while the
    rest of the deck converges around them."""
    vdd = env["vdd"]
    v0 = fit["v0"]

    # the regulator's load stands for the clock stages, about 5 mA
    nodes = renamed(block_nodes(env, folder, "regulator", [
        f"vsupply supply vss {vdd}", "rload vdd_clk vss 200",
        "xblock supply vdd_clk vss clock_regulator"]), {"xblock": "xregulator", "vdd_clk": "vdd_clk"})
    vclk = nodes["vdd_clk"]

    # one dtc with its input low stands for all four, whose codes differ only in idle cells. Its
    # latch starts low by .ic, because an operating point of the dtc alone left it midway at
    # fast with the ramp current off, and the four dtcs of the deck then took tens of
    # nanoseconds to recover their current after the first edges
    dtc = settled_nodes(env, folder, "dtc", [
        f"vclock vdd_clk vss {vclk}", "xblock bias vdd_clk vss dtc_bias",
        f"xdtc vss out bias {ZERO_CODE} vdd_clk vss dtc"], {"xdtc.q": 0.0, "xdtc.qb": vclk})
    nodes.update(renamed(dtc, {"xblock": "xbias", "bias": "bias"}))
    for path in DTCS:
        nodes.update(renamed(dtc, {"xdtc": path}))

    nodes.update(renamed(block_nodes(env, folder, "pump", [
        f"vsupply supply vss {vdd}", f"vtune vtune vss {v0}", "vup up vss 0", f"vupb upb vss {vclk}",
        "vdn dn vss 0", f"vdnb dnb vss {vclk}", "xblock up upb dn dnb vtune supply vss charge_pump"]),
        {"xblock": "xpump"}))
    nodes.update(renamed(block_nodes(env, folder, "filter", [
        f"vsupply supply vss {vdd}", f"vtune vtune vss {v0}",
        "xblock vtune vctrl vss supply vss vss loop_filter"]),
        {"xblock": "xfilter", "vtune": "vtune", "vctrl": "vctrl"}))

    if oscillator:
        band = [f"vband{bit} b{bit} vss {vdd if fit['band'] >> bit & 1 else 0}" for bit in range(5)]
        nodes.update(renamed(block_nodes(env, folder, "oscillator", [
            f"vsupply supply vss {vdd}", f"vcontrol vctrl vss {v0}", *band,
            "xregulator supply vdd_vco vco_reference vss vco_regulator",
            "xcoil tankp tankn vdd_vco vss coil",
            "xblock vctrl b0 b1 b2 b3 b4 tankp tankn vdd_vco vco_reference vss vco"]),
            {"xblock": "xoscillator", "xcoil": "xcoil", "xregulator": "xvco_regulator", "tankp": "tankp",
             "tankn": "tankn", "vdd_vco": "vdd_vco", "vco_reference": "vco_reference"}))
    return nodes, vclk


def ic_lines(nodes, instance="xdut", supply=None):
    pairs = [f"v({instance}.{node})={value:.6g}" for node, value in sorted(nodes.items())]
    if supply is not None:
        pairs.append(f"v(supply)={supply:.6g}")
    return "\n".join(".ic " + " ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8))
