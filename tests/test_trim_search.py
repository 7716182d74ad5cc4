import math

import numpy as np
import pytest

from mdllclock import bench, inject, measure

PS = 1e-12
T_REF = bench.T_REF
T_OUT = T_REF / bench.N


def line(slope, zero, codes=(0, 62)):
    """Lock leads at the given codes on a straight line through zero lead at code ``zero``."""
    return {code: slope * (code - zero) for code in codes}


# SEARCH ON A STRAIGHT LEAD LINE

def test_search_ends_on_the_mean_of_both_passes():
    found = bench.trim_search(line(-0.46 * PS, 31), {0: -5 * PS, 1: -3 * PS})
    # SWAP = 0: fast from TRIM 42 (-5.06 ps) up, slow at 40; SWAP = 1: fast from 38 up, slow at 36
    assert (found.first, found.second, found.rail) == (20, 18, False)
    assert found.code == 39


def test_twice_the_lead_slope_ends_on_another_code():
    flips = {0: -6 * PS, 1: -6 * PS}
    assert bench.trim_search(line(-0.46 * PS, 20), flips).code == 33
    assert bench.trim_search(line(-0.92 * PS, 20), flips).code == 27


def test_any_two_codes_of_one_line_give_the_same_search():
    flips = {0: -5 * PS, 1: -3 * PS}
    for codes in ((13, 29), (29, 13), (48, 32), (0, 62)):
        assert bench.trim_search(line(-0.46 * PS, 31, codes), flips).code == 39


def test_unequal_flips_in_both_orders():
    leads = line(-0.5 * PS, 31)
    straight = bench.trim_search(leads, {0: -10 * PS, 1: 10 * PS})
    swapped = bench.trim_search(leads, {0: 10 * PS, 1: -10 * PS})
    assert (straight.first, straight.second, straight.code) == (25, 5, 31)
    assert (swapped.first, swapped.second, swapped.code) == (5, 25, 31)


def test_the_pass_that_rails_first_ends_the_search():
    leads = line(-0.5 * PS, 31)
    assert bench.trim_search(leads, {0: 100 * PS, 1: -100 * PS}) == (0, 0, None, True)
    assert bench.trim_search(leads, {0: -100 * PS, 1: 100 * PS}) == (62, 31, None, True)
    assert bench.trim_search(leads, {0: -10 * PS, 1: 100 * PS}) == (0, 25, 0, True)
    assert bench.trim_search(leads, {0: -10 * PS, 1: -100 * PS}) == (62, 25, 31, True)


def test_a_falling_lead_rails_only_outside_the_codes():
    flips = {0: 0.0, 1: 0.0}
    assert bench.trim_search(line(-0.46 * PS, 80), flips).code == 62
    assert bench.trim_search(line(-0.46 * PS, -20), flips).code == 0
    assert bench.trim_search(line(-0.46 * PS, 2.5), flips) == (3, 1, 1, False)
    # Fast at TRIM 2 asks for a code under 0, so no pass stands for TRIM 1.
    assert bench.trim_search(line(-0.46 * PS, 1.5), flips) == (0, 0, None, True)


def test_a_rising_lead_runs_to_a_rail_from_the_first_step():
    leads = line(0.46 * PS, 32)
    assert bench.trim_search(leads, {0: -1 * PS, 1: -1 * PS}) == (62, 31, None, True)
    assert bench.trim_search(leads, {0: 1 * PS, 1: 1 * PS}) == (0, 0, None, True)


def test_a_third_code_bends_the_lead_line():
    flips = {0: -9 * PS, 1: -9 * PS}
    assert bench.trim_search({16: 5 * PS, 48: -20 * PS}, flips).code == 33
    assert bench.trim_search({16: 5 * PS, 32: 0.0, 48: -20 * PS}, flips).code == 39


def test_garbled_search_inputs_fail():
    flips = {0: -5 * PS, 1: -3 * PS}
    for leads in ({31: 0.0}, {}, {0: 1 * PS, 62: math.nan}, {0: 1 * PS, 64: 0.0}, {-1: 1 * PS, 62: 0.0},
                  {2.5: 1 * PS, 62: 0.0}, {0: 1 * PS, 62: 1 * PS}):
        with pytest.raises(ValueError):
            bench.trim_search(leads, flips)
    leads = line(-0.46 * PS, 31)
    for bad in ({0: -5 * PS}, {0: -5 * PS, 1: math.nan}, {0: -5 * PS, 2: -3 * PS}, {0: math.inf, 1: 0.0}):
        with pytest.raises(ValueError):
            bench.trim_search(leads, bad)


def test_second_code():
    assert [bench.second_code(code) for code in (0, 13, 40, 41, 63)] == [16, 29, 56, 25, 47]
    for bad in (64, -1, 2.5):
        with pytest.raises(ValueError):
            bench.second_code(bad)


# FLIPS FROM THE SAMPLER SWEEP

def test_flips_are_the_mean_of_up_and_down_at_each_swap():
    flips = inject.logic_flips({1: (1.5 * PS, 1.1 * PS, -12 * PS, 10 * PS),
                                0: (-4.1 * PS, -7.3 * PS, -21 * PS, 14 * PS)})
    assert flips[0] == pytest.approx(-5.7 * PS)
    assert flips[1] == pytest.approx(1.3 * PS)


def test_flips_take_a_flips_only_sweep_without_inwin():
    flips = inject.logic_flips({0: (2.0 * PS, -1.0 * PS, math.nan, math.nan),
                                1: (-3.0 * PS, -6.0 * PS, math.nan, math.nan)})
    assert flips == {0: pytest.approx(0.5 * PS), 1: pytest.approx(-4.5 * PS)}


def test_missing_or_garbled_sweeps_give_no_flips():
    good = (-4 * PS, -7 * PS, -21 * PS, 14 * PS)
    for results in ({0: good}, {0: good, 1: None}, {0: good, 1: (math.nan, 0.0, 0.0, 0.0)},
                    {0: good, 1: (0.0, math.inf, math.nan, math.nan)},
                    {0: good, 1: good[:2]}, {0: good, 2: good}):
        with pytest.raises(ValueError):
            inject.logic_flips(results)


# LOCK LEAD

def clock(times, rises, falls, edge=20e-12, swing=0.3):
    """A differential clock with straight edges, high from each rise to the fall after it."""
    corners, levels = [0.0], [-swing]
    for rise, fall in zip(rises, falls):
        corners += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        levels += [-swing, swing, swing, -swing]
    return np.interp(times, corners, levels)


def loop_clocks(lead_at, stop=120e-9):
    """CLKIN with a 44 % duty cycle and CLKOUT at N times its rate, whose every rising edge leads CLKIN's
    last rising edge by a whole number of output periods plus lead_at(that edge)."""
    times = np.arange(0.0, stop, 1e-12)
    clkin_rises = bench.FIRST_EDGE + T_REF * np.arange(int((stop - bench.FIRST_EDGE) / T_REF))
    out_rises = np.array([edge + lead_at(edge) + j * T_OUT for edge in clkin_rises for j in range(bench.N)])
    out_rises = out_rises[out_rises < stop - T_OUT]
    return {"time": times, "clkin": clock(times, clkin_rises, clkin_rises + 0.44 * T_REF),
            "clkout": clock(times, out_rises, out_rises + 0.4 * T_OUT)}


def held_lead(lead):
    """A lead of 30 ps while boost_on is high, ``lead`` from its fall to the phase step, -20 ps after it."""
    boost_ends = bench.CLOSE + bench.BOOST_CYCLES * T_REF
    return lambda edge: 30 * PS if edge < boost_ends else (lead if edge < bench.STEP else -20 * PS)


def test_lock_lead_of_known_clocks():
    for lead in (3 * PS, -7 * PS):
        leads = bench.lock_leads(loop_clocks(held_lead(lead)), bench.STEP)
        assert len(leads) == 26
        np.testing.assert_allclose(leads, lead, rtol=0, atol=0.01 * PS)


def test_lock_lead_of_a_short_loop_ends_at_its_stop():
    data = loop_clocks(held_lead(-4 * PS))
    assert bench.lock_lead(data, bench.SHORT_STOP, 13) == pytest.approx(-4 * PS, abs=0.01 * PS)
    assert len(bench.lock_leads(data, bench.SHORT_STOP)) == bench.SHORT_HELD + 1


def test_lock_lead_with_the_clocks_swapped_fails():
    data = loop_clocks(held_lead(3 * PS))
    swapped = data | {"clkin": data["clkout"], "clkout": data["clkin"]}
    with pytest.raises(ValueError, match="half a period"):
        bench.lock_leads(swapped, bench.STEP)


def test_lock_lead_takes_rising_edges_only():
    data = loop_clocks(held_lead(3 * PS))
    inverted = data | {"clkout": -data["clkout"]}
    assert np.all(np.abs(bench.lock_leads(inverted, bench.STEP) - 3 * PS) > 100 * PS)
    inverted = data | {"clkin": -data["clkin"]}
    assert np.all(np.abs(bench.lock_leads(inverted, bench.STEP) - 3 * PS) > 100 * PS)


def test_lock_lead_without_edges_or_with_garbled_data_fails():
    data = loop_clocks(held_lead(3 * PS), stop=40e-9)
    with pytest.raises(ValueError, match="fewer than 4"):
        bench.lock_leads(data, bench.STEP)
    data = loop_clocks(held_lead(3 * PS))
    broken = data | {"clkout": np.where(data["time"] > 60e-9, math.nan, data["clkout"])}
    with pytest.raises(ValueError):
        bench.lock_leads(broken, bench.STEP)
    with pytest.raises(ValueError):
        measure.port_leads(data["time"], data["clkout"], data["clkin"], 80e-9, 50e-9, T_OUT)
    with pytest.raises(ValueError):
        measure.port_leads(data["time"][::-1], data["clkout"], data["clkin"], 50e-9, 80e-9, T_OUT)


# JUDGEMENT AT THE SEARCH'S CODE

def searched(monkeypatch, capsys, lead_at_code, runs=None):
    """searched_loop's output with a short loop whose errors are 0.5 ps and whose lead is given."""
    made = []

    def fake_run(corner, band, code, **options):
        made.append(code)
        return {"code": code}

    monkeypatch.setattr(bench, "loop_run", fake_run)
    monkeypatch.setattr(bench, "short_figures", lambda data, code: (np.full(10, 0.5 * PS), lead_at_code))
    leads = line(-0.46 * PS, 31, (13, 29))
    bench.searched_loop(None, 13, {0: -5 * PS, 1: -3 * PS}, leads, runs or {})
    return capsys.readouterr().out, made


def test_period_error_at_the_searched_code(monkeypatch, capsys):
    out, made = searched(monkeypatch, capsys, -0.46 * PS * (39 - 31))
    assert made == [39]
    lines = out.splitlines()
    for row in ("trim_search = 39", "period_error_ps = 0.5", "trim_period_error_ps = 0.5", "spur_dbc = -55.92"):
        assert row in lines


def test_a_run_at_the_searched_code_is_taken_again(monkeypatch, capsys):
    out, made = searched(monkeypatch, capsys, -0.46 * PS * (39 - 31), runs={39: {"code": 39}})
    assert made == []
    assert "trim_period_error_ps = 0.5" in out.splitlines()


def test_a_lead_that_moves_the_search_leaves_the_rows_unmeasured(monkeypatch, capsys):
    out, _ = searched(monkeypatch, capsys, -10 * PS)
    assert "trim_search = 39" in out.splitlines()
    lines = out.splitlines()
    for name in bench.TRIM_ROWS:
        assert any(line.startswith(f"{name} not measured: with the lock lead at TRIM 39") for line in lines)
        assert not any(line.startswith(f"{name} = ") for line in lines)


def test_no_flips_or_one_lead_leave_every_row_unmeasured(capsys):
    bench.searched_loop(None, 13, None, line(-0.46 * PS, 31, (13, 29)), {})
    bench.searched_loop(None, 13, {0: -5 * PS, 1: -3 * PS}, {13: 1 * PS}, {})
    lines = capsys.readouterr().out.splitlines()
    for name in ("trim_search", *bench.TRIM_ROWS):
        assert sum(line.startswith(f"{name} not measured") for line in lines) == 2


def with_output(data, error_at):
    """The loop's data with a driver output whose injected falling edge comes 150 ps after each CLKIN edge and
    whose last output period in each reference period runs error_at(that edge) longer than the others."""
    edges = bench.FIRST_EDGE + T_REF * np.arange(int((data["time"][-1] - bench.FIRST_EDGE) / T_REF))
    injected = edges + 150 * PS
    falls, rises = [], []
    for start, end in zip(injected[:-1], injected[1:]):
        period = (end - start - error_at(end)) / bench.N
        cycle = [start + j * period for j in range(1, bench.N)] + [end]
        falls += cycle
        rises += [fall - period / 2 for fall in cycle]
    return data | {"out": clock(data["time"], rises, falls)}


def test_short_loop_figures_of_known_clocks():
    lock = bench.FIRST_EDGE + 12 * T_REF
    data = with_output(loop_clocks(held_lead(-4 * PS)),
                       lambda edge: 20 * PS if edge < lock else (1 * PS if edge < bench.SHORT_STOP else 3 * PS))
    errors, lead = bench.short_figures(data, 29)
    assert len(errors) == bench.SHORT_HELD + 1
    np.testing.assert_allclose(errors, 1 * PS, rtol=0, atol=0.02 * PS)
    assert measure.locked_period_error(errors) == pytest.approx(1 * PS, abs=0.02 * PS)
    assert lead == pytest.approx(-4 * PS, abs=0.01 * PS)


def test_a_short_loop_held_outside_5_ps_gives_its_error(capsys):
    data = with_output(loop_clocks(held_lead(-4 * PS)), lambda edge: 6 * PS)
    errors, _ = bench.short_figures(data, 29)
    assert measure.locked_period_error(errors) == pytest.approx(6 * PS, abs=0.02 * PS)
    assert "ends outside the 5 ps lock window" in capsys.readouterr().out


def test_a_short_loop_too_short_after_boost_fails():
    data = with_output(loop_clocks(held_lead(-4 * PS)), lambda edge: 1 * PS)
    keep = data["time"] <= bench.CLOSE + (bench.BOOST_CYCLES + 5) * T_REF
    with pytest.raises(ValueError):
        bench.short_figures({name: values[keep] for name, values in data.items()}, 29)


def test_a_loop_outside_5_ps_at_the_searched_code_gives_its_period_error(capsys):
    data = with_output(loop_clocks(held_lead(-0.46 * PS * (39 - 31))), lambda edge: 6 * PS)
    bench.searched_loop(None, 13, {0: -5 * PS, 1: -3 * PS}, line(-0.46 * PS, 31, (13, 29)), {39: data})
    lines = capsys.readouterr().out.splitlines()
    assert "trim_search = 39" in lines
    assert "trim_period_error_ps = 6" in lines and "period_error_ps = 6" in lines and "spur_dbc = -34.33" in lines
