import threading

import numpy as np
import pytest

from mdllclock import agreement, bench
from mdllclock.bench import T_REF
from mdllclock.ngspice import SimulationError
from model import fit, loop

PS = 1e-12
BAND, TRIM = 13, 32


@pytest.fixture
def params():
    return loop.Params.from_json("model/typical.json")


# STATE BEFORE THE STEP

def test_detector_error_undoes_the_residual_share(params):
    # A steady e of -1 ps gives p = -e - r·e/(N - 1) = +0.929 ps at r = -0.5.
    held = np.full(10, 1 * PS - 0.5 * PS / 7)
    assert agreement.detector_error(params, held) == pytest.approx(-1 * PS, abs=1e-4 * PS)
    assert agreement.detector_error(params, -held) == pytest.approx(1 * PS, abs=1e-4 * PS)


@pytest.mark.parametrize("held", [[], [1 * PS, np.inf], [np.nan]])
def test_detector_error_needs_finite_held_periods(params, held):
    with pytest.raises(ValueError, match="finite"):
        agreement.detector_error(params, held)


def test_model_start_holds_the_transistors_error_steady(params):
    state, shift = agreement.model_start(params, BAND, TRIM, -0.4 * PS, 1.52, 1.51)
    assert state.e == -0.4 * PS and state.v - state.v_ring == pytest.approx(0.01)
    period = params.ring_period(BAND, state.v_ring)
    assert period == pytest.approx((T_REF - 0.4 * PS + 0.5 * -0.4 * PS) / 8, abs=1e-17)
    assert shift == pytest.approx(params.curve(BAND).vctrl_for(period) - 1.51, abs=1e-9)
    # Near the model's own lock point the error moves little in the first period.
    other, _ = agreement.model_start(params, BAND, TRIM, -0.4 * PS, 1.51, 1.51)
    errors = loop.run_controls(other, [loop.Controls(BAND, TRIM)]).errors_s
    assert errors[0] == pytest.approx(-0.4 * PS, abs=0.05 * PS)


# FIGURE

def known_response(monkeypatch, model_ps):
    monkeypatch.setattr(loop, "step_response", lambda *args: np.array(model_ps) * PS)


@pytest.mark.parametrize("peak_ps, expected", [(10, 0.4), (40, 0.2)])
def test_agreement_takes_the_larger_share(monkeypatch, params, peak_ps, expected):
    model = [peak_ps, -5] + [0] * 28
    known_response(monkeypatch, model)
    for sign in (1, -1):
        transistors = (np.array(model) + sign * np.array([0, 4, 1] + [0] * 27)) * PS
        share, of_step, of_peak, _ = agreement.step_agreement(params, None, transistors, 20 * PS)
        assert share == pytest.approx(expected)
        assert (of_step, of_peak) == (pytest.approx(0.2), pytest.approx(4 / peak_ps))


def test_agreement_takes_the_worst_period_in_either_order(monkeypatch, params):
    model = [20, -10] + [0] * 28
    known_response(monkeypatch, model)
    for late in ((1, 3), (3, 1)):
        transistors = np.array(model, dtype=float)
        transistors[5], transistors[20] = late
        share, *_ = agreement.step_agreement(params, None, transistors * PS, 20 * PS)
        assert share == pytest.approx(0.15)


def test_agreement_needs_30_whole_periods(monkeypatch, params):
    known_response(monkeypatch, [20] + [0] * 29)
    with pytest.raises(ValueError, match="29 periods"):
        agreement.step_agreement(params, None, np.zeros(29), 20 * PS)
    transistors = np.zeros(30)
    transistors[3] = np.inf
    with pytest.raises(ValueError, match="injected edge"):
        agreement.step_agreement(params, None, transistors, 20 * PS)


def closed_loop(params, response_sign=1):
    """A closed loop's waveforms and period errors, held at -0.4 ps for 41 periods, then the model's own
    response to the step from the same state."""
    times = bench.FIRST_EDGE + T_REF * (4 + np.arange(1, 72))
    data = {"time": np.array([0.0, 200e-9]), "vctrl": np.full(2, 1.52), "vfine": np.full(2, 1.51)}
    held = np.full(41, 0.4 * PS - 0.5 * 0.4 * PS / 7)
    error = agreement.detector_error(params, held)
    state, _ = agreement.model_start(params, BAND, TRIM, error, 1.52, 1.51)
    response = loop.step_response(params, state, bench.STEP_SIZE, 30)
    return data, times, np.concatenate((held, response_sign * response))


def test_the_model_agrees_with_its_own_response_and_not_with_a_reversed_one(params, capsys):
    data, times, errors = closed_loop(params)
    assert times[40] < bench.STEP < times[41]
    assert agreement.loop_agreement(params, BAND, TRIM, data, times, errors, bench.STEP) == pytest.approx(0, abs=1e-6)
    printed = capsys.readouterr().out
    assert "period 29 from the step" in printed and "of the model's peak" in printed
    assert "without the step: period error" in printed
    data, times, errors = closed_loop(params, -1)
    assert agreement.loop_agreement(params, BAND, TRIM, data, times, errors, bench.STEP) > 100


def test_no_figure_without_a_model_or_a_held_lock(params):
    data, times, errors = closed_loop(params)
    with pytest.raises(ValueError, match="not fitted"):
        agreement.loop_agreement(None, BAND, TRIM, data, times, errors, bench.STEP)
    with pytest.raises(ValueError, match="only 5 periods"):
        agreement.loop_agreement(params, BAND, TRIM, data, times[36:], errors[36:], bench.STEP)
    del data["vfine"]
    with pytest.raises(KeyError):
        agreement.loop_agreement(params, BAND, TRIM, data, times, errors, bench.STEP)


# MODEL FROM THE BENCH'S OWN BLOCK RUNS

class Corner:
    def __init__(self, folder):
        self.name, self.vdd, self.folder = "tt_27C", 1.2, folder


def test_model_params_fit_from_the_locked_band_alone(tmp_path, monkeypatch):
    from tests.test_model_fit import frequency

    swept, handed = [], []
    monkeypatch.setattr(agreement, "line_sweep", lambda corner, points, name: swept.extend(points) or {
        point: (frequency(*point), 0.0) for point in points})

    def runs(corner, line, band):
        handed.append(line)
        pd, trim, wake, scalars = fit.typed_tables()
        fit.write_pd_transfer(corner.folder / fit.PD_TRANSFER, *pd)
        fit.write_trim(corner.folder / fit.TRIM, trim)
        fit.write_wake(corner.folder / fit.WAKE, np.array([0.0]), np.array([0.0]))
        fit.write_scalars(corner.folder / fit.SCALARS, scalars)
        return fit.params_from_run(corner.folder)

    monkeypatch.setattr(agreement.blockruns, "model_runs", runs)
    params = agreement.model_params(Corner(tmp_path), 22)
    assert sorted(swept) == [(22, v) for v in (0.75, 0.8, 0.85, 1.3, 1.75, 1.8, 1.85)]
    assert set(handed[0]) == set(swept)
    assert list(params.line) == [22] and len(params.line[22]) == 7
    assert (tmp_path / fit.TUNING).read_text().count("\n22,") == 3


def test_model_params_fail_soft_on_a_failed_line_run(tmp_path, monkeypatch, capsys):
    def failing(*args):
        raise SimulationError("model_line: ngspice failed (timestep too small)")

    monkeypatch.setattr(agreement, "line_sweep", failing)
    assert agreement.model_params(Corner(tmp_path), 22) is None
    assert "timestep too small" in capsys.readouterr().out


# RUNS SIDE BY SIDE

def test_side_by_side_runs_together_and_keeps_the_order():
    meeting = threading.Barrier(2, timeout=5)
    assert bench.side_by_side(lambda: meeting.wait() * 0 + 1, lambda: meeting.wait() * 0 + 2) == [1, 2]


def test_side_by_side_raises_the_first_failure_after_every_task_ends():
    ended = []

    def failing():
        raise SimulationError("trim_16: ngspice failed")

    def slow():
        threading.Event().wait(0.2)
        ended.append(True)

    with pytest.raises(SimulationError, match="trim_16"):
        bench.side_by_side(failing, slow)
    assert ended == [True]


def test_trim_codes_run_as_decks_of_their_own(tmp_path, monkeypatch):
    decks = {}

    def recording(name, text, folder):
        decks[name] = text
        raise SimulationError(f"{name}: not run")

    monkeypatch.setattr(bench, "run", recording)
    from tests.test_ngspice import ENVIRONMENT
    corner = bench.Corner.from_environment(ENVIRONMENT | {"SIGNOFF_DIR": str(tmp_path)})
    with pytest.raises(SimulationError, match="trim_16"):
        bench.drifts(corner, (16, 48), band=13)
    assert sorted(decks) == ["trim_16", "trim_48"]
    for code, text in ((16, decks["trim_16"]), (48, decks["trim_48"])):
        levels = [f"alter vtrim{bit} dc = {1.2 * ((code >> bit) & 1)}" for bit in range(6)]
        assert all(level in text for level in levels) and f"wrdata trim_{code}.txt" in text
