import math

import numpy as np
import pytest

from mdllclock import blockruns, inject
from model import fit, loop

PS, FC = 1e-12, 1e-15
T_REF = 2.5e-9
T_OUT = T_REF / 8


# BENCH RING

def test_a_locked_ring_runs_at_the_output_period_with_its_own_edge_on_clkin():
    ring = blockruns.ring_edges(np.zeros(3), start=1e-9)
    np.testing.assert_allclose(np.diff(ring["rises"]), T_OUT, rtol=0, atol=1e-18)
    np.testing.assert_allclose(ring["rises"][7::8], ring["edges"], rtol=0, atol=1e-18)
    np.testing.assert_allclose(ring["edges"], [3.5e-9, 6e-9, 8.5e-9])
    assert ring["injected"].all()


def test_a_late_ring_puts_its_own_edge_after_clkin_and_a_fast_one_before():
    ring = blockruns.ring_edges(np.array([20 * PS, -40 * PS]), start=1e-9)
    np.testing.assert_allclose(ring["rises"][7::8] - ring["edges"], [20 * PS, -40 * PS], atol=1e-18)
    # The first period's ring is 20 ps slow over eight periods.
    assert np.diff(ring["rises"][:8]).mean() == pytest.approx((T_REF + 20 * PS) / 8)
    # The injected edge restarts the ring from CLKIN, not from its own late edge.
    assert ring["falls"][8] == pytest.approx(ring["edges"][0] + (T_REF - 40 * PS) / 16)


def test_a_ring_past_the_capture_range_misses_and_runs_on_from_its_own_edge():
    ring = blockruns.ring_edges(np.array([300 * PS, 300 * PS, 0.0]), start=1e-9)
    assert list(ring["injected"]) == [False, False, True]
    # After a miss the next period starts from the ring's own edge, so a steady error keeps Tref/N.
    np.testing.assert_allclose(np.diff(ring["rises"][8:16]), T_OUT, atol=1e-18)
    assert ring["sel_rise"][0] > ring["edges"][0]


def test_sel_and_div_n_follow_the_ring():
    ring = blockruns.ring_edges(np.zeros(2), start=1e-9)
    np.testing.assert_allclose(ring["sel_rise"], ring["edges"] - T_OUT / 2 + 30 * PS)
    np.testing.assert_allclose(ring["sel_fall"], ring["edges"] + 63.75 * PS)
    np.testing.assert_allclose(ring["div_rise"], ring["edges"] + T_OUT / 2 + 30 * PS)


@pytest.mark.parametrize("errors", [[], [math.nan], [-3e-9]])
def test_a_bad_error_list_fails(errors):
    with pytest.raises(ValueError):
        blockruns.ring_edges(np.array(errors))


# PWL CLOCKS

def test_edges_must_alternate_from_the_initial_level():
    np.testing.assert_allclose(blockruns.toggles([1.0, 3.0], [2.0], 0), [1.0, 2.0, 3.0])
    np.testing.assert_allclose(blockruns.toggles([2.0], [1.0], 1), [1.0, 2.0])
    with pytest.raises(ValueError, match="alternate"):
        blockruns.toggles([1.0, 2.0], [3.0], 0)
    with pytest.raises(ValueError, match="alternate"):
        blockruns.toggles([1.0], [2.0], 1)


def test_a_smoothed_edge_is_a_ramp_of_the_window_centred_on_the_edge():
    times, levels = blockruns.smoothed([1e-9, 2e-9], 0, 100 * PS, 3e-9)
    level = lambda t: np.interp(t, times, levels)
    assert level(0.9e-9) == 0 and level(0.95e-9) == pytest.approx(0) and level(1e-9) == pytest.approx(0.5)
    assert level(1.05e-9) == pytest.approx(1) and level(1.5e-9) == 1 and level(2.025e-9) == pytest.approx(0.25)
    # A high level first gives the mirror image.
    times, levels = blockruns.smoothed([1e-9], 1, 100 * PS, 3e-9)
    assert np.interp(0.5e-9, times, levels) == 1 and levels[-1] == 0


def test_a_pulse_shorter_than_the_window_peaks_under_full_swing():
    times, levels = blockruns.smoothed([1e-9, 1.04e-9], 0, 100 * PS, 2e-9)
    assert levels.max() == pytest.approx(0.4)


def test_a_pwl_source_maps_levels_between_its_values():
    text = blockruns.pwl_source("Bx", "a", "b", np.arange(8) * 1e-9, [0.0, 1.0] * 4, -0.3, 0.0)
    lines = text.splitlines()
    assert lines[0] == "Bx a b v = pwl(time," and text.endswith(")")
    assert lines[1].startswith("+ 0.000000e+00, -0.300000, 1.000000e-09, 0.000000,") and lines[1].endswith(",")
    assert lines[2] == "+ 6.000000e-09, -0.300000, 7.000000e-09, 0.000000)"


# DETECTOR TRANSFER

def test_schedule_measures_each_error_without_boost_then_with_boost_and_cal():
    errors, changes, measured = blockruns.pd_schedule((-1000, -10, 0, 150), (10, 0, -300))
    assert [(round(error / PS), boost, cal) for _, error, boost, cal in measured] == [
        (-1000, False, False), (-10, False, False), (0, False, False), (150, False, False), (10, True, True),
        (0, True, True), (-300, True, True)]
    for period, error, _, _ in measured:
        assert errors[period] == error
    periods = [np.count_nonzero(errors == error) for error in np.array([-10, 150, 10, -300]) * PS]
    # Steps of 990 and 300 ps and the missed error take a period to settle, a small step none.
    assert errors[measured[2][0] - 1] == -10 * PS
    assert periods == [2, 2, 1, 2]
    assert list(errors[:blockruns.PD_LEAD + 1]) == [-1000 * PS] * (blockruns.PD_LEAD + 1)
    # Both controls rise together after the first pass, over the periods at zero error.
    assert changes == {"boost": [measured[3][0] + 1], "cal": [measured[3][0] + 1]}
    assert not errors[measured[3][0] + 1:measured[3][0] + 1 + blockruns.PD_BETWEEN].any()


def test_two_periods_where_the_ring_misses_or_the_error_steps_far():
    assert blockruns.pd_periods(120, 100) == 1
    assert blockruns.pd_periods(130, 120) == 2
    assert blockruns.pd_periods(-100, 100) == 2
    assert blockruns.pd_periods(100, -100) == 2
    assert blockruns.pd_periods(-100, -40) == 1
    # At N = 6 the ring is still injected at 170 ps.
    assert blockruns.pd_periods(170, 160, n=6) == 1


def test_charge_integrates_over_the_window_with_interpolated_ends():
    time = np.linspace(0, 10e-9, 1001)
    assert blockruns.charge(time, np.full_like(time, 2e-6), 1.005e-9, 3.005e-9) == pytest.approx(4e-15)
    assert blockruns.charge(time, time * 1e3, 0, 2e-9) == pytest.approx(2e-15)
    with pytest.raises(ValueError):
        blockruns.charge(time, time, 5e-9, 11e-9)


def test_windows_are_centred_between_clkin_and_the_ring():
    windows = blockruns.pd_windows(np.array([10e-9, 20e-9]), np.array([-1e-9, 0.4e-9]))
    np.testing.assert_allclose(windows, [[8.25e-9, 10.75e-9], [18.95e-9, 21.45e-9]])


def synthetic_run(schedule_errors, charges, missed_periods=(), early_periods=(), shift=0.0):
    """Data of a detector run: CLKIN's edges, a 100 ps current pulse after each own edge carrying
    the period's charge, and MISSED and EARLY high through the given periods."""
    ring = blockruns.ring_edges(np.asarray(schedule_errors), start=1e-9)
    time = np.arange(0, ring["edges"][-1] + 2e-9, 1e-12)
    clkin = np.where(((time - 1e-9) % T_REF) < T_REF / 2, 0.3, -0.3)
    clkin[time < 1e-9] = -0.3
    current = np.zeros_like(time)
    missed = np.full_like(time, -0.3)
    early = np.full_like(time, -0.3)
    for period, (edge, error, q) in enumerate(zip(ring["edges"], schedule_errors, charges)):
        start = edge + max(error, 0.0) + shift
        current[(time >= start) & (time < start + 100 * PS)] += q / (100 * PS)
        for flags, signal in ((missed_periods, missed), (early_periods, early)):
            if period in flags:
                signal[(time > edge) & (time < edge + T_REF)] = 0.3
    return {"time": time, "clkin": clkin, "ivctrl": current, "missed": missed, "early": early}, ring


def test_detector_table_gives_each_period_its_own_charge_and_missed():
    errors = [-500 * PS, 20 * PS, 300 * PS]
    charges = [-200 * FC, 8 * FC, 120 * FC]
    data, ring = synthetic_run(errors, charges, missed_periods=(2,), early_periods=(0,))
    schedule = [(k, e, False, False) for k, e in enumerate(errors)]
    rows = blockruns.pd_table(data, schedule, ring["edges"])
    np.testing.assert_allclose([row[1] for row in rows], charges, rtol=0.015)
    assert [row[4] for row in rows] == [False, False, True]
    assert [row[5] for row in rows] == [True, False, False]


def test_detector_table_fails_on_a_missing_clkin_edge():
    data, ring = synthetic_run([0.0, 0.0, 0.0], [0.0] * 3)
    data["clkin"][data["time"] > ring["edges"][1] - 0.5e-9] = -0.3
    with pytest.raises(ValueError, match="rising edges"):
        blockruns.pd_table(data, [(0, 0.0, False, False)], ring["edges"])


def test_columns_join_both_passes_on_every_error():
    rows = [(-100 * PS, -40 * FC, False, False, False, False), (10 * PS, 4 * FC, False, False, False, False),
            (300 * PS, 120 * FC, False, False, True, False),
            (10 * PS, 5 * FC, True, True, False, False), (-20 * PS, -9 * FC, True, True, False, True),
            (-100 * PS, -200 * FC, True, True, False, True)]
    injected = [True, True, False, True, True, True]
    errors, low, high, missed = blockruns.pd_columns(rows, injected)
    np.testing.assert_allclose(errors, [-100 * PS, -20 * PS, 10 * PS, 300 * PS])
    # Each column is linear between its own errors, in either order of the rows.
    np.testing.assert_allclose(low, [-40 * FC, -8 * FC, 4 * FC, 120 * FC])
    np.testing.assert_allclose(high, [-200 * FC, -9 * FC, 5 * FC, 120 * FC])
    assert list(missed) == [False, False, False, True]
    again = blockruns.pd_columns(rows[::-1], injected[::-1])
    for first, second in zip((errors, low, high, missed), again):
        np.testing.assert_array_equal(first, second)


def test_columns_fail_on_a_pass_that_reaches_too_far_or_disagrees():
    rows = [(-100 * PS, -40 * FC, False, False, False, False), (300 * PS, 120 * FC, False, False, True, False),
            (-100 * PS, -200 * FC, True, True, False, True), (10 * PS, 5 * FC, True, True, False, False)]
    injected = [True, False, True, True]
    with pytest.raises(ValueError, match="one pass"):
        blockruns.pd_columns(rows, [True, False, False, True])
    with pytest.raises(ValueError, match="beyond"):
        blockruns.pd_columns(rows + [(-300 * PS, -400 * FC, True, True, False, True)], injected + [True])
    with pytest.raises(ValueError, match="misses"):
        blockruns.pd_columns(rows + [(300 * PS, 150 * FC, True, True, True, False)], injected + [False])
    with pytest.raises(ValueError, match="two errors"):
        blockruns.pd_columns(rows[:3], injected[:3])


# TRIM AND LEAKAGE

def test_trim_table_interpolates_the_bleed_about_the_middle_code():
    currents = {0: -4.0e-6, 16: -2.1e-6, 32: -0.1e-6, 48: 1.9e-6, 63: 3.9e-6}
    bleed, leak = blockruns.trim_table(currents)
    assert leak == pytest.approx(-0.1e-6)
    assert bleed[32] == 0 and bleed[0] == pytest.approx(-3.9e-6) and bleed[63] == pytest.approx(4.0e-6)
    assert bleed[8] == pytest.approx((-3.9e-6 - 2.0e-6) / 2)
    assert len(bleed) == 64


def test_trim_table_fails_on_a_reversed_or_incomplete_sweep():
    with pytest.raises(ValueError, match="rise"):
        blockruns.trim_table({0: 4e-6, 32: 0.0, 63: -4e-6})
    with pytest.raises(ValueError, match="codes"):
        blockruns.trim_table({0: -4e-6, 63: 4e-6})


# FILTER AND POLE

def held_step(c1, c2, r1, dc=-80e-9, step=10e-3, edge=2e-12):
    """The current of a source holding R1 and C1 with C2 across them, stepped by ``step`` at 30 ns, in
    ngspice's sign (into the source), with a DC load."""
    time = np.concatenate((np.linspace(0, 30e-9, 3001), 30e-9 + np.linspace(0, edge, 21)[1:],
                           30e-9 + edge + np.linspace(0, 6e-9, 6001)[1:]))
    into = np.zeros_like(time)
    ramp = (time > 30e-9) & (time <= 30e-9 + edge)
    into[ramp] = c2 * step / edge
    after = time > 30e-9
    into[after] += step / r1 * np.exp(-(time[after] - 30e-9) / (r1 * c1))
    return time, -(into - dc)


def test_filter_step_gives_r1_c1_and_c2():
    time, current = held_step(0.45e-12, 0.1e-12, 500.0)
    c1, c2, r1 = blockruns.filter_step(*blockruns.step_charge(time, current))
    assert c1 == pytest.approx(0.45e-12, rel=0.02)
    assert c2 == pytest.approx(0.1e-12, rel=0.05)
    assert r1 == pytest.approx(500.0, rel=0.02)
    # C1 and C2 swapped in size are told apart.
    time, current = held_step(0.1e-12, 0.45e-12, 500.0)
    c1, c2, _ = blockruns.filter_step(*blockruns.step_charge(time, current))
    assert c1 == pytest.approx(0.1e-12, rel=0.03) and c2 == pytest.approx(0.45e-12, rel=0.02)


def test_filter_step_fails_on_a_current_of_the_wrong_sign():
    time, current = held_step(0.45e-12, 0.1e-12, 500.0)
    with pytest.raises(ValueError):
        blockruns.filter_step(*blockruns.step_charge(time, -current))


def test_exponential_tail_of_a_known_decay():
    time = np.linspace(0, 5e-9, 501)
    amplitude, tau = blockruns.exponential_tail(time, 3.0 - 2.0 * np.exp(-time / 0.8e-9), 3.0)
    assert amplitude == pytest.approx(2.0, rel=1e-6) and tau == pytest.approx(0.8e-9, rel=1e-6)
    with pytest.raises(ValueError, match="move"):
        blockruns.exponential_tail(time, np.full_like(time, 3.0), 3.0)


def test_pole_figures_of_a_known_rc():
    rp, cp, step = 11e3, 0.3e-12, 10e-3
    time = np.concatenate((np.linspace(0, 30e-9, 301), 30e-9 + np.linspace(0, 30e-9, 30001)[1:]))
    after = np.clip(time - 30e-9, 0, None)
    vfine = 1.35 + step * (1 - np.exp(-after / (rp * cp)))
    current = -(step / rp) * np.exp(-after / (rp * cp)) * (time > 30e-9)
    tau, capacitance = blockruns.pole_figures(time, current, vfine)
    assert tau == pytest.approx(rp * cp, rel=0.01)
    assert capacitance == pytest.approx(cp, rel=0.01)
    with pytest.raises(ValueError, match="vfine moved"):
        blockruns.pole_figures(time, current, np.full_like(time, 1.35))


def test_the_pole_capacitor_joins_c2_and_the_filter_shortens_the_pole():
    c2, pole = blockruns.loaded_filter(0.45e-12, 0.15e-12, 3.6e-9, 0.3e-12)
    assert c2 == pytest.approx(0.45e-12)
    assert pole == pytest.approx(3.6e-9 * 0.6 / 0.9)
    with pytest.raises(ValueError):
        blockruns.loaded_filter(0.45e-12, -0.1e-12, 3.6e-9, 0.3e-12)


# SAMPLER

def test_sampler_scalars_take_the_mean_flip_with_the_model_sign_at_each_swap():
    results = {0: (-4 * PS, -2 * PS, -25 * PS, 20 * PS), 1: (1 * PS, 5 * PS, -17 * PS, 26 * PS)}
    scalars = blockruns.sampler_scalars(results, {0: 0.0, 1: 0.0})
    # EARLY flips at -o_s with SWAP = 0 and, as the logic reads it, at +o_s with SWAP = 1.
    assert scalars["sampler_offset_ps"] == pytest.approx(3.0)
    assert scalars["sampler_offset_swap_ps"] == pytest.approx(3.0)
    assert (scalars["inwin_low_ps"], scalars["inwin_high_ps"]) == (pytest.approx(-25.0), pytest.approx(20.0))
    assert (scalars["inwin_low_swap_ps"], scalars["inwin_high_swap_ps"]) == (pytest.approx(-17.0), pytest.approx(26.0))
    swapped = blockruns.sampler_scalars({0: results[1], 1: results[0]}, {0: 0.0, 1: 0.0})
    assert swapped["sampler_offset_ps"] == pytest.approx(-3.0) and swapped["sampler_offset_swap_ps"] == pytest.approx(-3.0)


def test_sampler_scalars_count_from_the_lead_of_zero_period_error():
    results = {0: (-4 * PS, -2 * PS, -25 * PS, 20 * PS), 1: (1 * PS, 5 * PS, -17 * PS, 26 * PS)}
    scalars = blockruns.sampler_scalars(results, {0: -2 * PS, 1: -3 * PS})
    assert scalars["sampler_offset_ps"] == pytest.approx(0.5)
    assert scalars["sampler_offset_swap_ps"] == pytest.approx(5.5)
    assert (scalars["inwin_low_ps"], scalars["inwin_high_swap_ps"]) == (pytest.approx(-22.5), pytest.approx(28.5))
    with pytest.raises(ValueError, match="zero period error"):
        blockruns.sampler_scalars(results, {0: -2 * PS})
    with pytest.raises(ValueError, match="zero period error"):
        blockruns.sampler_scalars(results, {0: -2 * PS, 1: math.nan})


def test_sampler_scalars_need_both_sweeps():
    with pytest.raises(ValueError, match="no reading"):
        blockruns.sampler_scalars({0: (0.0, 0.0, -PS, PS), 1: None}, {0: 0.0, 1: 0.0})
    with pytest.raises(ValueError, match="no reading"):
        blockruns.sampler_scalars({0: (0.0, 0.0, -PS, PS)}, {0: 0.0, 1: 0.0})


# WAKE

def test_wake_offsets_against_the_settled_period():
    periods = T_OUT + 30 * PS * np.exp(-np.arange(200) / 20)
    rises = 5e-9 + np.concatenate(([0.0], np.cumsum(periods)))
    times, offsets = blockruns.wake_offsets(rises, 4e-9, rises[-1] - 10e-9)
    assert offsets[0] == pytest.approx(30 * PS, abs=0.01 * PS)
    assert times[0] == pytest.approx(1e-9 + periods[0] / 2)
    assert abs(offsets[-1]) < 0.01 * PS
    assert np.all(np.diff(times) > 0)


def test_wake_fails_when_the_ring_stops_or_ends_early():
    rises = 5e-9 + T_OUT * np.arange(100)
    stopped = np.concatenate((rises[:10], rises[30:]))
    with pytest.raises(ValueError, match="stops"):
        blockruns.wake_offsets(stopped, 4e-9, stopped[-1] - 5e-9)
    with pytest.raises(ValueError, match="fewer than 5"):
        blockruns.wake_offsets(rises, 4e-9, rises[-1] - 0.5e-9)


# MODEL

def test_lock_voltage_from_the_band_points():
    line = {(13, v): 3.0e9 * (1 + 0.1 * (v - 0.8)) for v in (0.8, 1.3, 1.8)}
    line |= {(12, v): 2.9e9 for v in (0.8, 1.8)}
    vctrl, slope = blockruns.lock_voltage(line, 13)
    assert vctrl == pytest.approx(0.8 + (3.2 / 3.0 - 1) / 0.1, abs=2e-3)
    assert slope < 0


def test_model_trim_picks_the_code_nearest_zero_error():
    params = loop.Params.from_json("model/typical.json")
    code, error = blockruns.model_trim(params, 13)
    for other in (code - 1, code + 1):
        assert abs(loop.lock_point(params, 13, other).e) >= abs(error)


def test_model_figures_print_both_bandwidths_and_the_relock(tmp_path, capsys):
    from tests.test_model_fit import write_run
    params = fit.params_from_run(write_run(tmp_path / "tt_27C"))
    # The made-up line reaches 3.2 GHz in band 22.
    blockruns.model_figures(params, 22)
    printed = capsys.readouterr().out
    assert printed.count("bandwidth_mhz = ") == 2 and "relock_cycles = " in printed
    assert "lock after" in printed
    # Band 13 of that line never reaches 3.2 GHz, so the relock can't be had.
    blockruns.model_figures(params, 13)
    assert "relock_cycles not measured" in capsys.readouterr().out


# COLD LOCK

OUTCOMES = {"cold_lock_n8": None, "cold_lock_n6": None}


def test_cold_lock_times_come_from_the_notes_of_each_case():
    notes = "cold_lock_n6: cold lock at N = 6: 1.90 us\nother: a note\ncold_lock_n8: cold lock at N = 8: 1.20 us\n"
    figures = blockruns.cold_lock_figures(notes, OUTCOMES)
    assert figures == {"cold_lock_us": (1.2, None), "cold_lock_2g4_us": (1.9, None)}
    # A slow lock keeps its time and the case's failure.
    figures = blockruns.cold_lock_figures(notes, OUTCOMES | {"cold_lock_n8": "cold lock took 3.20 us"})
    assert figures["cold_lock_us"] == (1.2, "cold lock took 3.20 us")


def test_a_case_without_a_lock_time_gives_no_figure():
    figures = blockruns.cold_lock_figures("cold_lock_n8: cold lock at N = 8: 1.20 us\n",
                                          OUTCOMES | {"cold_lock_n6": "no lock with the period error within 5 ps"})
    assert figures["cold_lock_2g4_us"][0] is None and "no lock" in figures["cold_lock_2g4_us"][1]


@pytest.mark.parametrize("notes, outcomes, match", [
    ("cold_lock_n8: cold lock at N = 8: fast us\n", OUTCOMES, "no time"),
    ("cold_lock_n8: cold lock at N = 6: 1.2 us\n", OUTCOMES, "N = 6"),
    ("cold_lock_n8: cold lock at N = 8: 1.2 us\ncold_lock_n8: cold lock at N = 8: 1.3 us\n", OUTCOMES, "two"),
    ("cold_lock_n8: cold lock at N = 8: -1 us\n", OUTCOMES, "-1"),
    ("", {"cold_lock_n8": None}, "no outcome"),
])
def test_garbled_cold_lock_notes_fail(notes, outcomes, match):
    with pytest.raises(ValueError, match=match):
        blockruns.cold_lock_figures(notes, outcomes)


def test_cold_lock_prints_both_rows_from_the_logic_bench(tmp_path, monkeypatch, capsys):
    from mdllclock import logic
    from tests.test_model_fit import write_run
    params = fit.params_from_run(write_run(tmp_path / "tt_27C"))
    called = {}

    def bench(paths, folder, cases):
        called.update(paths=paths, cases=cases)
        folder.mkdir(parents=True)
        (folder / "notes.txt").write_text("cold_lock_n8: cold lock at N = 8: 1.50 us\n")
        (folder / "cold_lock_n6.csv").write_text("cycle,band,trim,state\n0,16,32,idle\n1,13,0,failed\n")
        return {"cold_lock_n8": None, "cold_lock_n6": "no lock with the period error within 5 ps in 340 cycles"}

    monkeypatch.setattr(logic, "bench", bench)
    blockruns.cold_lock(tmp_path, {8: params, 6: params})
    printed = capsys.readouterr().out
    assert "cold_lock_us = 1.5\n" in printed
    assert "cold_lock_2g4_us not measured: cold_lock_n6 noted no lock time (no lock" in printed
    assert "cycles); the logic ends in failed at band 13, TRIM 0\n" in printed
    assert sorted(called["cases"]) == ["cold_lock_n6", "cold_lock_n8"]
    assert loop.Params.from_json(called["paths"][6]).r == params.r

    def broken(*args, **options):
        raise logic.LogicError("iverilog is not installed")

    monkeypatch.setattr(logic, "bench", broken)
    blockruns.cold_lock(tmp_path, {8: params, 6: params})
    printed = capsys.readouterr().out
    assert "cold_lock_us not measured: " in printed and "cold_lock_2g4_us not measured: " in printed
    assert " = " not in printed


def test_the_final_state_needs_a_whole_last_row(tmp_path):
    path = tmp_path / "case.csv"
    path.write_text("cycle,band,trim,state\n0,16,32,idle\n1,12,5,locked\n")
    assert blockruns.final_state(path) == "the logic ends in locked at band 12, TRIM 5"
    path.write_text("cycle,band,trim,state\n0,16,32,idle\n1,12\n")
    with pytest.raises(ValueError, match="no final state"):
        blockruns.final_state(path)
    with pytest.raises(OSError):
        blockruns.final_state(tmp_path / "missing.csv")


# INJECTION RESIDUAL

def test_newton_step_moves_a_slow_ring_to_higher_vctrl():
    slope = -30 * PS
    assert blockruns.corrected_vctrl(1.5, T_OUT + 1.5 * PS, slope) == pytest.approx(1.55)
    assert blockruns.corrected_vctrl(1.5, T_OUT - 3 * PS, slope) == pytest.approx(1.4)
    with pytest.raises(ValueError, match="faster"):
        blockruns.corrected_vctrl(1.5, T_OUT, 30 * PS)
    with pytest.raises(ValueError, match="finite"):
        blockruns.corrected_vctrl(1.5, math.nan, slope)
    with pytest.raises(ValueError, match="V from"):
        blockruns.corrected_vctrl(1.5, T_OUT + 9 * PS, slope)


class Corner:
    def __init__(self, folder):
        self.name, self.vdd, self.folder = "tt_27C", 1.2, folder


SWEEPS = {0: (-1 * PS, 1 * PS, -20 * PS, 20 * PS), 1: (-2 * PS, 0.0, -24 * PS, 18 * PS)}


def stub_runs(monkeypatch, residual):
    """Every run of the model replaced by the typed figures, the injection residual by ``residual``."""
    pd, trim, wake, scalars = fit.typed_tables()
    currents = {code: trim[code] + 0.05e-6 for code in blockruns.TRIM_POINTS}
    time = np.linspace(0, 36e-9, 36001)
    step = np.where(time >= 30e-9, 1.0, 0.0)
    monkeypatch.setattr(blockruns, "pd_transfer", lambda *args: pd)
    monkeypatch.setattr(blockruns, "injection_vctrl", lambda *args: 1.5)
    def samplers(corner, band, vctrl, zeros):
        zeros.update({0: -1 * PS, 1: -1 * PS})
        return SWEEPS

    monkeypatch.setattr(inject, "samplers", samplers)
    monkeypatch.setattr(blockruns, "pump_dc", lambda *args: (
        currents, {"vmid": 1.3, "vfast": 1.75, "standby": -1e-12}, {"time": time, "ivctrl": step}))
    monkeypatch.setattr(blockruns, "filter_step", lambda *args: (0.45e-12, 0.1e-12, 500.0))
    monkeypatch.setattr(blockruns, "pole_step", lambda *args: (3.6e-9, 0.3e-12))
    monkeypatch.setattr(blockruns, "wake", lambda *args: (np.array([1e-9, 2e-9]), np.array([20 * PS, 0.0])))
    monkeypatch.setattr(blockruns, "residual", residual)
    cold = []
    monkeypatch.setattr(blockruns, "cold_lock", lambda folder, sets: cold.append(sets))
    return cold


def test_model_runs_write_every_file_and_print_the_rows(tmp_path, monkeypatch, capsys):
    from tests.test_model_fit import frequency, write_run
    folder = write_run(tmp_path / "tt_27C", skip=(fit.PD_TRANSFER, fit.TRIM, fit.WAKE, fit.SCALARS))
    cold = stub_runs(monkeypatch, lambda *args: -0.2)
    line = {(band, v): frequency(band, v) for band in range(32) for v in (0.8, 1.3, 1.8)}
    params = blockruns.model_runs(Corner(folder), line, 22)
    printed = capsys.readouterr().out
    assert printed.count("bandwidth_mhz = ") == 2 and "relock_cycles = " in printed
    # The cold lock runs on the same fit at both N, and the 2.4 GHz band comes from the same line.
    assert [sorted(sets) for sets in cold] == [[6, 8]] and cold[0][8] is params and cold[0][6].n == 6
    assert cold[0][6].r == params.r
    assert "model at N = 6: the line's search ends on band 9," in printed
    assert "model assumption: " in printed
    assert params.r == -0.2 and params.sampler_offset_s == pytest.approx(0.0)
    assert params.sampler_offset(True) == pytest.approx(-1 * PS)
    assert params.inwin_edges(True) == (pytest.approx(-24 * PS), pytest.approx(18 * PS))
    # The pump's own DC at code 32 leaves the detector's table and stays in the leakage.
    assert params.leak_a == pytest.approx(0.05e-6)
    assert params.detector_charge(0.0, False) == pytest.approx(-0.05e-6 * T_REF)
    assert params.c_total == pytest.approx(0.85e-12)
    assert params.pole_s == pytest.approx(3.6e-9 * 0.55 / 0.85)


def test_model_runs_leave_the_rows_unprinted_when_a_run_fails(tmp_path, monkeypatch, capsys):
    from tests.test_model_fit import frequency, write_run
    folder = write_run(tmp_path / "tt_27C", skip=(fit.PD_TRANSFER, fit.TRIM, fit.WAKE, fit.SCALARS))

    def failing(*args):
        raise ValueError("the ring did not stay injected")

    stub_runs(monkeypatch, failing)
    line = {(22, v): frequency(22, v) for v in (0.8, 1.3, 1.8)}
    assert blockruns.model_runs(Corner(folder), line, 22) is None
    printed = capsys.readouterr().out
    assert "injection residual r not measured: the ring did not stay injected" in printed
    for row in blockruns.ROWS:
        assert f"{row} not measured: the model can't be fitted without injection residual r" in printed
        assert f"{row} = " not in printed
    assert not (folder / fit.SCALARS).exists()


def test_model_runs_leave_the_model_unfitted_without_a_sampler_sweep(tmp_path, monkeypatch, capsys):
    from tests.test_model_fit import frequency, write_run
    folder = write_run(tmp_path / "tt_27C", skip=(fit.PD_TRANSFER, fit.TRIM, fit.WAKE, fit.SCALARS))
    stub_runs(monkeypatch, lambda *args: -0.2)
    monkeypatch.setattr(inject, "samplers", lambda *args: {0: SWEEPS[0], 1: None})
    line = {(22, v): frequency(22, v) for v in (0.8, 1.3, 1.8)}
    assert blockruns.model_runs(Corner(folder), line, 22) is None
    printed = capsys.readouterr().out
    assert "samplers not measured: the sampler sweep gave no reading at SWAP = 0 and 1" in printed
    for row in blockruns.ROWS:
        assert f"{row} not measured: the model can't be fitted without samplers" in printed


# THE MODEL'S r FROM THE KICKED RUN

def test_model_residual_takes_the_larger_of_the_two_10_ps_kicks():
    by_kick = {5e-12: -0.9, -10e-12: -0.31, 20e-12: -0.7, -20e-12: -0.8, 10e-12: -0.44, -5e-12: -0.95}
    assert blockruns.model_residual(by_kick) == pytest.approx(-0.44)
    swapped = {5e-12: -0.9, -10e-12: -0.44, 20e-12: -0.7, -20e-12: -0.8, 10e-12: -0.31, -5e-12: -0.95}
    assert blockruns.model_residual(swapped) == pytest.approx(-0.44)
    assert blockruns.model_residual({10e-12: 0.2, -10e-12: -0.1}) == pytest.approx(0.2)


def test_model_residual_needs_both_10_ps_kicks():
    for by_kick in ({10e-12: -0.4}, {5e-12: -0.4, 20e-12: -0.5}, {}):
        with pytest.raises(ValueError):
            blockruns.model_residual(by_kick)
    with pytest.raises(ValueError):
        blockruns.model_residual({10e-12: math.nan, -10e-12: -0.4})
