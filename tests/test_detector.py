import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import detector_measure as dm  # noqa: E402
import detector_replay as dr  # noqa: E402
import detector_step as ds  # noqa: E402
from measure import MeasurementError, worst  # noqa: E402

PS = 1e-12
NS = 1e-9


def trapezoid(edges, level=1.0, stop=20 * NS, step=1 * PS):
    """Sampled waveform of (mid time, 10 to 90 % duration, rising) edges."""
    points = dr.ramp_points(edges, level, 0)
    points.append((stop, points[-1][1]))
    t = np.arange(0.0, stop, step)
    return t, np.interp(t, [p[0] for p in points], [p[1] for p in points])


def test_edges_with_rates_known_times_and_durations():
    t, v = trapezoid([(2 * NS, 40 * PS, True), (5 * NS, 80 * PS, False)])
    found = dm.edges_with_rates(t, v, 0.0, 1.0)
    assert found["rise"][0] == pytest.approx([2 * NS], abs=0.01 * PS)
    assert found["rise"][1] == pytest.approx([40 * PS], abs=0.1 * PS)
    assert found["fall"][0] == pytest.approx([5 * NS], abs=0.01 * PS)
    assert found["fall"][1] == pytest.approx([80 * PS], abs=0.1 * PS)


def test_edges_with_rates_garbled_fails():
    t, v = trapezoid([(2 * NS, 40 * PS, True)])
    v[100] = np.nan
    with pytest.raises(MeasurementError):
        dm.edges_with_rates(t, v, 0.0, 1.0)
    with pytest.raises(MeasurementError):
        dm.edges_with_rates(t, np.ones_like(t), 1.0, 0.0)


def test_edges_with_rates_leaves_out_an_edge_cut_by_the_record_end():
    t, v = trapezoid([(2 * NS, 40 * PS, True), (5 * NS, 80 * PS, False), (8 * NS, 200 * PS, True)],
                     stop=8.05 * NS)
    found = dm.edges_with_rates(t, v, 0.0, 1.0)
    assert found["rise"][0] == pytest.approx([2 * NS], abs=0.01 * PS)
    assert found["fall"][0] == pytest.approx([5 * NS], abs=0.01 * PS)
    assert found["rise"][1] == pytest.approx([40 * PS], abs=0.1 * PS)


def test_edges_with_rates_runt_before_the_end_fails():
    # a rise that stops at 70 % and falls back, 3 ns before the record ends
    t = np.arange(0.0, 10 * NS, 1 * PS)
    v = np.interp(t, [0, 6.9 * NS, 7.0 * NS, 7.5 * NS, 7.6 * NS, 10 * NS], [0, 0, 0.7, 0.7, 0, 0])
    with pytest.raises(MeasurementError):
        dm.edges_with_rates(t, v, 0.0, 1.0)
    with pytest.raises(MeasurementError):
        dm.edges_with_rates(t, 1.0 - v, 0.0, 1.0)


def cycle_records(periods, offset=3 * NS):
    """ref_x4, qa and qb of two reference cycles with the given periods."""
    starts = offset + np.concatenate(([0.0], np.cumsum(periods)))
    starts = np.concatenate((starts[:4], starts[:4] + sum(periods), starts[:1] + 2 * sum(periods)))
    x4, qa, qb = [], [], []
    for index, start in enumerate(starts):
        x4 += [(start, 30 * PS, True), (start + 0.55 * NS, 30 * PS, False)]
        kind = index % 4
        launch = start - 80 * PS
        (qa if kind in (0, 2) else qb).append((launch, 30 * PS, kind in (0, 1)))
    records = []
    for edges in (x4, qa, qb):
        t, v = trapezoid(edges, stop=offset + 3 * sum(periods))
        records.append(dm.edges_with_rates(t, v, 0.0, 1.0))
    return records


def test_one_cycle_finds_the_four_periods():
    periods = np.array([1.62, 1.58, 1.61, 1.59]) * NS
    x4, qa, qb = cycle_records(periods)
    start, times, found, edges = dm.one_cycle(x4, qa, qb, sum(periods), 0.0)
    assert start == pytest.approx(3 * NS, abs=0.01 * PS)
    assert found == pytest.approx(periods, abs=0.01 * PS)
    assert len(edges["ref_x4"]) == 8 and len(edges["qa"]) == 2


def test_one_cycle_needs_the_states_in_order():
    periods = np.array([1.62, 1.58, 1.61, 1.59]) * NS
    x4, qa, qb = cycle_records(periods)
    # qa and qb exchanged: the states run A, D, C, B
    with pytest.raises(MeasurementError):
        dm.one_cycle(x4, qb, qa, sum(periods), 0.0)


def sar_record(flip, select, extra=0):
    """Codes and decisions of the dpa's search for a period whose flip is at a code."""
    codes, decisions = [], []
    code = 2048
    for bit in range(11, -1, -1):
        early = int(code <= flip)
        codes.append(code)
        decisions.append(early)
        if bit:
            code = (code if early else code & ~(1 << bit)) | (1 << (bit - 1))
    return [select] * (12 + extra), codes + [7] * extra, decisions + [0] * extra


def test_sar_readings_known_flips():
    flips = [1234, 2047, 3001, 5]
    selects, codes, decisions = [], [], []
    for select, flip in enumerate(flips):
        s, c, d = sar_record(flip, select)
        selects += s
        codes += c
        decisions += d
    assert list(dm.sar_readings(selects, codes, decisions)) == flips


def test_sar_readings_missing_or_garbled_fails():
    selects, codes, decisions = [], [], []
    for select, flip in enumerate([100, 200, 300]):
        s, c, d = sar_record(flip, select)
        selects += s
        codes += c
        decisions += d
    with pytest.raises(MeasurementError):
        dm.sar_readings(selects, codes, decisions)
    s, c, d = sar_record(100, 0)
    d[3] = 2
    with pytest.raises(MeasurementError):
        dm.sar_readings(s, c, d)


def test_sar_readings_first_period_alone():
    s0, c0, d0 = sar_record(1700, 0)
    s1, c1, d1 = sar_record(600, 1)
    # a record cut two cycles into the read of T1
    selects, codes, decisions = [3, 3] + s0 + s1[:2], [1600, 1600] + c0 + c1[:2], [1, 0] + d0 + d1[:2]
    assert list(dm.sar_readings(selects, codes, decisions, wanted=(0,))) == [1700]
    with pytest.raises(MeasurementError):
        dm.sar_readings(selects, codes, decisions, wanted=(1,))
    with pytest.raises(MeasurementError):
        dm.sar_readings(selects[:-3], codes[:-3], decisions[:-3], wanted=(0,))


def test_reading_errors_sign_and_size():
    readings = [1000, 1010, 1020, 1030]
    periods = np.array([1600, 1608, 1616, 1624]) * PS
    errors = dm.reading_errors(readings, periods, 0.8 * PS)
    assert errors == pytest.approx(np.zeros(4), abs=1e-6 * PS)
    # a period longer than its reading says gives a negative error
    periods[3] += 3 * PS
    errors = dm.reading_errors(readings, periods, 0.8 * PS)
    assert errors[3] == pytest.approx(-2.25 * PS)
    assert errors[0] == pytest.approx(0.75 * PS)


def test_worst_error_in_both_orders():
    errors = dm.reading_errors([10, 20, 30, 40], np.array([10, 20, 30, 44]) * PS, 1 * PS)
    assert abs(worst(errors)) == pytest.approx(3 * PS)
    assert abs(worst(errors[::-1])) == pytest.approx(3 * PS)


def test_reading_errors_garbled_fails():
    with pytest.raises(MeasurementError):
        dm.reading_errors([1, 2, 3], np.ones(3), PS)
    with pytest.raises(MeasurementError):
        dm.reading_errors([1, 2, 3, 4], np.ones(4), 0.0)


def test_flip_width_clean_and_out_of_order():
    codes = [1597, 1598, 1599, 1600, 1601, 1602, 1603]
    assert dm.flip_width(codes, [1, 1, 1, 0, 0, 0, 0]) == 1
    assert dm.flip_width(codes[::-1], [0, 0, 0, 0, 1, 1, 1]) == 1
    assert dm.flip_width(codes, [1, 1, 0, 1, 0, 0, 0]) == 3


def test_flip_width_without_flip_or_garbled_fails():
    with pytest.raises(MeasurementError):
        dm.flip_width([1, 2, 3], [1, 1, 1])
    with pytest.raises(MeasurementError):
        dm.flip_width([1, 2, 3], [1, 5, 0])


def test_sampled_levels_before_each_time():
    t, v = trapezoid([(2 * NS, 40 * PS, True), (5 * NS, 40 * PS, False)])
    assert list(dm.sampled(t, v, [2.05 * NS, 3 * NS, 5.05 * NS, 6 * NS], 0.5)) == [0, 1, 1, 0]
    with pytest.raises(MeasurementError):
        dm.sampled(t, v, [30 * NS], 0.5)


def test_ramp_points_refuses_two_rises():
    with pytest.raises(MeasurementError):
        dr.ramp_points([(1 * NS, 40 * PS, True), (2 * NS, 40 * PS, True)], 1.0, 0)


def test_decode_margins_known_values():
    times = np.array([0.0, 1.6, 3.2, 4.8]) * NS
    edges = {"ref_x4": [], "qa": [(-0.4 * NS + 6.4 * NS, 0, True), (2.8 * NS, 0, False)],
             "qb": [(1.2 * NS, 0, True), (4.4 * NS, 0, False)]}
    for time in times:
        edges["ref_x4"] += [(time, 0, True), (time + 0.5 * NS, 0, False)]
    setup, hold = dm.decode_margins(times, edges, 6.4 * NS)
    assert setup == pytest.approx(0.9 * NS)
    assert hold == pytest.approx(0.7 * NS)
    # a launch moved 0.3 ns later shortens one hold and lengthens no setup
    edges["qb"][0] = (1.5 * NS, 0, True)
    setup, hold = dm.decode_margins(times, edges, 6.4 * NS)
    assert hold == pytest.approx(0.7 * NS) and setup == pytest.approx(0.6 * NS)


def test_decode_margins_missing_edge_fails():
    times = np.array([0.0, 1.6, 3.2, 4.8]) * NS
    edges = {"ref_x4": [(t, 0, r) for t in times for r in (True,)], "qa": [], "qb": []}
    with pytest.raises(MeasurementError):
        dm.decode_margins(times, edges, 6.4 * NS)


def monitor_sets(step=0.8 * PS, offset=300 * PS):
    """Readings before and after dpa, with periods that the step maps exactly."""
    readings = {"before": np.array([1200, 1500, 1800, 1700]),
                "after": np.array([1601, 1599, 1600, 1602])}
    periods = {k: r * step + offset for k, r in readings.items()}
    return readings, periods


def test_monitor_errors_known_answer():
    readings, periods = monitor_sets()
    # the third period after dpa is 2 ps longer than its reading says
    periods["after"][2] += 2 * PS
    errors, worst = dm.monitor_errors(readings, periods, 0.8 * PS)
    assert errors["after"][2] == pytest.approx(-1.5 * PS, abs=1e-6 * PS)
    assert worst["after"] == pytest.approx(1.5 * PS, abs=1e-6 * PS)
    assert worst["before"] == pytest.approx(0.0, abs=1e-6 * PS)


def test_monitor_errors_scale_with_the_given_step_alone():
    readings, periods = monitor_sets()
    # a step twice the true one doubles each reading's difference from the mean
    _, worst = dm.monitor_errors(readings, periods, 1.6 * PS)
    assert worst["before"] == pytest.approx(0.8 * PS * (1550 - 1200), rel=1e-9)
    assert worst["after"] == pytest.approx(0.8 * PS * 2, rel=1e-9)


def test_monitor_errors_worst_in_both_orders():
    readings, periods = monitor_sets()
    periods["after"][0] += 3 * PS
    periods["after"][3] -= 1 * PS
    _, forward = dm.monitor_errors(readings, periods, 0.8 * PS)
    reversed_readings = {k: v[::-1] for k, v in readings.items()}
    reversed_periods = {k: v[::-1] for k, v in periods.items()}
    _, backward = dm.monitor_errors(reversed_readings, reversed_periods, 0.8 * PS)
    assert forward["after"] == pytest.approx(backward["after"], rel=1e-9)
    assert forward["after"] == pytest.approx(2.5 * PS, abs=1e-6 * PS)


def test_monitor_errors_one_set_alone():
    readings, periods = monitor_sets()
    _, worst = dm.monitor_errors({"before": readings["before"]}, {"before": periods["before"]},
                                 0.8 * PS)
    assert list(worst) == ["before"]


def test_monitor_errors_missing_or_garbled_fails():
    readings, periods = monitor_sets()
    with pytest.raises(MeasurementError):
        dm.monitor_errors(readings, {"before": periods["before"]}, 0.8 * PS)
    with pytest.raises(MeasurementError):
        dm.monitor_errors({}, {}, 0.8 * PS)
    with pytest.raises(MeasurementError):
        dm.monitor_errors(readings, periods, -0.8 * PS)
    periods["after"][1] = np.nan
    with pytest.raises(MeasurementError):
        dm.monitor_errors(readings, periods, 0.8 * PS)


def test_step_codes_around_each_reading():
    assert dm.step_codes([[1200, 1500], [1601, 1599]], 3) == [1197, 1203, 1497, 1503, 1596,
                                                               1598, 1602, 1604]
    # readings that share codes give each code once
    assert dm.step_codes([[100, 106]], 3) == [97, 103, 109]


def test_step_codes_garbled_or_out_of_range_fails():
    with pytest.raises(MeasurementError):
        dm.step_codes([[]], 3)
    with pytest.raises(MeasurementError):
        dm.step_codes([[100, np.nan]], 3)
    with pytest.raises(MeasurementError):
        dm.step_codes([[100.5]], 3)
    with pytest.raises(MeasurementError):
        dm.step_codes([[2]], 3)
    with pytest.raises(MeasurementError):
        dm.step_codes([[4094]], 3)


def dtc_record(delays, cycle=8 * NS, high=5 * NS):
    """start pulses one a cycle and a dtc output rising the given delays after each."""
    starts, outputs = [], []
    for index, delay in enumerate(delays):
        rise = (index + 1) * cycle
        starts += [(rise, 40 * PS, True), (rise + high, 40 * PS, False)]
        outputs += [(rise + delay, 30 * PS, True), (rise + high + 0.8 * NS, 30 * PS, False)]
    stop = (len(delays) + 2) * cycle
    t, start = trapezoid(starts, stop=stop)
    _, output = trapezoid(outputs, stop=stop)
    windows = [((k + 1) * cycle - NS, (k + 2) * cycle - NS) for k in range(len(delays))]
    return t, start, output, windows


def test_start_delays_known_values():
    delays = np.array([1.30, 2.45, 1.31]) * NS
    t, start, output, windows = dtc_record(delays)
    found = dm.start_delays(t, start, output, 0.5, windows)
    assert found == pytest.approx(delays, abs=0.01 * PS)


def test_start_delays_output_after_start_falls_or_missing_fails():
    t, start, output, windows = dtc_record(np.array([1.3, 5.5]) * NS)
    with pytest.raises(MeasurementError):
        dm.start_delays(t, start, output, 0.5, windows)
    t, start, output, windows = dtc_record(np.array([1.3, 1.4]) * NS)
    with pytest.raises(MeasurementError):
        dm.start_delays(t, start, np.zeros_like(output), 0.5, windows)
    with pytest.raises(MeasurementError):
        dm.start_delays(t, start, output, 0.5, [(0.0, 30 * NS)])


def test_measured_step_known_slope():
    codes = np.array([1197, 1203, 1497, 1503, 1596, 1604])
    delays = 0.36 * NS + codes * 0.78 * PS
    assert dm.measured_step(codes, delays) == pytest.approx(0.78 * PS, rel=1e-9)
    assert dm.measured_step(codes[::-1], delays[::-1]) == pytest.approx(0.78 * PS, rel=1e-9)
    # a step of twice the size is told apart
    assert dm.measured_step(codes, 0.36 * NS + codes * 1.56 * PS) == pytest.approx(1.56 * PS)


def test_measured_step_garbled_fails():
    codes = np.array([1197, 1203, 1497, 1503])
    delays = codes * 0.8 * PS
    with pytest.raises(MeasurementError):
        dm.measured_step(codes, delays[:3])
    with pytest.raises(MeasurementError):
        dm.measured_step(codes, -delays)
    with pytest.raises(MeasurementError):
        dm.measured_step([1600, 1601, 1602], np.array([1, 2, 3]) * PS)
    delays[2] = np.inf
    with pytest.raises(MeasurementError):
        dm.measured_step(codes, delays)


def test_replay_decks_share_the_time_step_control():
    # ngspice sets trtol to 1 in a deck with d_cosim, so a scripted deck must set it too
    body = dr.detector_body("", "", 10 * NS, "x.dat")
    options = [line for line in body.splitlines() if line.startswith(".option")]
    assert options == [".option reltol=1e-4 trtol=1"]


def test_decode_margins_negative_hold_printed_or_raised():
    times = np.array([0.0, 0.8, 3.2, 4.8]) * NS
    edges = {"ref_x4": [], "qa": [(-0.4 * NS + 6.4 * NS, 0, True), (2.8 * NS, 0, False)],
             "qb": [(0.4 * NS, 0, True), (4.4 * NS, 0, False)]}
    for time in times:
        edges["ref_x4"] += [(time, 0, True), (time + 0.5 * NS, 0, False)]
    # a short first period: the qb launch comes 0.1 ns before the first pulse falls
    setup, hold = dm.decode_margins(times, edges, 6.4 * NS, allow_negative=True)
    assert hold == pytest.approx(-0.1 * NS)
    with pytest.raises(MeasurementError):
        dm.decode_margins(times, edges, 6.4 * NS)


NETLIST = """.subckt period_detector ref_x4 qa qb sel0 sel1 clk_logic early bias d0 d1
+ vdd_clk vdd vss
xsampler ref_x4 qa qb sel0 sel1 clk_logic begin ramp_end early vdd_clk vdd vss
+ detector_sampler
xdtc begin ramp_end bias d0 d1 vss
+ vdd_clk vss dtc
cwire_dtc_out ramp_end vss 3f
.ends
"""


def test_detector_dtc_takes_the_sampler_out():
    subckt, ports = ds.detector_dtc(NETLIST)
    assert ports[:2] == ["begin", "ramp_end"]
    assert ports[2:] == ["ref_x4", "qa", "qb", "sel0", "sel1", "clk_logic", "early", "bias", "d0",
                         "d1", "vdd_clk", "vdd", "vss"]
    lines = subckt.splitlines()
    assert lines[0].startswith(".subckt detector_dtc begin ramp_end ref_x4")
    assert "xdtc begin ramp_end bias d0 d1 vss" in lines
    assert "+ vdd_clk vss dtc" in lines
    assert not any("sampler" in line for line in lines)
    assert lines[-1] == ".ends"


def test_detector_dtc_garbled_fails():
    with pytest.raises(MeasurementError):
        ds.detector_dtc(NETLIST.replace("xsampler", "xother"))
    with pytest.raises(MeasurementError):
        ds.detector_dtc(NETLIST.replace(".subckt period_detector", ".subckt detector"))
    with pytest.raises(MeasurementError):
        ds.detector_dtc(NETLIST.replace(".ends", ""))


def test_step_schedule_settles_after_long_jumps():
    sequence, measured = ds.schedule([[1000, 1010]])
    # codes 997, 1003, 1007 and 1013, the first after the warm-up, the rest without a long jump
    assert [sequence[k] for k in measured] == [997, 1003, 1007, 1013]
    assert sequence[:ds.WARM_UP] == [997] * ds.WARM_UP
    sequence, measured = ds.schedule([[1000, 1500]])
    jump = sequence.index(1497)
    assert sequence[jump:jump + ds.SETTLE + 1] == [1497] * (ds.SETTLE + 1)
    assert measured[2] == jump + ds.SETTLE


def line_changes(text, net):
    """Times at which a scripted line starts to move."""
    line = next(row for row in text.splitlines() if row.startswith(f"v{net} "))
    values = [float(x) for x in line[line.index("pwl(") + 4:-1].split()]
    points = list(zip(values[0::2], values[1::2]))
    return [a[0] for a, b in zip(points[:-1], points[1:]) if a[1] != b[1]]


def test_scripted_lines_select_on_the_falling_edge_code_on_the_rising_edge():
    cycle = (0.0, np.array([0.0, 1.6, 3.2, 4.8]) * NS, np.full(4, 1.6 * NS), {})
    replay = dr.Replay(cycle, 1.0, 2 * NS, 1 * NS)
    schedule = [(0, 0), (1, 0), (1, 1)]
    phases = [0.0, 0.3 * NS, 0.3 * NS]
    text = dr.scripted_lines(schedule, replay, phases, 1.0)
    # select 1 for the second cycle, from the falling edge of the first
    assert line_changes(text, "sel0") == pytest.approx([replay.clock_rise(0) + 6.4 * NS + 50 * PS])
    assert line_changes(text, "sel1") == []
    # the code of the third cycle from its own rising edge
    changed = [line_changes(text, f"d{k}") for k in range(dr.LINES)]
    moves = sorted({t for times in changed for t in times})
    assert moves == pytest.approx([replay.clock_rise(2, 0.3 * NS) + 50 * PS])
