import json
import os
import resource
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from model import loop

from . import measure, waves
from .bench import (BACKGROUND_NICE, FIRST_EDGE, LOCKED_BAND, LOCKED_BODIES, N, SETTLE, T_REF, TRIM_CODES,
                    TRIM_PRESET_END, TRIM_ZERO, bits, line_bias, offset_seconds, report, ring_clock)
from .ngspice import TRAP, Corner, SimulationError, deck, run

ROOT = Path(__file__).resolve().parent.parent
MODEL_PARAMS = ROOT / "model" / "typical.json"
TRIM_STEPS = loop.TRIM_CODES

# RUNS
# Every run holds the trim sweep's netlist unchanged, so it draws the same mismatch. It starts with
# cal_on high, as in the trim search, because EARLY read 2 ps or more apart in the first tens of ns
# after cal_on rose. The 600 ns start for the trim DAC's gate line takes 1 ns steps instead of 50 ps.
# Each transient is its run's own analysis, so that chgtol rises from 1e-16 to 1e-15 at the pause 2 ps in,
# which cut a sample's CPU by a fifth and moved its offsets by up to 0.07 ps. The start stays in trap, as
# it was under tran commands, because Gear took a quarter more iterations for the same solution.
START_STEP = "1n"
# The aim run reads the error at the dummy outputs on the second, third and fourth CLKIN edges, with CLKIN
# 0, 8 and 16 ps late at the detector's inputs, since the dummy MUX's skew spread from -3 to +20 ps over
# the mismatch samples and the outputs' error is not a straight line in the inputs' over that span. The
# first edge is not read in any run, because the dummy MUX's CLKIN path starts about 9 ps late on it.
AIM_INPUTS = (0.0, -8e-12, -16e-12)
AIM_START = FIRST_EDGE + T_REF
AIM_STOP = AIM_START + (len(AIM_INPUTS) - 1) * T_REF + 0.3e-9
# There is one ramp run for each TRIM code, SWAP = 0 with the first and 1 with the second.
# From the second edge on, each CLKIN edge comes about 1 ps earlier against CLKOUT's at the dummy
# outputs, over 4 ps either side of their alignment. The drift is then taken near the error at which
# the trimmed loop locks, because the pump's charge per ps of error was 1.1 to 1.2 times the nominal
# current that turns the drift into seconds (two mismatch samples, against the trim sweep's drift at
# the dummy MUX's skew of 1.4 and 14.6 ps).
RAMP_CENTRE = 0.0
RAMP_SPAN = 4e-12
RAMP_STEP = 1e-12
RAMP_ERRORS = 9
RAMP_START = FIRST_EDGE + T_REF
# EARLY is read 0.75 ns after each CLKIN edge, once the disarmed sampler holds it. VCTRL is sampled
# 0.2 ns before each CLKIN edge after the preset, as the trim sweep takes it.
EARLY_READ = 0.75e-9
EARLY_LEVEL = 0.05
SAMPLE_LEAD = 0.2e-9
STOP = RAMP_START + (RAMP_ERRORS - 1) * T_REF + EARLY_READ + 0.15e-9

# REFERENCE CLOCK
REFERENCE_EDGE = 25e-12
REFERENCE_HIGH = 1.225e-9
REFERENCE_SWING = 0.3


def reference_pulses(first_edge, period):
    """Pulse vectors of the reference's two sides under VCC, rising edges centred at first_edge + k·period."""
    start = f"{first_edge - REFERENCE_EDGE / 2:.9e}"
    timing = f"{start} {REFERENCE_EDGE:.4e} {REFERENCE_EDGE:.4e} {REFERENCE_HIGH:.4e} {period:.9e}"
    return {"vrefp": f"[ {-REFERENCE_SWING} 0 {timing} ]", "vrefn": f"[ 0 {-REFERENCE_SWING} {timing} ]"}


def input_pulses(inputs):
    """The reference for CLKIN edges that lead CLKOUT's at the detector's inputs by ``inputs`` from the second
    edge on, evenly stepped; the first edge keeps the same step."""
    inputs = np.asarray(inputs, dtype=float)
    step = inputs[1] - inputs[0]
    if not np.allclose(np.diff(inputs), step, rtol=0, atol=1e-16):
        raise ValueError("the inputs of a pulse train must step evenly")
    return reference_pulses(FIRST_EDGE - (inputs[0] - step), T_REF - step)


def aim(inputs, errors, target):
    """The error at the detector's inputs that gives ``target`` at the dummy outputs, and the outputs' gain
    there, from the piece of the aim run's line that holds the target or is nearest to it."""
    inputs, errors = np.asarray(inputs, dtype=float), np.asarray(errors, dtype=float)
    if inputs.shape != errors.shape or len(inputs) < 2 or not np.all(np.isfinite(errors)):
        raise ValueError("the aim needs two or more finite errors, one for each input")
    order = np.argsort(inputs)
    inputs, errors = inputs[order], errors[order]
    gains = np.diff(errors) / np.diff(inputs)
    if np.any(gains <= 0):
        raise ValueError("the error at the dummy outputs does not rise with the error at the inputs: "
                         + ", ".join(f"{error * 1e12:+.2f}" for error in errors) + " ps")
    piece = int(np.clip(np.searchsorted(errors, target) - 1, 0, len(gains) - 1))
    return inputs[piece] + (target - errors[piece]) / gains[piece], float(gains[piece])


def ramp_inputs(centre_input, gain):
    """Errors at the detector's inputs for the ramp's read edges, RAMP_STEP apart at the dummy outputs and
    RAMP_SPAN either side of the centre."""
    return centre_input + (RAMP_STEP * np.arange(RAMP_ERRORS) - RAMP_SPAN) / gain


# DECKS

SAVED = "save v(vctrl) v(clkin_p) v(clkin_n) v(xpdc.ckr_p) v(xpdc.cko_p) v(xpdc.vbb) v(early_p) v(early_n)"
VECTORS = ["let clkin = v(clkin_p) - v(clkin_n)",
           "let ckr = v(xpdc.ckr_p) - v(xpdc.vbb)",
           "let cko = v(xpdc.cko_p) - v(xpdc.vbb)",
           "let early = v(early_p) - v(early_n)"]


def sources(corner, code, swap):
    return ([f"alter vtrim{bit} dc = {corner.vdd * level}" for bit, level in enumerate(bits(code, 6))]
            + [f"alter vswap dc = {corner.vdd * swap}", f"alter vcal_on dc = {corner.vdd}"])


def aim_control(corner, codes=TRIM_CODES):
    return (["set wr_singlescale", "set wr_vecnames", SAVED, *sources(corner, codes[0], 0)]
            + [f"alter @{source}[pulse] = {vector}" for source, vector in input_pulses(AIM_INPUTS).items()]
            + [TRAP, "run", *VECTORS, "wrdata aim.txt clkin ckr cko"])


def ramp_control(corner, inputs, code, swap):
    return (["set wr_singlescale", "set wr_vecnames", SAVED, *sources(corner, code, swap)]
            + [f"alter @{source}[pulse] = {vector}" for source, vector in input_pulses(inputs).items()]
            + [TRAP, "run", *VECTORS, f"wrdata ramp_{code}.txt v(vctrl) clkin ckr cko early"])


def locked_deck(corner, title, control, stop):
    return deck(f"* {title} at {corner.name}", corner, LOCKED_BODIES,
                {"skew": 0, "boost": 0, "trelease": 0} | ring_clock(corner) | line_bias(LOCKED_BAND),
                control, hierarchy=(), pseudo_transient=SETTLE, careful=True, start_step=START_STEP,
                transient=f"2p {stop:.4e} 0 5p")


# MEASUREMENTS

def edge_errors(time, ckr, cko, edges):
    """Error at the dummy outputs at each CLKIN edge: the CLKOUT path's nearest rising crossing less the CLKIN
    path's first one after the edge."""
    rises_in = measure.crossings(time, ckr, "rise")
    rises_out = measure.crossings(time, cko, "rise")
    errors = []
    for edge in edges:
        after = rises_in[rises_in >= edge]
        if len(after) == 0 or len(rises_out) == 0:
            raise ValueError(f"no dummy MUX edge after the CLKIN edge at {edge:.4g} s")
        nearest = rises_out[np.argmin(np.abs(rises_out - after[0]))]
        if abs(nearest - after[0]) > T_REF / N / 2:
            raise ValueError(f"no CLKOUT-path edge within half an output period of the CLKIN path's at {after[0]:.4g} s")
        errors.append(nearest - after[0])
    return np.array(errors)


def window_edges(time, clkin, start, count):
    """The CLKIN rising edges from half a period before start, which must be count."""
    edges = measure.crossings(time, clkin, "rise")
    edges = edges[(edges > start - T_REF / 2) & (edges < start + (count - 0.5) * T_REF)]
    if len(edges) != count:
        raise ValueError(f"{len(edges)} CLKIN edges from {start:.4g} s, not {count}")
    return edges


def ramp_offset(time, vctrl, edges, errors):
    """The static offset from the dummy outputs aligned, from VCTRL's drift over the edges after the preset.

    VCTRL is sampled before each edge, so each step holds the charge of one edge. The least-squares slope
    weighs the steps unequally, and the errors of their edges are taken off with the same weights, which
    for a fixed error is the trim sweep's own sum.
    """
    edges, errors = np.asarray(edges, dtype=float), np.asarray(errors, dtype=float)
    if edges.shape != errors.shape:
        raise ValueError("one error is needed for each edge")
    kept = edges > TRIM_PRESET_END + T_REF
    samples, errors = edges[kept] - SAMPLE_LEAD, errors[kept][:-1]
    if len(samples) < 4:
        raise ValueError(f"only {len(samples)} reference periods after the preset")
    slope = measure.drift(time, vctrl, samples)
    centred = samples - samples.mean()
    weights = np.array([centred[index + 1:].sum() for index in range(len(errors))])
    return offset_seconds(slope) - float(weights @ errors / weights.sum())


def ramp_reads(time, clkin, ckr, cko, early):
    """The CLKIN edges of a ramp, the error at the dummy outputs (CLKOUT path less CLKIN path) and EARLY at each."""
    edges = window_edges(time, clkin, RAMP_START, RAMP_ERRORS)
    errors = edge_errors(time, ckr, cko, edges)
    steps = np.diff(errors)
    if np.any((steps < RAMP_STEP / 2) | (steps > 2 * RAMP_STEP)):
        raise ValueError("the errors at the dummy outputs step by " + ", ".join(f"{step * 1e12:+.2f}" for step in steps)
                         + f" ps, not about {RAMP_STEP * 1e12:.2f} ps a period")
    if edges[-1] + EARLY_READ > time[-1]:
        raise ValueError("the run ends before the last EARLY read")
    reads = np.interp(edges + EARLY_READ, time, early)
    unsettled = np.flatnonzero(np.abs(reads) < EARLY_LEVEL)
    if len(unsettled):
        raise ValueError(f"EARLY at {reads[unsettled[0]] * 1e3:+.1f} mV {EARLY_READ * 1e9:.2f} ns after the CLKIN edge at "
                         f"{edges[unsettled[0]]:.4g} s, undecided")
    return edges, errors, reads > 0


def initial_solution(log):
    """The node voltages and branch currents of the first transient's start, as ngspice prints them."""
    lines = log.splitlines()
    try:
        first = next(index for index, line in enumerate(lines) if line.strip() == "Initial Transient Solution")
        header = next(index for index in range(first, len(lines)) if lines[index].split()[:2] == ["Node", "Voltage"])
    except StopIteration:
        raise ValueError("the log holds no initial transient solution") from None
    values = {}
    for line in lines[header + 2:]:
        tokens = line.split()
        if not tokens:
            break
        if len(tokens) != 2:
            raise ValueError(f"unreadable line in the initial transient solution: {line.strip()!r}")
        try:
            values[tokens[0]] = float(tokens[1])
        except ValueError:
            raise ValueError(f"unreadable value in the initial transient solution: {line.strip()!r}") from None
    if not values:
        raise ValueError("the initial transient solution lists no node")
    return values


def same_start(aim_log, ramp_log):
    """Both runs must print the same start, node for node, or they differ in mismatch."""
    aim, ramp = initial_solution(aim_log), initial_solution(ramp_log)
    if aim.keys() != ramp.keys():
        raise ValueError("the aim and ramp runs start with different nodes")
    differ = [name for name in aim if aim[name] != ramp[name]]
    if differ:
        raise ValueError(f"the aim and ramp runs start apart at {len(differ)} nodes ({differ[0]}: "
                         f"{aim[differ[0]]:.6g} against {ramp[differ[0]]:.6g}), so they differ in mismatch")
    return len(aim)


def flip_point(errors, early, swap):
    """The error midway between the reads either side of EARLY's flip. With SWAP = 0 EARLY is high below the
    flip point (the ring early), with SWAP = 1 above it."""
    errors = np.asarray(errors, dtype=float)
    early = np.asarray(early)
    if errors.ndim != 1 or errors.shape != early.shape or len(errors) < 2:
        raise ValueError("errors and EARLY reads must be two 1-D arrays of the same length, at least two")
    if not np.all(np.isfinite(errors)) or early.dtype != bool:
        raise ValueError("errors must be finite and the reads true or false")
    order = np.argsort(errors)
    errors, below = errors[order], early[order] != bool(swap)
    if np.any(np.diff(errors) <= 0):
        raise ValueError("two reads at the same error")
    if below.all() or not below.any():
        raise ValueError(f"EARLY does not flip between {errors[0] * 1e12:+.2f} and {errors[-1] * 1e12:+.2f} ps "
                         f"with SWAP = {int(bool(swap))}")
    flips = np.flatnonzero(below[:-1] != below[1:])
    if len(flips) != 1 or not below[0]:
        raise ValueError(f"EARLY flips {len(flips)} times over the ramp with SWAP = {int(bool(swap))}, "
                         "or on the wrong side")
    return float((errors[flips[0]] + errors[flips[0] + 1]) / 2)


def offset_line(codes, offsets):
    """The offset at every TRIM code on the straight line through two codes' offsets."""
    (low, high), (at_low, at_high) = codes, offsets
    if low == high:
        raise ValueError("the two TRIM codes are equal")
    if not all(0 <= code < TRIM_STEPS for code in codes):
        raise ValueError(f"TRIM codes {codes} lie outside 0 to {TRIM_STEPS - 1}")
    if not (np.isfinite(at_low) and np.isfinite(at_high)):
        raise ValueError("offsets must be finite")
    if at_low == at_high:
        raise ValueError("the offset is the same at both codes, so TRIM does not act")
    return at_low + (at_high - at_low) * (np.arange(TRIM_STEPS) - low) / (high - low)


# TRIM SEARCH

def sample_params(typical, offsets):
    """The model with the sample's detector and pump: the trim current of each code puts the lock point at
    minus that code's offset, with no leak. The sampler offset is left at zero, since the search's plant
    applies the sample's flip points itself."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.shape != (TRIM_STEPS,):
        raise ValueError(f"the offset line must hold {TRIM_STEPS} codes")
    span = loop.GAIN_SPAN_S
    gain = (typical.detector_charge(span, False) - typical.detector_charge(-span, False)) / (2 * span)
    if not gain > 0:
        raise ValueError("the model's detector has no gain through zero")
    return replace(typical, trim_current_a=tuple(gain * offsets / typical.t_ref), leak_a=0.0, sampler_offset_s=0.0)


def search_code(params, flips, folder):
    """The TRIM code that the RTL's trim search applies around the model with these parameters and flip points."""
    from cocotb_tools.runner import get_runner

    from . import logic
    from .offset_search import RESULT, SETUP_ENV

    folder = logic.fresh_folder(folder).resolve()
    params.to_json(folder / "params.json")
    (folder / "setup.json").write_text(json.dumps({"params": str(folder / "params.json"),
                                                   "flips_s": [float(flip) for flip in flips]}))
    logic.tool("iverilog")
    path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    runner = get_runner("icarus")
    try:
        runner.build(sources=logic.sources(logic.RTL), hdl_toplevel=logic.TOP, build_dir=folder / "sim",
                     timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
        runner.test(test_module="mdllclock.offset_search", hdl_toplevel=logic.TOP, build_dir=folder / "sim",
                    test_dir=folder, results_xml=str(folder / "results.xml"), seed=logic.BENCH_SEED,
                    log_file=folder / "search.log",
                    extra_env={"PYTHONPATH": path, SETUP_ENV: str(folder / "setup.json")})
    except (subprocess.CalledProcessError, SystemExit) as failure:
        raise ValueError(f"the trim search's cocotb run failed: {failure}") from failure
    outcome = logic.bench_results(folder / "results.xml", ["trim_search"])["trim_search"]
    if outcome is not None:
        raise ValueError(f"the trim search case failed: {outcome}")
    return read_search(folder / RESULT)


def read_search(path):
    """The code from the search's result file; a search that ended on a rail or left no code fails."""
    try:
        result = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as failure:
        raise ValueError(f"no readable trim search result at {path}: {failure}") from None
    if not isinstance(result, dict) or set(result) != {"trim", "rail"}:
        raise ValueError(f"{path}: the result must hold trim and rail")
    trim, rail = result["trim"], result["rail"]
    if rail is not False:
        raise ValueError(f"the trim search ended on a rail at TRIM {trim}")
    if not (isinstance(trim, int) and not isinstance(trim, bool) and 0 <= trim < TRIM_STEPS):
        raise ValueError(f"{path}: TRIM {trim!r} is not a code")
    return trim


# BENCH

def sample_cpu():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def offset(corner, codes=TRIM_CODES):
    aim_log = run("aim", locked_deck(corner, "aim: the dummy outputs' error with mismatch", aim_control(corner, codes),
                                     AIM_STOP), corner.folder)
    data = waves.read(corner.folder / "aim.txt", ["time", "clkin", "ckr", "cko"], until=AIM_STOP)
    errors = edge_errors(data["time"], data["ckr"], data["cko"],
                         window_edges(data["time"], data["clkin"], AIM_START, len(AIM_INPUTS)))
    print("aim, error at the dummy outputs against the inputs: " + ", ".join(
        f"{error * 1e12:+.2f} ps at {input_error * 1e12:+.0f} ps" for input_error, error in zip(AIM_INPUTS, errors)),
        flush=True)
    centre, gain = aim(AIM_INPUTS, errors, RAMP_CENTRE)

    inputs = ramp_inputs(centre, gain)
    for swap, code in enumerate(codes):
        log = run(f"ramp_{code}", locked_deck(corner, f"ramp at TRIM {code}: detector, pump and samplers with mismatch",
                                              ramp_control(corner, inputs, code, swap), STOP), corner.folder)
        if swap == 0:
            print(f"the aim and ramp runs start alike at all {same_start(aim_log, log)} nodes", flush=True)

    offsets, reads = [], []
    for code in codes:
        data = waves.read(corner.folder / f"ramp_{code}.txt", ["time", "v(vctrl)", "clkin", "ckr", "cko", "early"],
                          until=STOP)
        edges, errors, early = ramp_reads(data["time"], data["clkin"], data["ckr"], data["cko"], data["early"])
        offsets.append(ramp_offset(data["time"], data["v(vctrl)"], edges, errors))
        reads.append((errors, early))
        print(f"TRIM {code}: offset {offsets[-1] * 1e12:+.2f} ps", flush=True)
    line = offset_line(codes, offsets)
    report("untrimmed_ps", line[TRIM_ZERO] * 1e12)

    flips = []
    for swap, (errors, early) in enumerate(reads):
        print(f"SWAP {swap}, error at the dummy outputs and EARLY: "
              + ", ".join(f"{error * 1e12:+.2f} ps {int(read)}" for error, read in zip(errors, early)), flush=True)
        flips.append(flip_point(errors, early, swap))
        print(f"SWAP {swap}: EARLY flips at {flips[-1] * 1e12:+.2f} ps", flush=True)

    trim = search_code(sample_params(loop.Params.from_json(MODEL_PARAMS), line), flips, corner.folder / "search")
    report("trim", trim)
    report("trimmed_ps", abs(line[trim]) * 1e12)


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m mdllclock.offset, started by the sign-off command", file=sys.stderr)
        return 2
    os.nice(BACKGROUND_NICE)
    try:
        corner = Corner.from_environment()
    except SimulationError as failure:
        print(f"offset: {failure}", file=sys.stderr)
        return 1
    try:
        offset(corner)
    except (SimulationError, ValueError, OSError) as failure:
        print(f"trimmed_ps not measured: {failure}", flush=True)
        print(f"offset failed at {corner.name}: {failure}", file=sys.stderr)
        return 1
    finally:
        print(f"offset sample: {sample_cpu():.0f} s CPU", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
