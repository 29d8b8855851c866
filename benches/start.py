import re

import spice
from measure import MeasurementError

# the dtcs whose latches start cleared, with their input low
DTC_LATCHES = ("xquadrupler.xcalibrated.xdtc_a", "xquadrupler.xcalibrated.xdtc_b",
               "xquadrupler.xfixed.xdtc", "xdetector.xdtc")


def parse_nodes(output, prefix):
    """Node voltages that ngspice's print all gives under one instance."""
    found = {}
    for name, value in re.findall(rf"^({re.escape(prefix)}\.\S+) = (\S+)$", output, re.M):
        if "#" in name:
            continue
        found[name[len(prefix) + 1:]] = float(value)
    if not found:
        raise MeasurementError(f"no node of {prefix} in the operating point")
    return found


def block_nodes(env, folder, name, sources, instance):
    """Operating point of one block alone, driven from ideal DC sources at its ports.

    Returns the block's inner nodes and the nets at its ports."""
    body = "\n".join(["vss vss 0 0", *sources, instance, ".option rshunt=1e12",
                      ".control", "op", "print all", ".endc"])
    output = spice.run(spice.deck(env, f"operating point of {name}", body), folder / name, "op")
    ports = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.M)}
    return parse_nodes(output, "xblock"), ports


def initial_conditions(env, folder, fit, oscillator=False):
    """Initial conditions for a deck started without an operating point.

    The whole deck's operating point fails in gmin and source stepping and then stalls in ngspice's
    pseudo-transient, so the blocks with slow internal nodes are solved alone and the deck starts
    from their voltages; every other node settles within a few nanoseconds."""
    vdd = env["vdd"]
    nodes = {}
    # the regulator's load stands for the clock stages, about 5 mA
    regulator, ports = block_nodes(env, folder, "regulator", [f"vsupply supply vss {vdd}",
                                                              "rload vdd_clk vss 200"],
                                   "xblock supply vdd_clk vss clock_regulator")
    vclk = ports["vdd_clk"]
    nodes.update({f"xregulator.{node}": value for node, value in regulator.items()})
    nodes["vdd_clk"] = vclk
    bias, bias_ports = block_nodes(env, folder, "bias", [f"vclock vdd_clk vss {vclk}"], "xblock bias vdd_clk vss dtc_bias")
    nodes.update({f"xbias.{node}": value for node, value in bias.items()})
    nodes["bias"] = bias_ports["bias"]
    pump, _ = block_nodes(env, folder, "pump", [f"vsupply supply vss {vdd}", f"vtune vtune vss {fit['v0']}",
                                             "vup up vss 0", f"vupb upb vss {vclk}", "vdn dn vss 0",
                                             f"vdnb dnb vss {vclk}"],
                       "xblock up upb dn dnb vtune supply vss charge_pump")
    nodes.update({f"xpump.{node}": value for node, value in pump.items()})
    for latch in DTC_LATCHES:
        nodes[f"{latch}.q"] = 0.0
        nodes[f"{latch}.qb"] = vclk
    if oscillator:
        band = [f"vband{bit} b{bit} vss {vdd if fit['band'] >> bit & 1 else 0}" for bit in range(5)]
        vco, _ = block_nodes(env, folder, "oscillator", [f"vsupply supply vss {vdd}", f"vcontrol vctrl vss {fit['v0']}",
                                                      *band, "xcoil tankp tankn supply vss coil"],
                          "xblock vctrl b0 b1 b2 b3 b4 tankp tankn supply vss vco")
        nodes.update({f"xoscillator.{node}": value for node, value in vco.items()})
    nodes.update({"vtune": fit["v0"], "vctrl": fit["v0"], "xfilter.zero": fit["v0"]})
    return nodes, vclk


def ic_lines(nodes, instance="xdut", supply=None):
    pairs = [f"v({instance}.{node})={value:.6g}" for node, value in sorted(nodes.items())]
    if supply is not None:
        pairs.append(f"v(supply)={supply:.6g}")
    return "\n".join(".ic " + " ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8))
