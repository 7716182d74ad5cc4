import shutil
from pathlib import Path

import pytest

from mdllclock import divider, waves
from mdllclock.divider import Run

CASES = Path(__file__).parent / "cases"
PERIOD = 1e-9
HOLD = 2e-9
STOP = 18e-9


def timing(case, modulus=4):
    data = waves.read(CASES / case, divider.VECTORS)
    return divider.lock_timing(data, modulus, PERIOD, HOLD)


def plant(folder, files):
    for name, case in files.items():
        shutil.copy(CASES / case, folder / name)


# KNOWN ANSWERS

def test_divide_by_4_with_the_clock_late_passes():
    failures, lines = timing("div_lock.txt")
    assert failures == []
    assert lines[0] == "first sel fall after hold at 5.350 ns, 90.0 ps after the clkin and clkout overlap began"
    pulses = [line for line in lines if line.startswith("sel:")]
    assert len(pulses) == 3
    assert set(pulses) == {"sel: count 4, rises 290.0 ps after clkout falls and 200.0 ps before clkin rises, "
                           "falls 90.0 ps after the later rising edge, 410.0 ps before clkout falls"}
    assert sum(line.startswith("window opens 490.0 ps before clkin rises") for line in lines) == 2
    assert "divn low from 750.0 ps before clkin rises, for 1000.0 ps" in lines


def test_divide_by_4_with_the_clock_early_passes():
    failures, lines = timing("div_lock_clock_first.txt")
    assert failures == []
    assert "falls 100.0 ps after the later rising edge, 390.0 ps before clkout falls" in lines[1]


def test_count_must_equal_the_modulus():
    assert timing("div_count5.txt", 5)[0] == []
    failures, _ = timing("div_count5.txt", 4)
    assert failures == ["sel count 5"] * 3


@pytest.mark.parametrize("case", ["div_sel_early_clkin_first.txt", "div_sel_early_clock_first.txt"])
def test_sel_falling_between_the_two_rising_edges_fails(case):
    failures, lines = timing(case)
    assert failures == ["sel falls before both clocks are high"] * 3
    assert "falls -30.0 ps after the later rising edge" in lines[1]


def test_sel_that_never_falls_fails():
    data = waves.read(CASES / "div_lock.txt", divider.VECTORS)
    data["sel"] = abs(data["sel"])
    assert divider.lock_timing(data, 4, PERIOD, HOLD)[0] == ["sel never falls after hold"]


def test_missing_sel_pulse_fails():
    data = waves.read(CASES / "div_lock.txt", divider.VECTORS)
    late = data["time"] > 12e-9
    data["sel"][late] = -abs(data["sel"][late])
    failures, _ = divider.lock_timing(data, 4, PERIOD, HOLD)
    assert "0 sel pulses in the reference period from 9.250 ns" in failures


def test_half_rate_and_currents():
    data = waves.read(CASES / "div_lock.txt", divider.VECTORS)
    assert divider.half_rate(data, PERIOD, HOLD)
    assert not divider.half_rate(data, 0.8 * PERIOD, HOLD)
    assert divider.currents(data, 4 * PERIOD) == pytest.approx((5e-3, 1e-6))
    with pytest.raises(ValueError, match="shorter"):
        divider.currents(data, 2 * STOP)


# RUNS OF THE TESTBENCH

def test_runs_follow_the_testbench():
    planned = divider.runs(divider.TESTBENCH.read_text())
    assert [run.name for run in planned[:3]] == ["div_run_lock_n8", "div_run_lock_n6", "div_run_rate_f1.0"]
    assert planned[0].period == pytest.approx(312.5e-12)
    assert planned[2].stop == pytest.approx(77e-9)
    assert planned[3].stop == 5.21111e-8
    assert any(run.ghz == 3.4 for run in planned) and any(run.ghz == 1.8 for run in planned)


def test_judge_passes_a_complete_folder(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(divider, "COUNTING_RANGE", (0.9, 1.1))
    plant(tmp_path, {"lock": "div_lock.txt", "rate": "div_lock_clock_first.txt"})
    planned = [Run("lock", 4, PERIOD, STOP), Run("rate", 4, PERIOD, STOP, 1.0)]
    assert divider.judge(tmp_path, planned, HOLD)
    out = capsys.readouterr().out
    assert "supply 5.00 mA from vcc, 1.0 uA from vdd" in out
    assert "clkout 1.00 GHz: div2 counts, chain counts, 5.00 mA" in out
    assert out.rstrip().endswith("div_tb: PASS")


def test_judge_fails_a_rate_in_range_that_does_not_count(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(divider, "COUNTING_RANGE", (0.9, 1.1))
    plant(tmp_path, {"rate": "div_sel_early_clkin_first.txt"})
    assert not divider.judge(tmp_path, [Run("rate", 4, PERIOD, STOP, 1.0)], HOLD)
    monkeypatch.setattr(divider, "COUNTING_RANGE", (1.8, 3.4))
    assert divider.judge(tmp_path, [Run("rate", 4, PERIOD, STOP, 1.0)], HOLD)
    assert "chain_max_ghz = 0.00" in capsys.readouterr().out


def test_judge_fails_on_failed_lock_timing(tmp_path):
    plant(tmp_path, {"lock": "div_count5.txt"})
    assert not divider.judge(tmp_path, [Run("lock", 4, PERIOD, 22e-9)], HOLD)


# MISSING AND BAD DATA

@pytest.mark.parametrize("case, stop, message", [
    (None, STOP, "no such wrdata file"),
    ("empty.txt", STOP, "empty file"),
    ("bad_token.txt", STOP, "not a number"),
    ("rc.txt", 1e-9, "no vector 'ck'"),
    ("div_lock.txt", 20e-9, "before 2e-08 s"),
])
def test_judge_fails_without_good_data(tmp_path, capsys, case, stop, message):
    plant(tmp_path, {"good": "div_lock.txt"})
    if case:
        plant(tmp_path, {"bad": case})
    planned = [Run("good", 4, PERIOD, STOP), Run("bad", 4, PERIOD, stop)]
    assert not divider.judge(tmp_path, planned, HOLD)
    out = capsys.readouterr().out
    assert "FAIL bad:" in out and message in out
    assert out.rstrip().endswith("div_tb: FAIL")


def test_judge_fails_an_empty_folder(tmp_path):
    assert not divider.judge(tmp_path, divider.runs(divider.TESTBENCH.read_text()))
