"""The blocks and loop benches: ngspice runs at the sign-off corner, measured into the specification's figures.

    python3 -m mdllclock.bench blocks    line sweep over every band, driver into its load, the ring injected by
                                         its divider and kicked (its residual r), the sampler sweep, the model
    python3 -m mdllclock.bench release   step of VCTRL when boost_on falls in lock
    python3 -m mdllclock.bench loop      band search, trim sweep, sampler sweep, the closed loop on transistors at the
                                         sweep's code and at the trim search's, and the model beside it
"""

import csv
import math
import os
import sys
import time
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor, wait

import numpy as np

from . import measure, waves
from .ngspice import ABORTED, Corner, SimulationError, child_cpu, deck, run, started

F_REF = 400e6
T_REF = 1 / F_REF
N = 8
F_TARGET = N * F_REF
VCTRL_SLOW, VCTRL_MID, VCTRL_FAST = 0.8, 1.3, 1.8
BANDS = 32
TRIM_ZERO = 32

# LOOP TIMING
FIRST_EDGE = 1e-9
HOLD_RELEASE = FIRST_EDGE + 3 * T_REF - 0.6e-9
CLOSE = FIRST_EDGE + 3 * T_REF + 0.5e-9
BOOST_CYCLES = 16
# The reference's phase steps in the low half period before the STEP_CYCLE-th reference edge after the
# loop closes. The periods before it show a lock within 20 periods with 20 held periods after it,
# and the 30 after it the settling.
# The step and the periods after it serve the model's agreement and the step's settling, so they run
# under make agreement alone (MDLL_AGREEMENT=1). The sign-off run's full loop ends HELD_CYCLES after the
# close, just past the step's time, and its rows take only the periods before it.
STEP_CYCLE = 42
STEP_SIZE = 20e-12
LOOP_CYCLES = 72
HELD_CYCLES = 43
STEP = FIRST_EDGE + (4 + STEP_CYCLE) * T_REF - 0.625e-9
LOOP_STEP = "5p"
# A short loop holds SHORT_HELD periods after boost_on falls and has no phase step, so its last ten
# periods lie as far from the close as those that the full loop judges before its step. At the full
# loop's code it is taken from the full loop's periods up to SHORT_STOP, which are the same run.
SHORT_HELD = 22
SHORT_CYCLES = BOOST_CYCLES + SHORT_HELD + 1
SHORT_STOP = CLOSE + SHORT_CYCLES * T_REF
SECOND_STEP = 16
LINE_PARTS = 3
BACKGROUND_NICE = 10
# The blocks bench's model runs start only after its line sweep, and at nice 10 they ended the clean-clone
# sign-off runs on ec015fc and 96f0e11 long after the loop bench, so the blocks bench yields less.
BLOCKS_NICE = 5


def bits(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


def report(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


# LINE

# The frequency is taken over at least 4 cycles after LINE_START. The slowest point, band 0 at 0.8 V
# at ss_125C, runs near 1.1 GHz.
LINE_START = 3e-9
LINE_STOP = 8e-9
LINE_VECTORS = ["clkout", "out"]
# Newton's method finds no operating point for the line deck at ss_125C and ff_m40C once its supplies
# have a source impedance, so every point starts from a pseudo-transient that outlasts the bandgap.
LINE_SETTLE = "150n"
LINE_RETRY_SETTLE = "400n"
GAIN_STEP = 0.05


def line_control(corner, points, name):
    control = ["set wr_singlescale", "set wr_vecnames",
               "save v(clkout_p) v(clkout_n) v(out_p) v(out_n)"]
    for index, (band, vctrl) in points:
        control += [f"alter vband{bit} dc = {corner.vdd * level}" for bit, level in enumerate(bits(band, 5))]
        control += [f"alter vvctrl dc = {vctrl}",
                    f"tran 2p {LINE_STOP:.4e} 0 4p",
                    "let clkout = v(clkout_p) - v(clkout_n)",
                    "let out = v(out_p) - v(out_n)",
                    f"wrdata {name}_{index}.txt clkout out",
                    "destroy all"]
    return control


def line_sweep(corner, points, name):
    """Free-running frequency of the ring at each (band, vctrl), and the driver delay at each point.

    The points share one run, each from its own pseudo-transient. A point whose data stop short of the
    run's end is run again on its own with a longer start, and fails the sweep if it fails again. The
    shared log must not count more aborted runs than there are short points.
    """
    params = {f"bit{bit}": 0 for bit in range(5)} | {"vctrl": VCTRL_MID}
    bodies = ["benches/supplies.cir", "benches/cml_stand_ins.sp", "benches/line.cir", "benches/line_ring.cir"]
    title = f"* {name}: ring line sweep at {corner.name}"
    files = [corner.folder / f"{name}_{index}.txt" for index in range(len(points))]
    for path in files:
        path.unlink(missing_ok=True)
    log = run(name, deck(title, corner, bodies, params, line_control(corner, list(enumerate(points)), name),
                         pseudo_transient=LINE_SETTLE), corner.folder, strict=False)
    waveforms = [read_point(path) for path in files]
    short = [index for index, data in enumerate(waveforms) if data is None]
    check_aborts(log, len(short))
    for index in short:
        print(f"{name}: band {points[index][0]} at {points[index][1]} V runs again on its own", flush=True)
        files[index].unlink(missing_ok=True)
        run(f"{name}_{index}", deck(title, corner, bodies, params, line_control(corner, [(index, points[index])], name),
                                    pseudo_transient=LINE_RETRY_SETTLE, careful=True), corner.folder)
        waveforms[index] = waves.read(files[index], LINE_VECTORS, until=LINE_STOP)

    results = {}
    for point, data in zip(points, waveforms):
        frequency = measure.frequency(data["time"], data["clkout"], LINE_START, 4)
        delay = measure.driver_delay(data["time"], data["clkout"], data["out"], LINE_START)
        results[point] = (frequency, delay)
    return results


def line_sweep_parts(corner, points, name, parts=LINE_PARTS):
    """line_sweep in decks side by side, each taking every parts-th point, so that every deck holds
    slow and fast bands alike."""
    shares = [(f"{name}{part}", points[part::parts]) for part in range(parts) if points[part::parts]]
    found = side_by_side(*(lambda part=part, share=share: line_sweep(corner, share, part) for part, share in shares))
    merged = {point: value for result in found for point, value in result.items()}
    return {point: merged[point] for point in points}


def read_point(path):
    """The waveforms of one line point, or None where the file is missing or stops short."""
    try:
        return waves.read(path, LINE_VECTORS, until=LINE_STOP)
    except (OSError, ValueError):
        return None


def check_aborts(log, short):
    """A run that ngspice aborted must show as a short or missing file; more aborts than that is a fault."""
    aborted = len(ABORTED.findall(log))
    if aborted > short:
        raise SimulationError(f"the log holds {aborted} aborted runs but only {short} points stopped short")


def write_tuning(path, results):
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["band", "vctrl", "f_ghz"])
        for (band, vctrl), (frequency, _) in sorted(results.items()):
            table.writerow([band, vctrl, f"{frequency / 1e9:.5f}"])


def blocks(corner):
    points = [(band, vctrl) for band in range(BANDS) for vctrl in (VCTRL_SLOW, VCTRL_MID, VCTRL_FAST)]
    results = line_sweep_parts(corner, points, "line")
    write_tuning(corner.folder / "tuning.csv", results)

    f_min = [results[(band, VCTRL_SLOW)][0] for band in range(BANDS)]
    f_max = [results[(band, VCTRL_FAST)][0] for band in range(BANDS)]
    report("line_low_ghz", f_min[0] / 1e9)
    report("line_high_ghz", f_max[-1] / 1e9)
    report("band_overlap_pct", measure.band_overlap_pct(f_min, f_max))
    for ratio in (6, N):
        holding = bands_holding(f_min, f_max, ratio * F_REF)
        print(f"{ratio * F_REF / 1e9:.1f} GHz lies in the fine range of "
              + (f"bands {holding[0]} to {holding[-1]}" if holding else "no band"), flush=True)

    # BAND OF THE SEARCH AND ITS LOCAL GAIN
    band = search_band(lambda code: results[(code, VCTRL_MID)][0])
    slow, mid, fast = (results[(band, vctrl)][0] for vctrl in (VCTRL_SLOW, VCTRL_MID, VCTRL_FAST))
    report("target_band", band)
    report("fine_range_pct", 100 * (fast - slow) / mid)
    report("driver_delay_ps", results[(band, VCTRL_MID)][1] * 1e12)

    local = line_sweep(corner, [(band, vctrl + side * GAIN_STEP) for vctrl in (VCTRL_SLOW, VCTRL_FAST)
                                for side in (-1, 1)], "gain")
    write_tuning(corner.folder / "gain.csv", local)
    for (_, vctrl), (frequency, _) in sorted(local.items()):
        print(f"band {band} at {vctrl:.2f} V: {frequency / 1e9:.5f} GHz", flush=True)
    for name, vctrl in (("gain_slow_ps_per_v", VCTRL_SLOW), ("gain_fast_ps_per_v", VCTRL_FAST)):
        below, above = (local[(band, vctrl + side * GAIN_STEP)][0] for side in (-1, 1))
        figure(name, lambda: 1e12 * local_gain(below, above, GAIN_STEP))

    # STANDBY, MODEL AND JITTER RUNS SIDE BY SIDE
    # They are independent until the jitter's loop, and side by side they keep this bench off the sign-off
    # run's longest path.
    from .blockruns import model_runs, model_trim
    from .jitter import Source, measured, model_loop, summary
    from .standby import standby_power

    def standby():
        try:
            report("standby_power_mw", standby_power(corner))
        except (SimulationError, ValueError, OSError) as failure:
            print(f"standby_power_mw not measured: {failure}", flush=True)

    def noise():
        try:
            return measured(corner, band, line=results | local)
        except (SimulationError, ValueError, OSError) as failure:
            print(f"jitter_ps not measured: {failure}", flush=True)
            return None

    line = {point: frequency for point, (frequency, _) in (results | local).items()}
    _, params, facts = side_by_side(standby, lambda: model_runs(corner, line, band), noise)

    # JITTER
    if facts is None:
        return
    if params is None:
        print("jitter_ps not measured: the model was not fitted at this corner", flush=True)
        return
    try:
        trim, _ = model_trim(params, band)
        summary(facts, [Source(**source) for source in facts["sources"]], model_loop(params, band, trim))
    except (ValueError, KeyError, TypeError) as failure:
        print(f"jitter_ps not measured: {failure}", flush=True)


def bands_holding(f_min, f_max, frequency):
    """Bands whose fine range, from f_min at the slow end to f_max at the fast end, holds the frequency."""
    if len(f_min) != len(f_max) or not all(math.isfinite(value) for value in [*f_min, *f_max, frequency]):
        raise ValueError("band limits must be finite and paired")
    return [band for band, (low, high) in enumerate(zip(f_min, f_max)) if low <= frequency <= high]


def search_band(frequency_at_mid, target=F_TARGET):
    """The band that the logic's search ends on, from the ring's frequency at mid VCTRL for a band code.

    Five binary steps from the MSB. A ring at or under the target keeps the trial bit, a faster one drops it.
    """
    band = 0
    for bit in reversed(range(5)):
        trial = band | (1 << bit)
        frequency = frequency_at_mid(trial)
        if not (math.isfinite(frequency) and frequency > 0):
            raise ValueError(f"band {trial} has no frequency at mid VCTRL ({frequency})")
        if frequency <= target:
            band = trial
    return band


# TRIM SEARCH ON EARLY

TRIM_HIGHEST = 63
SEARCH_START = 0b10000
TRIM_ROWS = ("period_error_ps", "spur_dbc", "trim_period_error_ps")
TrimSearch = namedtuple("TrimSearch", "code first second rail")


def lead_line(leads):
    """The loop's lock lead at any TRIM code from the leads measured at two or more codes ({code: lead}),
    straight between neighbouring codes and on along the end segments beyond them."""
    if len(leads) < 2:
        raise ValueError(f"the lock lead is known at {len(leads)} TRIM codes, fewer than two")
    for code, lead in leads.items():
        if int(code) != code or not 0 <= code <= TRIM_HIGHEST:
            raise ValueError(f"{code} is no TRIM code")
        if not math.isfinite(lead):
            raise ValueError(f"the lock lead at TRIM {code} is not finite")
    codes = sorted(leads)
    if len({leads[code] for code in codes}) == 1:
        raise ValueError("the lock lead is the same at every code, so TRIM does not move it")

    def lead_at(code):
        index = min(max(int(np.searchsorted(codes, code)) - 1, 0), len(codes) - 2)
        low, high = codes[index], codes[index + 1]
        return leads[low] + (leads[high] - leads[low]) * (code - low) / (high - low)

    return lead_at


def search_pass(fast_at):
    """One pass of binary_search.sv: fast_at(trim) is EARLY's majority at an even TRIM code. Returns the
    5-bit result and whether the last step asked for a code beyond a rail."""
    code = SEARCH_START
    for bit in reversed(range(5)):
        fast = fast_at(2 * code)
        result = code & ~(1 << bit) if fast else code
        if bit:
            result |= 1 << (bit - 1)
        code = result
    return code, (code == 0 and fast) or (code == 31 and not fast)


def trim_search(leads, flips):
    """The TRIM code that trim_search.sv ends on, from the lock lead at measured codes and EARLY's flip as
    the logic reads it at each SWAP ({0: flip, 1: flip}), all in seconds of port lead.

    EARLY reads fast where the lock lead lies below the flip. Each pass stands for the odd code 2a + 1
    between two even codes and the mean of two passes is a + b + 1, but a pass that rails ends the search
    on its railed code.
    """
    lead_at = lead_line(leads)
    if sorted(flips) != [0, 1] or not all(math.isfinite(flip) for flip in flips.values()):
        raise ValueError("the trim search needs a finite flip at SWAP = 0 and 1")
    first, rail = search_pass(lambda trim: lead_at(trim) < flips[0])
    if rail:
        return TrimSearch(2 * first, first, None, True)
    second, rail = search_pass(lambda trim: lead_at(trim) < flips[1])
    if rail:
        return TrimSearch(2 * second, first, second, True)
    return TrimSearch(first + second + 1, first, second, False)


def local_gain(below, above, step):
    """N·|dT/dV| in s/V from the ring's frequencies at VCTRL - step and VCTRL + step."""
    if not all(math.isfinite(value) and value > 0 for value in (below, above, step)):
        raise ValueError("frequencies and the VCTRL step must be positive and finite")
    gain = N * (1 / below - 1 / above) / (2 * step)
    if gain <= 0:
        raise ValueError(f"the ring is no faster at {2 * step:.3g} V more VCTRL ({below:.6g} Hz, then {above:.6g} Hz)")
    return gain


# BAND SEARCH

def band_search(corner):
    """The logic's band search, run point by point on the line at mid VCTRL."""
    def trial(code):
        frequency, _ = line_sweep(corner, [(code, VCTRL_MID)], f"search{code}")[(code, VCTRL_MID)]
        print(f"band search: code {code} runs at {frequency / 1e9:.4f} GHz", flush=True)
        return frequency

    return search_band(trial)


# TRIM

TRIM_CODES = (16, 48)
# The gate line of the pump's trim DAC settles within 600 ns of the start of the pseudo-transient
# (at tt_27C the same to 0.1 mV as after 3 us), and everything else sooner.
SETTLE = "600n"
TRIM_PRESET_END = 3.1e-9
TRIM_CYCLES = 8
C_FILTER = 0.6e-12
I_CP = 400e-6


# CLKOUT IN THE LOCKED DECKS
# The ring's levels under VCC (high, low) and its 0 to 100 % edge at each corner, from development runs
# of the injection bench on the ring of light gates. Other corners (crossings, drift) take the typical shape.
RING_SHAPE = {"tt_27C": (0.008, 0.283, 57e-12), "ss_125C": (0.016, 0.300, 60e-12),
              "ff_m40C": (0.005, 0.288, 56e-12)}


def ring_clock(corner):
    high, low, edge = RING_SHAPE.get(corner.name, RING_SHAPE["tt_27C"])
    return {"ring_high": high, "ring_low": low, "ring_edge": f"{edge:.4e}"}


LOCKED_BODIES = ["benches/supplies.cir", "benches/cml_stand_ins.sp", "benches/trim_sweep.cir", "benches/locked_blocks.cir"]
# The detector's dummy MUX runs on the ring's own tail and load lines, so the locked decks hold a line
# bias. The release deck and the drift runs take a band near the middle of the range.
LOCKED_BAND = 13


def band_bits(band):
    return {f"bit{bit}": level for bit, level in enumerate(bits(band, 5))}


def line_bias(band, vctrl=VCTRL_MID):
    return band_bits(band) | {"vctrl_line": vctrl}

# BOOST RELEASE
# boost_on falls 0.5 ns after a reference edge, in the quiet part of the period, and VCTRL is compared
# over 1.6 ns across the fall and over the same part of the period before.
RELEASE = FIRST_EDGE + 3 * T_REF + 0.5e-9
QUIET = (RELEASE - T_REF - 0.1e-9, RELEASE - T_REF + 1.5e-9)
ACROSS = (RELEASE - 0.1e-9, RELEASE + 1.5e-9)


def release(corner):
    """Step of VCTRL when boost_on falls in lock."""
    # The default 1 ns start lost the release deck with a test fault in the pump at ss_125C, where
    # 250 ps got through.
    started("release", lambda step: release_deck(corner, start_step=step), corner.folder, "250p")
    step = release_step(corner.folder)
    print(f"boost release: VCTRL steps {step * 1e3:+.3f} mV", flush=True)
    report("boost_release_mv", abs(step) * 1e3)


RELEASE_STOP = ACROSS[1] + 0.3e-9


def release_deck(corner, careful=False, start_step=None):
    control = ["set wr_singlescale", "set wr_vecnames", "save v(vctrl)",
               f"tran 2p {RELEASE_STOP:.4e} 0 5p", "wrdata release.txt v(vctrl)"]
    return deck(f"* release: boost_on falls in lock at {corner.name}", corner, LOCKED_BODIES,
                {"skew": 0, "boost": 1, "trelease": f"{RELEASE:.4e}"} | ring_clock(corner) | line_bias(LOCKED_BAND),
                control, hierarchy=(),
                pseudo_transient=SETTLE, careful=careful, start_step=start_step)


def release_step(folder):
    data = waves.read(folder / "release.txt", ["time", "v(vctrl)"], until=RELEASE_STOP)
    return measure.release_step(data["time"], data["v(vctrl)"], QUIET, ACROSS)


def trim_sweep(corner, band=LOCKED_BAND):
    """The detector and pump's static offset at two TRIM codes, the code that cancels it, and the offset at
    the middle code."""
    # The trim deck's first start went to NaN at ss_125C in 1 ns steps once the detector and pump of the
    # first transistor review's repairs were in, so it takes the careful start as the loop does.
    offsets = drifts(corner, TRIM_CODES, band=band, careful=True)
    (low, high), (offset_low, offset_high) = TRIM_CODES, offsets
    untrimmed = offset_low + (offset_high - offset_low) * (TRIM_ZERO - low) / (high - low)
    return measure.trim_zero(TRIM_CODES, offsets), untrimmed


def side_by_side(*tasks):
    """Run each task in a thread of its own and return their results in order. Every task runs to its end
    before the first failure, in the tasks' order, is raised."""
    with ThreadPoolExecutor(max_workers=max(1, len(tasks))) as pool:
        futures = [pool.submit(task) for task in tasks]
        wait(futures)
    return [future.result() for future in futures]


def offset_seconds(slope):
    """A drift of VCTRL as the static timing offset that causes it, with the nominal C1 and pump current."""
    return slope * T_REF * C_FILTER / I_CP


def drifts(corner, codes, band=LOCKED_BAND, name="trim", careful=False):
    """The static offset in seconds that the detector and pump would lock to, at each TRIM code, from one run
    a code, the runs side by side.

    The offset counts from the two dummy MUX outputs aligned. The bench's clocks align CLKIN and CLKOUT at
    the detector's inputs, where the dummy MUX's CLKIN path, switched by SEL, runs later than its CLKOUT
    path, so the skew of the dummy outputs in the same run is taken off the drift's offset.
    """
    stop = FIRST_EDGE + (TRIM_CYCLES + 2) * T_REF

    def drift_run(code):
        control = ["set wr_singlescale", "set wr_vecnames",
                   "save v(vctrl) v(clkin_p) v(clkin_n) v(xpdc.ckr_p) v(xpdc.cko_p) v(xpdc.vbb)",
                   *(f"alter vtrim{bit} dc = {corner.vdd * level}" for bit, level in enumerate(bits(code, 6))),
                   f"tran 2p {stop:.4e} 0 5p",
                   "let clkin = v(clkin_p) - v(clkin_n)",
                   "let ckr = v(xpdc.ckr_p) - v(xpdc.vbb)",
                   "let cko = v(xpdc.cko_p) - v(xpdc.vbb)",
                   f"wrdata {name}_{code}.txt v(vctrl) clkin ckr cko"]
        text = deck(f"* {name}_{code}: static offset of detector and pump at TRIM {code} at {corner.name}", corner,
                    LOCKED_BODIES, {"skew": 0, "boost": 0, "trelease": 0} | ring_clock(corner) | line_bias(band),
                    control, hierarchy=(), pseudo_transient=SETTLE, careful=careful)
        (corner.folder / f"{name}_{code}.txt").unlink(missing_ok=True)
        run(f"{name}_{code}", text, corner.folder)

    side_by_side(*(lambda code=code: drift_run(code) for code in codes))

    offsets = []
    for code in codes:
        data = waves.read(corner.folder / f"{name}_{code}.txt", ["time", "v(vctrl)", "clkin", "ckr", "cko"], until=stop)
        edges = measure.crossings(data["time"], data["clkin"], "rise")
        samples = edges[edges > TRIM_PRESET_END + T_REF] - 0.2e-9
        if len(samples) < 4:
            raise ValueError(f"{name} run at code {code} holds only {len(samples)} reference periods after the preset")
        slope = measure.drift(data["time"], data["v(vctrl)"], samples)
        skew = measure.dummy_skew(data["time"], data["ckr"], data["cko"], edges[edges > TRIM_PRESET_END + T_REF],
                                  T_REF / N / 2)
        offsets.append(offset_seconds(slope) - skew)
        print(f"{name} code {code}: VCTRL drifts {slope * 1e-6:+.4f} mV/ns, dummy CLKOUT path {skew * 1e12:+.2f} ps "
              f"after the CLKIN path, offset {offsets[-1] * 1e12:+.2f} ps", flush=True)
    return offsets


# CLOSED LOOP

def loop_run(corner, band, trim, name="loop", cycles=LOOP_CYCLES, step=True):
    """The closed loop from preset codes, with the reference's phase step at STEP or, without ``step``, none."""
    release_boost = CLOSE + BOOST_CYCLES * T_REF
    stop = CLOSE + cycles * T_REF
    params = ({f"band{bit}": level for bit, level in enumerate(bits(band, 5))}
              | {f"trim{bit}": level for bit, level in enumerate(bits(trim, 6))}
              | {"thold": f"{HOLD_RELEASE:.4e}", "tclose": f"{CLOSE:.4e}", "tboost": f"{release_boost:.4e}",
                 "tstep": f"{STEP if step else stop + T_REF:.4e}", "tstep_size": f"{STEP_SIZE if step else 0:.4e}"})
    control = ["set wr_singlescale", "set wr_vecnames",
               "save v(out_p) v(out_n) v(clkin_p) v(clkin_n) v(xdut.clkout_p) v(xdut.clkout_n) v(xdut.vctrl) "
               "v(xdut.xring.xbias.vfine) v(xdut.xpump.trim_gate) i(vvcc) i(vvdd)",
               "run",
               "let out = v(out_p) - v(out_n)",
               "let clkin = v(clkin_p) - v(clkin_n)",
               "let clkout = v(xdut.clkout_p) - v(xdut.clkout_n)",
               "let vctrl = v(xdut.vctrl)",
               "let vfine = v(xdut.xring.xbias.vfine)",
               "let trim_gate = v(xdut.xpump.trim_gate)",
               "let ivcc = i(vvcc)",
               "let ivdd = i(vvdd)",
               f"wrdata {name}.txt out clkin clkout vctrl vfine trim_gate ivcc ivdd"]
    text = deck(f"* {name}: closed loop at TRIM {trim} at {corner.name}", corner,
                ["benches/supplies.cir", "benches/loop.cir"], params, control,
                hierarchy=("circuits/ring.sp", "circuits/mdll.sp"), pseudo_transient=SETTLE, careful=True,
                transient=f"2p {stop:.4e} 0 {LOOP_STEP}")
    (corner.folder / f"{name}.txt").unlink(missing_ok=True)
    run(name, text, corner.folder)
    return waves.read(corner.folder / f"{name}.txt", ["time", "out", "clkin", "clkout", "vctrl", "vfine", "trim_gate",
                                                      "ivcc", "ivdd"], until=stop)


def loop_errors(data):
    """The period error of each reference period after the loop closes, as (reference time, error)."""
    reference = measure.crossings(data["time"], data["clkin"], "rise")
    output = measure.crossings(data["time"], data["out"], "fall")
    return measure.period_errors(output, reference[reference > CLOSE], N, T_REF / N / 3)


def lock_leads(data, end):
    """The ring's lead at the detector's inputs on each rising CLKIN edge at the IP's pins, from the fall of
    boost_on to ``end``."""
    return measure.port_leads(data["time"], data["clkout"], data["clkin"], CLOSE + BOOST_CYCLES * T_REF, end,
                              T_REF / N)


def lock_lead(data, end, code):
    """The mean of lock_leads, printed with its spread."""
    leads = lock_leads(data, end)
    print(f"lock lead at TRIM {code}: {np.mean(leads) * 1e12:+.2f} ps, from {leads.min() * 1e12:+.2f} to "
          f"{leads.max() * 1e12:+.2f} ps over {len(leads)} reference edges", flush=True)
    return float(np.mean(leads))


def loop(corner):
    from .agreement import loop_agreement, model_params

    started = time.monotonic()
    band = band_search(corner)
    report("band", band)

    # STATIC-OFFSET SWEEP AND CLOSED LOOPS BESIDE THE SAMPLER SWEEP
    # The model's own block runs add about 1000 to 1900 s of CPU a corner, which would push the sign-off
    # run past an hour, so they run under make agreement alone, which records its figures.
    agreement = os.environ.get("MDLL_AGREEMENT") == "1"

    def loops():
        trim, offset = trim_sweep(corner, band)
        report("trim", trim)
        report("untrimmed_offset_ps", offset * 1e12)
        second = second_code(trim)
        print(f"short closed loop at TRIM {second}, {second - trim:+d} codes from the static-offset sweep's code",
              flush=True)
        tasks = [lambda: loop_run(corner, band, trim, cycles=LOOP_CYCLES if agreement else HELD_CYCLES,
                                  step=agreement),
                 lambda: short_loop(corner, band, second)]
        if agreement:
            tasks.append(lambda: model_params(corner, band))
        return trim, second, *side_by_side(*tasks)

    (trim, second, data, short, *params), flips = side_by_side(loops, lambda: early_flips(corner, band))
    params = params[0] if agreement else None

    gate = data["trim_gate"][data["time"] > CLOSE]
    print(f"trim_gate from the loop's close to its end: {gate.min():.4f} to {gate.max():.4f} V", flush=True)

    times, errors = loop_errors(data)
    for index, error in enumerate(errors):
        print(f"reference period {index}: period error {error * 1e12:+.2f} ps"
              + (" (after the phase step)" if times[index] > STEP else ""), flush=True)
    held, stepped = errors[times < STEP], errors[times > STEP]

    figure("start_error_ps", lambda: measure.start_error(errors) * 1e12)
    cycles = figure("lock_cycles", lambda: locked(held))
    if cycles is None:
        print("peak_period_error_ps and power_mw not measured: they are figures in lock", flush=True)
    else:
        print(f"period error at the static-offset sweep's code {trim}: "
              f"{measure.locked_period_error(held) * 1e12:.3f} ps (information, no row)", flush=True)
        figure("peak_period_error_ps", lambda: measure.peak_error(held[int(cycles):]) * 1e12)
        reference = measure.crossings(data["time"], data["clkin"], "rise")
        start, end = measure.last_periods(reference[(reference > CLOSE) & (reference < STEP)])
        figure("power_mw", lambda: 1e3 * measure.supply_power(
            data["time"], {"vcc": data["ivcc"], "vdd": data["ivdd"]}, {"vcc": corner.vcc, "vdd": corner.vdd}, start,
            end))
    if not agreement:
        print("step_settle_cycles and agreement_pct not measured: the phase step and the model's block runs for "
              "them run under make agreement, outside the sign-off run", flush=True)
    else:
        figure("step_settle_cycles", lambda: settled(stepped))
        figure("agreement_pct", lambda: loop_agreement(params, band, trim, data, times, errors, STEP))

    # TRIM SEARCH ON EARLY
    leads = {}
    for code, run_data, end in ((trim, data, STEP), (second, short, SHORT_STOP)):
        if run_data is None:
            continue
        try:
            leads[code] = lock_lead(run_data, end, code)
        except ValueError as failure:
            print(f"lock lead at TRIM {code} not measured: {failure}", flush=True)
    searched_loop(corner, band, flips, leads, {code: run_data for code, run_data in ((trim, data), (second, short))
                                               if run_data is not None})
    print(f"loop bench: {child_cpu():.0f} s CPU in ngspice, {time.monotonic() - started:.0f} s wall", flush=True)


# SHORT LOOPS AND THE SAMPLER SWEEP FOR THE TRIM SEARCH

def second_code(code):
    """The second TRIM code of the lock lead, SECOND_STEP above the sweep's code or below it near the top."""
    if int(code) != code or not 0 <= code <= TRIM_HIGHEST:
        raise ValueError(f"{code} is no TRIM code")
    return int(code) - SECOND_STEP if code > 40 else int(code) + SECOND_STEP


def short_loop(corner, band, code):
    """A short closed loop at a TRIM code, or None with the reason printed."""
    try:
        return loop_run(corner, band, code, name=f"loop_trim{code}", cycles=SHORT_CYCLES, step=False)
    except (SimulationError, ValueError, OSError) as failure:
        print(f"short closed loop at TRIM {code} failed: {failure}", flush=True)
        return None


def short_figures(data, code):
    """The period errors from the fall of boost_on and the lock lead of a loop's periods up to SHORT_STOP.
    A loop that holds outside the 5 ps lock window still gives its period error, which its row then judges."""
    keep = data["time"] <= SHORT_STOP
    window = {name: values[keep] for name, values in data.items()}
    times, errors = loop_errors(window)
    held = errors[times > CLOSE + BOOST_CYCLES * T_REF]
    print(f"closed loop at TRIM {code}, period errors from the fall of boost_on: "
          + " ".join(f"{error * 1e12:+.2f}" for error in held) + " ps", flush=True)
    lead = lock_lead(window, SHORT_STOP, code)
    if len(held) < SHORT_HELD - 1:
        raise ValueError(f"only {len(held)} periods follow the fall of boost_on, fewer than {SHORT_HELD - 1}")
    if measure.lock_cycles(held, hold=0) is None:
        print(f"closed loop at TRIM {code}: the period error ends outside the 5 ps lock window", flush=True)
    return held, lead


def early_flips(corner, band):
    """EARLY's flip as the logic reads it at SWAP = 0 and 1 at the loop's band, from the sampler sweep at the
    injection VCTRL that the band's line gives, or None with the reason printed."""
    from . import inject
    from .agreement import line_points
    from .blockruns import injection_vctrl, lock_voltage

    try:
        line, gain = line_points(band)
        results = line_sweep(corner, line + gain, "flip_line")
        vlock, slope = lock_voltage({point: frequency for point, (frequency, _) in results.items()}, band)
        vctrl = injection_vctrl(corner, band, vlock, slope, name="flip_free")
        sweeps = side_by_side(*(lambda swap=swap: inject.sampler_sweep(corner, band, vctrl, swap, f"flip_sampler{swap}",
                                                                       sweep=inject.FLIPS_SWEEP) for swap in (0, 1)))
        flips = inject.logic_flips(dict(zip((0, 1), sweeps)))
    except (SimulationError, ValueError, OSError) as failure:
        print(f"sampler sweep at band {band} gave no flips: {failure}", flush=True)
        return None
    for swap, (up, down, _, _) in zip((0, 1), sweeps):
        print(f"sampler sweep at band {band}, VCTRL {vctrl:.4f} V, SWAP = {swap}: EARLY flips at {up * 1e12:+.1f} ps "
              f"going up and {down * 1e12:+.1f} ps going down, {flips[swap] * 1e12:+.2f} ps between them "
              "(information, no row)", flush=True)
    return flips


def searched_loop(corner, band, flips, leads, runs):
    """The trim search's code from the flips and the lock leads, and the closed loop's period error at it."""
    if flips is None or len(leads) < 2:
        reason = ("the sampler sweep gave no flips" if flips is None
                  else "the lock lead is known at fewer than two codes")
        for name in ("trim_search", *TRIM_ROWS):
            print(f"{name} not measured: {reason}", flush=True)
        return
    code = figure("trim_search", lambda: show_search(trim_search(leads, flips), leads))
    if code is None:
        for name in TRIM_ROWS:
            print(f"{name} not measured: the trim search gave no code", flush=True)
        return

    try:
        data = runs[code] if code in runs else loop_run(corner, band, code, name=f"loop_trim{code}",
                                                       cycles=SHORT_CYCLES, step=False)
        errors, lead = short_figures(data, code)
        again = show_search(trim_search(leads | {code: lead}, flips), leads | {code: lead})
    except (SimulationError, ValueError, OSError) as failure:
        for name in TRIM_ROWS:
            print(f"{name} not measured at TRIM {code}: {failure}", flush=True)
        return
    if abs(again - code) > 1:
        for name in TRIM_ROWS:
            print(f"{name} not measured: with the lock lead at TRIM {code} the trim search ends on {again}, more than "
                  f"one code from {code}", flush=True)
        return
    figure("period_error_ps", lambda: measure.locked_period_error(errors) * 1e12)
    figure("spur_dbc", lambda: measure.spur_dbc(F_TARGET, measure.locked_period_error(errors)))
    figure("trim_period_error_ps", lambda: measure.locked_period_error(errors) * 1e12)


def show_search(found, leads):
    codes = ", ".join(f"{code} ({lead * 1e12:+.2f} ps)" for code, lead in sorted(leads.items()))
    passes = [result for result in (found.first, found.second) if result is not None]
    ends = [f"SWAP = {swap} ends at {2 * result + 1}" for swap, result in enumerate(passes)]
    if found.rail:
        ends[-1] = f"SWAP = {len(passes) - 1} rails at {found.code}"
    print(f"trim search on the lock leads at TRIM {codes}: {', '.join(ends)}, so it applies TRIM {found.code}",
          flush=True)
    return found.code


def locked(errors):
    """The period from which the loop holds lock: every error within 5 ps, and no growing alternation."""
    cycles = measure.lock_cycles(errors)
    if cycles is None:
        raise ValueError("the period error is outside 5 ps at the end of the held periods, so the loop never locked")
    if measure.alternation_grows(errors[cycles:]):
        raise ValueError(f"the period-two alternation grows over the periods held from {cycles}, so the loop "
                         "does not hold lock")
    return cycles


def settled(errors, hold=5):
    """Periods after the phase step until every error stays within 5 ps, with no slipped cycle."""
    if not np.all(np.isfinite(errors)):
        raise ValueError("a reference period after the phase step does not hold N output periods, so a cycle slipped")
    cycles = measure.lock_cycles(errors)
    if cycles is None:
        raise ValueError("the period error is outside 5 ps at the end of the run after the phase step")
    return cycles


def figure(name, compute):
    """Print one figure. A figure that can't be had is left unprinted, so its row fails as unmeasured."""
    try:
        value = compute()
    except ValueError as failure:
        print(f"{name} not measured: {failure}", flush=True)
        return None
    report(name, value)
    return value


def main(argv):
    benches = {"blocks": blocks, "release": release, "loop": loop}
    if len(argv) != 2 or argv[1] not in benches:
        print(__doc__, file=sys.stderr)
        return 2
    corner = Corner.from_environment()
    # The loop bench at ff_m40C is the sign-off run's longest path, so every other bench yields to it.
    if argv[1] != "loop":
        os.nice(BLOCKS_NICE if argv[1] == "blocks" else BACKGROUND_NICE)
    try:
        benches[argv[1]](corner)
    except (SimulationError, ValueError, OSError) as failure:
        print(f"{argv[1]} failed at {corner.name}: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
