import math
from dataclasses import replace

import numpy as np
import pytest

from mdllclock import measure
from model import fit, loop
from model.loop import T_REF, Controls, Loop

PS = 1e-12
N = 8
BAND = 13
# A line whose period falls linearly with VCTRL: N·|dT/dV| = 250 ps/V, N·T = Tref at 1.3 V in every band.
LINE_GAIN = 250e-12 / N


def linear_line(drift_s=0.0):
    """The line, with BAND's ring drift_s a period slow at 1.3 V."""
    points = {}
    for band in range(loop.BANDS):
        for vctrl in (0.8, 1.3, 1.8):
            period = T_REF / N * (1 - 0.02 * (band - BAND)) - LINE_GAIN * (vctrl - 1.3)
            points[(band, vctrl)] = 1 / (period + (drift_s / N if band == BAND else 0.0))
    return fit.line_from_points(points, "test line")


def make_params(**changes):
    """The typed design figures on a linear line, with changes by keyword."""
    pd, trim, wake, scalars = fit.typed_tables()
    return replace(fit.build("tt_27C", N, linear_line(), pd, trim, wake, scalars), **changes)


def small_loop(**changes):
    """r = 0, no kick, the pole far above fref, and a filter ten times the design's: K near 0.017."""
    return make_params(**({"r": 0.0, "r1_ohm": 0.0, "pole_s": 1e-15, "c1_f": 5e-12, "c2_f": 1e-12} | changes))


def vctrl_at(params, error_s, band=BAND):
    """VCTRL at which the ring's N periods exceed Tref by error_s."""
    return params.curve(band).vctrl_for((T_REF + error_s) / N)


def samplers(params, error_s, **controls):
    """The first sample with the ring held where its drift is error_s a period, injection on, r = 0."""
    params = replace(params, r=0.0)
    loop_ = Loop(params, BAND, 32, vctrl_at(params, error_s))
    return loop_.step(Controls(BAND, pump_on=False, **({"cal_on": True} | controls)))


# ONE PERIOD

def test_ring_on_frequency_stays_at_zero():
    params = make_params()
    vctrl = vctrl_at(params, 0.0)
    model = Loop(params, BAND, 32, vctrl)
    samples = [model.step(Controls(BAND)) for _ in range(50)]
    assert max(abs(sample.error_s) for sample in samples) < 1e-18
    assert max(abs(sample.period_error_s) for sample in samples) < 1e-18
    assert model.v == pytest.approx(vctrl, abs=1e-12)


def test_fast_ring_reads_early_and_slow_ring_does_not():
    params = make_params()
    assert samplers(params, -10 * PS).early is True
    assert samplers(params, 10 * PS).early is False
    # SWAP exchanges the samplers' clock and data, so the bit comes out inverted; the logic inverts it back.
    assert samplers(params, -10 * PS, swap=True).early is False
    assert samplers(params, 10 * PS, swap=True).early is True


def test_sampler_offset_flips_with_swap_so_the_mean_cancels_it():
    params = make_params(sampler_offset_s=3 * PS, sampler_offset_swap_s=None, inwin_edges_s=None)
    # The flip point sits at -o_s with SWAP = 0 and at +o_s with SWAP = 1, where the raw bit reads slow.
    assert samplers(params, -2 * PS).early is False
    assert samplers(params, -4 * PS).early is True
    assert samplers(params, 2 * PS, swap=True).early is False
    assert samplers(params, 4 * PS, swap=True).early is True
    assert samplers(params, -2 * PS).inwin is True
    assert samplers(params, 18 * PS).inwin is False


def test_each_swap_takes_its_own_offset_and_window():
    params = make_params(sampler_offset_s=3 * PS, sampler_offset_swap_s=-5 * PS,
                         inwin_edges_s=((-20 * PS, 15 * PS), (-30 * PS, 10 * PS)))
    # SWAP = 0 flips at -3 ps, and SWAP = 1, as the logic reads it, at -5 ps, where the raw bit reads slow.
    assert samplers(params, -2 * PS).early is False
    assert samplers(params, -4 * PS).early is True
    assert samplers(params, -4 * PS, swap=True).early is True
    assert samplers(params, -6 * PS, swap=True).early is False
    assert samplers(params, 12 * PS).inwin is True
    assert samplers(params, 17 * PS).inwin is False
    assert samplers(params, 12 * PS, swap=True).inwin is False
    assert samplers(params, -25 * PS, swap=True).inwin is True
    assert samplers(params, -25 * PS).inwin is False
    with pytest.raises(ValueError, match="low under high"):
        make_params(inwin_edges_s=((10 * PS, -10 * PS), (-10 * PS, 10 * PS)))
    with pytest.raises(ValueError, match="SWAP = 0 and 1"):
        make_params(inwin_edges_s=((-10 * PS, 10 * PS),))


def test_sampler_offsets_and_window_survive_json(tmp_path):
    params = make_params(sampler_offset_s=3 * PS, sampler_offset_swap_s=-5 * PS,
                         inwin_edges_s=((-20 * PS, 15 * PS), (-30 * PS, 10 * PS)))
    params.to_json(tmp_path / "set.json")
    again = loop.Params.from_json(tmp_path / "set.json")
    assert again.sampler_offset(True) == pytest.approx(-5 * PS)
    assert again.inwin_edges(True) == (pytest.approx(-30 * PS), pytest.approx(10 * PS))


def test_early_is_invalid_while_cal_on_is_low():
    sample = samplers(make_params(), -10 * PS, cal_on=False)
    assert sample.early is None
    assert sample.inwin is True


def test_no_decision_with_the_line_off_or_the_divider_held():
    for controls in ({"line_on": False}, {"divider_on": False}):
        sample = samplers(make_params(), -10 * PS, **controls)
        assert sample.early is None and sample.inwin is False
        assert sample.period_error_s == math.inf


def test_presets_isolation_and_pump_off():
    params = make_params()
    start = Loop(params, BAND, 32, 1.0)
    assert start.copy().step(Controls(BAND, preset_mid=True)).vctrl == params.vmid_v
    assert start.copy().step(Controls(BAND, preset_fast=True)).vctrl == params.vfast_v
    isolated = start.copy().step(Controls(BAND, isolate=True))
    assert isolated.charge_c == 0
    assert isolated.vctrl == pytest.approx(1.0 + params.standby_leak_a * T_REF / params.c_total)
    # With the pump off not even TRIM reaches VCTRL.
    off = start.copy().step(Controls(BAND, trim=63, pump_on=False))
    assert off.charge_c == 0 and off.vctrl == 1.0
    with pytest.raises(ValueError, match="both"):
        Controls(BAND, preset_mid=True, preset_fast=True)


def test_trim_and_boost_reach_the_charge():
    params = make_params()
    vctrl = vctrl_at(params, 0.0)
    trimmed = Loop(params, BAND, 32, vctrl).step(Controls(BAND, trim=40))
    assert trimmed.charge_c == pytest.approx(8 * fit.TRIM_STEP * T_REF)
    fast = vctrl_at(params, -150 * PS)
    plain = Loop(params, BAND, 32, fast).step(Controls(BAND))
    boosted = Loop(params, BAND, 32, fast).step(Controls(BAND, boost_on=True))
    # DN2 adds 4·I_CP for the 130 ps past its dead zone.
    assert plain.error_s == pytest.approx(-150 * PS)
    assert boosted.charge_c - plain.charge_c == pytest.approx(-4 * fit.I_CP * 130 * PS)


def test_kick_reaches_the_ring_through_the_pole_only():
    params = make_params(r=0.0)
    vctrl = vctrl_at(params, -50 * PS)
    model = Loop(params, BAND, 32, vctrl, -50 * PS)
    sample = model.step(Controls(BAND))
    kick = params.r1_ohm * params.kick_share * sample.charge_c / T_REF
    assert sample.vctrl == pytest.approx(vctrl + sample.charge_c / params.c_total)
    assert model.v_ring == pytest.approx(vctrl + params.pole_factor * (sample.vctrl + kick - vctrl))


def test_wake_restarts_in_phase_with_the_line_offset():
    offset = 5 * PS
    params = make_params(r=0.0, wake=[(0.0, offset), (5e-9, offset), (10e-9, 0.0)])
    model = Loop(params, BAND, 32, vctrl_at(params, 0.0), 80 * PS)
    model.step(Controls(BAND, pump_on=False, line_on=False))
    first = model.step(Controls(BAND, pump_on=False))
    # The ring restarts from CLKIN, so the error before the standby is gone; it runs N·5 ps slow.
    assert first.error_s == pytest.approx(N * offset)
    later = [model.step(Controls(BAND, pump_on=False)).error_s for _ in range(6)]
    assert later[-1] == pytest.approx(0.0, abs=1e-18)


def test_without_injection_the_error_runs_on_modulo_tref():
    params = make_params()
    vctrl = vctrl_at(params, 300 * PS)
    model = Loop(params, BAND, 32, vctrl)
    errors = [model.step(Controls(BAND, inject=False, pump_on=False)).error_s for _ in range(6)]
    lower, upper = loop.capture_limits(params)
    assert all(lower <= error < upper for error in errors)
    assert errors[1] - errors[0] == pytest.approx(300 * PS)
    assert errors[5] == pytest.approx(6 * 300 * PS - T_REF)


# MISSED INJECTION

@pytest.mark.parametrize("drift_ps", [130, 300, 833, 2500, 3000])
def test_band_search_from_a_band_far_too_slow_decides_slow(drift_ps):
    params = make_params(line=linear_line(drift_ps * PS))
    model = Loop(params, BAND, 32, 1.3)
    for swap in (False, True):
        bits = [model.step(Controls(BAND, swap=swap, pump_on=False, cal_on=True, preset_mid=True)).early
                for _ in range(24)]
        # The logic inverts the bit while SWAP = 1; every decision must read slow.
        assert [bit != swap for bit in bits] == [False] * 24


def test_missed_forces_up_in_the_period_after():
    params = make_params()
    limit = params.missed_limit_s
    assert limit == pytest.approx(T_REF / N / 2 - 30 * PS)
    # An edge pending from a missed period past the upper limit comes Tref earlier on the next CLKIN, where
    # it looks fast, but MISSED holds UP on and EARLY slow.
    lower, upper = loop.capture_limits(params)
    vctrl = vctrl_at(params, 0.0)
    model = Loop(params, BAND, 32, vctrl, upper + 100 * PS)
    model.missed = True
    sample = model.step(Controls(BAND, cal_on=True))
    assert sample.error_s == pytest.approx(upper + 100 * PS - T_REF)
    assert sample.early is False
    assert sample.charge_c >= params.detector_charge(limit, False)
    assert not sample.missed


def test_a_ring_slow_past_the_capture_range_is_pulled_back_by_the_closed_loop():
    params = make_params()
    run = loop.run_lock(params, BAND, 32, vctrl_at(params, 200 * PS), 0.0, 120, boost_periods=0)
    assert np.isinf(run.period_errors_s[0])
    assert measure.lock_cycles(run.period_errors_s) is not None


# CLOSED LOOP

def test_closed_loop_from_30_ps_off_locks_monotonically_with_r_zero_and_a_small_gain():
    params = small_loop()
    run = loop.run_lock(params, BAND, 32, vctrl_at(params, -30 * PS), -30 * PS, 150, boost_periods=0)
    magnitude = np.abs(run.errors_s)
    assert np.all(np.diff(magnitude) < 0)
    assert magnitude[0] == pytest.approx(30 * PS, rel=0.05)
    assert measure.lock_cycles(run.period_errors_s) is not None
    assert np.all(np.diff(run.vctrl_v) < 0)


def test_loop_bench_start_from_vfast_locks_with_the_typed_figures():
    params = make_params()
    run = loop.run_lock(params, BAND, 32, params.vfast_v, -30 * PS, 72)
    assert measure.start_error(run.period_errors_s) > 20 * PS
    cycles = measure.lock_cycles(run.period_errors_s)
    assert cycles is not None and cycles < 40
    assert not measure.alternation_grows(run.period_errors_s[cycles:])


def test_open_loop_with_r_below_minus_one_grows_a_period_two_orbit():
    params = make_params(r=-1.2)
    vctrl = vctrl_at(params, 0.0)
    model = Loop(params, BAND, 32, vctrl, 1 * PS)
    errors = np.array([model.step(Controls(BAND, pump_on=False)).error_s for _ in range(12)])
    assert np.all(np.sign(errors[1:]) == -np.sign(errors[:-1]))
    assert np.all(np.diff(np.abs(errors)) > 0)
    assert abs(errors[-1]) == pytest.approx(1.2 ** 12 * PS)
    # The residual is held at that of 30 ps, the span over which r is measured, so the orbit saturates.
    orbit = np.array([model.step(Controls(BAND, pump_on=False)).error_s for _ in range(40)])
    assert np.abs(orbit[-10:]) == pytest.approx([1.2 * loop.RESIDUAL_SPAN_S] * 10)
    assert measure.alternation_grows(-np.concatenate([errors, orbit[:8]]))


def test_period_error_is_the_edge_definition_of_the_verification_table():
    """Output edges built from the model's own picture of a reference period, measured as the loop bench
    measures them, give the model's period error."""
    params = make_params()
    run = loop.run_lock(params, BAND, 32, vctrl_at(params, -40 * PS), -20 * PS, 12)
    errors = run.errors_s
    reference = np.arange(len(errors) + 1) * T_REF
    edges = [0.0]
    for k, error in enumerate(errors):
        own = (T_REF + error - (params.r * errors[k - 1] if k else params.r * -20 * PS)) / N
        periods = np.full(N, own)
        periods[0] += params.r * errors[k - 1] if k else params.r * -20 * PS
        periods[-1] = T_REF - periods[:-1].sum()
        edges += list(reference[k] + np.cumsum(periods))
    # The injected edge leaves the driver a little after CLKIN, past the bench's lag of a third of a period.
    delay = 110 * PS
    _, measured = measure.period_errors(np.array(edges) + delay, reference, N, T_REF / N / 3)
    assert measured == pytest.approx(run.period_errors_s, abs=1e-16)


def test_step_response_settles_and_scales_with_the_step():
    params = make_params()
    locked = loop.lock_point(params, BAND, 32)
    small = loop.step_response(params, locked, 10 * PS)
    large = loop.step_response(params, locked, 20 * PS)
    assert len(small) == 30
    assert small[0] == pytest.approx(10 * PS, rel=1e-6)
    assert large == pytest.approx(2 * small, rel=1e-6, abs=1e-18)
    assert abs(large[-1]) < 0.5 * PS


def test_agreement_takes_the_larger_share():
    model_errors = np.array([10, 5, 0, 0]) * PS
    transistors = np.array([10, 7, 0, -1]) * PS
    assert loop.agreement(model_errors, transistors, 20 * PS) == pytest.approx(0.2)
    assert loop.agreement(model_errors, transistors, 5 * PS) == pytest.approx(0.4)
    assert loop.agreement(model_errors, model_errors, 20 * PS) == 0
    with pytest.raises(ValueError, match="different"):
        loop.agreement(model_errors, transistors[:3], 20 * PS)
    with pytest.raises(ValueError, match="zero"):
        loop.agreement(model_errors, transistors, 0.0)
    with pytest.raises(ValueError, match="injected"):
        loop.agreement(model_errors, np.array([10, math.inf, 0, 0]) * PS, 20 * PS)


def test_relock_with_zero_leak_and_a_settled_line_is_immediate():
    params = make_params(standby_leak_a=0.0)
    locked = loop.lock_point(params, BAND, 32)
    assert loop.relock_cycles(params, BAND, 32, locked.v) <= 1


def test_relock_counts_grow_with_the_droop():
    params = make_params(standby_leak_a=-10e-9)
    locked = loop.lock_point(params, BAND, 32)
    # 10 nA for 10 us on 0.6 pF is 167 mV, 42 ps of period error: some periods, well inside 20.
    cycles = loop.relock_cycles(params, BAND, 32, locked.v)
    assert 2 <= cycles <= 20
    assert loop.relock_cycles(params, BAND, 32, locked.v, standby_s=1e-6) < cycles


def test_lock_point_balances_the_trim():
    params = make_params()
    locked = loop.lock_point(params, BAND, 40)
    # 8 steps of 125 nA into VCTRL are held by 1 uA·Tref/I_CP = 6.25 ps of fast error.
    assert locked.e == pytest.approx(-8 * fit.TRIM_STEP * T_REF / fit.I_CP)
    model = locked.copy()
    errors = [model.step(Controls(BAND, 40)).error_s for _ in range(20)]
    assert errors == pytest.approx([locked.e] * 20, abs=1e-16)


# LINEARISED LOOP

def test_bandwidth_of_the_hand_case():
    """K = 0.167 with r = 0 and no proportional path: about K·fref/2π = 10.6 MHz by hand, and exactly the
    first-order sampled loop's -3 dB point."""
    params = make_params(r=0.0, r1_ohm=0.0, pole_s=1e-15)
    ki, kp, a = loop.loop_gains(params, BAND, 1.3)
    assert ki == pytest.approx(250e-12 * fit.I_CP / 0.6e-12, rel=1e-6)
    assert kp == 0 and a == pytest.approx(1.0)
    bandwidth = loop.bandwidth_hz(params, BAND, 1.3)
    assert bandwidth == pytest.approx(10.6e6, rel=0.10)
    exact = math.acos((1 + (1 - ki) ** 2 - 2 * ki**2) / (2 * (1 - ki))) / (2 * math.pi * T_REF)
    assert bandwidth == pytest.approx(exact, rel=1e-6)


def test_bandwidth_of_the_typed_figures_lies_in_the_row():
    params = make_params()
    assert 6e6 <= loop.bandwidth_hz(params, BAND, 1.3) <= 15e6


def test_second_order_roots_and_the_nyquist_criterion():
    assert np.all(np.abs(loop.second_order_roots(0.167, 0.014, -0.3)) < 1)
    assert np.max(np.abs(loop.second_order_roots(0.0, 0.0, -1.2))) == pytest.approx(1.2)
    # Both roots stay inside while r - Kp - Ki/2 > -1.
    assert np.all(np.abs(loop.second_order_roots(0.2, 0.1, -0.79)) < 1)
    assert np.max(np.abs(loop.second_order_roots(0.2, 0.1, -0.81))) > 1


def test_the_pole_free_characteristic_is_the_second_order_one():
    ki, kp, r = 0.167, 0.014, -0.3
    cubic = np.sort_complex(np.roots(loop.characteristic(ki, kp, r, 1.0)))
    expected = np.sort_complex(np.append(loop.second_order_roots(ki, kp, r), 0.0))
    assert cubic == pytest.approx(expected, abs=1e-9)


def test_bandwidth_refuses_an_unstable_loop():
    with pytest.raises(ValueError, match="unstable"):
        loop.bandwidth_hz(make_params(r=-1.2), BAND, 1.3)


def test_closed_loop_matches_the_time_domain_model():
    """The linearised loop's step response from its transfer equals the model's near lock."""
    params = make_params(r=-0.3)
    locked = loop.lock_point(params, BAND, 32)
    step = 1 * PS
    periods = 40
    errors = loop.run_controls(locked, [Controls(BAND)] * periods, shift_at=0, shift_s=step).errors_s
    ki, kp, a = loop.loop_gains(params, BAND, locked.v_ring)
    # e = -d/(1 - r/z + G) with d the reference's period change, a unit impulse of size step.
    frequencies = np.arange(4096)
    z = np.exp(2j * np.pi * frequencies / 4096)
    forward = a / z * (ki + kp - kp / z)
    transfer = -(1 - (1 - a) / z) * (1 - 1 / z) / ((1 - params.r / z) * (1 - (1 - a) / z) * (1 - 1 / z) + forward)
    impulse = np.real(np.fft.ifft(transfer))[:periods] * step
    assert errors == pytest.approx(impulse, abs=0.02 * PS)


# LINE INTERPOLATION

def test_interpolation_between_line_points_follows_a_curve_not_a_chord():
    def frequency(v):
        return 2.8e9 * (1 + 0.14 * (v - 0.8) - 0.05 * (v - 0.8) ** 2)

    points = [0.8, 1.3, 1.8]
    curve = loop.LineCurve([(v, 1 / frequency(v)) for v in points])
    for v in (1.05, 1.55):
        exact = 1 / frequency(v)
        below, above = max(p for p in points if p < v), min(p for p in points if p > v)
        chord = np.interp(v, [below, above], [1 / frequency(below), 1 / frequency(above)])
        assert abs(curve.period(v) - exact) < 0.25 * abs(chord - exact)
        assert curve.period(v) == pytest.approx(exact, rel=2e-4)
    for v in points:
        assert curve.period(v) == pytest.approx(1 / frequency(v), rel=1e-12)
    step = 1e-6
    assert curve.slope(1.2) == pytest.approx((curve.period(1.2 + step) - curve.period(1.2 - step)) / (2 * step),
                                             rel=1e-4)


def test_line_refuses_a_ring_that_slows_with_vctrl():
    with pytest.raises(ValueError, match="no faster"):
        loop.LineCurve([(0.8, 1 / 3.0e9), (1.3, 1 / 3.2e9), (1.8, 1 / 3.1e9)])
