from pathlib import Path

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
