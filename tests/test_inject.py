import math

import numpy as np
import pytest

from mdllclock import inject, measure, ngspice

PS = 1e-12
T_REF = 2.5e-9
T_OUT = T_REF / 8


def ring(r, offset, kicks, edges=30):
    """Reference and output rising edges of a ring whose lead on the reference goes as x[k+1] = r x[k] + offset,
    with the reference's phase kicked by size before the given edges."""
    phase, lead, reference, output = 0.0, offset / (1 - r), [], []
    for k in range(edges):
        phase += kicks.get(k, 0.0)
        edge = 1e-9 + k * T_REF + phase
        if k in kicks:
            lead -= kicks[k]
        reference.append(edge)
        output += [edge + lead - j * T_OUT for j in range(7, 0, -1)] + [edge + lead]
        lead = r * lead + offset
    return np.array(reference), np.array(sorted(output))


# LEADS

def test_leads_of_a_known_ring():
    reference, output = ring(0.0, 3 * PS, {})
    leads = measure.ring_leads(output, reference, T_OUT)
    np.testing.assert_allclose(leads, 3 * PS, rtol=0, atol=1e-16)


def test_a_late_ring_leads_by_a_positive_time():
    reference, output = ring(0.0, -4 * PS, {})
    assert np.all(measure.ring_leads(output, reference, T_OUT) < 0)
    reference, output = ring(0.0, 4 * PS, {})
    assert np.all(measure.ring_leads(output, reference, T_OUT) > 0)


def test_a_missing_ring_edge_fails():
    reference, output = ring(0.0, 0.0, {})
    near = np.abs(output - reference[3]) < T_OUT / 2
    with pytest.raises(ValueError, match="half a period of reference edge 3"):
        measure.ring_leads(output[~near], reference, T_OUT)


def test_leads_with_garbled_edges_fail():
    reference, output = ring(0.0, 0.0, {})
    with pytest.raises(ValueError):
        measure.ring_leads(output[::-1], reference, T_OUT)
    with pytest.raises(ValueError):
        measure.ring_leads(np.array([math.nan, 1e-9]), reference, T_OUT)
    with pytest.raises(ValueError):
        measure.ring_leads(output, reference, -T_OUT)


# RESIDUAL

@pytest.mark.parametrize("r", [-0.9, -0.3, 0.25])
def test_residual_of_a_known_ring(r):
    reference, output = ring(r, 1 * PS, {10: 10 * PS, 20: -20 * PS})
    leads = measure.ring_leads(output, reference, T_OUT)
    assert measure.injection_residual(leads, 10, 10 * PS) == pytest.approx(r, abs=1e-6)
    assert measure.injection_residual(leads, 20, -20 * PS) == pytest.approx(r, abs=1e-6)


def test_residual_keeps_its_sign_whatever_the_kick():
    for size in (5 * PS, -5 * PS):
        reference, output = ring(-0.4, 0.0, {10: size})
        leads = measure.ring_leads(output, reference, T_OUT)
        assert measure.injection_residual(leads, 10, size) == pytest.approx(-0.4, abs=1e-6)
        assert measure.injection_residual(leads, 10, -size) != pytest.approx(-0.4, abs=0.1)


def test_residual_needs_a_kick_and_both_neighbours():
    reference, output = ring(-0.4, 0.0, {10: 5 * PS})
    leads = measure.ring_leads(output, reference, T_OUT)
    with pytest.raises(ValueError, match="moved the lead"):
        measure.injection_residual(leads, 5, 0.0)
    with pytest.raises(ValueError, match="before it"):
        measure.injection_residual(leads, 0, 5 * PS)
    with pytest.raises(ValueError, match="after it"):
        measure.injection_residual(leads, len(leads) - 1, 5 * PS)
    with pytest.raises(ValueError, match="finite"):
        measure.injection_residual(np.array([0.0, math.nan, 1.0]), 1, 5 * PS)


def test_largest_magnitude_keeps_the_sign_in_either_order():
    assert measure.largest_magnitude([-0.4, 0.3]) == -0.4
    assert measure.largest_magnitude([0.3, -0.4]) == -0.4
    assert measure.largest_magnitude([0.5, -0.4]) == 0.5
    assert measure.largest_magnitude([-0.4, 0.5]) == 0.5
    with pytest.raises(ValueError):
        measure.largest_magnitude([])
    with pytest.raises(ValueError):
        measure.largest_magnitude([0.1, math.nan])


def test_following_edges():
    edges = np.array([1.0, 2.0, 3.0])
    np.testing.assert_array_equal(measure.following(edges, [0.5, 2.0, 2.1]), [1.0, 2.0, 3.0])
    with pytest.raises(ValueError, match="missing"):
        measure.following(edges, [3.5])


# CLOCK SHAPE

def test_side_shape_of_a_trapezoid():
    time = np.array([0, 100, 150, 300, 350, 500]) * PS
    side = 2.5 - np.array([0.25, 0.25, 0.05, 0.05, 0.25, 0.25])
    high, low, edge = measure.side_shape(time, side, 2.5, 0.0, 500 * PS)
    assert high == pytest.approx(0.05)
    assert low == pytest.approx(0.25)
    assert edge == pytest.approx(50 * PS)


def test_side_shape_needs_a_swing_inside_the_data():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="swing"):
        measure.side_shape(time, np.full(11, 2.3), 2.5, 0.0, 1e-9)
    with pytest.raises(ValueError, match="inside"):
        measure.side_shape(time, np.sin(time * 1e10), 2.5, 0.0, 2e-9)


# KICK SCHEDULES

def test_a_short_kick_schedule_leaves_the_other_kicks_at_zero():
    params = inject.kicks(((7, 10 * PS), (9, -10 * PS)))
    assert float(params["kick1"]) == pytest.approx(10 * PS) and float(params["kick2"]) == pytest.approx(-10 * PS)
    assert float(params["tkick2"]) - float(params["tkick1"]) == pytest.approx(2 * T_REF)
    assert all(params[f"kick{index}"] == 0 for index in range(3, len(inject.KICKS) + 1))
    with pytest.raises(ValueError, match="holds"):
        inject.kicks(inject.KICKS + ((26, 5 * PS),))


def test_reference_edges_up_to_the_last_edge_of_a_run():
    time = np.arange(0, 30e-9, 1e-12)
    clkin = np.sin(2 * np.pi * 400e6 * (time - 1e-9))
    edges = inject.reference_edges({"time": time, "clkin": clkin}, stop_edge=10)
    assert len(edges) == 11 and edges[0] == pytest.approx(1e-9, abs=2e-12)
    with pytest.raises(ValueError, match="not the 27"):
        inject.reference_edges({"time": time, "clkin": clkin})


# SAMPLERS

def test_sampler_bits_read_the_sign_at_each_time():
    time = np.linspace(0, 4e-9, 401)
    value = 0.3 * np.sign(np.sin(2 * np.pi * 250e6 * time + 0.1))
    bits = measure.sampler_bits(time, value, [1e-9, 3e-9], 0.1)
    np.testing.assert_array_equal(bits, [1, 0])
    np.testing.assert_array_equal(measure.sampler_bits(time, -value, [1e-9, 3e-9], 0.1), [0, 1])


def test_an_undecided_or_missing_reading_fails():
    time = np.linspace(0, 4e-9, 401)
    with pytest.raises(ValueError, match="undecided"):
        measure.sampler_bits(time, np.full(401, 0.05), [1e-9], 0.1)
    with pytest.raises(ValueError, match="inside the data"):
        measure.sampler_bits(time, np.full(401, 0.3), [5e-9], 0.1)
    with pytest.raises(ValueError):
        measure.sampler_bits(time, np.full(400, 0.3), [1e-9], 0.1)


def test_single_change_at_the_midpoint_in_either_order():
    errors = np.array([-6, -4, -2, 0, 2, 4]) * PS
    early = np.array([1, 1, 1, 0, 0, 0])
    assert measure.single_change(errors, early) == (pytest.approx(-1 * PS), 1)
    assert measure.single_change(errors[::-1], early[::-1]) == (pytest.approx(-1 * PS), 1)
    assert measure.single_change(errors, 1 - early) == (pytest.approx(-1 * PS), 0)
    shifted = measure.single_change(errors, np.array([1, 1, 1, 1, 1, 0]))
    assert shifted == (pytest.approx(3 * PS), 1)


def test_a_bit_that_never_changes_or_changes_twice_fails():
    errors = np.array([-6, -4, -2, 0, 2, 4]) * PS
    with pytest.raises(ValueError, match="0 times"):
        measure.single_change(errors, np.zeros(6, int))
    with pytest.raises(ValueError, match="3 times"):
        measure.single_change(errors, np.array([1, 0, 1, 0, 0, 0]))
    with pytest.raises(ValueError, match="same error"):
        measure.single_change(np.array([0, 0, 2]) * PS, np.array([1, 0, 0]))
    with pytest.raises(ValueError, match="0 or 1"):
        measure.single_change(errors, np.array([1, 2, 1, 0, 0, 0]))
    with pytest.raises(ValueError, match="non-finite"):
        measure.single_change(np.array([0, math.nan, 2]) * PS, np.array([1, 0, 0]))


def test_high_interval_of_a_window_in_either_order():
    errors = np.arange(-30, 31, 5) * PS
    inwin = (np.abs(errors) < 21 * PS).astype(int)
    low, high = measure.high_interval(errors, inwin)
    assert low == pytest.approx(-22.5 * PS) and high == pytest.approx(22.5 * PS)
    assert measure.high_interval(errors[::-1], inwin[::-1]) == (pytest.approx(low), pytest.approx(high))
    skewed = (np.abs(errors - 10 * PS) < 11 * PS).astype(int)
    assert measure.high_interval(errors, skewed) == (pytest.approx(-2.5 * PS), pytest.approx(22.5 * PS))


def test_a_window_open_at_an_end_or_twice_fails():
    errors = np.arange(-30, 31, 5) * PS
    with pytest.raises(ValueError, match="end of the sweep"):
        measure.high_interval(errors, np.ones(len(errors), int))
    twice = np.zeros(len(errors), int)
    twice[[3, 4, 8, 9]] = 1
    with pytest.raises(ValueError, match="2 intervals"):
        measure.high_interval(errors, twice)


def test_phase_body_moves_the_reference_by_each_jump(tmp_path):
    path = tmp_path / "phase.cir"
    inject.phase_body(path, [10 * PS, -5 * PS], first=7)
    text = path.read_text()
    body = " ".join(line[1:] for line in text.splitlines() if line.startswith("+"))
    values = [float(token) for token in body.replace(")", " ").replace(",", " ").split()]
    times, levels = values[0::2], values[1::2]
    assert levels[-1] == pytest.approx(-5 * PS)
    # The table ends on a flat segment, because ngspice extends the last one.
    assert levels[-2] == levels[-1] and times[-1] - times[-2] > 0.9
    # The first jump takes 10 ps off the phase in the low half period before edge 7.
    middle = 1e-9 + 7 * T_REF - T_REF / 4
    assert np.interp(middle - 20 * PS, times, levels) == pytest.approx(0.0)
    assert np.interp(middle + 20 * PS, times, levels) == pytest.approx(-10 * PS)
    with pytest.raises(ValueError):
        inject.phase_body(path, [])


@pytest.mark.parametrize("sweep", [inject.FULL_SWEEP, inject.FLIPS_SWEEP])
def test_sweep_legs_cover_the_jumps(sweep):
    up, down = sweep.legs()
    jumps = sweep.jumps
    assert len(up) == len(sweep.up) and len(down) == len(sweep.down)
    assert jumps[up[0] - inject.SWEEP_FIRST_EDGE] == pytest.approx(sweep.up[0] * PS)
    assert jumps[up[-1] - inject.SWEEP_FIRST_EDGE] == pytest.approx(sweep.up[-1] * PS)
    assert jumps[down[0] - inject.SWEEP_FIRST_EDGE] == pytest.approx(sweep.down[0] * PS)
    assert jumps[down[-1] - inject.SWEEP_FIRST_EDGE] == pytest.approx(sweep.down[-1] * PS)
    assert down[-1] == sweep.stop_edge - 1
    # The up leg rises and the down leg falls, each past the other's end.
    assert np.all(np.diff(sweep.up) > 0) and np.all(np.diff(sweep.down) < 0)
    assert sweep.up[0] < sweep.down[-1] and sweep.down[0] < sweep.up[-1]


def test_flips_sweep_is_shorter_and_reads_no_inwin():
    assert inject.FLIPS_SWEEP.stop_edge == 39 and inject.FULL_SWEEP.stop_edge == 61
    assert not inject.FLIPS_SWEEP.inwin and inject.FULL_SWEEP.inwin


def test_sampler_figures_take_the_worst_of_both_swaps_in_either_order():
    first = (-3 * PS, -1 * PS, -25 * PS, 20 * PS)
    second = (2 * PS, 4 * PS, -12 * PS, 35 * PS)
    for results in ({0: first, 1: second}, {0: second, 1: first}):
        flip, inner, outer = inject.sampler_figures(results)
        assert flip == pytest.approx(4 * PS)
        assert inner == pytest.approx(14 * PS)
        assert outer == pytest.approx(33 * PS)
    with pytest.raises(ValueError, match="both"):
        inject.sampler_figures({0: first})


# START

def test_a_failed_start_runs_again_at_the_smaller_step(tmp_path, monkeypatch):
    steps = []

    def fake_run(name, text, folder):
        steps.append(text)
        if len(steps) == 1:
            (tmp_path / f"{name}.log").write_text("Error: Transient op failed, timestep too small\n")
            raise inject.SimulationError("ngspice failed")
        return "log"

    monkeypatch.setattr(ngspice, "run", fake_run)
    assert inject.started("deck", lambda step: f"start {step}", tmp_path) == "log"
    assert steps == ["start None", f"start {inject.RETRY_START_STEP}"]


def test_any_other_failure_is_not_run_again(tmp_path, monkeypatch):
    calls = []

    def fake_run(name, text, folder):
        calls.append(text)
        (tmp_path / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 4e-08\n")
        raise inject.SimulationError("ngspice failed")

    monkeypatch.setattr(ngspice, "run", fake_run)
    with pytest.raises(inject.SimulationError):
        inject.started("deck", lambda step: f"start {step}", tmp_path)
    assert calls == ["start None"]


def test_a_newton_failure_at_the_start_runs_again_too(tmp_path, monkeypatch):
    steps = []

    def fake_run(name, text, folder):
        steps.append(text)
        if len(steps) == 1:
            (tmp_path / f"{name}.log").write_text("doAnalyses: Too many iterations without convergence\n")
            raise inject.SimulationError("ngspice failed")
        return "log"

    monkeypatch.setattr(ngspice, "run", fake_run)
    assert inject.started("deck", lambda step: f"start {step}", tmp_path) == "log"
    assert steps[-1] == f"start {inject.RETRY_START_STEP}"
