import csv
import math
import re
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import measure, waves
from .bench import (F_REF, F_TARGET, N, T_REF, TRIM_ZERO, VCTRL_FAST, VCTRL_MID, VCTRL_SLOW, band_bits, bits, figure,
                    line_bias, report, ring_clock, search_band)
from .ngspice import SimulationError, deck, run

PS, FC, NA = 1e-12, 1e-15, 1e-9


# RING CLOCK OF A DETECTOR BENCH

# SEL rises 30 ps after the N-th falling edge of CLKOUT and falls 63.75 ps after the later of the
# rising edges of CLKIN and CLKOUT, and DIV_N is low from SEL's rise to 30 ps after the next falling
# edge, as the trim sweep's sources place them in lock (edge centres, 20 ps edges).
SEL_DELAY = 30e-12
SEL_RELEASE = 63.75e-12
SELECT_EDGE = 20e-12


def ring_edges(errors, n=N, start=4e-9, t_ref=T_REF):
    """The bench ring's edges for a detector error in each reference period.

    The ring restarts from CLKIN's edge start, and period k ends on CLKIN's edge start + (k + 1)·Tref with
    the ring's own N-th rising edge ``errors[k]`` after it. The ring runs N equal periods from its last
    restart to that edge. The restart is CLKIN's edge where SEL rose before it (injected), and else the
    ring's own N-th rising edge (missed). Returns a dict of arrays: rises, falls (every edge of CLKOUT),
    edges (CLKIN), own (the N-th rising edges), injected, and sel_rise, sel_fall, div_fall, div_rise.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("the errors must be a finite, non-empty 1-D array")
    restart = start
    rises, falls, injected, sel_rise, sel_fall, div_fall = [], [], [], [], [], []
    edges = start + t_ref * np.arange(1, len(errors) + 1)
    for edge, error in zip(edges, errors):
        own = edge + error
        period = (own - restart) / n
        if period <= 0:
            raise ValueError(f"an error of {error * 1e12:.1f} ps leaves the ring no time after its last restart")
        falls += [restart + (j + 0.5) * period for j in range(n)]
        rises += [restart + j * period for j in range(1, n + 1)]
        sel_rise.append(falls[-1] + SEL_DELAY)
        div_fall.append(falls[-1] + SEL_DELAY)
        sel_fall.append(max(edge, own) + SEL_RELEASE)
        injected.append(sel_rise[-1] < edge)
        restart = edge if injected[-1] else own
    # DIV_N rises after the first falling edge past the restart, which the next period would place.
    last = (edges[-1] + t_ref + errors[-1] - restart) / n
    div_rise = [following + SEL_DELAY for following in falls[n::n]] + [restart + last / 2 + SEL_DELAY]
    rises, falls = np.array(rises), np.array(falls)
    order = np.sort(np.concatenate((rises, falls)))
    if not np.all(np.isin(order[::2], falls)) or not np.all(np.isin(order[1::2], rises)):
        raise ValueError("the ring's edges do not alternate, so an error is too large for its neighbours")
    return {"rises": rises, "falls": falls, "edges": edges, "own": edges + errors,
            "injected": np.array(injected), "sel_rise": np.array(sel_rise), "sel_fall": np.array(sel_fall),
            "div_fall": np.array(div_fall), "div_rise": np.array(div_rise)}


def toggles(rises, falls, initial):
    """The times at which a two-level signal changes, from its rising and falling edges and its level
    before the first (0 or 1); the edges must alternate."""
    rises, falls = np.asarray(rises, dtype=float), np.asarray(falls, dtype=float)
    changes = np.concatenate((rises, falls))
    order = np.argsort(changes, kind="stable")
    rising = np.concatenate((np.ones(len(rises), bool), np.zeros(len(falls), bool)))[order]
    expected = np.arange(len(changes)) % 2 == (1 if initial else 0)
    if len(changes) == 0 or not np.all(np.isfinite(changes)) or np.any(rising != expected):
        raise ValueError("rising and falling edges do not alternate")
    changes = changes[order]
    if np.any(np.diff(changes) <= 0):
        raise ValueError("two edges fall at the same time")
    return changes


def smoothed(changes, initial, width, until):
    """A two-level signal (0 and 1) that starts at ``initial`` and changes at each time of ``changes``,
    averaged over a sliding window of ``width``, as PWL corners (times, levels) from 0 to ``until``.

    Each change becomes a straight ramp of ``width``, and a pulse shorter than ``width`` a triangle of less
    than full swing, as a slewing gate gives.
    """
    changes = np.asarray(changes, dtype=float)
    if not (math.isfinite(width) and width > 0):
        raise ValueError("the edge must be positive and finite")
    bounds = np.concatenate(([-math.inf] if initial else [], changes))
    if len(bounds) % 2:
        bounds = np.concatenate((bounds, [math.inf]))
    starts, ends = bounds[0::2], bounds[1::2]

    def high_time(t):
        t = np.asarray(t)[:, None]
        begin = np.maximum(starts, -1.0)
        return np.sum(np.clip(t, begin, ends) - begin, axis=1)

    corners = np.unique(np.concatenate(([0.0, until], changes - width / 2, changes + width / 2)))
    corners = corners[(corners >= 0) & (corners <= until)]
    levels = (high_time(corners + width / 2) - high_time(corners - width / 2)) / width
    return corners, np.clip(levels, 0.0, 1.0)


def pwl_source(name, plus, minus, times, levels, low, high):
    """A behavioural source that follows PWL corners between low and high for levels 0 to 1.

    A PWL voltage source would put a breakpoint on every corner, which cost about 40 % of the detector
    run's time points. The behavioural source's corners fall between time points instead.
    """
    values = low + (high - low) * np.asarray(levels)
    pairs = [f"{t:.6e}, {v:.6f}" for t, v in zip(times, values)]
    lines = [f"{name} {plus} {minus} v = pwl(time,"]
    for index in range(0, len(pairs), 6):
        lines.append("+ " + ", ".join(pairs[index:index + 6]) + ("," if index + 6 < len(pairs) else ")"))
    return "\n".join(lines)


def clock_file(path, ring, shape, controls, until, vdd):
    """Write the bench's CLKOUT, SEL and DIV_N sources for the edges of ``ring_edges``, with the ring's levels
    and edge (``shape``: high and low under VCC, 0 to 100 % edge), and a source for each logic control.

    CLKOUT, SEL and DIV_N are high until the clocks start, as in standby, and SEL falls after the first
    CLKIN edge. ``controls`` maps a control (boost, cal) to the times at which it toggles from low, each
    a 100 ps step into the 500 ohm that the body puts behind its source.
    """
    high, low, edge = shape
    start = ring["edges"][0] - T_REF
    out = toggles(ring["rises"], ring["falls"], 1)
    sel = toggles(ring["sel_rise"], np.concatenate(([start + SEL_RELEASE], ring["sel_fall"])), 1)
    div = toggles(ring["div_rise"], ring["div_fall"], 1)
    lines = ["* BENCH RING, SELECT AND LOGIC CONTROLS",
             pwl_source("Boutp", "outp_src", "vcc", *smoothed(out, 1, edge, until), -low, -high),
             pwl_source("Boutn", "outn_src", "vcc", *smoothed(out, 1, edge, until), -high, -low)]
    for name, changes in (("sel", sel), ("div", div)):
        corners = smoothed(changes, 1, SELECT_EDGE, until)
        lines += [pwl_source(f"B{name}p", f"{name}p_src", "vcc", *corners, -0.3, 0.0),
                  pwl_source(f"B{name}n", f"{name}n_src", "vcc", *corners, 0.0, -0.3)]
    for name, steps in controls.items():
        times, levels = [0.0], [0.0]
        for index, time in enumerate(np.sort(np.asarray(steps, dtype=float))):
            times += [time, time + 100e-12]
            levels += [index % 2, 1 - index % 2]
        times.append(until)
        levels.append(levels[-1])
        lines.append(pwl_source(f"B{name}", f"{name}_src", "0", times, levels, 0.0, vdd))
    path.write_text("\n".join(lines) + "\n")


# DETECTOR AND PUMP TRANSFER

PD_ERRORS_PS = (-1000, -100, -40, -20, -10, -5, 0, 5, 10, 20, 40, 100, 150, 1000)
# The second pass runs with boost_on and cal_on set, as in the logic's trim search. It runs down from
# +40 ps, because DN2 acts on a fast ring only, and is fine over -40 to +40 ps. The charge from -100
# to -1000 ps was near linear at tt_27C, with boost (-472 fC at -300 ps against -478 fC between them)
# and without (-142 fC against -128 fC).
BOOST_ERRORS_PS = (40, 30, 22, 15, 10, 5, 0, -5, -10, -15, -20, -26, -33, -40, -60, -100, -1000)
# One period an error, and a second before it after a step of more than PD_JUMP_PS or where the ring
# misses. In a single period after a step of several hundred ps the charge still carried 1 to 5 fC
# of the error before it at tt_27C, and MISSED's UP acts in the period after a missed one.
PD_JUMP_PS = 150
PD_LEAD = 2       # extra periods at the first error once the clocks start
PD_BETWEEN = 3    # periods at zero error before the second pass, in which the controls change
PD_START = 1e-9
PD_SETTLE = "600n"
PD_STEP = "5p"
PD_OPTIONS = ()


def pd_periods(error_ps, previous_ps, n=N):
    """Periods at an error: two where the bench ring misses or the error steps far, else one."""
    missed = error_ps * PS >= T_REF / n / 2 - SEL_DELAY
    return 2 if missed or abs(error_ps - previous_ps) > PD_JUMP_PS else 1


def pd_schedule(errors_ps=PD_ERRORS_PS, boost_errors_ps=BOOST_ERRORS_PS, n=N):
    """The errors of the detector run, one a reference period, and the periods measured.

    Returns (errors, controls, measured): controls maps boost and cal to the periods in which each
    changes, and measured lists (period, error, boost, cal), first over the errors with both low and
    then over the boost errors with both set.
    """
    errors = [errors_ps[0] * PS] * PD_LEAD
    measured, previous = [], errors_ps[0]
    for error_ps in errors_ps:
        errors += [error_ps * PS] * pd_periods(error_ps, previous, n)
        measured.append((len(errors) - 1, error_ps * PS, False, False))
        previous = error_ps
    changes = {"boost": [len(errors)], "cal": [len(errors)]}
    errors += [0.0] * PD_BETWEEN
    previous = 0
    for error_ps in boost_errors_ps:
        errors += [error_ps * PS] * pd_periods(error_ps, previous, n)
        measured.append((len(errors) - 1, error_ps * PS, True, True))
        previous = error_ps
    return np.array(errors), changes, measured


def check_edges(time, clkin, edges, tolerance=5e-12):
    """CLKIN's rising edges in a run must be the schedule's, one each within ``tolerance``."""
    found = measure.crossings(time, clkin, "rise")
    found = found[found > edges[0] - T_REF / 2]
    if len(found) != len(edges) or np.max(np.abs(found - edges)) > tolerance:
        raise ValueError(f"CLKIN shows {len(found)} rising edges from {edges[0] * 1e9:.2f} ns that do not match "
                         f"the {len(edges)} of the schedule")


def charge(time, current, t0, t1):
    """The integral of ``current`` over [t0, t1], with the ends interpolated."""
    time, current = measure._trace(time, current)
    if not (math.isfinite(t0) and math.isfinite(t1) and time[0] <= t0 < t1 <= time[-1]):
        raise ValueError("the window must lie inside the data")
    inside = (time > t0) & (time < t1)
    window = np.concatenate(([t0], time[inside], [t1]))
    return float(np.trapezoid(np.interp(window, time, current), window))


def pd_windows(edges, errors):
    """Each period's charge window, one reference period centred between CLKIN's edge and the ring's own
    N-th edge, so that the pulses of the periods before and after stay outside it up to errors of 1 ns."""
    centres = np.asarray(edges) + np.asarray(errors) / 2
    return np.stack((centres - T_REF / 2, centres + T_REF / 2), axis=1)


def pd_table(data, schedule, edges):
    """The charge into VCTRL, the detector's MISSED and EARLY at each measured period, as rows of (error,
    charge, boost, cal, MISSED, EARLY). CLKIN's rising edges in the data must match the schedule's."""
    time = data["time"]
    check_edges(time, data["clkin"], edges)
    errors = np.array([row[1] for row in schedule])
    windows = pd_windows(edges[[row[0] for row in schedule]], errors)
    rows = []
    for (period, error, boost, cal), (t0, t1) in zip(schedule, windows):
        late = edges[period] + 0.4 * T_REF
        rows.append((error, charge(time, data["ivctrl"], t0, t1), boost, cal,
                     bool(np.interp(late, time, data["missed"]) > 0), bool(np.interp(late, time, data["early"]) > 0)))
    return rows


def pd_columns(rows, injected):
    """(errors, charge, charge with boost, missed) from the rows of pd_table and the bench ring's injection
    of each row, on every error of either pass.

    Each column is linear between its own pass's errors. The boost pass stops short of the missed
    errors, and above its last error the boost column repeats the charge without boost, since DN2 acts
    on a fast ring only. missed follows the ring, which is injected while SEL rises before CLKIN, and
    not the detector's MISSED, since the model's missed period is one in which the ring is not
    retimed. The detector's own MISSED is in the charge.
    """
    low = {row[0]: (row[1], hit) for row, hit in zip(rows, injected) if not row[2]}
    high = {row[0]: (row[1], hit) for row, hit in zip(rows, injected) if row[2]}
    if len(low) < 2 or len(high) < 2:
        raise ValueError("both passes need at least two errors")
    if min(high) < min(low) or max(high) > max(low):
        raise ValueError("the boost pass reaches beyond the errors of the pass without boost")
    errors = np.array(sorted(set(low) | set(high)))
    hits = {}
    for error in errors:
        found = {table[error][1] for table in (low, high) if error in table}
        if len(found) != 1:
            raise ValueError("the bench ring is injected at an error in one pass and not in the other")
        hits[error] = found.pop()
    low_errors, high_errors = np.array(sorted(low)), np.array(sorted(high))
    missing = [error for error in errors if not hits[error]]
    if missing and high_errors[-1] >= missing[0]:
        raise ValueError("the boost pass reaches the errors at which the bench ring misses")
    charge = np.interp(errors, low_errors, [low[e][0] for e in low_errors])
    boost = np.interp(errors, high_errors, [high[e][0] for e in high_errors])
    boost = np.where(errors > high_errors[-1], charge, boost)
    return errors, charge, boost, np.array([not hits[e] for e in errors])


def pd_transfer(corner, band, vlock, n=N, errors_ps=PD_ERRORS_PS, boost_errors_ps=BOOST_ERRORS_PS,
                name="pd_transfer"):
    """The detector and pump's charge into VCTRL per reference period over the errors, with boost_on and
    cal_on low and then set, from one run in which the bench ring's edges step from one error to the next.

    Returns (errors, charge, charge with boost, missed), errors increasing. EARLY is printed in the second
    pass, as the bench ring's stand-in SEL and DIV_N give it; the model's samplers come from the sampler
    sweep with the real divider.
    """
    errors, changes, schedule = pd_schedule(errors_ps, boost_errors_ps, n)
    ring = ring_edges(errors, n, PD_START)
    stop = ring["edges"][-1] + 0.8 * T_REF
    # Each control changes after the last window of the pass before it has closed.
    controls = {control: [ring["edges"][period - 1] + 0.72 * T_REF for period in periods]
                for control, periods in changes.items()}
    clocks = corner.folder / f"{name}_clocks.cir"
    clock_file(clocks, ring, ring_shape(corner), controls, stop, corner.vdd)

    control = ["set wr_singlescale", "set wr_vecnames",
               "save i(vhold) v(xpdc.missed_p) v(xpdc.missed_n) v(early_p) v(early_n) v(clkin_p) v(clkin_n)",
               *PD_OPTIONS,
               f"tran 2p {stop:.4e} 0 {PD_STEP}",
               "let ivctrl = i(vhold)",
               "let missed = v(xpdc.missed_p) - v(xpdc.missed_n)",
               "let early = v(early_p) - v(early_n)",
               "let clkin = v(clkin_p) - v(clkin_n)",
               f"wrdata {name}.txt ivctrl missed early clkin"]
    params = line_bias(band, f"{vlock:.4f}") | {"vlock": f"{vlock:.4f}", "tstart": f"{PD_START:.4e}", "n8": int(n == 8)}
    text = deck(f"* {name}: detector and pump transfer at {corner.name}", corner,
                ["benches/supplies.cir", "benches/cml_stand_ins.sp", "benches/pd_transfer.cir", "benches/locked_blocks.cir", str(clocks.resolve())],
                params, control, hierarchy=(), pseudo_transient=PD_SETTLE, careful=True)
    (corner.folder / f"{name}.txt").unlink(missing_ok=True)
    run(name, text, corner.folder)
    data = waves.read(corner.folder / f"{name}.txt", ["ivctrl", "missed", "early", "clkin"], until=stop)
    rows = pd_table(data, schedule, ring["edges"])
    for (period, *_), (error, net, boost, cal, missed, early) in zip(schedule, rows):
        rule = "injected" if ring["injected"][period] else "not injected"
        print(f"{name}: error {error * 1e12:+7.1f} ps, boost {int(boost)}: {net / FC:+9.3f} fC, "
              f"detector's MISSED {int(missed)}, bench ring {rule}" + (f", EARLY {int(early)}" if cal else ""),
              flush=True)
    injected = [bool(ring["injected"][period]) for period, *_ in schedule]
    return pd_columns(rows, injected)


def ring_shape(corner):
    clock = ring_clock(corner)
    return clock["ring_high"], clock["ring_low"], float(clock["ring_edge"])


# TRIM, LEAKAGE AND FILTER

# Each DC comes from a transient after the pseudo-transient start, because the start's own operating
# point carried tens of uA of capacitor current into VCTRL at tt_27C, and Newton's method finds none.
TRIM_POINTS = (0, 16, 32, 48, 63)
PUMP_SETTLE = "600n"
DC_WINDOW = (20e-9, 30e-9)
STEP_TIME = 30e-9
STEP_SIZE = 10e-3
STEP_STOP = 36e-9
FILTER_SETTLE = (1.2e-9, STEP_STOP - STEP_TIME)
# The pole settles with about 4 ns, so its run goes on for 30 ns after the step.
POLE_STOP = STEP_TIME + 30e-9
POLE_SETTLED = (POLE_STOP - 2e-9, POLE_STOP)


def pump_dc(corner, vlock, codes=TRIM_POINTS, name="pump_dc"):
    """DC into VCTRL at each TRIM code with the pump idle, and in standby (pump off, filter isolated), with
    the preset voltages and the charge after a step of VCTRL at the middle code.

    Returns ({code: current}, {"vmid": v, "vfast": v, "standby": current}, step data at the middle code).
    """
    # Gear damps the alternating current that plain trap left on the held source after the start, about
    # 90 nA from step to step in standby at tt_27C, and no edge is timed here.
    control = ["set wr_singlescale", "set wr_vecnames", "save i(vhold) v(vmid) v(vfast)", "option method=gear"]
    cases = [(code, []) for code in codes] + [("standby", ["alter vpump_on dc = 0", f"alter visolate dc = {corner.vdd}",
                                                            "option gmin=1e-15"])]
    for case, changes in cases:
        code = TRIM_ZERO if case == "standby" else case
        control += [f"alter vtrim{bit} dc = {corner.vdd * level}" for bit, level in enumerate(bits(code, 6))]
        # The deck's gmin of 0.1 nS across every junction would outweigh the leakage in standby, and this
        # deck has no latch that needs it.
        control += changes
        # Only the middle code's run needs the step's detail.
        control += [f"tran 2p {STEP_STOP:.4e} 0 {'10p' if case == TRIM_ZERO else '100p'}", "let ivctrl = i(vhold)",
                    "let vmid = v(vmid)",
                    "let vfast = v(vfast)", f"wrdata {name}_{case}.txt ivctrl vmid vfast", "destroy all"]
    params = {"vlock": f"{vlock:.4f}", "tstep": f"{STEP_TIME:.4e}", "vstep": f"{STEP_SIZE:.4e}"}
    text = deck(f"* {name}: pump and filter on a held VCTRL at {corner.name}", corner,
                ["benches/supplies.cir", "benches/pump_dc.cir"], params, control, hierarchy=(),
                pseudo_transient=PUMP_SETTLE)
    for case, _ in cases:
        (corner.folder / f"{name}_{case}.txt").unlink(missing_ok=True)
    run(name, text, corner.folder)

    runs = {case: waves.read(corner.folder / f"{name}_{case}.txt", ["ivctrl", "vmid", "vfast"], until=STEP_STOP)
            for case, _ in cases}
    currents = {code: mean(runs[code]["time"], runs[code]["ivctrl"], *DC_WINDOW) for code in codes}
    middle = runs[TRIM_ZERO]
    extra = {"vmid": mean(middle["time"], middle["vmid"], *DC_WINDOW),
             "vfast": mean(middle["time"], middle["vfast"], *DC_WINDOW),
             "standby": mean(runs["standby"]["time"], runs["standby"]["ivctrl"], *DC_WINDOW)}
    return currents, extra, middle


def trim_table(currents, codes=64):
    """The bleed at every code from the DC at a few codes, linear between them and relative to the middle
    code, with the DC at the middle code as the pump's own leakage: (bleed per code, leakage)."""
    if TRIM_ZERO not in currents or 0 not in currents or codes - 1 not in currents:
        raise ValueError(f"the DC must be known at codes 0, {TRIM_ZERO} and {codes - 1}")
    points = sorted(currents)
    values = np.array([currents[code] for code in points])
    if not np.all(np.isfinite(values)):
        raise ValueError("the DC holds non-finite values")
    if np.any(np.diff(values) <= 0):
        raise ValueError("the bleed does not rise with the TRIM code")
    leak = currents[TRIM_ZERO]
    return np.interp(np.arange(codes), points, values) - leak, leak


def mean(time, value, t0, t1):
    return charge(time, value, t0, t1) / (t1 - t0)


def step_charge(time, current, step_time=STEP_TIME, window=DC_WINDOW):
    """The charge that a held node takes after its source steps, against time from the step: the source's
    current (ngspice's sign, positive out of the node into the source) less its DC before the step,
    integrated and turned so that charge into the node is positive."""
    time, current = measure._trace(time, current)
    dc = mean(time, current, *window)
    after = time >= step_time
    if np.count_nonzero(after) < 10:
        raise ValueError("fewer than 10 samples after the step")
    excess = current - dc
    charges = np.concatenate(([0.0], np.cumsum(np.diff(time) * (excess[1:] + excess[:-1]) / 2)))
    start = np.interp(step_time, time, charges)
    return time[after] - step_time, start - charges[after]


def exponential_tail(time, value, final, low=0.05, high=0.6):
    """Amplitude at zero time and time constant of value → final, from a straight fit of log(final - value)
    where it lies between low and high of its largest magnitude after the first sample."""
    time, value = measure._trace(time, value)
    left = final - value
    if not math.isfinite(final) or abs(left[1]) == 0:
        raise ValueError("the response does not move")
    sign = math.copysign(1.0, left[1])
    share = sign * left / np.max(sign * left[1:])
    used = (share > low) & (share < high) & (np.arange(len(time)) > 0)
    if np.count_nonzero(used) < 5:
        raise ValueError("fewer than 5 samples in the decay's fit range")
    slope, intercept = np.polyfit(time[used], np.log(sign * left[used]), 1)
    if slope >= 0:
        raise ValueError("the response does not settle")
    return sign * math.exp(intercept), -1 / slope


def filter_step(time, charge_in, step=STEP_SIZE, settle=FILTER_SETTLE):
    """C1, C2 and R1 of a series R1 and C1 with C2 across them, from the charge into VCTRL after a step.

    C2 takes its charge at once and C1 with R1·C1, so the charge still to come decays from step·C1. A
    straight fit of its logarithm gives both. The pump's output behind the isolation gate charges a few
    times faster than C1 and mostly lands in C1. The final charge is the mean over ``settle``, because the
    pump's dump follower rings by about 1 % after the step.
    """
    time, charge_in = measure._trace(time, charge_in)
    settled = (time >= settle[0]) & (time <= settle[1])
    if np.count_nonzero(settled) < 2 or time[-1] < settle[1]:
        raise ValueError("no samples in the settled window")
    total = float(np.mean(charge_in[settled]))
    if not total > 0:
        raise ValueError(f"a step of {step * 1e3:.0f} mV drew {total:.3g} C into VCTRL")
    early = time < settle[0]
    remaining, tau = exponential_tail(time[early], charge_in[early], total)
    c1 = remaining / step
    c2 = total / step - c1
    if not (c1 > 0 and c2 > 0):
        raise ValueError(f"the step does not fit R1 and C1 with C2 across them (C1 {c1:.3g} F, C2 {c2:.3g} F)")
    return c1, c2, tau / c1


# POLE BETWEEN VCTRL AND THE LINE BIAS

def pole_step(corner, band, vlock, name="pole_step"):
    """The line bias's fine input after a step of VCTRL: (time constant of the pole, its capacitance on
    VCTRL)."""
    control = ["set wr_singlescale", "set wr_vecnames", "save i(vvctrl) v(xline.vfine)",
               f"tran 2p {POLE_STOP:.4e} 0 20p", "let ivctrl = i(vvctrl)", "let vfine = v(xline.vfine)",
               f"wrdata {name}.txt ivctrl vfine"]
    params = band_bits(band) | {"vlock": f"{vlock:.4f}", "tstep": f"{STEP_TIME:.4e}", "vstep": f"{STEP_SIZE:.4e}"}
    text = deck(f"* {name}: the line bias's fine pole at {corner.name}", corner,
                ["benches/supplies.cir", "benches/line_bias_step.cir"], params, control, hierarchy=(),
                pseudo_transient=PUMP_SETTLE)
    (corner.folder / f"{name}.txt").unlink(missing_ok=True)
    run(name, text, corner.folder)
    data = waves.read(corner.folder / f"{name}.txt", ["ivctrl", "vfine"], until=POLE_STOP)
    return pole_figures(data["time"], data["ivctrl"], data["vfine"])


def pole_figures(time, current, vfine, step=STEP_SIZE, settled_window=POLE_SETTLED):
    """The pole's time constant from vfine's rise, and the capacitance from the charge that followed."""
    after, charges = step_charge(time, current)
    settled = (after >= settled_window[0] - STEP_TIME) & (after <= settled_window[1] - STEP_TIME)
    if np.count_nonzero(settled) < 2:
        raise ValueError("no samples in the settled window")
    level = np.interp(after + STEP_TIME, time, vfine)
    final = float(np.mean(level[settled]))
    before = mean(time, vfine, *DC_WINDOW)
    if not 0.5 * step < final - before < 1.5 * step:
        raise ValueError(f"vfine moved {1e3 * (final - before):.2f} mV for a {1e3 * step:.0f} mV step of VCTRL")
    _, tau = exponential_tail(after, level, final)
    return tau, float(np.mean(charges[settled])) / step


def loaded_filter(c1, c2, tau, capacitance):
    """The model's C2 and pole from the filter and the line bias's pole (its time constant with VCTRL held,
    and the capacitance behind it).

    The charge on VCTRL spreads onto the pole's capacitor within a period or two, so that capacitor
    belongs in C1 + C2. The pole's own time constant holds only against a held VCTRL. Against the
    filter's C1 + C2 it is shorter by their share of the whole, and the model's ring control then
    follows its total charge exactly.
    """
    if not all(math.isfinite(value) and value > 0 for value in (c1, c2, tau, capacitance)):
        raise ValueError("the filter and pole figures must be positive and finite")
    return c2 + capacitance, tau * (c1 + c2) / (c1 + c2 + capacitance)


# SAMPLER OFFSET

# WAKE FROM STANDBY

WAKE = 3.75e-9
WAKE_STOP = WAKE + 50e-9
WAKE_SETTLED = 10e-9
WAKE_SETTLE = "150n"
FIRST_CLKIN = 0.5e-9 + 12.5e-12   # middle of the wake body's first CLKIN edge


def wake(corner, band, vlock, name="wake"):
    """The ring's period less its settled period over the time since line_on rose: (times, offsets)."""
    release = FIRST_CLKIN + math.ceil((WAKE - FIRST_CLKIN) / T_REF) * T_REF + 60e-12
    control = ["set wr_singlescale", "set wr_vecnames", "save v(clkout_p) v(clkout_n)",
               f"tran 2p {WAKE_STOP:.4e} 0 4p",
               "let clkout = v(clkout_p) - v(clkout_n)",
               f"wrdata {name}.txt clkout"]
    params = band_bits(band) | {"vctrl": f"{vlock:.4f}", "twake": f"{WAKE:.4e}", "trelease": f"{release:.4e}"}
    text = deck(f"* {name}: the line's wake from standby at {corner.name}", corner,
                ["benches/supplies.cir", "benches/cml_stand_ins.sp", "benches/wake.cir", "benches/line_ring.cir"], params, control,
                pseudo_transient=WAKE_SETTLE)
    run(name, text, corner.folder)
    data = waves.read(corner.folder / f"{name}.txt", ["clkout"], until=WAKE_STOP)
    rises = measure.crossings(data["time"], data["clkout"], "rise", hysteresis=0.05)
    return wake_offsets(rises[rises > release], WAKE, WAKE_STOP - WAKE_SETTLED)


def wake_offsets(rises, woken, settled_from):
    """Each ring period less the mean period after settled_from, at the period's middle counted from woken."""
    rises = measure._edges(rises, "ring edges")
    late = rises[rises >= settled_from]
    if len(late) < 5:
        raise ValueError(f"{len(late)} ring edges after {settled_from * 1e9:.1f} ns, fewer than 5")
    settled = (late[-1] - late[0]) / (len(late) - 1)
    periods = np.diff(rises)
    if np.any(periods > 3 * settled):
        raise ValueError("the ring stops for more than two periods after it woke")
    return (rises[:-1] + rises[1:]) / 2 - woken, periods - settled


# INJECTION RESIDUAL

# The model takes r from the injected run's two 10 ps kicks, one each way, as its small-signal figure;
# the row ring_residual takes the largest over all six.
MODEL_KICK = 10e-12
RESIDUAL_STEP_LIMIT = 0.2


def corrected_vctrl(vstart, period, slope, target=T_REF / N, limit=RESIDUAL_STEP_LIMIT):
    """VCTRL one Newton step from vstart, at which the ring that runs ``period`` there runs ``target``,
    along the line's slope dT/dV."""
    if not all(math.isfinite(value) for value in (vstart, period, slope)) or slope >= 0:
        raise ValueError("the period must be finite and the ring must get faster with VCTRL")
    step = (target - period) / slope
    if abs(step) > limit:
        raise ValueError(f"the ring runs {period * 1e12:.3f} ps at {vstart:.4f} V, {abs(step):.3f} V from "
                         f"{target * 1e12:.2f} ps along the line")
    return vstart + step


def injection_vctrl(corner, band, vstart, slope, name="free0"):
    """VCTRL of the injected runs at this corner, from VCTRL vstart that the line sweep gives for the output
    period, so that no band search is run. The inject deck carries other loads than the line deck, so one
    free-running run at vstart and a Newton step along the line's slope (dT/dV) set it."""
    from . import inject

    period = inject.free_period(corner, band, round(vstart, 4), name)
    vctrl = round(corrected_vctrl(vstart, period, slope), 4)
    print(f"injection: band {band} runs free at {period * 1e12:.3f} ps at {vstart:.4f} V, so the injected runs "
          f"take {vctrl:.4f} V", flush=True)
    return vctrl


def residual(corner, band, vctrl):
    """r of the model at this corner, from the injected run whose figures the blocks bench prints."""
    from . import inject

    return model_residual(inject.injection(corner, band, vctrl))


def model_residual(by_kick):
    """The model's r from a run's r by kick size in seconds: the larger magnitude of the two 10 ps kicks."""
    values = [value for size, value in by_kick.items() if math.isclose(abs(size), MODEL_KICK, rel_tol=1e-6)]
    if len(values) != 2:
        raise ValueError(f"the model's r needs two kicks of {MODEL_KICK * 1e12:g} ps, and the run has {len(values)}")
    return measure.largest_magnitude(values)


# MODEL

MODEL_PERIODS = 72
BANDWIDTH_ENDS = (VCTRL_SLOW, VCTRL_FAST)
ROWS = ("bandwidth_mhz", "relock_cycles", "cold_lock_us", "cold_lock_2g4_us")
COLD_LOCK_CASES = {8: ("cold_lock_n8", "cold_lock_us"), 6: ("cold_lock_n6", "cold_lock_2g4_us")}
COLD_LOCK_NOTE = re.compile(r"^(\w+): cold lock at N = (\d+): (.*) us$")


def not_measured(names, reason):
    for name in names:
        print(f"{name} not measured: {reason}", flush=True)


def lock_voltage(line, band, frequency=F_TARGET):
    """VCTRL at which the band's line points put the ring at the output period, and the line's dT/dV there."""
    from model.loop import LineCurve
    points = sorted((vctrl, 1 / value) for (code, vctrl), value in line.items() if code == band)
    curve = LineCurve(points)
    return curve.vctrl_for(1 / frequency), curve.slope(curve.vctrl_for(1 / frequency))


def model_trim(params, band):
    """The TRIM code whose lock point lies nearest zero error, as the trim search leaves it, with that error."""
    from model.loop import TRIM_CODES, lock_point
    errors = {}
    for code in range(TRIM_CODES):
        try:
            errors[code] = lock_point(params, band, code).e
        except ValueError:
            continue
    if not errors:
        raise ValueError("no TRIM code gives the model a lock point")
    code = min(errors, key=lambda code: abs(errors[code]))
    return code, errors[code]


def model_figures(params, band):
    """Print the bandwidth at both ends of the fine range and the relock of the fitted model at the band
    of the search, with the lock from preset codes as information."""
    from model import loop

    n = params.n
    for vctrl in BANDWIDTH_ENDS:
        value = figure("bandwidth_mhz", lambda: loop.bandwidth_hz(params, band, vctrl) / 1e6)
        if value is not None:
            print(f"model bandwidth at {vctrl} V in band {band}: {value:.3f} MHz", flush=True)

    def relock():
        trim, error = model_trim(params, band)
        locked = loop.lock_point(params, band, trim)
        print(f"model at N = {n}: TRIM {trim} locks {error * 1e12:+.2f} ps off zero at VCTRL {locked.v:.4f} V",
              flush=True)
        return loop.relock_cycles(params, band, trim, locked.v)

    figure("relock_cycles", relock)
    try:
        trim, _ = model_trim(params, band)
        start = n * params.ring_period(band, params.vfast_v) - T_REF
        errors = loop.run_lock(params, band, trim, params.vfast_v, start, MODEL_PERIODS).period_errors_s
        cycles = measure.lock_cycles(errors)
        if cycles is None:
            raise ValueError(f"the period error is outside 5 ps after {MODEL_PERIODS} periods")
        print(f"model at N = {n} from preset codes (band {band}, TRIM {trim}, VCTRL at vfast, start error "
              f"{start * 1e12:+.1f} ps): lock after {cycles} periods, period error "
              f"{measure.locked_period_error(errors) * 1e12:.3f} ps (information, no row)", flush=True)
    except ValueError as failure:
        print(f"model at N = {n} from preset codes: no lock figure ({failure})", flush=True)


def cold_lock_figures(notes, outcomes):
    """{row: (microseconds or None, message)} of the cold lock cases, from the logic bench's notes and its
    outcome of each case (None where it passed). A case that noted no lock time gives None and its
    failure; one that noted a time keeps it, with its failure if it failed too."""
    times = {}
    for line in notes.splitlines():
        match = COLD_LOCK_NOTE.match(line.strip())
        if not match:
            continue
        case, n, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"the cold lock note {line.strip()!r} holds no time") from None
        if case in times:
            raise ValueError(f"case {case} noted two cold lock times")
        times[case] = (int(n), value)
    figures = {}
    for n, (case, row) in COLD_LOCK_CASES.items():
        if case not in outcomes:
            raise ValueError(f"the logic bench gave no outcome for {case}")
        if case not in times:
            figures[row] = (None, f"{case} noted no lock time ({outcomes[case] or 'it passed'})")
            continue
        noted_n, value = times[case]
        if noted_n != n or not (math.isfinite(value) and value > 0):
            raise ValueError(f"{case} noted a cold lock of {value} us at N = {noted_n}")
        figures[row] = (value, outcomes[case])
    return figures


def final_state(path):
    """The logic's state, band and TRIM in the last cycle of a case's trace, as a phrase."""
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or any(rows[-1].get(key) in (None, "") for key in ("state", "band", "trim")):
        raise ValueError(f"{path} holds no final state")
    last = rows[-1]
    return f"the logic ends in {last['state']} at band {last['band']}, TRIM {last['trim']}"


def cold_lock(folder, sets):
    """The RTL under cocotb around the model of this corner from enable to lock at N = 8 and N = 6, through
    the logic bench's cold lock cases, and the rows cold_lock_us and cold_lock_2g4_us."""
    rows = [row for _, row in COLD_LOCK_CASES.values()]
    logic = folder / "logic"
    try:
        from .logic import LogicError, bench
        from .logic_bench import NOTES
    except ImportError as failure:
        not_measured(rows, f"the logic bench can't be loaded ({failure})")
        return
    try:
        paths = {}
        for n, params in sets.items():
            paths[n] = folder / f"model_n{n}.json"
            params.to_json(paths[n], {"from_run": str(folder), "n": n})
        # Wall time, since the children's CPU would count the neighbouring threads' runs that end meanwhile
        started = time.monotonic()
        outcomes = bench(paths, logic, cases=[case for case, _ in COLD_LOCK_CASES.values()])
        print(f"cold lock: {time.monotonic() - started:.0f} s wall", flush=True)
        notes = logic / NOTES
        figures = cold_lock_figures(notes.read_text() if notes.is_file() else "", outcomes)
    except (LogicError, OSError, ValueError) as failure:
        not_measured(rows, f"the logic bench around the model failed ({failure})")
        return
    cases = {row: case for case, row in COLD_LOCK_CASES.values()}
    for row, (value, message) in figures.items():
        if value is None:
            try:
                message += f"; {final_state(logic / f'{cases[row]}.csv')}"
            except (OSError, ValueError):
                pass
            not_measured([row], message)
            continue
        report(row, value)
        if message:
            print(f"{row}: the cold lock case also failed: {message}", flush=True)


# ALL RUNS OF THE MODEL

SAMPLER_ROWS = ("early_flip_ps", "inwin_inner_ps", "inwin_outer_ps")


def sampler_scalars(results, zeros):
    """The model's sampler figures in ps from the sweep's results by SWAP, (up flip, down flip, INWIN's low
    and high ends) in seconds, and the lead of zero injected period error in each sweep (zeros by SWAP).

    The model's error is the period error, so every lead counts from the mean of the two zero leads. o_s
    is the mean of the two flips, with its sign as the model takes it."""
    if sorted(results) != [0, 1] or any(result is None for result in results.values()):
        raise ValueError("the sampler sweep gave no reading at SWAP = 0 and 1")
    if sorted(zeros) != [0, 1] or not all(math.isfinite(zero) for zero in zeros.values()):
        raise ValueError("the sampler sweep gave no lead of zero period error at SWAP = 0 and 1")
    zero = (zeros[0] + zeros[1]) / 2
    (up0, down0, low0, high0), (up1, down1, low1, high1) = (
        tuple(value - zero for value in results[swap]) for swap in (0, 1))
    print(f"model samplers: leads count from {zero * 1e12:+.2f} ps, where the injected period error is zero",
          flush=True)
    return {"sampler_offset_ps": -(up0 + down0) / 2 / PS, "sampler_offset_swap_ps": (up1 + down1) / 2 / PS,
            "inwin_low_ps": low0 / PS, "inwin_high_ps": high0 / PS,
            "inwin_low_swap_ps": low1 / PS, "inwin_high_swap_ps": high1 / PS}


def model_runs(corner, line, band):
    """Measure every parameter of the model at the corner, write the fit's files into the corner's folder,
    fit the model and print its figures. A run that fails leaves its file unwritten, and the model
    unfitted, with the reason printed."""
    from model import fit

    from . import inject

    folder = corner.folder
    for stale in (fit.PD_TRANSFER, fit.TRIM, fit.WAKE, fit.SCALARS):
        (folder / stale).unlink(missing_ok=True)
    try:
        vlock, slope = lock_voltage(line, band)
    except ValueError as failure:
        not_measured(SAMPLER_ROWS + ROWS, f"no lock voltage in band {band} ({failure})")
        return None
    print(f"model runs at band {band}, VCTRL {vlock:.4f} V for {1e12 / F_TARGET:.2f} ps on the line", flush=True)
    scalars, missing = {}, []

    def attempt(what, action):
        try:
            return action()
        except (SimulationError, ValueError, OSError) as failure:
            print(f"{what} not measured: {failure}", flush=True)
            missing.append(what)
            return None

    # INJECTED RUNS' VCTRL, THEN THE SAMPLER SWEEP AND THE KICKED RUN BESIDE THE RUNS BELOW
    # The kicked run and the sweep are the longest runs here, so they go side by side with the chain of
    # detector, pump, pole and wake runs rather than after it.
    vinject = attempt("injected runs' VCTRL", lambda: injection_vctrl(corner, band, vlock, slope))
    sweep = kicked = None
    if vinject is not None:
        injected = ThreadPoolExecutor(max_workers=2)
        zeros = {}
        sweep = injected.submit(inject.samplers, corner, band, vinject, zeros)
        kicked = injected.submit(attempt, "injection residual r", lambda: residual(corner, band, vinject))
        injected.shutdown(wait=False)
    else:
        not_measured(SAMPLER_ROWS, "no VCTRL for the injected runs")

    # DETECTOR AND PUMP
    pd_columns_ = attempt("detector and pump transfer", lambda: pd_transfer(corner, band, vlock))

    # TRIM, LEAKAGE AND FILTER
    def pump():
        currents, extra, middle = pump_dc(corner, vlock)
        for code in sorted(currents):
            print(f"pump DC into VCTRL at TRIM {code}: {currents[code] / NA:+.3f} nA", flush=True)
        bleed, leak = trim_table(currents)
        fit.write_trim(folder / fit.TRIM, bleed)
        print(f"trim.csv holds the bleed less the DC at code {TRIM_ZERO}, taken at codes "
              f"{', '.join(map(str, sorted(currents)))} and linear between them", flush=True)
        c1, c2, r1 = filter_step(*step_charge(middle["time"], middle["ivctrl"]))
        print(f"filter with the isolation gate and the pump's output: C1 {c1 * 1e15:.1f} fF, C2 {c2 * 1e15:.1f} fF, "
              f"R1 {r1:.1f} ohm", flush=True)
        scalars.update(leak_a=leak, standby_leak_a=extra["standby"], vmid_v=extra["vmid"], vfast_v=extra["vfast"])
        print(f"standby leakage into VCTRL {extra['standby'] / NA:+.4f} nA, vmid {extra['vmid']:.4f} V, "
              f"vfast {extra['vfast']:.4f} V", flush=True)
        return c1, c2, r1

    filter_figures = attempt("trim, leakage and filter", pump)
    if pd_columns_ is not None and "leak_a" in scalars:
        errors, charge_low, charge_boost, missed = pd_columns_
        offset = scalars["leak_a"] * T_REF
        fit.write_pd_transfer(folder / fit.PD_TRANSFER, errors, charge_low - offset, charge_boost - offset, missed)
        print(f"pd_transfer.csv holds the detector's charge less {offset / FC:+.3f} fC a period of the pump's own DC",
              flush=True)

    # POLE
    def pole():
        tau, capacitance = pole_step(corner, band, vlock)
        print(f"line bias pole {tau * 1e9:.3f} ns ({1e-6 / (2 * math.pi * tau):.1f} MHz), "
              f"{capacitance * 1e15:.1f} fF on VCTRL", flush=True)
        return tau, capacitance

    pole_figures_ = attempt("line bias pole", pole)
    if filter_figures and pole_figures_:
        (c1, c2, r1), (tau, capacitance) = filter_figures, pole_figures_
        c2_model, pole = loaded_filter(c1, c2, tau, capacitance)
        scalars.update(c1_f=c1, c2_f=c2_model, r1_ohm=r1, pole_s=pole, kick_share=(c1 / (c1 + c2_model)) ** 2)
        print(f"model filter: C1 {c1 * 1e15:.1f} fF, C2 {c2_model * 1e15:.1f} fF with the line bias's pole "
              f"capacitor, R1 {r1:.1f} ohm, pole {pole * 1e9:.3f} ns as the filter loads it, kick_share "
              f"{scalars['kick_share']:.4f}", flush=True)

    # WAKE
    def woken():
        times, offsets = wake(corner, band, vlock)
        fit.write_wake(folder / fit.WAKE, times, offsets)
        early = offsets[times < 20e-9]
        print(f"wake: {len(times)} ring periods, offset {offsets[0] / PS:+.2f} ps at first, "
              f"largest {np.max(np.abs(early)) / PS:.2f} ps in the first 20 ns, {offsets[-1] / PS:+.2f} ps at the end",
              flush=True)

    attempt("wake", woken)

    # INJECTION RESIDUAL
    r = kicked.result() if kicked is not None else None
    if r is not None:
        scalars["r"] = r
        print(f"injection residual r is {r:+.3f} at band {band}, from the 10 ps kicks", flush=True)

    # SAMPLERS
    fitted = attempt("samplers", lambda: sampler_scalars(sweep.result(), zeros)) if sweep else None
    if fitted is not None:
        scalars.update(fitted)
        print("model samplers: o_s {sampler_offset_ps:+.2f} ps with SWAP = 0 and {sampler_offset_swap_ps:+.2f} ps "
              "with SWAP = 1, INWIN from {inwin_low_ps:+.2f} to {inwin_high_ps:+.2f} ps and from "
              "{inwin_low_swap_ps:+.2f} to {inwin_high_swap_ps:+.2f} ps".format(**fitted), flush=True)

    # MODEL
    if missing or set(scalars) != set(fit.SCALAR_KEYS):
        not_measured(ROWS, "the model can't be fitted without "
                     + ", ".join(missing or sorted(set(fit.SCALAR_KEYS) - set(scalars))))
        return None
    fit.write_scalars(folder / fit.SCALARS, {key: float(value) for key, value in scalars.items()})
    try:
        sets = {n: fit.params_from_run(folder, n) for n in (N, 6)}
    except ValueError as failure:
        not_measured(ROWS, f"the model can't be fitted ({failure})")
        return None
    model_figures(sets[N], band)

    # N = 6
    try:
        band6 = search_band(lambda code: line[(code, VCTRL_MID)], 6 * F_REF)
        vlock6, _ = lock_voltage(line, band6, 6 * F_REF)
        print(f"model at N = 6: the line's search ends on band {band6}, which runs at 416.67 ps at VCTRL "
              f"{vlock6:.4f} V", flush=True)
    except (KeyError, ValueError) as failure:
        print(f"model at N = 6: no band or lock voltage for 2.4 GHz on the line ({failure})", flush=True)
    print("model assumption: the model at N = 6 takes the detector transfer, the samplers and r measured "
          "with the ring at 3.2 GHz", flush=True)
    cold_lock(folder, sets)
    return sets[N]
