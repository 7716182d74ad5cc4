import re
from pathlib import Path

import numpy as np
import pytest

from mdllclock import behavioural, testbench
from mdllclock.testbench import STDCELLS
from mdllclock.ngspice import SimulationError

CASES = Path(__file__).parent / "cases"
SOURCE = behavioural.TESTBENCH.read_text()


def level(text, name):
    return re.search(rf"^V{name} {name} 0 (.*)$", text, re.MULTILINE).group(1)


def includes(text):
    return re.findall(r"^\.include (\S+)", text, re.MULTILINE)


# BAND AND TRIM

def test_defaults_keep_the_deck():
    assert behavioural.loop_deck(SOURCE) == SOURCE


@pytest.mark.parametrize("band, trim", [(5, 42), (31, 0), (0, 63)])
def test_codes_set_each_bit(band, trim):
    text = behavioural.loop_deck(SOURCE, band=band, trim=trim)
    for bit in range(5):
        assert level(text, f"band{bit}") == ("{vdd}" if band >> bit & 1 else "0")
    for bit in range(6):
        assert level(text, f"trim{bit}") == ("{vdd}" if trim >> bit & 1 else "0")


@pytest.mark.parametrize("band, trim", [(32, 32), (-1, 32), (16, 64)])
def test_codes_out_of_range_fail(band, trim):
    with pytest.raises(SimulationError, match="does not fit"):
        behavioural.loop_deck(SOURCE, band=band, trim=trim)


def test_deck_without_a_trim_source_fails():
    with pytest.raises(SimulationError, match="Vtrim5"):
        behavioural.loop_deck(SOURCE.replace("Vtrim5 trim5", "Vtrimmed trim5"))


# SWAPPED BLOCKS

def test_swapped_block_comes_from_circuits():
    text = behavioural.loop_deck(SOURCE, ["div2", "filter"])
    found = includes(text)
    assert "circuits/div2.sp" in found and "circuits/filter.sp" in found
    assert "benches/behavioural/div2.sp" not in found and "benches/behavioural/filter.sp" not in found
    assert "benches/behavioural/div34.sp" in found
    assert STDCELLS not in found


def test_kit_cells_load_once_for_blocks_that_use_them():
    found = includes(behavioural.loop_deck(SOURCE, ["pump", "converter", "pump"]))
    assert found.count(STDCELLS) == 1
    assert found.index(STDCELLS) < found.index("circuits/pump.sp")


@pytest.mark.parametrize("block, message", [("nonesuch", "no circuits/nonesuch.sp"),
                                            ("mdll", "no stand-in for mdll")])
def test_missing_block_fails(block, message):
    with pytest.raises(SimulationError, match=message):
        behavioural.loop_deck(SOURCE, ["pump", block])


# RUN LENGTH

@pytest.mark.parametrize("word, value", [("127n", 127e-9), ("1.5u", 1.5e-6), ("2meg", 2e6), ("1e-9", 1e-9),
                                         ("10ps", 10e-12), ("3", 3.0)])
def test_spice_numbers(word, value):
    assert behavioural.spice_number(word) == pytest.approx(value)


def test_stop_time_from_the_deck():
    assert behavioural.stop_time(SOURCE) == pytest.approx(127e-9)
    with pytest.raises(ValueError):
        behavioural.spice_number("n127")
    with pytest.raises(SimulationError, match=".tran"):
        behavioural.stop_time(SOURCE.replace(".tran", "* tran"))


# PERIOD ERROR AND LOCK

T_REF = 2.5e-9
RAMP = 10e-12


def wave(edges, first_high, grid):
    """A +-0.3 V wave switching at the given times with linear ramps, sampled on grid."""
    points, high = [(grid[0], first_high)], first_high
    for moment in edges:
        points += [(moment - RAMP, high), (moment + RAMP, not high)]
        high = not high
    points.append((grid[-1], high))
    return np.interp(grid, [t for t, _ in points], [0.3 if h else -0.3 for _, h in points])


def settling_loop(periods=40, start=100e-12, ratio=0.7):
    """Reference edges every 2.5 ns and N output periods each, the last one longer by the period error."""
    references = 1e-9 + T_REF * np.arange(periods + 1)
    falls = [references[0] + 100e-12]
    for k in range(1, periods + 1):
        error = start * ratio ** (k - 1)
        short = (T_REF - error) / behavioural.N
        falls += [falls[-1] + short * i for i in range(1, behavioural.N)]
        falls.append(references[k] + 100e-12)
    falls = np.array(falls)
    rises = (falls[:-1] + falls[1:]) / 2
    out_edges = np.sort(np.concatenate([falls, rises]))
    clkin_edges = np.sort(np.concatenate([references, references + T_REF / 2]))
    breaks = np.concatenate([out_edges - RAMP, out_edges + RAMP, clkin_edges - RAMP, clkin_edges + RAMP])
    grid = np.unique(np.concatenate([[0.0, references[-1] + 0.5e-9], breaks]))
    return {"time": grid, "out": wave(out_edges, True, grid), "clkin": wave(clkin_edges, False, grid),
            "vctrl": 1.3 + 1e6 * grid, "ivcc": np.full(len(grid), -5e-3)}


def test_settling_loop_known_answer(capsys):
    assert behavioural.report(settling_loop())
    out = capsys.readouterr().out
    assert "start_error_ps = 100.00" in out
    assert "lock_cycles = 9\n" in out
    assert "periods_after_lock = 31" in out
    assert "ivcc_ma = 5.00" in out
    assert re.search(r"^ +1 +6\.00 +70\.00 +1\.3054$", out, re.MULTILINE)


def test_loop_that_does_not_settle_fails(capsys):
    assert not behavioural.report(settling_loop(ratio=1.0))
    assert "lock_cycles = none" in capsys.readouterr().out


def test_loop_that_settles_too_late_fails(capsys):
    assert not behavioural.report(settling_loop(periods=25))
    assert "lock_cycles not measured" in capsys.readouterr().out


# STALE AND SHORT DATA

def test_stale_waveform_is_never_read(tmp_path, monkeypatch, capsys):
    (tmp_path / behavioural.WAVES).write_text((CASES / "lock.txt").read_text())
    monkeypatch.setattr(testbench, "header", lambda corner: tmp_path / "corner.spice")
    monkeypatch.setattr(testbench, "simulate", lambda name, text, folder: "")
    assert behavioural.main(["behavioural", str(tmp_path), "tt_27C"]) == 1
    assert "no such wrdata file" in capsys.readouterr().out


def test_short_waveform_fails(tmp_path, monkeypatch, capsys):
    def simulate(name, text, folder):
        (folder / behavioural.WAVES).write_text((CASES / "lock.txt").read_text())
        return ""
    monkeypatch.setattr(testbench, "header", lambda corner: tmp_path / "corner.spice")
    monkeypatch.setattr(testbench, "simulate", simulate)
    assert behavioural.main(["behavioural", str(tmp_path), "tt_27C", "--band", "3"]) == 1
    assert "so the run stopped early" in capsys.readouterr().out
