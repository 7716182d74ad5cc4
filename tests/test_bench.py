import math
from pathlib import Path

import numpy as np

import pytest

from mdllclock import bench
from mdllclock.bench import check_aborts, read_point
from mdllclock.ngspice import SimulationError

CASES = Path(__file__).parent / "cases"
ABORTED_LOG = (CASES / "aborted.log").read_text()


def test_complete_point(monkeypatch):
    monkeypatch.setattr(bench, "LINE_STOP", 3e-9)
    monkeypatch.setattr(bench, "LINE_VECTORS", ["diff"])
    data = read_point(CASES / "rc.txt")
    assert data["time"][-1] == pytest.approx(3e-9)
    assert list(data) == ["time", "diff"]


def test_truncated_missing_or_empty_point_is_short(monkeypatch):
    monkeypatch.setattr(bench, "LINE_STOP", 3e-9)
    monkeypatch.setattr(bench, "LINE_VECTORS", ["diff"])
    assert read_point(CASES / "rc_truncated.txt") is None
    assert read_point(CASES / "no_such_file.txt") is None
    assert read_point(CASES / "empty.txt") is None


def test_aborted_log_with_as_many_short_points_passes():
    check_aborts(ABORTED_LOG, 1)
    check_aborts("tran finished\n", 0)


def test_aborted_log_without_a_short_point_fails():
    with pytest.raises(SimulationError, match="1 aborted"):
        check_aborts(ABORTED_LOG, 0)


# LOCK JUDGEMENT

PS = 1e-12


def alternating(amplitudes, offset=1 * PS):
    return offset + np.array([amplitude * (-1) ** index for index, amplitude in enumerate(amplitudes)])


def test_growing_alternation_inside_5_ps_is_not_lock():
    errors = np.concatenate((np.full(5, 30 * PS), alternating(np.linspace(0.9, 2.0, 22) * PS / 2)))
    with pytest.raises(ValueError, match="alternation grows"):
        bench.locked(errors)


def test_decaying_or_steady_alternation_is_lock():
    errors = np.concatenate((np.full(5, 30 * PS), alternating(np.linspace(2.0, 0.9, 22) * PS / 2)))
    assert bench.locked(errors) == 5
    errors = np.concatenate((np.full(3, -12 * PS), alternating(np.full(24, 0.4 * PS))))
    assert bench.locked(errors) == 3


def test_lock_needs_twenty_held_periods():
    errors = np.concatenate((np.full(10, 30 * PS), np.full(15, 1 * PS)))
    with pytest.raises(ValueError, match="fewer than 20"):
        bench.locked(errors)


def test_error_outside_5_ps_at_the_end_is_not_lock():
    errors = np.concatenate((np.full(25, 1 * PS), [6 * PS]))
    with pytest.raises(ValueError, match="never locked"):
        bench.locked(errors)


def test_step_settles_or_slips():
    errors = np.concatenate(([21 * PS, -9 * PS, 4 * PS], np.full(27, 0.5 * PS)))
    assert bench.settled(errors) == 2
    errors[5] = math.inf
    with pytest.raises(ValueError, match="slipped"):
        bench.settled(errors)
    with pytest.raises(ValueError, match="end of the run"):
        bench.settled(np.concatenate((np.full(27, 0.5 * PS), [7 * PS])))


def test_line_sweep_parts_keeps_every_point_in_order(monkeypatch):
    from mdllclock import bench
    calls = []

    def sweep(corner, points, name):
        calls.append((name, list(points)))
        return {point: (1e9 * point[0] + point[1], 1e-12 * point[0]) for point in reversed(points)}

    monkeypatch.setattr(bench, "line_sweep", sweep)
    points = [(band, vctrl) for band in range(5) for vctrl in (0.8, 1.3)]
    results = bench.line_sweep_parts(None, points, "line", parts=3)
    assert list(results) == points
    assert results[(4, 1.3)] == (4e9 + 1.3, 4e-12)
    assert sorted(name for name, _ in calls) == ["line0", "line1", "line2"]
    assert sorted(point for _, share in calls for point in share) == sorted(points)


def test_line_sweep_parts_fails_when_a_deck_fails(monkeypatch):
    import pytest
    from mdllclock import bench
    from mdllclock.ngspice import SimulationError

    def sweep(corner, points, name):
        if name == "line1":
            raise SimulationError("line1: ngspice failed")
        return {point: (1.0, 0.0) for point in points}

    monkeypatch.setattr(bench, "line_sweep", sweep)
    with pytest.raises(SimulationError):
        bench.line_sweep_parts(None, [(0, 0.8), (1, 0.8), (2, 0.8)], "line", parts=3)
