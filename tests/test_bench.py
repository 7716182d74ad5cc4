from pathlib import Path

import pytest

from mdllclock.bench import check_aborts, complete
from mdllclock.ngspice import SimulationError

CASES = Path(__file__).parent / "cases"
ABORTED_LOG = (CASES / "aborted.log").read_text()


def test_complete_point():
    assert complete(CASES / "rc.txt", 3e-9)


def test_truncated_or_missing_point_is_short():
    assert not complete(CASES / "rc_truncated.txt", 3e-9)
    assert not complete(CASES / "no_such_file.txt", 3e-9)
    assert not complete(CASES / "empty.txt", 3e-9)


def test_aborted_log_with_as_many_short_points_passes():
    check_aborts(ABORTED_LOG, 1)
    check_aborts("tran finished\n", 0)


def test_aborted_log_without_a_short_point_fails():
    with pytest.raises(SimulationError, match="1 aborted"):
        check_aborts(ABORTED_LOG, 0)
