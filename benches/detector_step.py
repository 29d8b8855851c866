import re
from pathlib import Path

import numpy as np

import detector_measure as dm
import detector_replay as dr
import dpa_cosim
import measure
import spice
from measure import MeasurementError

# codes this far on each side of every reading
SPAN = 3
CYCLE = 8e-9
HIGH = 5e-9
# the code lines change this long before the next start edge, while the rise ramp is idle
CODE_LEAD = 1e-9
START_EDGE = 40e-12
WARM_UP = 3
# a ramp's delay follows the ramps before it for about two cycles, through the dtc's local bias
# filter, so a code reached by a long jump is repeated before it is measured
SETTLE = 2
LONG_JUMP = 64
SAMPLER = "xsampler"
# positions of start and the dtc output among the sampler's ports
SAMPLER_START = 6
SAMPLER_OUTPUT = 7


def detector_dtc(text):
    """The period detector's netlist with its sampler taken out and the sampler's start and dtc
    output nets made ports, as the subcircuit detector_dtc. Returns its text and its ports."""
    lines = text.splitlines()
    header = [k for k, line in enumerate(lines) if line.lower().startswith(".subckt period_detector ")]
    if len(header) != 1:
        raise MeasurementError("the netlist holds no single period_detector subcircuit")
    first = header[0]
    last = first
    while last + 1 < len(lines) and lines[last + 1].startswith("+"):
        last += 1
    ports = " ".join([lines[first]] + [line[1:] for line in lines[first + 1:last + 1]]).split()[2:]
    body, sampler, k = [], None, last + 1
    while k < len(lines) and not lines[k].lower().startswith(".ends"):
        group = [lines[k]]
        while k + 1 < len(lines) and lines[k + 1].startswith("+"):
            k += 1
            group.append(lines[k])
        if group[0].split() and group[0].split()[0].lower() == SAMPLER:
            if sampler is not None:
                raise MeasurementError("the period detector holds two samplers")
            sampler = " ".join([group[0]] + [line[1:] for line in group[1:]]).split()
        else:
            body += group
        k += 1
    if k == len(lines):
        raise MeasurementError("the period_detector subcircuit has no end")
    if sampler is None or len(sampler) < SAMPLER_OUTPUT + 2:
        raise MeasurementError("the period detector has no sampler instance")
    inner = [sampler[1 + SAMPLER_START], sampler[1 + SAMPLER_OUTPUT]]
    if any(name in ports for name in inner):
        raise MeasurementError("start or the dtc output is already a port")
    ports = inner + ports
    subckt = "\n".join([".subckt detector_dtc " + " ".join(ports)] + body + [".ends"])
    return subckt + "\n", ports


def schedule(readings):
    """Codes of each cycle and the cycles measured, one at each code, in rising order."""
    codes = dm.step_codes(readings, SPAN)
    sequence = [codes[0]] * WARM_UP
    measured = []
    for code in codes:
        repeats = SETTLE if abs(code - sequence[-1]) > LONG_JUMP else 0
        sequence += [code] * (repeats + 1)
        measured.append(len(sequence) - 1)
    return sequence, measured


def body(ports, sequence, level, data):
    count = len(sequence)
    known = {"bias": "bias", "vdd_clk": "vdd_clk", "vdd": "vdd", "vss": "0"}
    nodes = []
    for index, port in enumerate(ports):
        if index == 0:
            nodes.append("start")
        elif index == 1:
            nodes.append("dtc_out")
        elif re.fullmatch(r"d\d+", port) or port in known:
            nodes.append(known.get(port, port))
        else:
            nodes.append("0")
    drive = [(0.0, 0.0)]
    for cycle in range(count):
        rise = (cycle + 1) * CYCLE
        drive += [(rise, 0.0), (rise + START_EDGE, level), (rise + HIGH, level),
                  (rise + HIGH + START_EDGE, 0.0)]
    lines = []
    values = {}
    for line, bits in enumerate(zip(*[dpa_cosim.lines_from_code(int(c)) for c in sequence])):
        values[f"d{line}"] = list(bits)
    for net, bits in values.items():
        points = [(0.0, level * bits[0])]
        for cycle in range(1, count):
            if bits[cycle] != bits[cycle - 1]:
                when = (cycle + 1) * CYCLE - CODE_LEAD
                points += [(when, level * bits[cycle - 1]), (when + START_EDGE, level * bits[cycle])]
        lines.append(f"v{net} {net} 0 pwl({dr.pwl_text(points)})")
    stop = (count + 1) * CYCLE
    code_lines = "\n".join(lines)
    return f"""
vsupply supply 0 {{vdd}}
rgrid supply vdd 0.2
xregulator vdd vdd_clk 0 clock_regulator
xbias bias vdd_clk 0 dtc_bias
xdtc {" ".join(nodes)} detector_dtc

* the sampler's input device as the load, and start through 50 ohm and two inverters
xload 0 dtc_out 0 0 sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.4u
vdrive drive_source 0 pwl({dr.pwl_text(drive)})
rdrive drive_source drive 50
xd1 mid drive 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xd2 mid drive vdd_clk vdd_clk sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xd3 start mid 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xd4 start mid vdd_clk vdd_clk sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
cwire_start start 0 4f

{code_lines}
* the replay decks' time step control, so that the ramp is timed alike
.option reltol=1e-4 trtol=1
.control
set num_threads=1
tran 1p {stop:.6g} 0 100p
set wr_vecnames
set wr_singlescale
wrdata {data} v(start) v(dtc_out) v(vdd_clk)
.endc
"""


def measure_step(env, folder, readings, level):
    """The detector dtc's step at that corner from its own delays at codes around the
    readings, with the codes and delays it came from."""
    text = (spice.CIRCUITS / "period_detector.cir").read_text()
    subckt, ports = detector_dtc(text)
    sequence, measured = schedule(readings)
    name = "detector_step"
    deck = spice.deck(env, "detector dtc step", subckt + body(ports, sequence, level, f"{name}.dat"))
    spice.run(deck, folder, name)
    wave = measure.load(Path(folder) / f"{name}.dat")
    cycles = [((k + 1) * CYCLE - CODE_LEAD, (k + 2) * CYCLE - CODE_LEAD) for k in measured]
    delays = dm.start_delays(wave["time"], wave["v(start)"], wave["v(dtc_out)"], level / 2, cycles)
    codes = np.array([sequence[k] for k in measured])
    return dm.measured_step(codes, delays), codes, delays
