import numpy as np

from model import fit, loop
from . import blockruns
from .bench import GAIN_STEP, N, STEP_SIZE, VCTRL_FAST, VCTRL_MID, VCTRL_SLOW, line_sweep, write_tuning
from .ngspice import SimulationError

STEP_PERIODS = 30
HELD_PERIODS = 10


# MODEL FROM THE BENCH'S OWN BLOCK RUNS

def line_points(band):
    """The locked band's points as the blocks bench's line and gain sweeps take them: (line, gain)."""
    line = [(band, vctrl) for vctrl in (VCTRL_SLOW, VCTRL_MID, VCTRL_FAST)]
    gain = [(band, round(vctrl + side * GAIN_STEP, 4)) for vctrl in (VCTRL_SLOW, VCTRL_FAST) for side in (-1, 1)]
    return line, gain


def model_params(corner, band):
    """The model fitted at the corner from block runs that this bench makes itself, with the line of the
    locked band alone, or None with the reason printed."""
    line, gain = line_points(band)
    try:
        results = line_sweep(corner, line + gain, "model_line")
        write_tuning(corner.folder / fit.TUNING, {point: results[point] for point in line})
        write_tuning(corner.folder / fit.GAIN, {point: results[point] for point in gain})
        params = blockruns.model_runs(corner, {point: frequency for point, (frequency, _) in results.items()}, band)
    except (SimulationError, ValueError, OSError) as failure:
        print(f"the model's block runs failed: {failure}", flush=True)
        return None
    if params is None:
        print("the model's block runs left the model unfitted", flush=True)
    return params


# STATE BEFORE THE STEP

def detector_error(params, period_errors):
    """The detector error of the last of the held periods, from their output period errors.

    Each period error is -e[k] - residual(e[k-1])/(N - 1), so e follows from the first period on, with
    the first e taken as minus its period error.
    """
    errors = np.asarray(period_errors, dtype=float)
    if errors.ndim != 1 or len(errors) == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("the held periods before the step need finite period errors")
    error = -errors[0]
    for period_error in errors[1:]:
        error = -period_error - loop.residual(params, error) / (params.n - 1)
    return float(error)


def model_start(params, band, trim, error_s, vctrl, pole):
    """The model's loop at the transistors' error, VCTRL and pole node, and the shift of the model's VCTRL
    from the transistors'.

    The line deck's ring carries other loads than the loop deck's. In the loop bench's runs the line reached
    the output period 0.05 V under the loop's VCTRL at tt_27C and 0.12 V under it at ss_125C, which the model
    would take for 13 ps and more of drift a period. So both voltages move by one shift that puts the model's
    ring, at the pole node, at the period that holds the error steady.
    """
    period = (params.t_ref + error_s - loop.residual(params, error_s)) / params.n
    shift = params.curve(band).vctrl_for(period) - pole
    state = loop.Loop(params, band, trim, vctrl + shift, error_s)
    state.v_ring = pole + shift
    return state, shift


# FIGURE

def step_agreement(params, state, transistor_errors, step_s=STEP_SIZE):
    """The largest model-to-transistor difference over the 30 periods from the step, as a share of the step
    and of the model's peak response: (larger share, share of the step, share of the peak, model errors)."""
    transistor_errors = np.asarray(transistor_errors, dtype=float)
    if len(transistor_errors) < STEP_PERIODS:
        raise ValueError(f"the transistors give {len(transistor_errors)} periods after the step, not "
                         f"{STEP_PERIODS}")
    transistor_errors = transistor_errors[:STEP_PERIODS]
    if not np.all(np.isfinite(transistor_errors)):
        raise ValueError("a period after the step ends on no injected edge on transistors")
    model_errors = loop.step_response(params, state, step_s, STEP_PERIODS)
    share = loop.agreement(model_errors, transistor_errors, step_s)
    difference = np.max(np.abs(model_errors - transistor_errors))
    return share, difference / abs(step_s), difference / np.max(np.abs(model_errors)), model_errors


def loop_agreement(params, band, trim, data, times, errors, step_time):
    """agreement_pct from the closed loop's data and period errors and the fitted model, with both
    responses printed."""
    if params is None:
        raise ValueError("the model was not fitted from this bench's block runs")
    if params.n != N:
        raise ValueError(f"the model is fitted at N = {params.n}, the loop runs at N = {N}")
    times, errors = np.asarray(times), np.asarray(errors)
    held = errors[times < step_time]
    if len(held) < HELD_PERIODS:
        raise ValueError(f"only {len(held)} periods are held before the step")
    error = detector_error(params, held[-HELD_PERIODS:])
    vctrl, pole = (float(np.interp(step_time, data["time"], data[name])) for name in ("vctrl", "vfine"))
    state, shift = model_start(params, band, trim, error, vctrl, pole)
    print(f"model start at the step: band {band}, TRIM {trim}, detector error {error * 1e12:+.3f} ps, VCTRL "
          f"{vctrl:.4f} V and pole node {pole:.4f} V on transistors, {shift * 1e3:+.1f} mV in the model", flush=True)

    share, of_step, of_peak, model_errors = step_agreement(params, state, errors[times > step_time])
    for index, (transistor, model) in enumerate(zip(errors[times > step_time], model_errors)):
        print(f"period {index} from the step: transistors {transistor * 1e12:+.2f} ps, model {model * 1e12:+.2f} ps",
              flush=True)
    print(f"largest difference {100 * of_step:.1f} % of the step, {100 * of_peak:.1f} % of the model's peak "
          f"{np.max(np.abs(model_errors)) * 1e12:.2f} ps", flush=True)
    unstepped = loop.step_response(params, state, 0.0, STEP_PERIODS)
    print(f"the model from the same start without the step: period error {unstepped[0] * 1e12:+.2f} ps at first, "
          f"{unstepped[-1] * 1e12:+.2f} ps after {STEP_PERIODS} periods (information)", flush=True)
    return 100 * share
