import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, ngspice, waves
from .bench import FIRST_EDGE, HOLD_RELEASE, N, T_REF, bits, figure, report, side_by_side
from .ngspice import SimulationError, deck

T_OUT = T_REF / N
BODY = ["benches/supplies.cir", "benches/cml_stand_ins.sp", "benches/inject.cir"]
FREE_BODIES = [*BODY, "benches/inject/kicks.cir", "benches/inject/free.cir"]
INJECTED_BODIES = [*BODY, "benches/inject/kicks.cir", "benches/inject/injected.cir"]
# The injected deck's 100 ns start failed at ff_m40C with the bias of the supply-ramp repair.
SETTLE = "200n"
STEP = "2p"

# FREE-RUNNING PERIOD
FREE_START = 2.5e-9
FREE_STOP = 5.5e-9

# KICKS
# Each kick moves the reference's phase in the middle of the low half period before edge k, counted
# from the first edge. Three periods between kicks leave r^3 of each, under 3 % for |r| < 0.3.
KICKS = ((8, 5e-12), (11, -10e-12), (14, 20e-12), (17, -20e-12), (20, 10e-12), (23, -5e-12))
SETTLED = (5, 7)
STOP_EDGE = 26
RESIDUAL_LIMIT = 30e-12


def no_kicks():
    return {f"kick{index}": 0 for index in range(1, len(KICKS) + 1)} | {
        f"tkick{index}": "1" for index in range(1, len(KICKS) + 1)}


def kicks(schedule=KICKS):
    """The body's kick parameters for (edge, size) pairs, the body's other kicks left at zero."""
    if len(schedule) > len(KICKS):
        raise ValueError(f"the injection body holds {len(KICKS)} kicks, not {len(schedule)}")
    params = no_kicks()
    for index, (edge, size) in enumerate(schedule, start=1):
        params[f"kick{index}"] = f"{size:.4e}"
        params[f"tkick{index}"] = f"{FIRST_EDGE + edge * T_REF - 0.625e-9:.4e}"
    return params


# The careful start's 50 ps steps lost the free-running deck at tt_27C on a ring gate, where 25 ps got
# through, so a start that fails is run again once at that step.
RETRY_START_STEP = "25p"


def started(name, make_deck, folder):
    return ngspice.started(name, make_deck, folder, RETRY_START_STEP)


def code_params(band, vctrl, swap=0, cal=0):
    return {f"bit{bit}": level for bit, level in enumerate(bits(band, 5))} | {
        "vctrl": f"{vctrl:.4f}", "swap_bit": swap, "cal_bit": cal}


# FREE RING

def free_period(corner, band, vctrl, name):
    """The free-running period of the ring at a band and VCTRL, with every load of the injection deck."""
    control = ["set wr_singlescale", "set wr_vecnames", "save v(clkout_p) v(clkout_n)", "run",
               "let clkout = v(clkout_p) - v(clkout_n)",
               f"wrdata {name}.txt clkout"]
    params = code_params(band, vctrl) | no_kicks() | {"thold": "2n"}
    started(name, lambda step: deck(f"* {name}: free-running ring at {corner.name}", corner, FREE_BODIES, params,
                                    control, pseudo_transient=SETTLE, careful=True,
                                    transient=f"1p {FREE_STOP:.4e} 0 {STEP}", start_step=step), corner.folder)
    data = waves.read(corner.folder / f"{name}.txt", ["time", "clkout"], until=FREE_STOP)
    period = 1 / measure.frequency(data["time"], data["clkout"], FREE_START, 8)
    print(f"{name}: band {band} at {vctrl:.4f} V runs at {period * 1e12:.3f} ps", flush=True)
    return period


# INJECTED RING

def injected_run(corner, band, vctrl, schedule=KICKS, stop_edge=STOP_EDGE, name="injected"):
    stop = FIRST_EDGE + (stop_edge + 0.5) * T_REF
    vectors = ["clkout", "clkin", "out", "sel", "mux", "ckr", "cko", "clkout_p", "vcc"]
    control = ["set wr_singlescale", "set wr_vecnames",
               "save v(clkout_p) v(clkout_n) v(clkin_p) v(clkin_n) v(out_p) v(out_n) v(sel_p) v(sel_n) v(vcc)"
               " v(xring.mux_p) v(xring.mux_n) v(xpdc.ckr_p) v(xpdc.ckr_n) v(xpdc.cko_p) v(xpdc.cko_n)",
               "run",
               "let clkout = v(clkout_p) - v(clkout_n)",
               "let clkin = v(clkin_p) - v(clkin_n)",
               "let out = v(out_p) - v(out_n)",
               "let sel = v(sel_p) - v(sel_n)",
               "let mux = v(xring.mux_p) - v(xring.mux_n)",
               "let ckr = v(xpdc.ckr_p) - v(xpdc.ckr_n)",
               "let cko = v(xpdc.cko_p) - v(xpdc.cko_n)",
               "let clkout_p = v(clkout_p)",
               "let vcc = v(vcc)",
               f"wrdata {name}.txt " + " ".join(vectors[:-2]) + " clkout_p vcc"]
    params = code_params(band, vctrl) | kicks(schedule) | {"thold": f"{HOLD_RELEASE:.4e}"}
    started(name, lambda step: deck(f"* {name}: ring injected by the divider at {corner.name}", corner,
                                    INJECTED_BODIES, params, control, pseudo_transient=SETTLE, careful=True,
                                    transient=f"1p {stop:.4e} 0 {STEP}", start_step=step), corner.folder)
    return waves.read(corner.folder / f"{name}.txt", ["time", *vectors], until=stop)


def reference_edges(data, stop_edge=STOP_EDGE):
    """CLKIN's rising edges, counted from the first at FIRST_EDGE."""
    edges = measure.crossings(data["time"], data["clkin"], "rise")
    edges = edges[edges > FIRST_EDGE - T_REF / 4]
    if len(edges) < stop_edge + 1 or abs(edges[0] - FIRST_EDGE) > T_REF / 4:
        raise ValueError(f"CLKIN shows {len(edges)} rising edges from {FIRST_EDGE * 1e9:g} ns, "
                         f"not the {stop_edge + 1} of the run")
    return edges[:stop_edge + 1]


def residuals(leads, reference, schedule=KICKS):
    """r of every kick, from the leads of the ring's own edges on the reference edges."""
    values = []
    for edge, size in schedule:
        if abs(leads[edge]) > RESIDUAL_LIMIT:
            raise ValueError(f"the ring's edge sits {leads[edge] * 1e12:+.1f} ps off CLKIN at kick {edge}, "
                             f"outside the {RESIDUAL_LIMIT * 1e12:.0f} ps of lock")
        kick = reference[edge] - reference[edge - 1] - T_REF
        values.append(measure.injection_residual(leads, edge, kick))
        print(f"kick {size * 1e12:+.0f} ps ({kick * 1e12:+.2f} ps on CLKIN) at reference edge {edge}: leads "
              f"{leads[edge - 1] * 1e12:+.2f}, {leads[edge] * 1e12:+.2f}, {leads[edge + 1] * 1e12:+.2f} ps, "
              f"r = {values[-1]:+.3f}", flush=True)
    return values


# SAMPLER SWEEP
# The blocks bench runs it and fits the model's samplers from it. The reference's phase jumps in the
# middle of every low half period, so that the ring's own N-th edge meets CLKIN at a new error in each
# reference period: up across INWIN's window, finer near EARLY's flip, then down across the flip
# alone. The error settles near the jump / (1 - r), so the jumps reach past the window at every
# corner. The detector's bits are read just before CLKIN falls, where the converter takes them.
SWEEP_FIRST_EDGE = 7
SWEEP_READ = 1.2e-9
SWEEP_MARGIN = 0.1
SWEEP_STEP = "4p"


@dataclass(frozen=True)
class Sweep:
    """A sweep's reference phase jumps in ps: a lead-in, the up leg, a turn and the down leg. With inwin,
    the up leg reaches past INWIN's window, whose edges are then read."""
    lead: tuple
    up: tuple
    turn: tuple
    down: tuple
    inwin: bool = True

    @property
    def jumps(self):
        return np.concatenate([np.asarray(part, dtype=float) for part in (self.lead, self.up, self.turn, self.down)]) * 1e-12

    @property
    def stop_edge(self):
        return SWEEP_FIRST_EDGE + len(self.jumps)

    def legs(self):
        """The reference edges of the up and down legs."""
        up = SWEEP_FIRST_EDGE + len(self.lead) + np.arange(len(self.up))
        down = up[-1] + 1 + len(self.turn) + np.arange(len(self.down))
        return up, down


# The blocks bench's sweep, from which the model's samplers are fitted: up across INWIN's window at every
# corner, finer near EARLY's flip, then down across the flip alone.
FULL_SWEEP = Sweep(lead=(-30.0, -60.0, -75.0),
                   up=(-75, -65, -57, -50, -44, -38, -33, -28, -24, -20, -16, -13, -10, -7.5, -5, -2.5, 0,
                       2.5, 5, 7.5, 10, 13, 16, 20, 24, 28, 33, 38, 44, 50, 57, 65, 75),
                   turn=(45.0, 20.0),
                   down=tuple(np.arange(10.0, -35.01, -3.0)))
# The loop bench's sweep for the trim search, which needs EARLY's flips alone. The flips lay between
# -9.3 and +5.0 ps at the three corners in the clean-clone run on 6f84d88, and a jump gave a lead of 0.63
# to 0.82 times its size there, so each leg starts and ends 5 ps or more past them, in steps of 2 to
# 2.5 ps near them. It runs to the 39th reference edge, the full sweep to the 61st.
FLIPS_SWEEP = Sweep(lead=(-20.0, -30.0),
                    up=(-30, -22, -16, -11, -7, -4, -2, 0, 2, 4, 7, 11, 16, 22),
                    turn=(20.0,),
                    down=(14, 10, 7, 4, 2, 0, -2, -4, -6, -8, -10.5, -13, -16, -20, -25),
                    inwin=False)


def phase_body(path, jumps, first=SWEEP_FIRST_EDGE, ramp=20e-12):
    """A body that drives the reference's phase (node kick) so that reference edge first + i comes
    jumps[i] earlier on the edge before it than the ring's own N-th edge would, each change a ramp in
    the middle of the low half period before the edge."""
    jumps = np.asarray(jumps, dtype=float)
    if jumps.ndim != 1 or len(jumps) == 0 or not np.all(np.isfinite(jumps)):
        raise ValueError("the jumps must be a finite, non-empty 1-D array")
    phase, corners = 0.0, [(0.0, 0.0)]
    for index, jump in enumerate(jumps):
        middle = FIRST_EDGE + (first + index) * T_REF - T_REF / 4
        corners.append((middle - ramp / 2, phase))
        phase -= jump
        corners.append((middle + ramp / 2, phase))
    # ngspice's pwl() goes on along its last segment, so a flat one closes the table.
    corners.append((corners[-1][0] + 1.0, phase))
    pairs = [f"{time:.6e}, {level:.6e}" for time, level in corners]
    lines = ["* REFERENCE PHASE OF THE SAMPLER SWEEP, WRITTEN BY mdllclock.inject", "Bkick kick 0 v = pwl(time,"]
    for index in range(0, len(pairs), 4):
        lines.append("+ " + ", ".join(pairs[index:index + 4]) + ("," if index + 4 < len(pairs) else ")"))
    Path(path).write_text("\n".join(lines) + "\n")


def sampler_run(corner, band, vctrl, swap, name, sweep=FULL_SWEEP):
    """The injected ring with the detector calibrating at one SWAP, over the sweep's reference phases."""
    stop = FIRST_EDGE + (sweep.stop_edge + 0.5) * T_REF
    phase = corner.folder / f"{name}_phase.cir"
    phase_body(phase, sweep.jumps)
    vectors = ["clkout", "clkin", "early", "inwin", "sel", "divn"]
    control = ["set wr_singlescale", "set wr_vecnames",
               "save v(clkout_p) v(clkout_n) v(clkin_p) v(clkin_n) v(early_p) v(early_n) v(inwin_p) v(inwin_n)"
               " v(sel_p) v(sel_n) v(divn_p) v(divn_n)",
               "run",
               *(f"let {vector} = v({vector}_p) - v({vector}_n)" for vector in vectors),
               f"wrdata {name}.txt " + " ".join(vectors)]
    params = code_params(band, vctrl, swap=swap, cal=1) | {"thold": f"{HOLD_RELEASE:.4e}"}
    bodies = [*BODY, str(phase), "benches/inject/injected.cir"]
    started(name, lambda step: deck(f"* {name}: sampler sweep at SWAP = {swap} at {corner.name}", corner, bodies,
                                    params, control, pseudo_transient=SETTLE, careful=True,
                                    transient=f"1p {stop:.4e} 0 {SWEEP_STEP}", start_step=step), corner.folder)
    return waves.read(corner.folder / f"{name}.txt", ["time", *vectors], until=stop)


def sampler_readings(data, swap, sweep=FULL_SWEEP):
    """EARLY as the logic takes it (inverted while SWAP = 1) and INWIN in each leg, with the ring's lead on
    CLKIN at the same reference edges: a list of (errors, early, inwin) per leg."""
    reference = reference_edges(data, sweep.stop_edge)
    legs = sweep.legs()
    rises = measure.crossings(data["time"], data["clkout"], "rise")
    readings = []
    for leg in legs:
        edges = reference[leg]
        errors = measure.ring_leads(rises, edges, T_OUT)
        early = measure.sampler_bits(data["time"], data["early"], edges + SWEEP_READ, SWEEP_MARGIN)
        inwin = measure.sampler_bits(data["time"], data["inwin"], edges + SWEEP_READ, SWEEP_MARGIN)
        readings.append((errors, early ^ swap, inwin))
    return readings


def divider_timing(data, sweep=FULL_SWEEP):
    """Mean delay of DIV_N's fall and of SEL's rise after the falling edge of CLKOUT that precedes the
    ring's own N-th rising edge, over the up leg."""
    reference = reference_edges(data, sweep.stop_edge)
    legs = sweep.legs()
    time = data["time"]
    rises, falls = (measure.crossings(time, data["clkout"], direction) for direction in ("rise", "fall"))
    own = reference[legs[0]] + measure.ring_leads(rises, reference[legs[0]], T_OUT)
    last_fall = measure.following(falls, own - T_OUT)
    delays = []
    for signal, direction in (("divn", "fall"), ("sel", "rise")):
        edges = measure.crossings(time, data[signal], direction)
        index = np.searchsorted(edges, own) - 1
        if np.any(index < 0):
            raise ValueError(f"{signal} has no {direction}ing edge before a compared CLKOUT edge")
        delays.append(float(np.mean(edges[index] - last_fall)))
    return delays


def zero_lead(data, sweep=FULL_SWEEP):
    """The lead of zero injected period error over the sweep's up leg."""
    reference = reference_edges(data, sweep.stop_edge)
    legs = sweep.legs()
    rises = measure.crossings(data["time"], data["clkout"], "rise")
    return measure.zero_error_lead(rises, reference[legs[0]], T_OUT, N)


def sampler_figures(results):
    """Per SWAP (a dict of (up flip, down flip, INWIN's low and high ends)), the largest EARLY flip and the
    nearer and farther INWIN end from the up leg's flip."""
    if sorted(results) != [0, 1]:
        raise ValueError("the sampler figures need both SWAP runs")
    flips = [flip for up, down, _, _ in results.values() for flip in (up, down)]
    spans = [distance for up, _, low, high in results.values() for distance in (up - low, high - up)]
    return measure.largest_magnitude(flips), min(spans), max(spans)


def sampler_sweep(corner, band, vctrl, swap, name=None, zeros=None, sweep=FULL_SWEEP):
    """One SWAP's sweep: (up flip, down flip, INWIN's low and high ends), each in seconds, INWIN's ends NaN
    for a sweep that does not read INWIN. With zeros (a dict), the lead at which the injected period error
    is zero goes into zeros[swap]."""
    data = sampler_run(corner, band, vctrl, swap, name or f"sampler{swap}", sweep)
    if zeros is not None:
        zero = zero_lead(data, sweep)
        zeros[swap] = zero
        print(f"sampler sweep, SWAP = {swap}: the injected period error is zero at a lead of {zero * 1e12:+.2f} ps",
              flush=True)
    try:
        divn, sel = divider_timing(data, sweep)
        print(f"sampler sweep, SWAP = {swap}: DIV_N falls {divn * 1e12:+.1f} ps and SEL rises {sel * 1e12:+.1f} ps "
              "after the CLKOUT falling edge before the compared edge", flush=True)
    except ValueError as failure:
        print(f"sampler sweep, SWAP = {swap}: divider timing not measured: {failure}", flush=True)
    (up_errors, up_early, up_inwin), (down_errors, down_early, _) = sampler_readings(data, swap, sweep)
    for leg, errors, early, inwin in (("up", up_errors, up_early, up_inwin if sweep.inwin else None),
                                      ("down", down_errors, down_early, None)):
        print(f"sampler sweep, SWAP = {swap}, {leg}: " + " ".join(
            f"{error * 1e12:+.1f}:{bit}{'' if inwin is None else inwin[index]}"
            for index, (error, bit) in enumerate(zip(errors, early))), flush=True)
    up, below = measure.single_change(up_errors, up_early)
    down, under = measure.single_change(down_errors, down_early)
    if below != 1 or under != 1:
        raise ValueError(f"EARLY reads late for the fast ring at SWAP = {swap}")
    if not sweep.inwin:
        print(f"sampler sweep, SWAP = {swap}: EARLY flips at {up * 1e12:+.1f} ps going up and {down * 1e12:+.1f} ps "
              "going down", flush=True)
        return up, down, math.nan, math.nan
    low, high = measure.high_interval(up_errors, up_inwin)
    if not low < up < high:
        raise ValueError(f"EARLY flips at {up * 1e12:+.1f} ps, outside INWIN ({low * 1e12:+.1f} to "
                         f"{high * 1e12:+.1f} ps) at SWAP = {swap}")
    print(f"sampler sweep, SWAP = {swap}: EARLY flips at {up * 1e12:+.1f} ps going up and {down * 1e12:+.1f} ps "
          f"going down, INWIN is high from {low * 1e12:+.1f} to {high * 1e12:+.1f} ps", flush=True)
    return up, down, low, high


def logic_flips(results):
    """EARLY's flip as the logic reads it at SWAP = 0 and 1, each the mean of the sweep's up and down flips,
    from the sweeps' results by SWAP. INWIN's ends, which a flips-only sweep leaves NaN, are not used."""
    if sorted(results) != [0, 1]:
        raise ValueError("the flips need the sweeps at SWAP = 0 and 1")
    flips = {}
    for swap, result in sorted(results.items()):
        if result is None or len(result) != 4 or not all(math.isfinite(value) for value in result[:2]):
            raise ValueError(f"the sweep at SWAP = {swap} gave no finite flip")
        up, down, _, _ = result
        flips[swap] = (up + down) / 2
    return flips


def samplers(corner, band, vctrl, zeros=None):
    """Both SWAP sweeps side by side, with the sampler figures from them printed. Returns the sweeps'
    results by SWAP, None for one that gave no reading."""
    def one(swap):
        try:
            return sampler_sweep(corner, band, vctrl, swap, zeros=zeros)
        except (ValueError, SimulationError) as failure:
            print(f"sampler sweep, SWAP = {swap}: {failure}", flush=True)
            return None

    results = dict(zip((0, 1), side_by_side(lambda: one(0), lambda: one(1))))
    missing = [swap for swap, result in results.items() if result is None]

    def figures():
        if missing:
            raise ValueError("the sweep at SWAP = " + " and ".join(map(str, missing)) + " gave no reading")
        return sampler_figures(results)

    values = figure("early_flip_ps", lambda: figures()[0] * 1e12)
    if values is not None:
        figure("inwin_inner_ps", lambda: figures()[1] * 1e12)
        figure("inwin_outer_ps", lambda: figures()[2] * 1e12)
    else:
        print("inwin_inner_ps and inwin_outer_ps not measured: no sampler figures", flush=True)
    return results


def injection(corner, band, vctrl):
    """The ring injected by its divider at a band and VCTRL, kicked by KICKS. Prints ring_residual, r of
    largest magnitude over every kick, the clock's shape, the MUX mismatch and SEL's shift as figures, and
    returns r of each kick by the kick's size in seconds."""
    data = injected_run(corner, band, vctrl)
    reference = reference_edges(data)
    rises = measure.crossings(data["time"], data["clkout"], "rise")
    falls = measure.crossings(data["time"], data["clkout"], "fall")
    try:
        values = kick_residuals(reference, rises, falls)
    except ValueError as failure:
        print(f"ring_residual not measured: {failure}", flush=True)
        print("mux_mismatch_ps and sel_shift_ps not measured: the ring did not stay injected", flush=True)
        raise
    report("ring_residual", measure.largest_magnitude(values))
    try:
        clock_shape(data, reference)
    except ValueError as failure:
        print(f"clkout_swing_mv not measured: {failure}", flush=True)
    figure("mux_mismatch_ps", lambda: mux_mismatch(data, reference, rises) * 1e12)
    figure("sel_shift_ps", lambda: sel_shift(reference, rises, falls) * 1e12)
    return {size: value for (_, size), value in zip(KICKS, values)}


def kick_residuals(reference, rises, falls, schedule=KICKS):
    """r of every kick, after checking that no cycle slipped from the settled periods on."""
    first = SETTLED[0] - 1
    _, errors = measure.period_errors(falls[falls > reference[first]], reference[first:], N, T_OUT / 3)
    print("period errors from reference edge {}: {}".format(
        SETTLED[0], " ".join(f"{error * 1e12:+.2f}" for error in errors)), flush=True)
    if not np.all(np.isfinite(errors)):
        raise ValueError("a reference period does not hold N output periods, so an injection was missed")
    # The first injection after the divider's release comes with no ring edge of its own near it.
    leads = np.concatenate((np.full(SETTLED[0], math.nan), measure.ring_leads(rises, reference[SETTLED[0]:], T_OUT)))
    print("ring leads from reference edge {}: {}".format(
        SETTLED[0], " ".join(f"{lead * 1e12:+.2f}" for lead in leads[SETTLED[0]:])), flush=True)
    return residuals(leads, reference, schedule)


def clock_shape(data, reference):
    """CLKOUT's swing per side and its levels and edge, over the settled reference period before the kicks."""
    t0, t1 = reference[SETTLED[1]] + 2 * T_OUT, reference[SETTLED[1]] + 6 * T_OUT
    supply = float(np.mean(data["vcc"][(data["time"] >= t0) & (data["time"] <= t1)]))
    high, low, edge = measure.side_shape(data["time"], data["clkout_p"], supply, t0, t1)
    report("clkout_swing_mv", (low - high) * 1e3)
    report("clkout_high_mv", high * 1e3)
    report("clkout_low_mv", low * 1e3)
    report("clkout_edge_ps", edge * 1e12)


def settled_edges(reference, rises):
    """CLKIN's settled edges before the kicks, with the ring's own N-th rising edge near each and the
    ring's rising edge one output period before that."""
    edges = reference[SETTLED[0]:SETTLED[1] + 1]
    return edges, measure.following(rises, edges - T_OUT / 2), measure.following(rises, edges - 3 * T_OUT / 2)


def mux_mismatch(data, reference, rises):
    """The real MUX's CLKIN path less its ring path, against the same for the dummy MUX, mean over the
    settled periods.

    The real MUX's ring path is taken from the ring's edge one output period before its own N-th edge,
    the last that passes it. The dummy MUX's paths run from CLKIN's edge and from the ring's own N-th edge.
    """
    edges, ring_now, ring_before = settled_edges(reference, rises)
    mux_rises = measure.crossings(data["time"], data["mux"], "rise")
    real_clkin = measure.following(mux_rises, edges) - edges
    real_ring = measure.following(mux_rises, ring_before) - ring_before
    dummy_clkin = measure.following(measure.crossings(data["time"], data["ckr"], "rise"), edges) - edges
    dummy_ring = measure.following(measure.crossings(data["time"], data["cko"], "rise"), ring_now) - ring_now
    return float(np.mean((real_clkin - real_ring) - (dummy_clkin - dummy_ring)))


def sel_shift(reference, rises, falls):
    """The low half period that ends on the ring's own N-th rising edge, in which SEL rises, less the one
    before it, mean over the settled periods."""
    _, ring_now, ring_before = settled_edges(reference, rises)
    now = ring_now - measure.following(falls, ring_now - T_OUT)
    before = ring_before - measure.following(falls, ring_before - T_OUT)
    return float(np.mean(now - before))
