import math

import pytest

from mdllclock.bench import F_TARGET, N, bands_holding, local_gain, search_band

STEP = 0.05


def rising_line(start, step):
    return lambda code: start + step * code


def test_search_ends_on_last_band_under_target():
    assert search_band(rising_line(2.05e9, 0.1e9)) == 11
    assert search_band(rising_line(2.00e9, 0.1e9)) == 12


def test_search_keeps_a_band_exactly_on_target():
    assert search_band(lambda code: F_TARGET if code == 20 else rising_line(1.2e9, 0.1e9)(code)) == 20


def test_search_ends_at_the_rails():
    assert search_band(rising_line(3.3e9, 0.05e9)) == 0
    assert search_band(rising_line(1.0e9, 0.05e9)) == 31


def test_search_follows_its_steps_past_an_odd_band():
    # A band that runs fast out of order turns the search down at its own step only
    table = {code: 2.0e9 + 0.1e9 * code for code in range(32)}
    table[12] = 3.5e9
    assert search_band(table.__getitem__) == 11
    table[8] = 3.5e9
    assert search_band(table.__getitem__) == 7


@pytest.mark.parametrize("bad", [math.nan, math.inf, 0.0, -3e9])
def test_search_rejects_a_missing_frequency(bad):
    with pytest.raises(ValueError, match="no frequency"):
        search_band(lambda code: bad if code == 16 else 3e9)


def period_line(gain_s_per_v, centre=1.3, period=1 / F_TARGET):
    """Frequency of a ring whose N periods fall by gain_s_per_v per volt of VCTRL."""
    return lambda vctrl: 1 / (period - gain_s_per_v / N * (vctrl - centre))


@pytest.mark.parametrize("gain", [225e-12, 250e-12, 349e-12])
@pytest.mark.parametrize("vctrl", [0.8, 1.8])
def test_local_gain_known_answer(gain, vctrl):
    frequency = period_line(gain)
    assert local_gain(frequency(vctrl - STEP), frequency(vctrl + STEP), STEP) == pytest.approx(gain, rel=1e-9)


def test_local_gain_step_is_half_the_span():
    frequency = period_line(250e-12)
    assert local_gain(frequency(1.75), frequency(1.85), STEP) == pytest.approx(250e-12, rel=1e-9)
    assert local_gain(frequency(1.70), frequency(1.90), 2 * STEP) == pytest.approx(250e-12, rel=1e-9)


def test_local_gain_swapped_points_fail():
    frequency = period_line(250e-12)
    with pytest.raises(ValueError, match="no faster"):
        local_gain(frequency(1.85), frequency(1.75), STEP)
    with pytest.raises(ValueError, match="no faster"):
        local_gain(3.2e9, 3.2e9, STEP)


@pytest.mark.parametrize("below, above, step", [
    (math.nan, 3.2e9, STEP), (3.1e9, math.inf, STEP), (0.0, 3.2e9, STEP), (3.1e9, -3.2e9, STEP),
    (3.1e9, 3.2e9, 0.0), (3.1e9, 3.2e9, -STEP)])
def test_local_gain_garbled_input_fails(below, above, step):
    with pytest.raises(ValueError, match="positive and finite"):
        local_gain(below, above, step)


def test_bands_holding_a_frequency():
    f_min = [2.0e9, 2.1e9, 2.2e9]
    f_max = [2.3e9, 2.4e9, 2.5e9]
    assert bands_holding(f_min, f_max, 2.25e9) == [0, 1, 2]
    assert bands_holding(f_min, f_max, 2.4e9) == [1, 2]
    assert bands_holding(f_min, f_max, 1.9e9) == []
    assert bands_holding(f_max, f_min, 2.25e9) == []


@pytest.mark.parametrize("f_min, f_max", [([2.0e9, math.nan], [2.3e9, 2.4e9]), ([2.0e9], [2.3e9, 2.4e9])])
def test_bands_holding_garbled_limits_fail(f_min, f_max):
    with pytest.raises(ValueError, match="finite and paired"):
        bands_holding(f_min, f_max, 2.2e9)
