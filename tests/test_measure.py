import math
from pathlib import Path

import matplotlib.image
import numpy as np
import pytest

from mdllclock import measure, plots, waves

CASES = Path(__file__).parent / "cases"
PS = 1e-12
T_REF = 2.5e-9
N = 8
T_OUT = T_REF / N
INJECTION_DELAY = 30 * PS
RAMP = 8 * PS


def square(rises, falls, swing=0.3):
    """Piecewise-linear square wave with RAMP edges centred on the given times, sampled at its corners."""
    corners = sorted([(when, 1.0) for when in rises] + [(when, -1.0) for when in falls])
    time, value = [0.0], [-corners[0][1]]
    for when, level in corners:
        time += [when - RAMP / 2, when + RAMP / 2]
        value += [-level, level]
    time.append(time[-1] + T_OUT)
    value.append(value[-1])
    return np.array(time), swing * np.array(value)


def resample(time, value, grid):
    return np.interp(grid, time, value)


def mdll_edges(periods, early=None, early_by=0.0, drop=None):
    """Reference and output rising edges of an ideal MDLL; the reference edge `early` comes early_by sooner."""
    reference = 1e-9 + T_REF * np.arange(periods + 1)
    if early is not None:
        reference[early] -= early_by
    output = []
    for k, edge in enumerate(reference[:-1]):
        output += [edge + INJECTION_DELAY + j * T_OUT for j in range(N)]
    output.append(reference[-1] + INJECTION_DELAY)
    if drop is not None:
        del output[drop]
    return reference, np.array(output)


# CROSSINGS

def test_crossings_tell_rise_from_fall():
    rises = [1e-9, 2e-9, 3e-9]
    falls = [1.2e-9, 2.2e-9, 3.2e-9]
    time, value = square(rises, falls)
    np.testing.assert_allclose(measure.crossings(time, value, "rise"), rises, rtol=0, atol=1e-16)
    np.testing.assert_allclose(measure.crossings(time, value, "fall"), falls, rtol=0, atol=1e-16)


def test_crossings_interpolate_at_level():
    time = np.array([0.0, 1e-9])
    value = np.array([0.0, 1.0])
    assert measure.crossings(time, value, "rise", level=0.25) == pytest.approx([0.25e-9], abs=1e-18)
    assert len(measure.crossings(time, value, "fall", level=0.25)) == 0
    assert measure.crossings(time, -value, "fall", level=-0.75) == pytest.approx([0.75e-9], abs=1e-18)


def test_hysteresis_suppresses_chatter():
    time = np.arange(8) * 1e-10
    value = np.array([-1.0, 0.02, -0.02, 0.02, 1.0, -1.0, -0.5, 0.5])
    assert len(measure.crossings(time, value, "rise")) == 3
    edges = measure.crossings(time, value, "rise", hysteresis=0.1)
    np.testing.assert_allclose(edges, [1e-10 * (1 / 1.02), 6.5e-10], rtol=1e-12)
    assert len(measure.crossings(time, value, "fall", hysteresis=0.1)) == 1
    assert len(measure.crossings(time, value, "rise", hysteresis=2.0)) == 0


@pytest.mark.parametrize("arguments", [
    ([0, 1e-9], [0, 1], "up"),
    ([0, 1e-9, 2e-9], [0, 1], "rise"),
    ([0, 1e-9, 1e-9], [0, 1, 0], "rise"),
    ([0, 1e-9], [0, float("nan")], "rise"),
])
def test_crossings_refuse_bad_input(arguments):
    with pytest.raises(ValueError):
        measure.crossings(*arguments)


# PERIOD ERROR

def test_early_reference_edge_shortens_one_period_by_3ps():
    reference, output = mdll_edges(6, early=3, early_by=3 * PS)
    times, errors = measure.period_errors(output, reference, N, 10 * PS)
    np.testing.assert_array_equal(times, reference[1:])
    np.testing.assert_allclose(errors / PS, [0, 0, -3, 3, 0, 0], atol=1e-6)


def test_period_error_from_waveform_uses_rising_edges():
    # Only the rising edges move, so falling edges would show no error
    reference, output = mdll_edges(6, early=3, early_by=3 * PS)
    _, nominal = mdll_edges(6)
    time, clkin = square(reference, reference + T_REF / 2)
    out_time, out = square(output, nominal + T_OUT / 2)
    grid = np.union1d(time, out_time)
    clkin, out = resample(time, clkin, grid), resample(out_time, out, grid)

    ref_edges = measure.crossings(grid, clkin, "rise")
    out_edges = measure.crossings(grid, out, "rise")
    _, errors = measure.period_errors(out_edges, ref_edges, N, 10 * PS)
    np.testing.assert_allclose(errors / PS, [0, 0, -3, 3, 0, 0], atol=1e-6)

    _, falling = measure.period_errors(measure.crossings(grid, out, "fall"), ref_edges, N, 10 * PS)
    assert np.max(np.abs(falling)) < 0.1 * PS


def test_lag_selects_the_injected_edge():
    reference, output = mdll_edges(4, early=2, early_by=3 * PS)
    _, errors = measure.period_errors(output, reference, N, 10 * PS)
    assert errors[1] == pytest.approx(-3 * PS, abs=1e-18)
    # An edge exactly at ref + lag is the injected edge
    _, exact = measure.period_errors(output, reference, N, INJECTION_DELAY)
    np.testing.assert_array_equal(exact, errors)
    # A lag past the injected edge takes the next ring edge, so the short period moves inside
    _, shifted = measure.period_errors(output, reference, N, INJECTION_DELAY + 10 * PS)
    np.testing.assert_allclose(shifted / PS, [0, 3 / 7, -3 / 7], atol=1e-6)


def test_missing_output_edge_gives_inf():
    reference, output = mdll_edges(5, drop=2 * N + 4)
    _, errors = measure.period_errors(output, reference, N, 10 * PS)
    assert np.isinf(errors[2]) and errors[2] > 0
    np.testing.assert_allclose(np.delete(errors, 2), 0, atol=1e-18)


def test_output_that_stops_gives_inf():
    reference, output = mdll_edges(6)
    output = output[output < reference[3]]
    _, errors = measure.period_errors(output, reference, N, 10 * PS)
    assert np.all(np.isfinite(errors[:2]))
    assert np.all(np.isinf(errors[2:]))


def test_n_six():
    reference = 1e-9 + T_REF * np.arange(4)
    ring = (T_REF - 6 * PS) / 6
    output = np.concatenate([edge + INJECTION_DELAY + ring * np.arange(6) for edge in reference[:-1]]
                            + [[reference[-1] + INJECTION_DELAY]])
    _, errors = measure.period_errors(output, reference, 6, 10 * PS)
    np.testing.assert_allclose(errors / PS, [6, 6, 6], rtol=1e-6)
    _, wrong_n = measure.period_errors(output, reference, 8, 10 * PS)
    assert np.all(np.isinf(wrong_n))


@pytest.mark.parametrize("arguments", [
    ([1e-9, 2e-9], [0.0, 3e-9], 1, 0.0),
    ([1e-9], [0.0, 3e-9], 8, 0.0),
    ([2e-9, 1e-9], [0.0, 3e-9], 8, 0.0),
    ([1e-9, 2e-9], [0.0, 3e-9], 8, float("nan")),
])
def test_period_errors_refuse_bad_input(arguments):
    with pytest.raises(ValueError):
        measure.period_errors(*arguments)


# LOCK FIGURES

def test_lock_cycles_is_the_last_entry_into_tolerance():
    errors = np.array([30, 20, 10, 4, 3, -6, 4, 2] + [1] * 20) * PS
    assert measure.lock_cycles(errors) == 6
    assert measure.lock_cycles(-errors) == 6
    assert measure.lock_cycles(errors, tolerance=7 * PS) == 3


def test_lock_cycles_counts_inf_as_outside():
    errors = np.array([30, 2, math.inf, 2] + [1] * 20) * PS
    assert measure.lock_cycles(errors) == 3


def test_lock_cycles_none_when_last_is_out():
    errors = np.array([1] * 30 + [6]) * PS
    assert measure.lock_cycles(errors) is None
    assert measure.lock_cycles(np.array([1] * 30 + [-math.inf]) * PS) is None


def test_lock_cycles_needs_hold_periods_after():
    errors = np.array([30] * 5 + [1] * 21) * PS
    assert measure.lock_cycles(errors, hold=20) == 5
    with pytest.raises(ValueError):
        measure.lock_cycles(errors, hold=21)
    with pytest.raises(ValueError):
        measure.lock_cycles([])


def test_start_error_is_a_magnitude_of_the_first():
    assert measure.start_error(np.array([-27, 3, 1]) * PS) == pytest.approx(27 * PS)
    assert measure.start_error(np.array([14, -40]) * PS) == pytest.approx(14 * PS)
    with pytest.raises(ValueError):
        measure.start_error([])


def test_start_error_fails_without_n_cycles():
    with pytest.raises(ValueError):
        measure.start_error(np.array([math.inf, 3, 1]) * PS)


def test_locked_period_error_takes_the_last_ten():
    errors = np.array([50, -50, 50] + [2, -4] * 5) * PS
    assert measure.locked_period_error(errors) == pytest.approx(3 * PS)
    assert measure.locked_period_error(errors, last=2) == pytest.approx(3 * PS)
    assert measure.locked_period_error(errors, last=13) == pytest.approx((150 + 30) / 13 * PS)
    with pytest.raises(ValueError):
        measure.locked_period_error(errors[:9] * 0 + PS)
    with pytest.raises(ValueError):
        measure.locked_period_error(np.append(errors, math.inf))


def test_spur():
    assert measure.spur_dbc(3.2e9, 4 * PS) == pytest.approx(-37.86, abs=0.01)
    assert measure.spur_dbc(3.2e9, 8 * PS) - measure.spur_dbc(3.2e9, 4 * PS) == pytest.approx(6.02, abs=0.01)
    for f_out, eps in [(3.2e9, 0.0), (3.2e9, -4 * PS), (0.0, 4 * PS), (3.2e9, math.inf)]:
        with pytest.raises(ValueError):
            measure.spur_dbc(f_out, eps)


def test_last_periods():
    edges = 1e-9 + T_REF * np.arange(15)
    assert measure.last_periods(edges) == pytest.approx((edges[4], edges[14]))
    with pytest.raises(ValueError):
        measure.last_periods(edges[:10])


# POWER

def test_supply_power_over_a_window_between_samples():
    time = np.arange(11) * 1e-9
    currents = {"vcc": np.full(11, -10e-3), "vdd": -1e-3 * time / 10e-9}
    power = measure.supply_power(time, currents, {"vcc": 2.5, "vdd": 1.2}, 2.5e-9, 6.5e-9)
    assert power == pytest.approx(25e-3 + 1.2 * 0.45e-3, rel=1e-9)


def test_supply_power_takes_voltage_waveforms():
    time = np.arange(11) * 1e-9
    volts = 2.5 + 0.1 * (time > 4.5e-9)
    power = measure.supply_power(time, {"vcc": np.full(11, -4e-3)}, {"vcc": volts}, 0.0, 10e-9)
    assert power == pytest.approx(4e-3 * (2.5 * 4 + 2.55 + 2.6 * 5) / 10, rel=1e-9)


def test_supply_power_sign_follows_ngspice():
    time = np.arange(3) * 1e-9
    power = measure.supply_power(time, {"vcc": np.full(3, 2e-3)}, {"vcc": 2.5}, 0.0, 2e-9)
    assert power == pytest.approx(-5e-3)


@pytest.mark.parametrize("t0, t1", [(-1e-9, 5e-9), (2e-9, 11e-9), (5e-9, 5e-9), (6e-9, 5e-9)])
def test_supply_power_refuses_bad_window(t0, t1):
    time = np.arange(11) * 1e-9
    with pytest.raises(ValueError):
        measure.supply_power(time, {"vcc": np.full(11, -1e-3)}, {"vcc": 2.5}, t0, t1)


def test_supply_power_refuses_unmatched_supplies():
    time = np.arange(11) * 1e-9
    with pytest.raises(ValueError):
        measure.supply_power(time, {"vcc": np.full(11, -1e-3)}, {"vdd": 1.2}, 0.0, 5e-9)


# RING AND DRIVER

def test_frequency_of_a_ring_after_t0():
    time = np.arange(0, 6e-9, 1 / 3.2e9 / 64)
    value = np.where(time < 1e-9, np.sin(2 * np.pi * 6.4e9 * time), np.sin(2 * np.pi * 3.2e9 * time + 0.3))
    assert measure.frequency(time, 0.3 * value, 1.2e-9, 10) == pytest.approx(3.2e9, rel=1e-6)
    with pytest.raises(ValueError):
        measure.frequency(time, value, 1.2e-9, 20)
    with pytest.raises(ValueError):
        measure.frequency(time, np.zeros_like(time), 0.0, 1)


def test_band_overlap_takes_the_least_pair():
    width = np.ones(4)
    worst_first = np.array([0.0, 0.4, 0.65, 0.95])
    worst_last = np.array([0.0, 0.25, 0.55, 0.95])
    assert measure.band_overlap_pct(worst_first, worst_first + width) == pytest.approx(60.0)
    assert measure.band_overlap_pct(worst_last, worst_last + width) == pytest.approx(60.0)
    assert measure.band_overlap_pct([1.0, 1.5], [2.0, 3.0]) == pytest.approx(50.0)
    assert measure.band_overlap_pct([0.0, 1.2], [1.0, 2.0]) == pytest.approx(-20.0)


@pytest.mark.parametrize("f_min, f_max", [
    ([1.0, 2.0], [2.0, 3.0, 4.0]),
    ([1.0], [2.0]),
    ([1.0, float("nan")], [2.0, 3.0]),
    ([1.0, 2.0], [1.0, 3.0]),
])
def test_band_overlap_refuses_bad_input(f_min, f_max):
    with pytest.raises(ValueError):
        measure.band_overlap_pct(f_min, f_max)


def test_driver_delay_of_a_delayed_copy():
    rises = 0.5e-9 + T_OUT * np.arange(12)
    falls = rises + 0.3 * T_OUT
    time, v_in = square(rises, falls)
    out_time, v_out = square(rises + 23 * PS, falls + 23 * PS)
    grid = np.union1d(time, out_time)
    v_in, v_out = resample(time, v_in, grid), resample(out_time, v_out, grid)
    assert measure.driver_delay(grid, v_in, v_out, 1e-9) == pytest.approx(23 * PS, rel=1e-9)
    with pytest.raises(ValueError):
        measure.driver_delay(grid, v_in, v_out, grid[-1])


# WAVEFORM FILE TO FIGURES

def test_lock_case_file():
    data = waves.read(CASES / "lock.txt", ["out", "clkin"])
    reference = measure.crossings(data["time"], data["clkin"], "rise")
    output = measure.crossings(data["time"], data["out"], "rise")
    _, errors = measure.period_errors(output, reference, N, 20 * PS)
    np.testing.assert_allclose(errors, 30 * PS * 0.6 ** np.arange(8), rtol=0, atol=1e-16)
    assert measure.start_error(errors) == pytest.approx(30 * PS, rel=1e-6)


# PLOTS

def test_lock_plot(tmp_path):
    png = tmp_path / "lock.png"
    assert plots.main(["lock", str(CASES / "lock.txt"), str(png), "--n", "8", "--lag", "20e-12"]) == 0
    assert matplotlib.image.imread(png).shape[:2] == (350, 600)
    # Periods without N output cycles are marked, not an error
    assert plots.main(["lock", str(CASES / "lock.txt"), str(png), "--n", "6", "--lag", "20e-12"]) == 0


def test_tuning_plot(tmp_path):
    png = tmp_path / "tuning.png"
    assert plots.main(["tuning", str(CASES / "tuning.csv"), str(png)]) == 0
    assert matplotlib.image.imread(png).shape[:2] == (350, 600)
    curves = plots.read_tuning(CASES / "tuning.csv")
    assert sorted(curves) == [0.8, 1.3, 1.8]
    np.testing.assert_allclose(curves[1.3][1], [1.890, 1.937, 1.986, 2.035])


def test_plots_fail_on_bad_input(tmp_path, capsys):
    assert plots.main(["tuning", str(CASES / "tuning_bad.csv"), str(tmp_path / "x.png")]) == 1
    assert plots.main(["lock", str(CASES / "lock.txt"), str(tmp_path / "y.png"), "--vctrl", "v(ctrl)"]) == 1
    assert "v(ctrl)" in capsys.readouterr().err
    assert not (tmp_path / "x.png").exists() and not (tmp_path / "y.png").exists()


# STATIC OFFSET

def test_drift_known_slope_and_sign():
    time = np.linspace(0, 20e-9, 2001)
    ripple = 0.01 * np.sin(2 * np.pi * time / T_REF)
    rising = 1.3 + 2e6 * time + ripple
    samples = 1e-9 + T_REF * np.arange(7)
    assert measure.drift(time, rising, samples) == pytest.approx(2e6, rel=1e-6)
    assert measure.drift(time, 2.6 - rising, samples) == pytest.approx(-2e6, rel=1e-6)


def test_drift_fails_on_few_or_outside_samples():
    time = np.linspace(0, 20e-9, 201)
    with pytest.raises(ValueError):
        measure.drift(time, time, [1e-9, 2e-9])
    with pytest.raises(ValueError):
        measure.drift(time, time, [1e-9, 2e-9, 30e-9])
    with pytest.raises(ValueError):
        measure.drift(time, np.full_like(time, np.nan), [1e-9, 2e-9, 3e-9])


def test_trim_zero_interpolates_in_either_order():
    assert measure.trim_zero((16, 48), (3.0, -1.0)) == 40
    assert measure.trim_zero((48, 16), (-1.0, 3.0)) == 40
    assert measure.trim_zero((16, 48), (-1.0, 3.0)) == 24


def test_trim_zero_clamps_and_fails():
    assert measure.trim_zero((16, 48), (1.0, 0.5)) == 63
    assert measure.trim_zero((16, 48), (-0.5, -1.0)) == 0
    with pytest.raises(ValueError):
        measure.trim_zero((16, 48), (1.0, 1.0))
    with pytest.raises(ValueError):
        measure.trim_zero((16, 16), (1.0, -1.0))
    with pytest.raises(ValueError):
        measure.trim_zero((16, 48), (math.nan, 1.0))


# BOOST RELEASE STEP

def test_release_step_removes_the_drift():
    time = np.linspace(0, 10e-9, 1001)
    drift = 2e6 * time  # 2 mV/ns
    step = np.where(time > 7e-9, -3e-3, 0.0)
    assert measure.release_step(time, drift + step, (2e-9, 4e-9), (6e-9, 8e-9)) == pytest.approx(-3e-3, abs=1e-9)
    # a step inside the quiet interval reads with the other sign
    early = np.where(time > 3e-9, 3e-3, 0.0)
    assert measure.release_step(time, drift + early, (2e-9, 4e-9), (6e-9, 8e-9)) == pytest.approx(-3e-3, abs=1e-9)


def test_release_step_needs_two_ordered_equal_intervals_inside_the_data():
    time = np.linspace(0, 10e-9, 101)
    value = np.zeros_like(time)
    with pytest.raises(ValueError):
        measure.release_step(time, value, (2e-9,), (6e-9, 8e-9))
    with pytest.raises(ValueError):
        measure.release_step(time, value, (6e-9, 8e-9), (2e-9, 4e-9))
    with pytest.raises(ValueError):
        measure.release_step(time, value, (2e-9, 4e-9), (6e-9, 9e-9))
    with pytest.raises(ValueError):
        measure.release_step(time, value, (2e-9, 4e-9), (9e-9, 11e-9))
    with pytest.raises(ValueError):
        measure.release_step(time, np.full_like(time, np.nan), (2e-9, 4e-9), (6e-9, 8e-9))


# ALTERNATION AND PEAK

def test_alternation_under_the_noise_floor_does_not_grow():
    errors = PS * 0.01 * np.array([(-1) ** k * (1 + k) for k in range(21)])
    assert not measure.alternation_grows(errors)
    assert measure.alternation_grows(errors * 100)


def test_alternation_needs_enough_finite_errors():
    with pytest.raises(ValueError, match="too few"):
        measure.alternation_grows(PS * np.array([1.0, -1.0, 1.0, -1.0]))
    with pytest.raises(ValueError, match="finite"):
        measure.alternation_grows(PS * np.array([1.0, math.inf] * 5))


def test_peak_error_in_either_order_and_no_slipped_period():
    assert measure.peak_error(PS * np.array([1.0, -3.0, 2.0])) == pytest.approx(3 * PS)
    assert measure.peak_error(PS * np.array([2.0, -3.0, 1.0])[::-1]) == pytest.approx(3 * PS)
    assert measure.peak_error(PS * np.array([4.0, -3.0])) == pytest.approx(4 * PS)
    with pytest.raises(ValueError, match="N output periods"):
        measure.peak_error(np.array([1e-12, math.inf]))


# DUMMY MUX SKEW

def _dummy_waves(delay_in, delay_out, cycles=4):
    """CLKIN path rising once a reference period, CLKOUT path at eight times the rate, both as tanh edges
    about the detector's threshold."""
    time = np.arange(0, cycles * 2.5e-9, 1e-12)
    ref = 1e-9 + 2.5e-9 * np.arange(cycles)
    clkin_copy = -0.1 * np.ones_like(time)
    for edge in ref:
        high = (time > edge) & (time < edge + 1.2e-9)
        clkin_copy[high] = 0.1 * np.tanh((time[high] - edge - delay_in) / 5e-12)
    phase = np.mod(time - 1e-9 - delay_out, 312.5e-12)
    clkout_copy = np.where(phase < 156.25e-12, 0.1, -0.1)
    return time, clkin_copy, clkout_copy, ref


def test_dummy_skew_known_delays():
    time, clkin_copy, clkout_copy, ref = _dummy_waves(60e-12, 40e-12)
    assert measure.dummy_skew(time, clkin_copy, clkout_copy, ref, 156e-12) == pytest.approx(-20e-12, abs=1e-12)


def test_dummy_skew_sign_follows_the_later_path():
    time, clkin_copy, clkout_copy, ref = _dummy_waves(40e-12, 70e-12)
    assert measure.dummy_skew(time, clkin_copy, clkout_copy, ref, 156e-12) == pytest.approx(30e-12, abs=1e-12)


def test_dummy_skew_fails_without_edges():
    time = np.arange(0, 10e-9, 1e-12)
    flat = -0.1 * np.ones_like(time)
    with pytest.raises(ValueError):
        measure.dummy_skew(time, flat, flat, [1e-9, 3.5e-9], 156e-12)


def test_dummy_skew_fails_outside_the_window():
    time, clkin_copy, clkout_copy, ref = _dummy_waves(60e-12, 40e-12)
    with pytest.raises(ValueError):
        measure.dummy_skew(time, clkin_copy, clkout_copy, ref, 5e-12)


# LEAD OF ZERO PERIOD ERROR

def injected_ring(zero, gain=-0.9, n=8, period=312.5e-12, leads=np.arange(-30, 31, 3) * 1e-12):
    """Output rises of a ring whose period after its own edge on each reference edge runs
    gain * (lead - zero) longer than its free period, the reference edges placed at the given leads."""
    rises, references, time = [0.0], [], 0.0
    for lead in leads:
        for _ in range(n - 1):
            time += period
            rises.append(time)
        references.append(time - lead)
        time += period + gain * (lead - zero)
        rises.append(time)
    for _ in range(n):
        time += period
        rises.append(time)
    return np.array(rises), np.array(references)


def test_zero_error_lead_of_a_known_ring():
    for zero in (-2.5e-12, 3e-12):
        rises, references = injected_ring(zero)
        assert measure.zero_error_lead(rises, references, 312.5e-12, 8) == pytest.approx(zero, abs=0.05e-12)


def test_zero_error_lead_takes_the_period_after_the_own_edge():
    rises, references = injected_ring(4e-12, gain=0.9)
    assert measure.zero_error_lead(rises, references, 312.5e-12, 8) == pytest.approx(4e-12, abs=0.05e-12)


def test_zero_error_lead_refuses_too_few_or_flat_points():
    rises, references = injected_ring(0.0, leads=np.array([-50e-12, 40e-12, 45e-12]))
    with pytest.raises(ValueError, match="fewer than 4"):
        measure.zero_error_lead(rises, references, 312.5e-12, 8)
    rises, references = injected_ring(0.0, gain=0.0)
    with pytest.raises(ValueError, match="does not change"):
        measure.zero_error_lead(rises, references, 312.5e-12, 8)
    with pytest.raises(ValueError):
        measure.zero_error_lead(rises[:5], references, 312.5e-12, 8)
