import math

import numpy as np


# INPUT CHECKS

def _trace(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ValueError("time and value must be 1-D arrays of the same length")
    if len(time) < 2:
        raise ValueError("a waveform needs at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform holds non-finite samples")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    return time, value


def _edges(edges, what):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise ValueError(f"{what} must be a 1-D array")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{what} hold non-finite times")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{what} do not increase")
    return edges


def _errors(errors):
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) == 0:
        raise ValueError("no period errors")
    if np.any(np.isnan(errors)):
        raise ValueError("period errors hold NaN")
    return errors


# EDGES

def crossings(time, value, direction, level=0.0, hysteresis=0.0):
    """Times at which ``value`` crosses ``level`` in ``direction`` ('rise' or 'fall').

    Times are interpolated linearly between samples. With ``hysteresis``, a rising
    crossing counts only if the signal has been below level - hysteresis since the
    previous rising crossing, and a falling one likewise above level + hysteresis.
    """
    time, value = _trace(time, value)
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")
    if not (math.isfinite(hysteresis) and hysteresis >= 0):
        raise ValueError("hysteresis must be finite and not negative")

    # Mirror a falling crossing into a rising one
    if direction == "fall":
        value, level = -value, -level

    before, after = value[:-1], value[1:]
    candidates = np.flatnonzero((before < level) & (after >= level))
    if len(candidates) == 0:
        return np.empty(0)

    # A candidate counts if the signal was armed since the previous candidate
    armed = np.flatnonzero(value < level - hysteresis)
    if len(armed) == 0:
        return np.empty(0)
    latest_arm = np.searchsorted(armed, candidates, side="right") - 1
    latest_arm_index = np.where(latest_arm >= 0, armed[np.maximum(latest_arm, 0)], -1)
    previous = np.concatenate(([-1], candidates[:-1]))
    counted = candidates[latest_arm_index > previous]

    fraction = (level - value[counted]) / (value[counted + 1] - value[counted])
    return time[counted] + fraction * (time[counted + 1] - time[counted])


# PERIOD ERROR AND LOCK

def period_errors(out_edges, ref_edges, n, lag):
    """Signed period error of each reference period, as (reference time, error).

    The injected edge of reference period k is the first output edge at or after
    ref_edges[k] + lag. The N output periods that end on it are taken, and the error
    is the last period less the mean of the other N - 1. A reference period that does
    not hold exactly N output periods gets +inf. The first reference edge only opens
    the first period, and the last one is dropped when the output data end before its
    injected edge.
    """
    out_edges = _edges(out_edges, "output edges")
    ref_edges = _edges(ref_edges, "reference edges")
    if int(n) != n or n < 2:
        raise ValueError("n must be an integer of at least 2")
    n = int(n)
    if not math.isfinite(lag):
        raise ValueError("lag must be finite")
    if len(ref_edges) < 2 or len(out_edges) < 2:
        raise ValueError("too few edges for one reference period")

    injected = np.searchsorted(out_edges, ref_edges + lag, side="left")
    missing = injected >= len(out_edges)
    if missing[-1]:
        injected, missing, ref_edges = injected[:-1], missing[:-1], ref_edges[:-1]

    times, errors = [], []
    for k in range(1, len(ref_edges)):
        times.append(ref_edges[k])
        start, stop = injected[k - 1], injected[k]
        if missing[k] or stop - start != n:
            errors.append(math.inf)
            continue
        periods = np.diff(out_edges[start:stop + 1])
        errors.append(periods[-1] - periods[:-1].mean())
    if not errors:
        raise ValueError("no reference period is covered by output edges")
    return np.array(times), np.array(errors)


def lock_cycles(errors, tolerance=5e-12, hold=20):
    """Index of the first period from which every |error| stays within ``tolerance``.

    Returns None if the last period is out of tolerance. Raises if fewer than
    ``hold`` periods follow the index, because the run is then too short to tell.
    """
    errors = _errors(errors)
    within = np.abs(errors) <= tolerance
    if not within[-1]:
        return None
    outside = np.flatnonzero(~within)
    first = int(outside[-1]) + 1 if len(outside) else 0
    following = len(errors) - 1 - first
    if following < hold:
        raise ValueError(f"only {following} periods follow period {first}, fewer than {hold}")
    return first


def alternation(errors):
    """The period-two part of each period error after the first, half its change from the period before."""
    errors = _errors(errors)
    if len(errors) < 2 or not np.all(np.isfinite(errors)):
        raise ValueError("the alternation needs at least two finite period errors")
    return np.abs(np.diff(errors)) / 2


def alternation_grows(errors, factor=1.5, floor=0.25e-12):
    """Whether the period-two alternation grows over the errors given.

    It grows when its mean magnitude over the last third of the periods is at least ``factor`` times that
    over the first third, and above ``floor``, under which it is numerical noise.
    """
    swing = alternation(errors)
    third = len(swing) // 3
    if third < 2:
        raise ValueError(f"{len(errors)} period errors are too few to tell a growing alternation")
    first, last = swing[:third].mean(), swing[-third:].mean()
    return bool(last >= floor and last >= factor * first)


def peak_error(errors):
    """Largest magnitude of the period errors given, which must all hold N output periods."""
    errors = _errors(errors)
    if not np.all(np.isfinite(errors)):
        raise ValueError("a reference period does not hold N output periods")
    return float(np.abs(errors).max())


def start_error(errors):
    """Magnitude of the period error of the first reference period, which must hold N output periods."""
    first = float(abs(_errors(errors)[0]))
    if not math.isfinite(first):
        raise ValueError("the first reference period does not hold N output periods")
    return first


def locked_period_error(errors, last=10):
    """Mean magnitude of the period error over the last ``last`` reference periods."""
    errors = _errors(errors)
    if len(errors) < last:
        raise ValueError(f"{len(errors)} period errors, fewer than {last}")
    tail = np.abs(errors[-last:])
    if not np.all(np.isfinite(tail)):
        raise ValueError("a reference period near the end lacks output edges")
    return float(tail.mean())


def spur_dbc(f_out, eps):
    """Reference spur in dBc from the period error ``eps`` (s) at ``f_out`` (Hz)."""
    if not (math.isfinite(f_out) and f_out > 0):
        raise ValueError("f_out must be positive and finite")
    if not (math.isfinite(eps) and eps > 0):
        raise ValueError("eps must be a positive, finite magnitude")
    return 20 * math.log10(f_out * eps)


def last_periods(ref_edges, count=10):
    """Start and end times of the last ``count`` whole reference periods."""
    ref_edges = _edges(ref_edges, "reference edges")
    if len(ref_edges) < count + 1:
        raise ValueError(f"{len(ref_edges)} reference edges, fewer than {count + 1}")
    return float(ref_edges[-count - 1]), float(ref_edges[-1])


# POWER

def supply_power(time, branch_currents_by_supply, volts_by_supply, t0, t1):
    """Mean power delivered by the supplies over [t0, t1], in W.

    Currents are ngspice branch currents of the voltage sources, negative while a
    source delivers. Voltages are scalars or waveforms on ``time``, by the same keys.
    """
    time = np.asarray(time, dtype=float)
    if set(branch_currents_by_supply) != set(volts_by_supply):
        raise ValueError("currents and voltages must name the same supplies")
    if not branch_currents_by_supply:
        raise ValueError("no supplies")
    if not (math.isfinite(t0) and math.isfinite(t1) and t0 < t1):
        raise ValueError("the window must satisfy t0 < t1")
    if len(time) < 2 or t0 < time[0] or t1 > time[-1]:
        raise ValueError("the window lies outside the data")

    power = np.zeros_like(time)
    for supply, current in branch_currents_by_supply.items():
        volts = np.broadcast_to(np.asarray(volts_by_supply[supply], dtype=float), time.shape)
        time, current = _trace(time, current)
        power = power - current * volts

    inside = (time > t0) & (time < t1)
    window = np.concatenate(([t0], time[inside], [t1]))
    samples = np.interp(window, time, power)
    return float(np.trapezoid(samples, window) / (t1 - t0))


# OSCILLATOR AND DRIVER

def frequency(time, value, t0, cycles_min, hysteresis=0.0):
    """Mean frequency in Hz from the rising zero crossings after ``t0``."""
    edges = crossings(time, value, "rise", hysteresis=hysteresis)
    edges = edges[edges >= t0]
    cycles = len(edges) - 1
    if cycles < max(cycles_min, 1):
        raise ValueError(f"{max(cycles, 0)} cycles after t0, fewer than {cycles_min}")
    return cycles / (edges[-1] - edges[0])


def band_overlap_pct(f_min, f_max):
    """Least overlap of adjacent bands, (f_max(b) - f_min(b+1)) / (f_max(b) - f_min(b)), in %."""
    f_min = np.asarray(f_min, dtype=float)
    f_max = np.asarray(f_max, dtype=float)
    if f_min.ndim != 1 or f_min.shape != f_max.shape:
        raise ValueError("f_min and f_max must be 1-D and of equal length")
    if len(f_min) < 2:
        raise ValueError("overlap needs at least two bands")
    if not (np.all(np.isfinite(f_min)) and np.all(np.isfinite(f_max))):
        raise ValueError("band frequencies must be finite")
    span = f_max[:-1] - f_min[:-1]
    if np.any(span <= 0):
        raise ValueError("every band needs f_max above f_min")
    overlap = (f_max[:-1] - f_min[1:]) / span
    return float(100 * overlap.min())


def driver_delay(time, v_in, v_out, t0, hysteresis=0.0):
    """Mean delay from each zero crossing of ``v_in`` after ``t0`` to the next
    zero crossing of ``v_out`` in the same direction, in s."""
    delays = []
    for direction in ("rise", "fall"):
        inputs = crossings(time, v_in, direction, hysteresis=hysteresis)
        outputs = crossings(time, v_out, direction, hysteresis=hysteresis)
        inputs = inputs[inputs >= t0]
        following = np.searchsorted(outputs, inputs, side="left")
        paired = following < len(outputs)
        delays.append(outputs[following[paired]] - inputs[paired])
    delays = np.concatenate(delays)
    if len(delays) == 0:
        raise ValueError("no input crossing after t0 is followed by an output crossing")
    return float(delays.mean())


# STATIC OFFSET

def drift(time, value, sample_times):
    """Least-squares slope of ``value`` sampled at ``sample_times``, in units per s."""
    time, value = _trace(time, value)
    samples = _edges(sample_times, "sample times")
    if len(samples) < 3:
        raise ValueError(f"{len(samples)} samples, fewer than 3")
    if samples[0] < time[0] or samples[-1] > time[-1]:
        raise ValueError("sample times lie outside the data")
    slope, _ = np.polyfit(samples, np.interp(samples, time, value), 1)
    return float(slope)


def trim_zero(codes, slopes, lowest=0, highest=63):
    """The TRIM code, rounded and clamped, at which the drift of VCTRL crosses zero between two codes."""
    (low, high), (slope_low, slope_high) = codes, slopes
    if low == high:
        raise ValueError("the two TRIM codes are equal")
    if not (math.isfinite(slope_low) and math.isfinite(slope_high)):
        raise ValueError("drift must be finite")
    if slope_low == slope_high:
        raise ValueError("VCTRL drifts alike at both TRIM codes, so TRIM does not act")
    zero = low + (high - low) * slope_low / (slope_low - slope_high)
    return min(highest, max(lowest, round(zero)))


def release_step(time, value, quiet, across):
    """Change of ``value`` over the interval ``across``, which holds the event, less its change over the
    equally long interval ``quiet`` before it.

    The intervals are (start, end) pairs. A steady drift cancels, so only the step that the event caused is left.
    """
    time, value = _trace(time, value)
    samples = _edges([*quiet, *across], "interval ends")
    if len(samples) != 4:
        raise ValueError("quiet and across must each be a (start, end) pair")
    if not math.isclose(samples[1] - samples[0], samples[3] - samples[2], rel_tol=1e-6):
        raise ValueError("the quiet interval and the interval across the event differ in length")
    if samples[0] < time[0] or samples[-1] > time[-1]:
        raise ValueError("interval ends lie outside the data")
    start, end, before, after = np.interp(samples, time, value)
    return float((after - before) - (end - start))


# INJECTION

def following(edges, times):
    """The first edge at or after each time; every time must have one."""
    edges = _edges(edges, "edges")
    times = _edges(times, "times")
    index = np.searchsorted(edges, times, side="left")
    if np.any(index >= len(edges)):
        raise ValueError("an edge is missing after the last time")
    return edges[index]


def ring_leads(out_rises, ref_rises, period):
    """Lead of the ring's own rising output edge on each reference rising edge, out less reference.

    The ring's own N-th edge is the output rising edge nearest the reference edge, and it must lie
    within half an output period of it.
    """
    out_rises = _edges(out_rises, "output edges")
    ref_rises = _edges(ref_rises, "reference edges")
    if not (math.isfinite(period) and period > 0):
        raise ValueError("the output period must be positive and finite")
    if len(out_rises) < 2 or len(ref_rises) == 0:
        raise ValueError("too few edges")
    index = np.clip(np.searchsorted(out_rises, ref_rises), 1, len(out_rises) - 1)
    before, after = out_rises[index - 1], out_rises[index]
    nearest = np.where(ref_rises - before <= after - ref_rises, before, after)
    leads = nearest - ref_rises
    outside = np.flatnonzero(np.abs(leads) > period / 2)
    if len(outside):
        raise ValueError(f"no output edge within half a period of reference edge {outside[0]}")
    return leads


def port_leads(time, clkout, clkin, t0, t1, period, least=4):
    """Lead of CLKOUT's rising edge on each of CLKIN's rising edges from t0 to t1, out less in, as
    ring_leads takes it. Both clocks are differential, crossing zero at their edges."""
    if not (math.isfinite(t0) and math.isfinite(t1) and t0 < t1):
        raise ValueError("the window must satisfy t0 < t1")
    reference = crossings(time, clkin, "rise")
    reference = reference[(reference >= t0) & (reference <= t1)]
    if len(reference) < least:
        raise ValueError(f"{len(reference)} rising CLKIN edges from {t0:.4g} to {t1:.4g} s, fewer than {least}")
    return ring_leads(crossings(time, clkout, "rise"), reference, period)


def zero_error_lead(out_rises, ref_rises, period, n, span=20e-12, least=4):
    """The lead at which the injection leaves the ring's period unchanged, from a straight line through
    (lead, period error) over leads within span. The ring's own edge on each reference edge has the lead,
    and the period after it, which the injection sets, less the mean of the n - 1 before it is the error,
    as period_errors takes it."""
    out_rises = _edges(out_rises, "output edges")
    leads = ring_leads(out_rises, ref_rises, period)
    own = np.searchsorted(out_rises, np.asarray(ref_rises) + leads - period / 4)
    if np.any(own < n - 1) or np.any(own + 1 >= len(out_rises)):
        raise ValueError(f"an injected period lacks the {n - 1} output periods before it or its own end")
    free = (out_rises[own] - out_rises[own - n + 1]) / (n - 1)
    errors = out_rises[own + 1] - out_rises[own] - free
    near = np.abs(leads) <= span
    if np.count_nonzero(near) < least or np.ptp(leads[near]) <= 0:
        raise ValueError(f"{np.count_nonzero(near)} injected edges within {span * 1e12:g} ps of zero lead, "
                         f"fewer than {least} at distinct leads")
    slope, offset = np.polyfit(leads[near], errors[near], 1)
    if not (math.isfinite(slope) and abs(slope) >= 0.01):
        raise ValueError(f"the injected period does not change with the lead (slope {slope:.3g})")
    return float(-offset / slope)


def dummy_skew(time, clkin_copy, clkout_copy, ref_rises, window):
    """Mean time of the dummy MUX's CLKOUT path less its CLKIN path, at the CLKIN path's first rising
    crossing after each reference edge, against the CLKOUT path's nearest rising crossing.

    Both copies are given against the detector's threshold, so that zero is the crossing. The CLKOUT
    crossing must lie within ``window`` of the CLKIN one.
    """
    rises_in = crossings(time, clkin_copy, "rise")
    rises_out = crossings(time, clkout_copy, "rise")
    ref_rises = _edges(ref_rises, "reference edges")
    if not (math.isfinite(window) and window > 0):
        raise ValueError("the window must be positive and finite")
    if len(rises_in) == 0 or len(rises_out) < 2 or len(ref_rises) < 2:
        raise ValueError("too few edges on the dummy MUX outputs")
    skews = []
    for edge in ref_rises:
        after = rises_in[rises_in >= edge]
        if len(after) == 0:
            continue
        nearest = rises_out[np.argmin(np.abs(rises_out - after[0]))]
        if abs(nearest - after[0]) > window:
            raise ValueError(f"no CLKOUT-path edge within {window:.3g} s of the CLKIN path's edge at {after[0]:.4g} s")
        skews.append(nearest - after[0])
    if len(skews) < 2:
        raise ValueError("fewer than two reference edges have a CLKIN-path edge after them")
    return float(np.mean(skews))


def injection_residual(leads, kicked, kick, least=2e-12):
    """r of one reference kick, from the ring's leads on the reference edges around it.

    The lead goes as x[k+1] = r x[k] + c - kick[k+1], where a kick delays the reference edge and so takes
    its size off the ring's lead. ``kicked`` is the index of the first reference edge after the kick, and
    ``kick`` its size, as measured on the reference. Then r = (x[k+1] - x[k] - kick) / (x[k] - x[k-1]),
    which needs no settled lead before the kick. A change under ``least`` at the kicked edge can't be
    told from the ring's own wander.
    """
    leads = np.asarray(leads, dtype=float)
    if int(kicked) != kicked or not 1 <= kicked <= len(leads) - 2:
        raise ValueError(f"kicked edge {kicked} needs a lead before it and one after it")
    kicked = int(kicked)
    before, at, after = leads[kicked - 1:kicked + 2]
    if not all(math.isfinite(value) for value in (before, at, after, kick)):
        raise ValueError("leads and kick must be finite")
    if abs(at - before) < least:
        raise ValueError(f"the kick moved the lead by only {abs(at - before):.3g} s")
    return float((after - at - kick) / (at - before))


def largest_magnitude(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0 or not np.all(np.isfinite(values)):
        raise ValueError("values must be a finite, non-empty 1-D array")
    return float(values[np.argmax(np.abs(values))])


def side_shape(time, side, supply, t0, t1):
    """One side of a CML clock over [t0, t1]: its high and low level under the supply, and the 0 to
    100 % time of a straight edge with the side's steepest slope, as (high, low, edge)."""
    time, side = _trace(time, side)
    if not (math.isfinite(t0) and math.isfinite(t1) and time[0] <= t0 < t1 <= time[-1]):
        raise ValueError("the window must lie inside the data")
    inside = (time >= t0) & (time <= t1)
    if np.count_nonzero(inside) < 3:
        raise ValueError("too few samples in the window")
    t, v = time[inside], side[inside]
    high, low = float(v.max()), float(v.min())
    if high - low <= 0:
        raise ValueError("the clock does not swing in the window")
    steepest = float(np.max(np.abs(np.diff(v) / np.diff(t))))
    return supply - high, supply - low, (high - low) / steepest


# SAMPLERS

def sampler_bits(time, value, times, margin):
    """A differential sampler output read at each time, 1 above ``margin`` and 0 below -``margin``.
    A reading between the two is undecided and fails."""
    time, value = _trace(time, value)
    times = _edges(times, "reading times")
    if not (math.isfinite(margin) and margin > 0):
        raise ValueError("the margin must be positive and finite")
    if len(times) == 0 or times[0] < time[0] or times[-1] > time[-1]:
        raise ValueError("the reading times must lie inside the data")
    levels = np.interp(times, time, value)
    undecided = np.flatnonzero(np.abs(levels) < margin)
    if len(undecided):
        first = undecided[0]
        raise ValueError(f"the sampler reads {levels[first] * 1e3:+.0f} mV at {times[first]:.5g} s, "
                         f"inside the {margin * 1e3:.0f} mV of an undecided bit")
    return (levels > 0).astype(int)


def _readings(errors, bits):
    errors = np.asarray(errors, dtype=float)
    bits = np.asarray(bits)
    if errors.ndim != 1 or errors.shape != bits.shape or len(errors) < 2:
        raise ValueError("errors and bits must be 1-D arrays of the same length, at least two")
    if not np.all(np.isfinite(errors)):
        raise ValueError("errors hold non-finite values")
    if not np.all(np.isin(bits, (0, 1))):
        raise ValueError("bits must be 0 or 1")
    order = np.argsort(errors, kind="stable")
    errors, bits = errors[order], bits[order].astype(int)
    if np.any(np.diff(errors) <= 0):
        raise ValueError("two readings were taken at the same error")
    return errors, bits


def single_change(errors, bits):
    """Where a bit read over a swept error changes, taken in order of error: (error, level below it).

    The error is the midpoint of the two readings on either side of the change. A bit that never changes,
    or changes more than once, fails."""
    errors, bits = _readings(errors, bits)
    changes = np.flatnonzero(np.diff(bits))
    if len(changes) != 1:
        raise ValueError(f"the bit changes {len(changes)} times between {errors[0] * 1e12:+.1f} and "
                         f"{errors[-1] * 1e12:+.1f} ps, not once")
    index = changes[0]
    return float((errors[index] + errors[index + 1]) / 2), int(bits[index])


def high_interval(errors, bits):
    """The ends of the one run of 1s in a bit read over a swept error, taken in order of error, each the
    midpoint of the readings on either side. The bit must be 0 at both ends of the sweep."""
    errors, bits = _readings(errors, bits)
    if bits[0] or bits[-1]:
        raise ValueError(f"the bit is high at an end of the sweep ({errors[0] * 1e12:+.1f} to "
                         f"{errors[-1] * 1e12:+.1f} ps)")
    rises, falls = np.flatnonzero(np.diff(bits) > 0), np.flatnonzero(np.diff(bits) < 0)
    if len(rises) != 1 or len(falls) != 1:
        raise ValueError(f"the bit is high over {len(rises)} intervals of the sweep, not one")
    low = (errors[rises[0]] + errors[rises[0] + 1]) / 2
    high = (errors[falls[0]] + errors[falls[0] + 1]) / 2
    return float(low), float(high)
