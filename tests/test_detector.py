import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import detector_measure as dm  # noqa: E402
import detector_replay as dr  # noqa: E402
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


def test_fitted_step_known_slope():
    before = np.array([1200, 1500, 1800, 1700])
    after = np.array([1601, 1599, 1600, 1602])
    step = 0.8 * PS
    periods = [before * step + 300 * PS, after * step + 300 * PS]
    assert dm.fitted_step([before, after], periods) == pytest.approx(step, rel=1e-9)


def test_fitted_step_needs_spread():
    with pytest.raises(MeasurementError):
        dm.fitted_step([[1600, 1601, 1602, 1600]], [np.array([1.6, 1.6, 1.6, 1.6]) * NS])
    with pytest.raises(MeasurementError):
        dm.reading_errors([1, 2, 3], np.ones(3), PS)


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
    step, errors, worst = dm.monitor_errors(readings, periods)
    assert step == pytest.approx(0.8 * PS, rel=2e-3)
    assert errors["after"][2] == pytest.approx(-1.5 * PS, abs=0.02 * PS)
    assert worst["after"] == pytest.approx(1.5 * PS, abs=0.02 * PS)
    # the fitted step moves a little with the error, which the wide spread before dpa shows
    assert worst["before"] < 0.2 * PS


def test_monitor_errors_worst_in_both_orders():
    readings, periods = monitor_sets()
    periods["after"][0] += 3 * PS
    periods["after"][3] -= 1 * PS
    _, _, forward = dm.monitor_errors(readings, periods)
    reversed_readings = {k: v[::-1] for k, v in readings.items()}
    reversed_periods = {k: v[::-1] for k, v in periods.items()}
    _, _, backward = dm.monitor_errors(reversed_readings, reversed_periods)
    assert forward["after"] == pytest.approx(backward["after"], rel=1e-9)
    assert forward["after"] == pytest.approx(2.5 * PS, abs=0.05 * PS)


def test_monitor_errors_one_set_alone():
    readings, periods = monitor_sets()
    step, _, worst = dm.monitor_errors({"before": readings["before"]},
                                       {"before": periods["before"]})
    assert step == pytest.approx(0.8 * PS, rel=1e-9)
    assert list(worst) == ["before"]


def test_monitor_errors_missing_or_garbled_fails():
    readings, periods = monitor_sets()
    with pytest.raises(MeasurementError):
        dm.monitor_errors(readings, {"before": periods["before"]})
    with pytest.raises(MeasurementError):
        dm.monitor_errors({}, {})
    periods["after"][1] = np.nan
    with pytest.raises(MeasurementError):
        dm.monitor_errors(readings, periods)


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
