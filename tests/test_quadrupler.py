import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import quadrupler_measure as qm  # noqa: E402
from measure import MeasurementError  # noqa: E402

PATTERN = np.array([1.55e-9, 1.62e-9, 1.60e-9, 1.63e-9])


def edge_train(pattern, cycles, first=0.3e-9):
    gaps = np.tile(pattern, cycles)
    edges = first + np.concatenate(([0.0], np.cumsum(gaps)))
    labels = np.tile([0, 1, 2, 3], cycles + 1)[:edges.size]
    return edges, labels


def test_known_four_period_pattern():
    edges, labels = edge_train(PATTERN, 3)
    rows = qm.four_periods(edges, labels)
    assert rows.shape == (3, 4)
    assert rows.mean(axis=0) == pytest.approx(PATTERN, abs=1e-15)
    assert qm.spread_of(rows) == pytest.approx(80e-12, abs=1e-15)


def test_cycles_start_at_the_a_edge_whatever_comes_first():
    edges, labels = edge_train(PATTERN, 3)
    rows = qm.four_periods(edges[2:], labels[2:])
    assert rows[0] == pytest.approx(PATTERN, abs=1e-15)


def test_swapped_edges_fail():
    edges, labels = edge_train(PATTERN, 2)
    labels[[1, 2]] = labels[[2, 1]]
    with pytest.raises(MeasurementError):
        qm.four_periods(edges, labels)


def test_missing_edge_fails():
    edges, labels = edge_train(PATTERN, 2)
    with pytest.raises(MeasurementError):
        qm.four_periods(np.delete(edges, 2), np.delete(labels, 2))


def test_state_after_each_edge_names_its_period():
    labels = qm.label_edges([1, 1, 0, 0, 1], [0, 1, 1, 0, 0])
    assert list(labels) == [0, 1, 2, 3, 0]


def test_garbled_levels_fail():
    with pytest.raises(MeasurementError):
        qm.label_edges([1, 1, 0], [0, 1])
    with pytest.raises(KeyError):
        qm.label_edges([2], [0])


def test_spread_picks_the_worst_in_both_orders():
    low_first = np.array([1.50e-9, 1.70e-9, 1.60e-9, 1.60e-9])
    high_first = low_first[::-1]
    assert qm.spread_of(low_first) == pytest.approx(200e-12, abs=1e-15)
    assert qm.spread_of(high_first) == pytest.approx(200e-12, abs=1e-15)


def test_garbled_periods_fail():
    with pytest.raises(MeasurementError):
        qm.spread_of([1e-9, 2e-9, 3e-9])
    with pytest.raises(MeasurementError):
        qm.spread_of([1e-9, np.nan, 1e-9, 1e-9])
    with pytest.raises(MeasurementError):
        qm.four_periods([1e-9, 0.5e-9, 2e-9, 3e-9, 4e-9], [0, 1, 2, 3, 0])


def test_edges_per_period_takes_the_fewest():
    reference = np.array([0.0, 6.4e-9, 12.8e-9, 19.2e-9])
    full = np.concatenate([start + np.array([0.5, 2.1, 3.7, 5.3]) * 1e-9 for start in reference[:3]])
    assert qm.edges_per_period(reference, full) == 4
    assert qm.edges_per_period(reference, np.delete(full, 6)) == 3
    assert qm.edges_per_period(reference, np.delete(full, 5)) == 3
    assert qm.edges_per_period(reference, np.insert(full, 6, 3.0e-9 + 6.4e-9)) == 4
    with pytest.raises(MeasurementError):
        qm.edges_per_period([0.0], full)


def test_edges_per_period_ignores_an_edge_drifting_across_the_reference_edge():
    reference = np.arange(6) * 6.4e-9
    # the last edge of each cycle moves from just before to just after the next reference edge
    late = np.array([6.30, 6.35, 6.45, 6.50, 6.55]) * 1e-9
    train = np.sort(np.concatenate([start + np.array([1.0, 2.6, 4.2]) * 1e-9 for start in reference]
                                   + [reference[:5] + late]))
    assert qm.edges_per_period(reference, train) == 4
    assert qm.edges_per_period(reference, np.delete(train, 9)) == 3


def test_shortest_interval_finds_high_or_low():
    rises = np.array([1.0, 4.0, 7.0]) * 1e-9
    falls = np.array([2.5, 5.1, 8.6]) * 1e-9
    assert qm.shortest_interval(rises, falls, 0.0, 10e-9) == pytest.approx(1.1e-9, abs=1e-15)
    falls_low_short = np.array([2.5, 6.0, 8.6]) * 1e-9
    assert qm.shortest_interval(rises, falls_low_short, 0.0, 10e-9) == pytest.approx(1.0e-9, abs=1e-15)
    with pytest.raises(MeasurementError):
        qm.shortest_interval(rises, np.array([2.5, 3.0]) * 1e-9, 0.0, 10e-9)


def test_fit_returns_offset_and_step():
    offset, step = qm.fit_line([1000, 1256, 744], [1.0e-9, 1.2048e-9, 0.7952e-9])
    assert step == pytest.approx(0.8e-12, rel=1e-9, abs=0)
    assert offset == pytest.approx(0.2e-9, rel=1e-9, abs=0)
    with pytest.raises(MeasurementError):
        qm.fit_line([1000, 1000], [1e-9, 1e-9])
    with pytest.raises(MeasurementError):
        qm.fit_line([1000, 1256], [1.2e-9, 1.0e-9])


def test_correction_reaches_equal_periods_and_keeps_the_code_sum():
    steps = np.array([0.8e-12, 0.81e-12, 0.79e-12, 0.8e-12])
    moves = qm.correction(PATTERN, steps)
    after = qm.periods_after(PATTERN, steps, moves)
    assert after == pytest.approx(np.full(4, PATTERN.mean()), abs=1e-18)
    assert moves.sum() == pytest.approx(0.0, abs=1e-9)
    # T0 is 50 ps short, so A moves 50 ps earlier than B
    assert moves[0] * steps[0] - moves[1] * steps[1] == pytest.approx(-50e-12, abs=1e-16)


def test_correction_follows_the_reading_error():
    steps = np.full(4, 1e-12)
    error = np.array([2e-12, 0.0, 0.0, -2e-12])
    after = qm.periods_after(PATTERN, steps, qm.correction(PATTERN, steps, error))
    assert after + error == pytest.approx(np.full(4, PATTERN.mean()), abs=1e-18)


def test_dither_spread_of_equal_periods_is_four_steps():
    steps = np.full(4, 1e-12)
    assert qm.dither_spread(np.full(4, 1.6e-9), steps) == pytest.approx(4e-12, abs=1e-18)


def test_dither_spread_keeps_the_measured_spread_in_both_orders():
    steps = np.full(4, 1e-12)
    rising = np.array([1.598e-9, 1.599e-9, 1.601e-9, 1.602e-9])
    assert qm.dither_spread(rising, steps) == pytest.approx(8e-12, abs=1e-18)
    assert qm.dither_spread(rising[::-1], steps) == pytest.approx(8e-12, abs=1e-18)


def test_fixed_point_spread_around_a_fixed_point_between_codes():
    steps = np.full(4, 1e-12)
    equal = np.full(4, 1.6e-9)
    # fixed point on the codes: toggling to the next code moves a period by up to two steps
    assert qm.fixed_point_spread(equal, steps, np.zeros(4)) == pytest.approx(2e-12, abs=1e-18)
    # fixed point half a step away on one edge
    assert qm.fixed_point_spread(equal, steps, [0.5, 0, 0, 0]) == pytest.approx(2e-12, abs=1e-18)
    with pytest.raises(MeasurementError):
        qm.fixed_point_spread(equal, steps, [0.5, 0, 0])


def test_secant_steps_use_the_local_slope_and_keep_small_moves():
    fallback = np.full(4, 0.8e-12)
    old = [1000, 2000, 1000, 2000]
    new = [1100, 2002, 900, 2050]
    delays_old = np.array([1.0, 2.0, 1.0, 2.0]) * 1e-9
    delays_new = delays_old + np.array([70e-12, 1e-12, -90e-12, 45e-12])
    steps = qm.secant_steps(old, delays_old, new, delays_new, fallback)
    assert steps == pytest.approx([0.7e-12, 0.8e-12, 0.9e-12, 0.9e-12], rel=1e-9, abs=0)
    # every delay 1 ps shorter: edges 0 and 3 moved against their codes, edge 2 with it
    against = qm.secant_steps(old, delays_old, new, delays_old - 1e-12, fallback)
    assert against == pytest.approx([0.8e-12, 0.8e-12, 1e-14, 0.8e-12], rel=1e-9, abs=0)


# rtl_converge reading a converge bench log

CONVERGE_LOG = """converge_us = 1.3050
converged = 1
range_exhausted = 0
code_a_rise = 62.0000
code_b_rise = 1605.5000
code_a_fall = 388.0000
code_b_fall = 1930.0000
code_detector = 815
model_period_0 = 1600.1000
model_period_1 = 1599.9000
model_period_2 = 1600.0000
model_period_3 = 1600.0000
"""


def fitted_model():
    table = [(188.0, 0.95e-9), (1212.0, 1.99e-9)]
    return {name: {"offset": 0.76e-9, "step": 1.02e-12, "path": 0.4e-9, "table": table}
            for name in ("a_rise", "b_rise", "a_fall", "b_fall")}


def fake_run(log):
    def run(command, **options):
        class Result:
            returncode = 0
            stderr = ""
            stdout = log if command[0] == "vvp" else ""
        return Result()
    return run


def test_rtl_converge_returns_the_detector_code(monkeypatch, tmp_path):
    import quadrupler_converge
    monkeypatch.setattr(quadrupler_converge.subprocess, "run", fake_run(CONVERGE_LOG))
    result = quadrupler_converge.rtl_converge(fitted_model(), 0.45, (700, 2475, 700, 2475), tmp_path)
    assert result["detector"] == 815
    assert result["codes"] == [62.0, 1605.5, 388.0, 1930.0]
    assert result["converged"] == 1 and result["range_exhausted"] == 0
    assert result["model_periods"][0] == pytest.approx(1600.1e-12)


@pytest.mark.parametrize("missing", ["code_detector", "code_b_fall", "range_exhausted"])
def test_rtl_converge_fails_on_a_missing_line(monkeypatch, tmp_path, missing):
    import quadrupler_converge
    log = "\n".join(line for line in CONVERGE_LOG.splitlines() if not line.startswith(missing))
    monkeypatch.setattr(quadrupler_converge.subprocess, "run", fake_run(log))
    with pytest.raises(MeasurementError):
        quadrupler_converge.rtl_converge(fitted_model(), 0.45, (700, 2475, 700, 2475), tmp_path)


def test_rtl_converge_fails_on_a_garbled_detector_line(monkeypatch, tmp_path):
    import quadrupler_converge
    log = CONVERGE_LOG.replace("code_detector = 815", "code_detector = x815")
    monkeypatch.setattr(quadrupler_converge.subprocess, "run", fake_run(log))
    with pytest.raises(MeasurementError):
        quadrupler_converge.rtl_converge(fitted_model(), 0.45, (700, 2475, 700, 2475), tmp_path)


# code sweep and the fitted delay table

class SweepRun:
    """The parts of a quadrupler Run that fit reads, with delays on known lines."""

    def __init__(self, offsets, steps, lost=(), drift=0.0):
        import quadrupler_converge
        self.schedule = quadrupler_converge.sweep_schedule(quadrupler_converge.DEFAULT_CODES)
        self.delay, self.path = {}, {}
        for index, name in enumerate(quadrupler_converge.EDGES):
            codes = np.array([codes[index] for codes in self.schedule], dtype=float)
            self.delay[name] = offsets[index] + codes * steps[index] + drift * np.arange(codes.size)
            self.path[name] = np.full(codes.size, 0.5e-9)
        for cycle in lost:
            self.delay["b_rise"][cycle] = np.nan


def test_sweep_stays_inside_the_codes_and_moves_down_in_small_steps():
    import quadrupler_converge
    defaults = quadrupler_converge.DEFAULT_CODES
    schedule = quadrupler_converge.sweep_schedule(defaults)
    codes = np.array(schedule)
    assert codes.min() >= 0 and codes.max() <= 4095
    assert np.all(codes <= np.array(defaults))
    assert np.all(np.abs(np.diff(codes, axis=0)) <= 216)
    # every sweep cycle sits between two cycles at the defaults
    for cycle in range(1, len(schedule) - 1):
        if schedule[cycle] != tuple(defaults):
            assert schedule[cycle - 1] == tuple(defaults) == schedule[cycle + 1]
    assert len(schedule) == len(quadrupler_converge.sweep_cycles()) + quadrupler_converge.SETTLE_CYCLES


def test_sweep_below_code_zero_fails():
    import quadrupler_converge
    with pytest.raises(ValueError):
        quadrupler_converge.sweep_schedule((100, 1640, 220, 1640))


def test_fit_table_ends_follow_the_fitted_line():
    import quadrupler_converge
    offsets = [0.91e-9, 0.92e-9, 0.90e-9, 0.915e-9]
    steps = [1.02e-12, 0.97e-12, 1.0e-12, 0.98e-12]
    fitted = quadrupler_converge.fit(SweepRun(offsets, steps), quadrupler_converge.sweep_cycles())
    for index, name in enumerate(quadrupler_converge.EDGES):
        table = fitted[name]["table"]
        assert fitted[name]["step"] == pytest.approx(steps[index], rel=1e-6)
        assert table[0] == (0.0, pytest.approx(offsets[index], abs=1e-15))
        assert table[-1][0] == 4095.0
        assert table[-1][1] == pytest.approx(offsets[index] + 4095 * steps[index], abs=1e-15)
        assert [code for code, _ in table] == sorted({code for code, _ in table})
        assert 2 <= len(table) <= 8


def test_fit_fails_when_the_sweep_loses_an_edge_everywhere():
    import quadrupler_converge
    cycles = quadrupler_converge.sweep_cycles()
    run = SweepRun([0.9e-9] * 4, [1e-12] * 4, lost=cycles)
    with pytest.raises(MeasurementError):
        quadrupler_converge.fit(run, cycles)


@pytest.mark.parametrize("drift", [10e-12, -10e-12])
def test_fit_takes_a_drift_out_in_both_directions(drift):
    import quadrupler_converge
    offsets = [0.91e-9] * 4
    steps = [1.0e-12, 0.97e-12, 1.0e-12, 0.98e-12]
    fitted = quadrupler_converge.fit(SweepRun(offsets, steps, drift=drift),
                                     quadrupler_converge.sweep_cycles())
    # the measured cycles 2 to 5 sit 1.5 cycles of drift above cycle 2
    for index, name in enumerate(quadrupler_converge.EDGES):
        assert fitted[name]["step"] == pytest.approx(steps[index], rel=1e-6)
        assert fitted[name]["offset"] == pytest.approx(offsets[index] + 3.5 * drift, abs=1e-15)


def test_fit_without_two_cycles_at_the_defaults_fails():
    import quadrupler_converge
    cycles = quadrupler_converge.sweep_cycles()
    run = SweepRun([0.9e-9] * 4, [1e-12] * 4)
    at_defaults = [c for c in cycles if run.schedule[c] == quadrupler_converge.DEFAULT_CODES]
    for name in quadrupler_converge.EDGES:
        run.delay[name][at_defaults[1:]] = np.nan
    with pytest.raises(MeasurementError):
        quadrupler_converge.fit(run, cycles)


def test_latch_lines_start_every_dtc_output_low():
    import quadrupler_converge
    line = quadrupler_converge.latch_lines(0.99)
    assert line.startswith(".ic ")
    for path in ("xquadrupler.xcalibrated.xdtc_a", "xquadrupler.xcalibrated.xdtc_b",
                 "xquadrupler.xfixed.xdtc"):
        assert f"v({path}.q)=0 " in line + " "
        assert f"v({path}.qb)=0.99" in line
    assert "qb)=0 " not in line + " "
