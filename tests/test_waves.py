from pathlib import Path

import numpy as np
import pytest

from mdllclock import waves

CASES = Path(__file__).parent / "cases"


# NGSPICE OUTPUT

def test_names_as_ngspice_writes_them():
    data = waves.read(CASES / "rc.txt")
    assert list(data) == ["time", "v(out)", "v(out) - v(in)", "diff",
                          "v(x1.node_with_a_rather_long_name)", "i(v1)"]
    assert all(len(column) == 72 for column in data.values())
    assert data["time"][-1] == pytest.approx(3e-9)


def test_columns_keep_their_order():
    data = waves.read(CASES / "rc.txt")
    np.testing.assert_allclose(data["diff"], data["v(out) - v(in)"], atol=1e-8)
    # The branch current of V1 is negative while V1 drives current into R1
    np.testing.assert_allclose(data["i(v1)"], data["diff"] / 1e3, rtol=1e-6, atol=1e-12)
    assert data["i(v1)"].min() < -1e-4
    source = data["v(out)"] - data["diff"]
    time = data["time"]
    np.testing.assert_allclose(source[(time > 1.2e-9) & (time < 2e-9)], 1.0, atol=1e-6)
    np.testing.assert_allclose(source[time < 1e-9], 0.0, atol=1e-6)


def test_requested_names_only():
    data = waves.read(CASES / "rc.txt", ["diff", "V(OUT)"])
    assert list(data) == ["time", "diff", "V(OUT)"]
    np.testing.assert_array_equal(data["V(OUT)"], waves.read(CASES / "rc.txt")["v(out)"])


def test_one_space_header():
    data = waves.read(CASES / "onespace.txt")
    assert list(data) == ["time", "v(out)", "v(in)"]
    assert data["v(in)"][-1] == pytest.approx(1.0)


# BAD INPUT

@pytest.mark.parametrize("case, message", [
    ("empty.txt", "empty"),
    ("header_only.txt", "no data rows"),
    ("no_time.txt", "time"),
    ("no_names.txt", "time"),
    ("unscaled.txt", "wr_singlescale"),
    ("short_row.txt", "5 values"),
    ("bad_token.txt", "not a number"),
    ("time_back.txt", "time does not increase"),
    ("onespace_spaced.txt", "8 words for 6 columns"),
])
def test_bad_file_fails(case, message):
    with pytest.raises(waves.WaveformError, match=message):
        waves.read(CASES / case)


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        waves.read(CASES / "absent.txt")


def test_absent_name_fails():
    with pytest.raises(waves.WaveformError, match="v\\(in\\)"):
        waves.read(CASES / "rc.txt", ["v(out)", "v(in)"])


# RUNS THAT STOPPED EARLY

def test_data_reaching_the_stop_time_pass():
    data = waves.read(CASES / "rc.txt", ["diff"], until=3e-9)
    assert data["time"][-1] == pytest.approx(3e-9)


def test_truncated_data_fail():
    with pytest.raises(waves.WaveformError, match="stopped early"):
        waves.read(CASES / "rc_truncated.txt", ["diff"], until=3e-9)
