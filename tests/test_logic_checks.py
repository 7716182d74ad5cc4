import math

import pytest

from mdllclock.logic_checks import (OUTPUTS, Cycle, lock_earned, mean_error, rises, sequence_violations, settled_lock,
                                    states_visited)

BASE = {name: 0 for name in OUTPUTS} | {"band": 16, "trim": 32, "isolate": 1}
AWAKE = 1 << 5


def status(state, awake=True, lock=False):
    return (state << 2) | (AWAKE if awake else 0) | int(lock)


def cycle(status_byte=0, injected=False, errors=(), rst_n=1, **outputs):
    return Cycle(BASE | outputs, status_byte, injected=injected, period_errors_s=tuple(errors), pins={"rst_n": rst_n})


def power_up(pump_after_isolate=4, injected=True):
    """Divider, line, isolate low, inject, then the pump pump_after_isolate cycles after isolate fell."""
    trace = [cycle(), cycle(divider_on=1), cycle(divider_on=1, line_on=1)]
    on = {"divider_on": 1, "line_on": 1, "isolate": 0}
    trace.append(cycle(**on))
    for index in range(1, pump_after_isolate):
        trace.append(cycle(inject=1, injected=injected, **on))
    trace.append(cycle(inject=1, pump_on=1, injected=injected, **on))
    return trace


def rules(trace):
    return {text.split(" at cycle")[0] for text in sequence_violations(trace)}


# SEQUENCE RULES

def test_clean_power_up_has_no_violation():
    assert sequence_violations(power_up()) == []


def test_isolate_lead_of_three_cycles_passes_and_two_fails():
    assert sequence_violations(power_up(pump_after_isolate=3)) == []
    assert sequence_violations(power_up(pump_after_isolate=2)) == [
        "pump_on or a preset rose less than 3 cycles after isolate fell at cycle 5"]


def test_pump_before_an_injected_edge_fails():
    assert rules(power_up(injected=False)) == {"pump_on rose before an injected edge had passed"}


def test_line_before_divider_fails_in_either_form():
    trace = [cycle(), cycle(line_on=1), cycle(line_on=1, divider_on=1)]
    assert rules(trace) == {"line_on or pump_on high with divider_on low",
                            "line_on rose without divider_on high the cycle before"}
    # Divider and line on the same edge: divider_on is never low under line_on, but not a cycle ahead.
    assert rules([cycle(), cycle(line_on=1, divider_on=1)]) == {
        "line_on rose without divider_on high the cycle before"}


def test_power_down_order():
    on = {"divider_on": 1, "line_on": 1, "isolate": 0}
    good = [cycle(), cycle(divider_on=1), cycle(**on), cycle(divider_on=1, line_on=1), cycle(divider_on=1), cycle()]
    assert sequence_violations(good) == []
    line_first = [cycle(), cycle(divider_on=1), cycle(**on), cycle(divider_on=1, isolate=0), cycle()]
    assert rules(line_first) == {"line_on fell before the pump was off and the filter isolated"}
    divider_first = [cycle(), cycle(divider_on=1), cycle(divider_on=1, line_on=1), cycle(line_on=1)]
    assert rules(divider_first) == {"divider_on fell before line_on", "line_on or pump_on high with divider_on low"}
    # An asynchronous reset drops them together.
    assert sequence_violations([cycle(), cycle(divider_on=1), cycle(**on), cycle(rst_n=0)]) == []


def test_cal_on_low_in_a_search_fails_only_when_awake():
    searching = [cycle(status(1)), cycle(status(1), cal_on=1), cycle(status(4))]
    assert sequence_violations(searching) == ["cal_on low during a search at cycle 0",
                                              "cal_on low during a search at cycle 2"]
    assert sequence_violations([cycle(status(1, awake=False))]) == []


def test_presets_unknowns_and_lock_rules():
    joined = [cycle(isolate=0)] * 3
    assert rules(joined + [cycle(preset_mid=1, preset_fast=1, isolate=0)]) == {"both presets high"}
    assert sequence_violations(joined + [cycle(preset_mid=1, isolate=0), cycle(preset_fast=1, isolate=0)]) == []
    assert rules([cycle(preset_mid=1)]) == {"pump_on or a preset high while isolated",
                                            "pump_on or a preset rose less than 3 cycles after isolate fell"}
    unknown = cycle()
    unknown.unknown = ("band",)
    assert rules([unknown]) == {"an output is X or Z"}
    boosted = acquiring([0] + [1] * 16, lock_at=16)
    boosted[-1].outputs["boost_on"] = 1
    assert rules(boosted) == {"cal_on or boost_on high in lock"}
    disagreeing = acquiring([0] + [1] * 16, lock_at=16)
    disagreeing[-1].status &= ~1
    assert rules(disagreeing) == {"STATUS disagrees with the lock or fail pin"}
    disagreeing[-1].status_read = False
    assert rules(disagreeing) == set()


def test_long_breaches_are_shortened():
    trace = [cycle(line_on=1) for _ in range(10)]
    found = [text for text in sequence_violations(trace) if text.startswith("line_on or pump_on")]
    assert found[-1] == "line_on or pump_on high with divider_on low: 7 more cycles"
    assert len(found) == 4


# OUTCOMES

def locked_trace(errors_ps, lock_from):
    return [cycle(status(6 if index >= lock_from else 5, lock=index >= lock_from), lock=int(index >= lock_from),
                  isolate=0, errors=[error * 1e-12] * 4) for index, error in enumerate(errors_ps)]


def test_settled_lock_is_the_first_lock_with_errors_held():
    trace = locked_trace([30, 10, 4, 3, 2, 1, 0, 0, 0, 0], lock_from=3)
    assert settled_lock(trace, 0, hold=5) == 3
    assert settled_lock(trace, 4, hold=5) == 4
    trace = locked_trace([30, 10, 4, 3, 6, 1, 0, 0, 0, 0, 0], lock_from=3)
    assert settled_lock(trace, 0, hold=5) == 5
    trace = locked_trace([0, 0, -6, 0, 0, 0], lock_from=0)
    assert settled_lock(trace, 0, hold=5) is None


def test_settled_lock_refuses_periods_with_no_injected_edge():
    trace = locked_trace([0, 0, 0, 0, 0, 0], lock_from=0)
    trace[1].period_errors_s = (0.0, math.inf, 0.0, 0.0)
    assert settled_lock(trace, 0, hold=3) == 2
    trace[4].period_errors_s = (0.0, 0.0, 0.0, math.nan)
    assert settled_lock(trace, 0, hold=3) is None


def test_mean_error_is_the_mean_of_the_last_cycles():
    trace = locked_trace([9, 9, 1, 2, 3], lock_from=0)
    assert mean_error(trace, cycles=3) == pytest.approx(2e-12)
    trace[-1].period_errors_s = (math.inf,) * 4
    with pytest.raises(ValueError, match="no injected edge"):
        mean_error(trace, cycles=3)
    with pytest.raises(ValueError):
        mean_error([], cycles=3)


def test_states_and_rises():
    trace = [cycle(status(state)) for state in (0, 1, 1, 2, 3, 3, 1)]
    assert states_visited(trace) == ["idle", "band_search", "close", "settle", "band_search"]
    assert states_visited(trace, 2, 5) == ["band_search", "close", "settle"]
    trace = [cycle(pump_on=value) for value in (1, 0, 1, 1, 0, 1)]
    assert rises(trace, "pump_on") == [0, 2, 5]


def acquiring(samples, lock_at):
    """Acquire from cycle 0, INWIN as given at each edge, lock high from lock_at on."""
    return [Cycle(BASE | {"isolate": 0, "lock": int(index >= lock_at)},
                  status(6 if index >= lock_at else 5, lock=index >= lock_at), inwin_in=bool(sample))
            for index, sample in enumerate(samples)]


def test_lock_needs_sixteen_samples_in_window_while_acquiring():
    assert lock_earned(acquiring([0] + [1] * 16, lock_at=16), 16)
    assert sequence_violations(acquiring([0] + [1] * 16 + [1], lock_at=16)) == []
    assert not lock_earned(acquiring([0] + [1] * 15, lock_at=15), 15)
    gap = acquiring([0] + [1] * 8 + [0] + [1] * 7, lock_at=16)
    assert not lock_earned(gap, 16)
    assert rules(gap) == {"lock rose without 16 samples in a row with INWIN high while acquiring"}
    asleep = acquiring([0] + [1] * 16, lock_at=16)
    asleep[5].status &= ~AWAKE
    assert not lock_earned(asleep, 16)
    unknown = acquiring([0] + [1] * 16, lock_at=16)
    unknown[9].inwin_in = None
    assert not lock_earned(unknown, 16)
