import json
from pathlib import Path

import numpy as np
import pytest

from mdllclock import measure, offset
from mdllclock.bench import C_FILTER, FIRST_EDGE, I_CP, T_REF, offset_seconds
from mdllclock.ngspice import TRAP, Corner
from model import loop

CASES = Path(__file__).parent / "cases"
PS = 1e-12
TYPICAL = loop.Params.from_json(offset.MODEL_PARAMS)


# SYNTHETIC WAVEFORMS

def clock(time, rises, high=1.2e-9, edge=20e-12):
    """+1 from each rise for ``high``, -1 elsewhere, crossing zero exactly at each rise and fall."""
    value = np.full_like(time, -1.0)
    for rise in rises:
        up = np.clip((time - rise) / edge + 0.5, 0, 1)
        down = np.clip((time - rise - high) / edge + 0.5, 0, 1)
        value += 2 * (up - down)
    return value


def pulse_edges(vector, stop):
    """Centres of the rising edges of a pulse vector as the deck alters it."""
    values = [float(token) for token in vector.strip("[] ").split()]
    _, _, delay, rise, _, _, period = values
    return np.arange(delay + rise / 2, stop, period)


def stepped_vctrl(time, edges, errors, offset_s):
    """VCTRL stepping at each edge by the charge of a pump of nominal current at that edge's error plus the
    offset, on the nominal filter."""
    volts = np.full_like(time, 1.3)
    for edge, error in zip(edges, errors):
        volts += np.where(time > edge + 50e-12, I_CP * (error + offset_s) / C_FILTER, 0)
    return volts


def ramp_run(errors, flip, swap, early_level=0.3):
    """CLKIN edges from the ramp's start with CLKOUT's dummy copy ``errors`` after CLKIN's, and EARLY flipping at
    flip, after an unread first edge."""
    errors = np.concatenate(([9 * PS], errors))
    edges = offset.RAMP_START - T_REF + T_REF * np.arange(len(errors)) - errors
    time = np.arange(0, edges[-1] + 1.5e-9, 2e-12)
    ckr = edges + 30e-12
    early = np.full_like(time, -early_level)
    for edge, error in zip(edges, errors):
        high = error > flip if swap else error < flip
        early = np.where(time > edge + 0.1e-9, early_level if high else -early_level, early)
    return time, clock(time, edges), clock(time, ckr), clock(time, ckr + errors), early


def ramp_errors(step=offset.RAMP_STEP):
    return offset.RAMP_CENTRE - offset.RAMP_SPAN + step * np.arange(offset.RAMP_ERRORS)


# DRIFT

@pytest.mark.parametrize("offset_s", [2.0 * PS, -13.5 * PS])
def test_ramp_offset_takes_the_weighted_errors_off_the_drift(offset_s):
    errors = ramp_errors()
    time, clkin, ckr, cko, _ = ramp_run(errors, 0, 0)
    edges = offset.window_edges(time, clkin, offset.RAMP_START, offset.RAMP_ERRORS)
    vctrl = stepped_vctrl(time, edges, errors, offset_s)
    assert offset.ramp_offset(time, vctrl, edges, errors) == pytest.approx(offset_s, abs=0.01 * PS)
    # Errors that curve are taken off with the slope's own weights.
    curved = errors + 0.3 * PS * (np.arange(len(errors)) - 4) ** 2
    vctrl = stepped_vctrl(time, edges, curved, offset_s)
    assert offset.ramp_offset(time, vctrl, edges, curved) == pytest.approx(offset_s, abs=0.01 * PS)


def test_ramp_offset_with_a_fixed_error_is_the_trim_sweeps_sum():
    time = np.arange(0, 25e-9, 2e-12)
    edges = FIRST_EDGE + T_REF * np.arange(1, 10)
    errors = np.full(len(edges), 1.4 * PS)
    vctrl = stepped_vctrl(time, edges, errors, 3 * PS)
    samples = edges[edges > offset.TRIM_PRESET_END + T_REF] - offset.SAMPLE_LEAD
    trim_sweep = offset_seconds(measure.drift(time, vctrl, samples)) - 1.4 * PS
    assert offset.ramp_offset(time, vctrl, edges, errors) == pytest.approx(trim_sweep, abs=1e-3 * PS)
    assert trim_sweep == pytest.approx(3 * PS, abs=0.01 * PS)


def test_ramp_offset_refuses_few_periods_or_unpaired_errors():
    time = np.arange(0, 25e-9, 2e-12)
    edges = FIRST_EDGE + T_REF * np.arange(1, 10)
    vctrl = stepped_vctrl(time, edges, np.zeros(9), 0)
    with pytest.raises(ValueError, match="only 3 reference periods"):
        offset.ramp_offset(time, vctrl, edges[:4], np.zeros(4))
    with pytest.raises(ValueError, match="one error"):
        offset.ramp_offset(time, vctrl, edges, np.zeros(8))


def test_edge_errors_sign_and_missing_edge():
    errors = np.array([-2.0, 0.5, 3.0]) * PS
    time, clkin, ckr, cko, _ = ramp_run(errors, 0, 0)
    edges = offset.window_edges(time, clkin, offset.RAMP_START, 3)
    assert offset.edge_errors(time, ckr, cko, edges) == pytest.approx(errors, abs=0.01 * PS)
    assert offset.edge_errors(time, cko, ckr, edges) == pytest.approx(-errors, abs=0.01 * PS)
    with pytest.raises(ValueError, match="no dummy MUX edge"):
        offset.edge_errors(time, ckr, cko, np.append(edges, time[-1] - 1e-12))
    with pytest.raises(ValueError, match="3 CLKIN edges"):
        offset.window_edges(time, clkin, offset.RAMP_START, 4)


# SAMPLER RAMPS

def test_input_pulses_lead_clkout_by_the_inputs():
    inputs = np.array([0, -8, -16]) * PS
    clkout = FIRST_EDGE + T_REF * np.arange(4)
    pulses = offset.input_pulses(inputs)
    for vector in pulses.values():
        clkin = pulse_edges(vector, clkout[-1] + T_REF / 2)
        assert clkout - clkin == pytest.approx(np.concatenate(([8 * PS], inputs)), abs=1e-3 * PS)
    assert pulses["vrefp"].split()[1:3] == ["-0.3", "0"] and pulses["vrefn"].split()[1:3] == ["0", "-0.3"]
    aligned = pulse_edges(offset.reference_pulses(FIRST_EDGE, T_REF)["vrefp"], 5e-9)
    assert aligned == pytest.approx([FIRST_EDGE, FIRST_EDGE + T_REF], abs=1e-3 * PS)
    with pytest.raises(ValueError, match="step evenly"):
        offset.input_pulses(np.array([0, -8, -15]) * PS)


def test_aim_inverts_the_piece_that_holds_the_target():
    inputs = np.array([0, -8, -16]) * PS
    # 1.2 ps a ps near zero, 1.5 ps a ps further out, 14 ps of skew
    errors = np.array([14.0, 4.4, -7.6]) * PS
    centre, gain = offset.aim(inputs, errors, 0.0)
    assert gain == pytest.approx(1.5)
    assert centre == pytest.approx(-8 * PS - 4.4 * PS / 1.5)
    assert offset.aim(inputs[::-1], errors[::-1], 0.0) == pytest.approx((centre, gain))
    centre, gain = offset.aim(inputs, errors, 10 * PS)
    assert gain == pytest.approx(1.2) and centre == pytest.approx(-4 * PS / 1.2)
    # A target past the line takes the nearest piece.
    centre, gain = offset.aim(inputs, np.array([-2.0, -11.6, -23.6]) * PS, 0.0)
    assert gain == pytest.approx(1.2) and centre == pytest.approx(2 * PS / 1.2)


def test_aim_refuses_a_falling_line_or_missing_errors():
    inputs = np.array([0, -8, -16]) * PS
    with pytest.raises(ValueError, match="does not rise"):
        offset.aim(inputs, np.array([14.0, 15.0, -7.6]) * PS, 0.0)
    with pytest.raises(ValueError, match="one for each input"):
        offset.aim(inputs, np.array([14.0, 4.4]) * PS, 0.0)
    with pytest.raises(ValueError, match="finite"):
        offset.aim(inputs, np.array([14.0, np.nan, -7.6]) * PS, 0.0)


def test_ramp_inputs_step_the_outputs_by_the_ramp_step():
    inputs = offset.ramp_inputs(-12 * PS, 1.5)
    assert len(inputs) == offset.RAMP_ERRORS
    assert 1.5 * (inputs - -12 * PS) == pytest.approx(ramp_errors() - offset.RAMP_CENTRE, abs=1e-6 * PS)


def test_aim_and_ramp_runs_start_from_the_same_sources():
    corner = Corner("tt_27C", 1.2, 2.5, 27, Path("h"), Path("c"), Path("."))

    def before_run(lines):
        return [line for line in lines[:lines.index("run")] if not line.startswith("alter @vref")]

    aim = offset.aim_control(corner)
    inputs = offset.ramp_inputs(-1 * PS, 1.2)
    low, high = (offset.ramp_control(corner, inputs, code, swap) for swap, code in enumerate(offset.TRIM_CODES))
    assert before_run(low) == before_run(aim)
    assert {"alter vtrim4 dc = 1.2", "alter vtrim5 dc = 0.0", "alter vswap dc = 0.0", "alter vcal_on dc = 1.2"} <= set(
        before_run(aim))
    assert {"alter vtrim5 dc = 1.2", "alter vswap dc = 1.2", "alter vcal_on dc = 1.2"} <= set(before_run(high))
    assert [line for line in low if line.startswith("alter @vref")] == [
        line for line in high if line.startswith("alter @vref")]
    assert [line for line in low + high if line.startswith("wrdata")] == [
        "wrdata ramp_16.txt v(vctrl) clkin ckr cko early", "wrdata ramp_48.txt v(vctrl) clkin ckr cko early"]


def test_runs_start_in_trap_and_lift_chgtol_at_the_pause():
    corner = Corner("tt_27C", 1.2, 2.5, 27, Path("h"), Path("c"), Path("."))
    lines = offset.locked_deck(corner, "aim", offset.aim_control(corner), offset.AIM_STOP).splitlines()
    assert lines.index(".tran 2p 8.8000e-09 0 5p") < lines.index(".control")
    start = lines.index("optran 0 0 0 1n 600n 0")
    assert start < lines.index(TRAP) < lines.index("stop when time > 2p") < lines.index("run")
    assert lines.index("run") < lines.index("option chgtol=1e-15") < lines.index("resume") < lines.index(
        "wrdata aim.txt clkin ckr cko")
    assert [line for line in lines if line.startswith("tran ")] == []


@pytest.mark.parametrize("swap, flip", [(0, -3.4 * PS), (1, 0.7 * PS)])
def test_ramp_reads_errors_and_early(swap, flip):
    errors = ramp_errors(1.1 * offset.RAMP_STEP)
    edges, found, early = offset.ramp_reads(*ramp_run(errors, flip, swap))
    assert edges[0] == pytest.approx(offset.RAMP_START - errors[0], abs=0.01 * PS)
    assert found == pytest.approx(errors, abs=0.01 * PS)
    assert list(early) == list(errors > flip if swap else errors < flip)
    assert offset.flip_point(found, early, swap) == pytest.approx(flip, abs=0.6 * PS)


def test_ramp_reads_refuses_an_undecided_early_a_flat_ramp_or_a_missing_edge():
    errors = ramp_errors()
    with pytest.raises(ValueError, match="undecided"):
        offset.ramp_reads(*ramp_run(errors, 0, 0, early_level=0.02))
    with pytest.raises(ValueError, match="step by"):
        offset.ramp_reads(*ramp_run(np.full(offset.RAMP_ERRORS, 1 * PS), 0, 0))
    with pytest.raises(ValueError, match="step by"):
        offset.ramp_reads(*ramp_run(errors[::-1], 0, 0))
    with pytest.raises(ValueError, match="CLKIN edges from"):
        offset.ramp_reads(*ramp_run(errors[:-1], 0, 0))


# SAME MISMATCH

def test_same_start_takes_the_first_solution_node_for_node():
    log = (CASES / "offset_start.log").read_text()
    assert offset.initial_solution(log) == {"vcc_src": 2.5, "vcc": 2.49859, "iref_line": 0.856441,
                                            "xline.unit": 0.387501, "vctrl": 1.3, "vvcc#branch": -0.014071}
    assert offset.same_start(log, log) == 6


def test_same_start_refuses_a_moved_node_a_missing_node_or_a_garbled_log():
    log = (CASES / "offset_start.log").read_text()
    with pytest.raises(ValueError, match="apart at 1 nodes .vctrl: 1.3 against 1.30012"):
        offset.same_start(log, (CASES / "offset_start_apart.log").read_text())
    with pytest.raises(ValueError, match="start with different nodes"):
        offset.same_start(log, log.replace("iref_line ", "iref_lint "))
    with pytest.raises(ValueError, match="unreadable"):
        offset.same_start(log, (CASES / "offset_start_garbled.log").read_text())
    with pytest.raises(ValueError, match="no initial transient solution"):
        offset.same_start(log, "Circuit: * ramps\nNo. of Data Rows : 10\n")


# FLIP POINTS

def test_flip_point_with_swap_zero_and_one_in_either_order():
    errors = np.arange(-3, 4) * PS
    assert offset.flip_point(errors, errors < 0.4 * PS, 0) == pytest.approx(0.5 * PS)
    assert offset.flip_point(errors[::-1], (errors < 0.4 * PS)[::-1], 0) == pytest.approx(0.5 * PS)
    assert offset.flip_point(errors, errors > -1.2 * PS, 1) == pytest.approx(-1.5 * PS)
    assert offset.flip_point(errors[::-1], (errors > -1.2 * PS)[::-1], 1) == pytest.approx(-1.5 * PS)


def test_flip_point_refuses_no_flip_two_flips_the_wrong_side_or_bad_reads():
    errors = np.arange(-3, 4) * PS
    with pytest.raises(ValueError, match="does not flip"):
        offset.flip_point(errors, np.ones(7, dtype=bool), 0)
    with pytest.raises(ValueError, match="flips 3 times"):
        offset.flip_point(errors, np.array([1, 0, 1, 1, 0, 0, 0], dtype=bool), 0)
    with pytest.raises(ValueError, match="wrong side"):
        offset.flip_point(errors, errors > 0, 0)
    with pytest.raises(ValueError, match="same length"):
        offset.flip_point(errors, errors[:-1] > 0, 0)
    with pytest.raises(ValueError, match="true or false"):
        offset.flip_point(errors, np.where(errors > 0, 0.3, -0.3), 1)
    with pytest.raises(ValueError, match="same error"):
        offset.flip_point([0, 0, PS], [True, False, False], 0)


# OFFSET OVER TRIM

def test_offset_line_through_two_codes_in_either_order():
    line = offset.offset_line((16, 48), (2 * PS, 22 * PS))
    assert line[[16, 32, 48, 0]] == pytest.approx(np.array([2, 12, 22, -8]) * PS)
    assert offset.offset_line((48, 16), (22 * PS, 2 * PS)) == pytest.approx(line)


def test_offset_line_refuses_equal_codes_a_flat_line_or_nan():
    with pytest.raises(ValueError, match="codes are equal"):
        offset.offset_line((16, 16), (2 * PS, 22 * PS))
    with pytest.raises(ValueError, match="TRIM does not act"):
        offset.offset_line((16, 48), (2 * PS, 2 * PS))
    with pytest.raises(ValueError, match="finite"):
        offset.offset_line((16, 48), (float("nan"), 2 * PS))
    with pytest.raises(ValueError, match="outside"):
        offset.offset_line((16, 64), (2 * PS, 22 * PS))


def test_sample_params_lock_at_minus_the_offset():
    params = offset.sample_params(TYPICAL, offset.offset_line((16, 48), (2 * PS, 22 * PS)))
    assert params.sampler_offset_s == 0 and params.leak_a == 0
    assert loop.lock_point(params, 13, 16).e == pytest.approx(-2 * PS, abs=0.01 * PS)
    assert loop.lock_point(params, 13, 40).e == pytest.approx(-17 * PS, abs=0.01 * PS)
    with pytest.raises(ValueError, match="64 codes"):
        offset.sample_params(TYPICAL, np.zeros(63))


# TRIM SEARCH UNDER COCOTB

def test_search_code_follows_the_line_and_the_flip_points(tmp_path):
    line = offset.offset_line((16, 48), (2 * PS, 22 * PS))
    params = offset.sample_params(TYPICAL, line)
    assert offset.search_code(params, [0, 0], tmp_path / "zero") == 13
    # Both flip points 2.5 ps early move the lock point 2.5 ps early, four codes up.
    assert offset.search_code(params, [-2.5 * PS, -2.5 * PS], tmp_path / "early") == 17
    # Opposite flip points cancel in the mean of the two passes, to the search's one code.
    assert offset.search_code(params, [-2 * PS, 2 * PS], tmp_path / "opposite") in (12, 13)
    with pytest.raises(ValueError, match="rail"):
        offset.search_code(offset.sample_params(TYPICAL, line + 40 * PS), [0, 0], tmp_path / "rail")


def test_read_search_refuses_a_rail_a_missing_or_garbled_result(tmp_path):
    assert offset.read_search(CASES / "offset_search.json") == 13
    with pytest.raises(ValueError, match="rail at TRIM 0"):
        offset.read_search(CASES / "offset_search_rail.json")
    with pytest.raises(ValueError, match="no readable"):
        offset.read_search(CASES / "offset_search_garbled.json")
    with pytest.raises(ValueError, match="no readable"):
        offset.read_search(tmp_path / "missing.json")
    (tmp_path / "bool.json").write_text(json.dumps({"trim": True, "rail": False}))
    with pytest.raises(ValueError, match="not a code"):
        offset.read_search(tmp_path / "bool.json")
    (tmp_path / "short.json").write_text(json.dumps({"trim": 13}))
    with pytest.raises(ValueError, match="must hold"):
        offset.read_search(tmp_path / "short.json")


def test_main_outside_the_sign_off_command_fails(monkeypatch, capsys):
    for key in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    assert offset.main(["offset"]) == 1
    assert "not started by the sign-off command" in capsys.readouterr().err
