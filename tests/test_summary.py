from pathlib import Path

import pytest

from mdllclock.summary import main, rows_line

CASES = Path(__file__).parent / "cases"


def test_rows_split_into_met_and_open():
    line = rows_line((CASES / "sim_rows.log").read_text())
    assert line == "rows met: lock_typical, lock_start; rows open: agreement, period_error"


def test_output_without_rows_fails(capsys):
    with pytest.raises(ValueError, match="no row"):
        rows_line("Not a sign-off.\n")
    assert main(["summary", str(CASES / "no_such.log")]) == 1
    assert main(["summary", str(CASES / "empty.txt")]) == 1
