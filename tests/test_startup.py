import numpy as np
import pytest

from mdllclock.startup import settle_time

NS = 1e-9


def exponential(tau, after=100 * NS, stop=1000 * NS, final=100e-6, start=0.0):
    time = np.linspace(0, stop, 10001)
    value = np.where(time < after, start, final + (start - final) * np.exp(-(time - after) / tau))
    return time, value


def test_exponential_settles_in_its_known_time():
    time, value = exponential(20 * NS)
    # 1 % of the step is left after tau·ln(100)
    assert settle_time(time, value, 100e-6, 0.01, 100 * NS) == pytest.approx(20 * NS * np.log(100), abs=0.2 * NS)


def test_band_and_start_move_the_figure():
    time, value = exponential(20 * NS)
    assert settle_time(time, value, 100e-6, 0.02, 100 * NS) == pytest.approx(20 * NS * np.log(50), abs=0.2 * NS)
    assert settle_time(time, value, 100e-6, 0.01, 150 * NS) == pytest.approx(20 * NS * np.log(100) - 50 * NS,
                                                                           abs=0.2 * NS)


def test_overshoot_from_above_counts_too():
    time, value = exponential(20 * NS, start=300e-6)
    assert settle_time(time, value, 100e-6, 0.01, 100 * NS) == pytest.approx(20 * NS * np.log(200), abs=0.2 * NS)


def test_settled_before_the_start_gives_zero():
    time, value = exponential(5 * NS, after=0.0)
    assert settle_time(time, value, 100e-6, 0.01, 200 * NS) == 0.0


def test_negative_final_value_is_handled_by_ratio():
    time, value = exponential(20 * NS, final=-1.0)
    assert settle_time(time, value, -1.0, 0.01, 100 * NS) == pytest.approx(20 * NS * np.log(100), abs=0.2 * NS)


def test_unsettled_or_uncovered_waveform_fails():
    time, value = exponential(2000 * NS)
    with pytest.raises(ValueError, match="outside the band"):
        settle_time(time, value, 100e-6, 0.01, 100 * NS)
    time, value = exponential(20 * NS)
    with pytest.raises(ValueError, match="do not cover"):
        settle_time(time, value, 100e-6, 0.01, 2000 * NS)
    with pytest.raises(ValueError, match="non-zero"):
        settle_time(time, value, 0.0, 0.01, 100 * NS)
    with pytest.raises(ValueError, match="non-zero"):
        settle_time(time, value, float("nan"), 0.01, 100 * NS)
