import argparse
import json
import math
import os
import re
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from . import measure, waves
from .bench import (F_REF, F_TARGET, I_CP, T_REF, VCTRL_FAST, VCTRL_MID, VCTRL_SLOW, band_search, bits, line_sweep,
                    report)
from .ngspice import ROOT, Corner, SimulationError, child_cpu, deck, run

T_OUT = 1 / F_TARGET
VOLTS_PER_KELVIN = 8.617333e-5  # k/q
RESULTS = "jitter.json"


# KICKED GATES
# One row a gate of the ring: the output node that takes the kicks (its complement follows by symmetry),
# the input pair whose positive difference pulls that node low, and the instances whose device noise
# lands on the gate. Names are those of the line deck's top level.

@dataclass(frozen=True)
class Gate:
    name: str
    node: str
    complement: str
    pull: tuple
    devices: tuple


GATES = (
    Gate("mux", "xring.mux_p", "xring.mux_n", ("clkout_n", "clkout_p"), ("xring.xmux.",)),
    Gate("d1_g1", "xring.xd1.mid_p", "xring.xd1.mid_n", ("xring.mux_p", "xring.mux_n"), ("xring.xd1.xg1.",)),
    Gate("d1_g2", "xring.d1_p", "xring.d1_n", ("xring.xd1.mid_n", "xring.xd1.mid_p"), ("xring.xd1.xg2.",)),
    Gate("d2_g1", "xring.xd2.mid_p", "xring.xd2.mid_n", ("xring.d1_n", "xring.d1_p"), ("xring.xd2.xg1.",)),
    Gate("d2_g2", "clkout_p", "clkout_n", ("xring.xd2.mid_n", "xring.xd2.mid_p"),
         ("xring.xd2.xg2.", "xload.", "xdriver.")),
)
# The line bias and the bandgap move every gate at once through the tail and load lines.
SHARED = ("xring.xbias.", "xbias.")
LINES = ("itail", "vload")
# The detector's dummy path copies the ring's MUX and D1's first gate on the same lines.
DUMMY_PATH = ("mux", "d1_g1")
CLKOUT = ("clkout_p", "clkout_n")


# KICK RUN
START = 4e-9
KICKS_PER_GATE = 8
KICK_SPACING = 2.5  # output periods from one kick to the next
KICK_CHARGE = 0.5e-15
KICK_HALF_WIDTH = 4e-12
# The first period and a half after a kick still carries its amplitude disturbance.
WINDOW_SKIP = 1.5
SETTLE = 4e-9
LINE_PROBES = (1e-6, 2e-6)  # A into the tail line, then into the load line
PROBE_HOLD = 4e-9
PROBE_RAMP = 100e-12
# Both rings take the same steps, so the lag between them keeps little of the step's error, and 1.56 ps
# steps gave the same estimate for 1.3 times the CPU.
MAX_STEP = T_OUT / 150
RING_SETTLE = "150n"

# TUNING
TUNE_STEPS = 3
TUNE_TOLERANCE = 1e-3  # of the target frequency

# NOISE DECKS
NOISE_SWEEP = "dec 5 1k 10g"
STATES = {"plus": 1, "balanced": 0, "minus": -1}
LINE_TOLERANCE = 5e-3
BALANCE_SHORT = 1.0  # ohm across the driving gate's outputs
BALANCE_PUSH = 30e-6  # A out of the following gate's kicked node
LINE_PARTS = 8  # largest generators of the line bias to print
PHASES = 256
HARMONICS = 3  # eight kicks a gate leave one to spare
PUMP_SETTLE = "600n"
# At the default gmin of the noise decks, the pump's off state at VCTRL 1.46417 V (tt_27C) read about
# 7000 times the noise of 1 mV either side, with the same operating point. 1e-12 S reads it as its
# neighbours do.
PUMP_GMIN = 1e-12

# LOOP AND DETECTOR
# UP and DN1 both reach VCTRL for 60 to 70 ps of every reference period in lock. Each of the detector's
# two timing paths passes a copy of the ring's MUX, a copy of D1's first gate and a latch, and the latch
# is taken as one more such gate.
PUMP_PULSE = 65e-12
DETECTOR_PATH = {"mux": 1, "d1_g1": 2}  # gates of one path, by the ring gate each is sized as
BAND = (1e4, 2e8)
BAND_POINTS = 800
ALIASES = 200


@dataclass(frozen=True)
class Loop:
    residual: float = -0.5  # r
    gain: float = 0.167  # K, the integral share
    proportional: float = 0.08 * 0.167  # Kp, R1's kick
    origin: str = "the architecture's hand figures, not yet from the model"
    pole: float = 1.0  # a = 1 - exp(-Tref/tau_p) of the pole before the ring, 1 for none


def model_loop(params, band, trim):
    """The loop of the model fitted at a corner (model.loop.Params at N = 8), linearised at the lock point of
    the band and TRIM code: its r, and Ki, Kp and a at the ring's control voltage in lock."""
    from model.loop import lock_point, loop_gains

    if params.n != round(F_TARGET / F_REF):
        raise ValueError(f"the estimate is taken at {F_TARGET / 1e9:.1f} GHz, so the model must be fitted at "
                         f"N = {round(F_TARGET / F_REF)}, not {params.n}")
    locked = lock_point(params, band, trim)
    ki, kp, a = loop_gains(params, band, locked.v_ring)
    return Loop(params.r, ki, kp, f"the model's loop at {params.corner}, band {band}, TRIM {trim}, locked "
                f"{round(locked.e * 1e12, 2) + 0.0:+.2f} ps off zero with the ring's control at "
                f"{locked.v_ring:.4f} V", a)


# RAW FILES

def read_raw(path):
    """Names and values (points by vectors) of an ASCII ngspice rawfile with real data."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such rawfile")
    text = path.read_text(encoding="ascii", errors="replace")
    if "Values:\n" not in text or "Variables:\n" not in text:
        raise ValueError(f"{path}: not an ASCII rawfile")
    head, values = text.split("Values:\n", 1)
    fields = dict(re.findall(r"^(Flags|No\. Variables|No\. Points):\s*(\S+)", head, re.MULTILINE))
    if fields.get("Flags") != "real":
        raise ValueError(f"{path}: flags {fields.get('Flags')!r}, real data expected")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no variable or point count") from None

    names = []
    for number, line in enumerate(head.split("Variables:\n", 1)[1].splitlines()):
        parts = line.strip("\n").split("\t")
        if len(parts) < 3 or parts[1] != str(number):
            raise ValueError(f"{path}: variable line {number} is garbled: {line!r}")
        names.append(parts[2])
    if len(names) != count:
        raise ValueError(f"{path}: {len(names)} variables listed, {count} announced")

    tokens = values.split()
    if len(tokens) != points * (count + 1):
        raise ValueError(f"{path}: {len(tokens)} values, {points * (count + 1)} expected")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise ValueError(f"{path}: a value is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise ValueError(f"{path}: points out of order")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite values")
    return names, table[:, 1:]


def generators(names):
    """Indices of the noise generators among a .noise spectrum's vectors, leaving out each device's total
    (a vector followed by its own components) and the summed spectra."""
    found = []
    for index, name in enumerate(names):
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        following = names[index + 1] if index + 1 < len(names) else ""
        if not following.startswith(name + "_"):
            found.append(index)
    return found


def instance_path(name, wrapper=""):
    """The instance path of a generator (onoise_n.xline.xring.xmux.xm1.nsg13_hv_pmos_idid gives
    xring.xmux.xm1.nsg13_hv_pmos_idid for wrapper xline.), or '' for the bench's own devices."""
    body = name[len("onoise_"):] if name.startswith("onoise_") else name
    if "." not in body:
        return ""
    body = body.split(".", 1)[1]
    if not body.startswith(wrapper):
        return ""
    return body[len(wrapper):]


@dataclass
class Spectra:
    """Per-generator noise densities of one .noise run, referred to its probe where the run has one."""
    frequency: np.ndarray
    names: list
    output: np.ndarray    # V^2/Hz at the output, generators by frequency
    referred: np.ndarray  # the same divided by the probe's |transfer|^2

    def select(self, prefixes, wrapper=""):
        return [index for index, name in enumerate(self.names)
                if instance_path(name, wrapper).startswith(tuple(prefixes))]


def read_spectra(path, probed=True):
    """A .noise run's generators. With probed, each is also referred to the run's input probe."""
    names, table = read_raw(path)
    if not names or names[0] != "frequency" or "onoise_spectrum" not in names or "inoise_spectrum" not in names:
        raise ValueError(f"{path}: not a .noise spectrum (frequency, inoise_spectrum, onoise_spectrum)")
    frequency = table[:, 0]
    total = table[:, names.index("onoise_spectrum")]
    referred = table[:, names.index("inoise_spectrum")]
    chosen = generators(names)
    if not chosen:
        raise ValueError(f"{path}: no noise generators")
    output = table[:, chosen].T
    if np.any(output < 0):
        # A fully-on switch can read negative thermal noise in some kits, which would hide real noise.
        raise ValueError(f"{path}: {names[chosen[int(np.argmin(np.min(output, axis=1)))]]} has a negative density")
    summed = output.sum(axis=0)
    if np.any(np.abs(summed - total) > 0.01 * np.abs(total) + 1e-300):
        raise ValueError(f"{path}: the generators do not add up to onoise_spectrum")
    names = [names[index] for index in chosen]
    if not probed:
        return Spectra(frequency, names, output, None)
    gain = np.where(referred > 0, total / np.where(referred > 0, referred, 1), np.nan)
    if np.any(~np.isfinite(gain)) or np.any(gain <= 0):
        raise ValueError(f"{path}: the probe's transfer is zero or undefined")
    return Spectra(frequency, names, output, output / gain)


# KICKS

def kick_schedule(gates=len(GATES), per_gate=KICKS_PER_GATE, spacing=KICK_SPACING, period=T_OUT, start=START):
    """(gate index, time) of every kick. Each gate takes its kicks in a row, each a further 1/per_gate of
    a period along, and the next gate starts one period later, so every kick keeps its full window."""
    return [(gate, start + period * (gate * (per_gate * spacing + 1) + index * (spacing + 1 / per_gate)))
            for gate in range(gates) for index in range(per_gate)]


def kick_pwl(times, charge=KICK_CHARGE, half_width=KICK_HALF_WIDTH):
    points = ["0 0"]
    for time in times:
        points += [f"{time - half_width:.6e} 0", f"{time:.6e} {charge / half_width:.6e}",
                   f"{time + half_width:.6e} 0"]
    return " ".join(points)


def crossing_offsets(time, kicked, quiet, period):
    """Times of the quiet ring's zero crossings, both directions, and how much later the kicked ring's
    matching crossings come."""
    times, offsets = [], []
    for direction in ("rise", "fall"):
        reference = measure.crossings(time, quiet, direction)
        other = measure.crossings(time, kicked, direction)
        if len(reference) < 2 or len(other) < 2:
            raise ValueError(f"the rings show fewer than two {direction} crossings")
        index = np.clip(np.searchsorted(other, reference), 1, len(other) - 1)
        nearest = np.where(np.abs(other[index] - reference) < np.abs(other[index - 1] - reference),
                           other[index], other[index - 1])
        shift = nearest - reference
        if np.any(np.abs(shift) > period / 4):
            raise ValueError("a kicked ring's crossing lies more than a quarter period off the quiet ring's")
        times.append(reference)
        offsets.append(shift)
    times, offsets = np.concatenate(times), np.concatenate(offsets)
    order = np.argsort(times)
    return times[order], offsets[order]


def kick_shifts(times, offsets, kicks, period, skip=WINDOW_SKIP, spacing=KICK_SPACING):
    """The change of the kicked ring's lag over each kick, from the mean lag in the window that opens
    skip periods after the kick and closes at the next kick (or spacing periods after the last)."""
    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or len(kicks) == 0 or np.any(np.diff(kicks) <= 0):
        raise ValueError("kick times must be a rising list")
    if skip >= spacing or np.any(np.diff(kicks) <= skip * period):
        raise ValueError("every window must open before the next kick")
    ends = np.append(kicks[1:], kicks[-1] + spacing * period)
    levels = []
    for start, end in [(kicks[0] - spacing * period, kicks[0])] + list(zip(kicks + skip * period, ends)):
        inside = (times >= start) & (times < end)
        if np.count_nonzero(inside) < 2:
            raise ValueError(f"fewer than two crossings between {start * 1e9:.4f} and {end * 1e9:.4f} ns")
        levels.append(float(np.mean(offsets[inside])))
    return np.diff(levels)


def kick_phases(kicks, rises):
    """Phase of each kick in the ring's cycle (0 to 1), from the last rising crossing before it."""
    rises = np.asarray(rises, dtype=float)
    phases = []
    for time in kicks:
        index = np.searchsorted(rises, time, side="right") - 1
        if index < 0 or index + 1 >= len(rises):
            raise ValueError(f"no full cycle around the kick at {time * 1e9:.4f} ns")
        phases.append((time - rises[index]) / (rises[index + 1] - rises[index]))
    return np.array(phases)


@dataclass
class Sensitivity:
    """Phase shift per unit of charge on a node, rad/C, as a Fourier series over the cycle (0 to 1)."""
    mean: float
    cosine: list
    sine: list
    residual: float = 0.0  # rms of the kicks' departure from the series

    def at(self, phase):
        phase = np.asarray(phase, dtype=float)
        value = np.full(phase.shape, self.mean)
        for order, (a, b) in enumerate(zip(self.cosine, self.sine), start=1):
            value = value + a * np.cos(2 * math.pi * order * phase) + b * np.sin(2 * math.pi * order * phase)
        return value

    @property
    def rms(self):
        return math.sqrt(self.mean ** 2 + sum(a * a + b * b for a, b in zip(self.cosine, self.sine)) / 2)


def fit_sensitivity(phases, shifts, charge, period, harmonics=HARMONICS):
    """The impulse sensitivity from each kick's phase in the cycle and its shift of the ring's crossings
    (positive when they come later): dphi = -2 pi shift / period per unit of charge."""
    phases, shifts = np.asarray(phases, dtype=float), np.asarray(shifts, dtype=float)
    if phases.shape != shifts.shape or phases.ndim != 1:
        raise ValueError("phases and shifts must be 1-D arrays of one length")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(shifts))):
        raise ValueError("phases or shifts hold non-finite values")
    if np.any(phases < 0) or np.any(phases >= 1):
        raise ValueError("phases must lie in [0, 1)")
    if len(phases) < 2 * harmonics + 2:
        raise ValueError(f"{len(phases)} kicks are too few for {harmonics} harmonics")
    ordered = np.sort(phases)
    if np.max(np.diff(np.append(ordered, ordered[0] + 1))) > 0.25:
        raise ValueError("the kicks leave a quarter of the cycle without a sample")
    if not (charge > 0 and period > 0):
        raise ValueError("charge and period must be positive")
    values = -2 * math.pi * shifts / period / charge
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(2 * math.pi * order * phases), np.sin(2 * math.pi * order * phases)]
    matrix = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    residual = math.sqrt(np.mean((values - matrix @ solution) ** 2))
    return Sensitivity(float(solution[0]), [float(value) for value in solution[1::2]],
                       [float(value) for value in solution[2::2]], residual)


def cycle_profile(time, value, rises, grid, start, stop):
    """A node's waveform over the cycle, the mean over every full cycle between start and stop."""
    rises = np.asarray(rises, dtype=float)
    rises = rises[(rises >= start) & (rises <= stop)]
    if len(rises) < 2:
        raise ValueError("no full cycle for the waveform")
    samples = [np.interp(first + np.asarray(grid) * (second - first), time, value)
               for first, second in zip(rises[:-1], rises[1:])]
    return np.mean(samples, axis=0)


def cycle_crossing(values, direction):
    """Phase (0 to 1) of a cycle profile's only zero crossing in the direction, the profile wrapping round."""
    values = np.asarray(values, dtype=float)
    following = np.roll(values, -1)
    if direction == "rise":
        found = np.flatnonzero((values < 0) & (following >= 0))
    else:
        found = np.flatnonzero((values > 0) & (following <= 0))
    if len(found) != 1:
        raise ValueError(f"a profile crosses zero {len(found)} times in the {direction} direction, not once")
    index = found[0]
    return float((index + values[index] / (values[index] - following[index])) / len(values)) % 1


def gate_delays(profiles, period, gates=GATES):
    """Each gate's delay from its pull's zero crossing to its output's, the mean of both edges.

    The gates must make up the whole ring, whose delays then add up to half a period, which checks the
    table's nodes and pull pairs.
    """
    delays = {}
    for gate in gates:
        pull = profiles[gate.pull[0]] - profiles[gate.pull[1]]
        output = profiles[gate.node] - profiles[gate.complement]
        falling = (cycle_crossing(output, "fall") - cycle_crossing(pull, "rise")) % 1
        rising = (cycle_crossing(output, "rise") - cycle_crossing(pull, "fall")) % 1
        delays[gate.name] = period * (falling + rising) / 2
    total = sum(delays.values())
    if abs(total - period / 2) > 0.02 * period:
        raise ValueError(f"the gate delays add up to {total / period:.3f} of a period, not a half")
    return delays


def line_sensitivity(time, quiet, kicked, lines, start, stop):
    """Fractional frequency change per volt on each line, from the kicked ring's period against the quiet
    ring's, cycle by cycle, while probe currents move the kicked ring's lines (lines: name to the kicked
    less the quiet line voltage)."""
    rises_quiet = measure.crossings(time, quiet, "rise")
    rises_kicked = measure.crossings(time, kicked, "rise")
    rises_quiet = rises_quiet[(rises_quiet >= start) & (rises_quiet <= stop)]
    if len(rises_quiet) < 2 * len(lines) + 2:
        raise ValueError("too few cycles for the line sensitivity")
    index = np.clip(np.searchsorted(rises_kicked, rises_quiet), 1, len(rises_kicked) - 1)
    matched = np.where(np.abs(rises_kicked[index] - rises_quiet) < np.abs(rises_kicked[index - 1] - rises_quiet),
                       rises_kicked[index], rises_kicked[index - 1])
    period = float(np.mean(np.diff(rises_quiet)))
    if np.any(np.abs(matched - rises_quiet) > period / 4):
        raise ValueError("the kicked ring slipped more than a quarter period during the line probes")
    change = np.diff(matched) - np.diff(rises_quiet)
    columns = []
    for name, difference in lines.items():
        column = []
        for first, second in zip(rises_quiet[:-1], rises_quiet[1:]):
            inside = (time >= first) & (time <= second)
            column.append(np.trapezoid(difference[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
        columns.append(column)
    matrix = np.column_stack(columns)
    if np.linalg.matrix_rank(matrix / np.max(np.abs(matrix), axis=0)) < len(lines):
        raise ValueError("the probes did not move the lines independently")
    solution, *_ = np.linalg.lstsq(matrix, change, rcond=None)
    fit = matrix @ solution
    return {name: float(-value / period) for name, value in zip(lines, solution)}, float(np.std(change - fit))


# VCTRL

def secant_vctrl(frequency_at, known, target=F_TARGET, steps=TUNE_STEPS, tolerance=TUNE_TOLERANCE):
    """VCTRL at which the ring runs at the target, by at most steps secant steps from known points
    (VCTRL to frequency; the ring is faster at higher VCTRL). Returns the closest point and the local
    slope df/dV."""
    points = dict(known)
    if len(points) < 2 or not all(math.isfinite(value) and value > 0 for value in points.values()):
        raise ValueError("at least two known points with finite frequencies are needed")

    def bracket():
        ordered = sorted(points.items())
        for (v0, f0), (v1, f1) in zip(ordered, ordered[1:]):
            if f1 <= f0:
                raise ValueError(f"the ring is no faster at {v1:.4f} V than at {v0:.4f} V")
            if f0 <= target <= f1:
                return (v0, f0), (v1, f1)
        raise ValueError(f"{target / 1e9:.4f} GHz lies outside {ordered[0][1] / 1e9:.4f} to "
                         f"{ordered[-1][1] / 1e9:.4f} GHz")

    for _ in range(steps):
        best = min(points.items(), key=lambda item: abs(item[1] - target))
        if abs(best[1] - target) <= tolerance * target:
            break
        (v0, f0), (v1, f1) = bracket()
        vctrl = v0 + (v1 - v0) * (target - f0) / (f1 - f0)
        points[vctrl] = frequency_at(vctrl)
    (v0, f0), (v1, f1) = bracket()
    best = min(points.items(), key=lambda item: abs(item[1] - target))
    return best[0], best[1], (f1 - f0) / (v1 - v0)


def tune(corner, band, known=None):
    runs = iter(range(TUNE_STEPS + 1))

    def frequency_at(vctrl):
        name = f"jitter_tune{next(runs)}"
        frequency, _ = line_sweep(corner, [(band, vctrl)], name)[(band, vctrl)]
        print(f"{name}: band {band} at {vctrl:.4f} V runs at {frequency / 1e9:.5f} GHz", flush=True)
        return frequency

    if known is None:
        points = [(band, vctrl) for vctrl in (VCTRL_SLOW, VCTRL_MID, VCTRL_FAST)]
        known = {vctrl: result[0] for (_, vctrl), result in line_sweep(corner, points, "jitter_line").items()}
    return secant_vctrl(frequency_at, known)


# KICK RUN

def code_params(band, vctrl):
    return {f"bit{bit}": level for bit, level in enumerate(bits(band, 5))} | {"vctrl": f"{vctrl:.5f}"}


def kick_timing():
    kicks = kick_schedule()
    probe = kicks[-1][1] + KICK_SPACING * T_OUT + SETTLE
    return kicks, probe, probe + len(LINE_PROBES) * PROBE_HOLD


def kick_run(corner, band, vctrl):
    kicks, probe, stop = kick_timing()
    sources = ["* KICKS AND LINE PROBES"]
    for index, gate in enumerate(GATES):
        times = [time for owner, time in kicks if owner == index]
        sources.append(f"Ikick_{gate.name} 0 xkicked.{gate.node} pwl({kick_pwl(times)})")
    for index, (line, current) in enumerate(zip(LINES, LINE_PROBES)):
        on = probe + index * PROBE_HOLD
        sources.append(f"Bprobe{index} 0 xkicked.{line} i = {current:.4e}*(0.5+0.5*tanh((time-{on:.4e})/{PROBE_RAMP:.1e}))")
    (corner.folder / "jitter_kicks.cir").write_text("\n".join(sources) + "\n")

    nodes = kicked_nodes()
    saved = ([f"v(x{copy}.{node})" for copy in ("quiet", "kicked") for node in CLKOUT]
             + [f"v(xquiet.{node})" for node in nodes] + [f"v(xkicked.{gate.node})" for gate in GATES]
             + [f"v(x{copy}.{line})" for copy in ("quiet", "kicked") for line in LINES])
    control = ["set wr_singlescale", "set wr_vecnames", "save " + " ".join(dict.fromkeys(saved)),
               f"tran 1p {stop:.9e} 0 {MAX_STEP:.4e}",
               "let quiet = v(xquiet.clkout_p) - v(xquiet.clkout_n)",
               "let kicked = v(xkicked.clkout_p) - v(xkicked.clkout_n)"]
    control += [f"let node{index} = v(xquiet.{node})" for index, node in enumerate(nodes)]
    control += [f"let kick{index} = v(xkicked.{gate.node}) - v(xquiet.{gate.node})" for index, gate in enumerate(GATES)]
    control += [f"let line{index} = v(xkicked.{line}) - v(xquiet.{line})" for index, line in enumerate(LINES)]
    control.append("wrdata jitter_kicks.txt " + " ".join(kick_vectors()))
    (corner.folder / "jitter_kicks.txt").unlink(missing_ok=True)
    bodies = ["benches/supplies.cir", "benches/cml_stand_ins.sp", "benches/jitter/copy.cir", "benches/jitter/kicks.cir",
              str(corner.folder / "jitter_kicks.cir")]
    # KLU here, because Sparse 1.3 took ten times the CPU on this deck and lost the two-ring start.
    run("jitter_kicks", deck(f"* jitter_kicks: kicked and quiet ring at {corner.name}", corner, bodies,
                             code_params(band, vctrl), control, pseudo_transient=RING_SETTLE), corner.folder)
    return read_kicks(corner.folder)


def kicked_nodes():
    return sorted({node for gate in GATES for node in (gate.node, gate.complement, *gate.pull)})


def kick_vectors():
    return (["quiet", "kicked"] + [f"node{index}" for index in range(len(kicked_nodes()))]
            + [f"kick{index}" for index in range(len(GATES))] + [f"line{index}" for index in range(len(LINES))])


def read_kicks(folder):
    data = waves.read(Path(folder) / "jitter_kicks.txt", kick_vectors(), until=kick_timing()[2])
    data["nodes"] = {node: data.pop(f"node{index}") for index, node in enumerate(kicked_nodes())}
    return data


@dataclass
class Kicks:
    period: float
    phases: dict
    shifts: dict
    sensitivity: dict
    capacitance: dict
    swing: dict
    profiles: dict
    lines: dict
    line_residual: float
    unsettled: float
    delays: dict = field(default_factory=dict)
    line_steps: dict = field(default_factory=dict)


def analyse_kicks(data):
    time = data["time"]
    kicks, probe, stop = kick_timing()
    rises = measure.crossings(time, data["quiet"], "rise")
    settled = rises[(rises > START) & (rises < probe)]
    period = float(np.mean(np.diff(settled)))
    if abs(period - T_OUT) > 0.02 * T_OUT:
        raise ValueError(f"the quiet ring runs at {period * 1e12:.2f} ps, not near {T_OUT * 1e12:.1f} ps")
    times, offsets = crossing_offsets(time, data["kicked"], data["quiet"], period)
    kick_times = [moment for _, moment in kicks]
    shifts = kick_shifts(times, offsets, kick_times, period)
    phases = kick_phases(kick_times, rises)

    # Shift still to come after the windows, read once the last kick has settled
    quiet_end = (times >= probe - 1e-9) & (times < probe)
    unsettled = float(np.mean(offsets[quiet_end]) - np.sum(shifts) - np.mean(offsets[times < kick_times[0]]))

    grid = np.arange(PHASES) / PHASES
    profiles = {node: cycle_profile(time, value, rises, grid, START, probe)
                for node, value in data["nodes"].items()}
    result = Kicks(period, {}, {}, {}, {}, {}, {}, {}, 0.0, unsettled)
    for index, gate in enumerate(GATES):
        chosen = [number for number, (owner, _) in enumerate(kicks) if owner == index]
        result.phases[gate.name] = phases[chosen]
        result.shifts[gate.name] = shifts[chosen]
        result.sensitivity[gate.name] = fit_sensitivity(phases[chosen], shifts[chosen], KICK_CHARGE, period)
        # The kicked ring lags the quiet one by the earlier kicks' shifts, which the difference carries
        # on every edge, so each step is taken across its own kick. A kick on an edge sees the edge's
        # curvature too, hence the median.
        moments = np.array([kick_times[number] for number in chosen])
        steps = (np.interp(moments + KICK_HALF_WIDTH, time, data[f"kick{index}"])
                 - np.interp(moments - KICK_HALF_WIDTH, time, data[f"kick{index}"]))
        if np.median(steps) <= 0:
            raise ValueError(f"the kicks on {gate.node} did not raise it")
        result.capacitance[gate.name] = float(KICK_CHARGE / np.median(steps))
        result.swing[gate.name] = float(np.ptp(profiles[gate.node]))
    result.profiles = profiles
    result.delays = gate_delays(profiles, period)
    lines = {line: data[f"line{index}"] for index, line in enumerate(LINES)}
    result.lines, result.line_residual = line_sensitivity(time, data["quiet"], data["kicked"], lines,
                                                          probe - 1e-9, stop)
    result.line_steps = {name: float(np.max(np.abs(value[time >= probe]))) for name, value in lines.items()}
    return result


# RING NOISE

def noise_deck(title, corner, bodies, params, control, settle, hierarchy=("circuits/ring.sp",), gmin=1e-10):
    """A deck for .noise: the corner, the cells and bodies, a pseudo-transient start and no KLU, which
    breaks .noise."""
    lines = [title, f".include {corner.header}", f".include {corner.netlist}",
             *(f".include {ROOT / path}" for path in hierarchy),
             *(f".param {name}={value}" for name, value in params.items()),
             *(f".include {ROOT / body}" for body in bodies),
             f".options method=gear reltol=1e-4 gmin={gmin:.0e}",
             ".control", "set sqrnoise", "set filetype=ascii", f"optran 0 0 0 1n {settle} 0",
             *control, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def op_values(log):
    """The node voltages that the deck printed after each 'state NAME' line."""
    values, state = {}, None
    for line in log.splitlines():
        marker = re.match(r"^state (\w+)\s*$", line)
        if marker:
            state = marker.group(1)
            values[state] = {}
            continue
        found = re.match(r"^v\((\S+)\) = (\S+)$", line.strip())
        if found and state:
            values[state][found.group(1)] = float(found.group(2))
    return values


def ring_noise(corner, band, vctrl, lines):
    probes = ["* NOISE PROBES AND THE LINES' FREQUENCY SUM"]
    for gate in GATES:
        probes += [f"Iprobe_{gate.name}_p 0 xline.{gate.node} dc 0 ac 1",
                   f"Iprobe_{gate.name}_n 0 xline.{gate.complement} dc 0 ac 1"]
    weights = " + ".join(f"{lines[line]:.6e}*v(xline.{line})" for line in LINES)
    probes.append(f"Bfm fm 0 v = {weights}")
    (corner.folder / "jitter_probes.cir").write_text("\n".join(probes) + "\n")
    bodies = ["benches/supplies.cir", "benches/cml_stand_ins.sp", "benches/jitter/copy.cir",
              "benches/jitter/static.cir", str(corner.folder / "jitter_probes.cir")]
    params = code_params(band, vctrl) | {"state": 0}

    # SWITCHED STATES AND THE LINES
    files, control = {}, []
    for state in ("plus", "minus"):
        control += state_control(state, files)
    files["lines"] = "jitter_lines.raw"
    control += [f"noise v(fm) iprobe_{GATES[0].name}_p {NOISE_SWEEP} 1", "setplot noise1",
                "write jitter_lines.raw", "destroy all"]
    for name in files.values():
        (corner.folder / name).unlink(missing_ok=True)
    log = run("jitter_ring_noise", noise_deck(f"* jitter_ring_noise: static ring at {corner.name}", corner, bodies,
                                               params, control, RING_SETTLE), corner.folder)

    # BALANCED STATES
    # A pseudo-transient never settles the whole ring balanced, because five gates in a row blow its slow
    # drift up into a full swing, and it ended latched or in NaN. Newton's method found no operating point
    # at ff_m40C even from the mean of the two switched states. So each gate is balanced on its own: the
    # gates before it are switched and the one that drives it has its outputs shorted by 1 ohm, and a
    # current drawn from the output of the gate after it switches the rest of the ring.
    balancing = ["* BALANCING SHORTS AND PUSHES"]
    for gate in GATES:
        balancing += [f"Rshort_{gate.name} xline.{gate.node} xline.{gate.complement} 1e12 noisy=0",
                      f"Ipush_{gate.name} xline.{gate.node} 0 dc 0"]
    (corner.folder / "jitter_balancing.cir").write_text("\n".join(balancing) + "\n")
    balanced, control = {}, []
    for index, gate in enumerate(GATES):
        driver = GATES[index - 1] if index > 0 else None
        follower = GATES[index + 1] if index + 1 < len(GATES) else None
        control += ([f"alter rshort_{driver.name} = {BALANCE_SHORT}"] if driver else []) \
            + ([f"alter ipush_{follower.name} dc = {BALANCE_PUSH}"] if follower else [])
        control += state_control("balanced", balanced, gate, level=1 if driver else 0)
        control += ([f"alter rshort_{driver.name} = 1e12"] if driver else []) \
            + ([f"alter ipush_{follower.name} dc = 0"] if follower else [])
    for name in balanced.values():
        (corner.folder / name).unlink(missing_ok=True)
    log += run("jitter_ring_balanced", noise_deck(f"* jitter_ring_balanced: each gate balanced at {corner.name}",
                                                   corner, [*bodies, str(corner.folder / "jitter_balancing.cir")],
                                                   params, control, RING_SETTLE), corner.folder)
    files |= balanced
    return op_values(log), {key: read_spectra(corner.folder / name) for key, name in files.items()}


def state_control(state, files, gate=None, level=None):
    """The control lines of one static state: its operating point, and .noise on the node, the complement
    and their difference of every gate, or of one gate only, whose operating point is then printed under
    its own name. The rawfiles go into files by (state, gate, output)."""
    nodes = kicked_nodes() + list(LINES)
    level = STATES[state] if level is None else level
    control = [f"alter vrefp dc = {-0.15 + 0.15 * level}", f"alter vrefn dc = {-0.15 - 0.15 * level}", "op",
               f"echo state {state}{'_' + gate.name if gate else ''}",
               "print " + " ".join(f"v(xline.{node})" for node in nodes), "destroy all"]
    for each in ([gate] if gate else GATES):
        for output, (node, probe) in {"p": (f"v(xline.{each.node})", "p"),
                                      "n": (f"v(xline.{each.complement})", "n"),
                                      "dm": (f"v(xline.{each.node},xline.{each.complement})", "p")}.items():
            name = f"jitter_{state}_{each.name}_{output}.raw"
            files[(state, each.name, output)] = name
            control += [f"noise {node} iprobe_{each.name}_{probe} {NOISE_SWEEP} 1", "setplot noise1",
                        f"write {name}", "destroy all"]
    return control


def static_names():
    return ["plus", "minus", *(f"balanced_{gate.name}" for gate in GATES)]


def check_lines(values, tolerance=LINE_TOLERANCE):
    """The tail and load lines must sit at one level in every state, or a start has found another
    operating point of the bias."""
    for line in LINES:
        try:
            levels = {state: values[state][f"xline.{line}"] for state in static_names()}
        except KeyError as missing:
            raise ValueError(f"the static deck printed no operating point for {missing}") from None
        if max(levels.values()) - min(levels.values()) > tolerance:
            raise ValueError(f"the {line} line moves between the static states ({levels})")


def static_states(gate, values):
    """The states (plus, minus) in which the gate's kicked node is pulled low and released, checked
    against the gate's own balanced state."""
    try:
        split = {state: values[key][f"xline.{gate.node}"] - values[key][f"xline.{gate.complement}"]
                 for state, key in (("plus", "plus"), ("balanced", f"balanced_{gate.name}"), ("minus", "minus"))}
    except KeyError as missing:
        raise ValueError(f"the static deck printed no operating point for {missing}") from None
    if abs(split["balanced"]) > 0.01 or min(abs(split["plus"]), abs(split["minus"])) < 0.1 \
            or split["plus"] * split["minus"] >= 0:
        raise ValueError(f"{gate.name} does not switch in the static deck ({split})")
    return ("plus", "minus") if split["plus"] < 0 else ("minus", "plus")


def signed_amplitudes(p, n, dm):
    """Amplitudes of each generator on the kicked node and its complement, the latter signed by the
    correlation that the difference output shows. Arrays are states by generators by frequencies."""
    p, n, dm = (np.clip(np.asarray(array, dtype=float), 0, None) for array in (p, n, dm))
    cross = (p + n - dm) / 2
    weight = np.sqrt(p * n)
    correlation = np.where(weight > 0, cross / np.where(weight > 0, weight, 1), 0)
    sign = np.where(np.sum(correlation, axis=(0, 2)) < 0, -1.0, 1.0)
    return np.sqrt(p), np.sqrt(n) * sign[None, :, None]


def gate_phase_noise(sensitivity, pull, amplitude_p, amplitude_n, white_column):
    """Single-sided PSD of the phase rate, rad^2/s^2/Hz, that a gate's own devices give, by frequency.

    sensitivity is the kicked node's over the cycle grid, and the complement's is the same half a cycle on.
    pull (-1 to 1 over the grid) mixes the three states, the pulled (1), balanced (0) and released (-1).
    The amplitudes are (pulled, balanced, released) by generators by frequencies, in A/sqrt(Hz). Each
    generator's cycle mean gives the noise at the frequency itself, and its variance over the cycle
    takes the noise near the harmonics from the white column.
    """
    sensitivity, pull = np.asarray(sensitivity, dtype=float), np.asarray(pull, dtype=float)
    if sensitivity.shape != pull.shape or len(sensitivity) % 2:
        raise ValueError("the sensitivity and the pull need one even-length grid")
    if np.any(np.abs(pull) > 1):
        raise ValueError("the pull must lie within -1 and 1")
    complement = np.roll(sensitivity, -len(sensitivity) // 2)
    weights = np.stack([np.clip(pull, 0, None), 1 - np.abs(pull), np.clip(-pull, 0, None)])  # states by grid
    mixed_p = np.einsum("sx,sgf->gfx", weights, amplitude_p)
    mixed_n = np.einsum("sx,sgf->gfx", weights, amplitude_n)
    response = sensitivity * mixed_p + complement * mixed_n  # generators by frequencies by grid
    baseband = np.sum(np.mean(response, axis=2) ** 2, axis=0)
    harmonics = np.sum(np.var(response[:, white_column, :], axis=1))
    return baseband + harmonics


# PUMP AND FILTER NOISE

def pump_noise(corner, vctrl):
    control = []
    files = {}
    for state, level in (("on", 1), ("off", 0)):
        control += [f"alter vupp dc = {-0.3 + 0.3 * level}", f"alter vupn dc = {-0.3 * level}",
                    f"alter vdn1p dc = {-0.3 + 0.3 * level}", f"alter vdn1n dc = {-0.3 * level}",
                    f"noise v(meter) iprobe {NOISE_SWEEP} 1", "setplot noise1", f"write jitter_pump_{state}.raw",
                    "destroy all"]
        files[state] = f"jitter_pump_{state}.raw"
    control += [f"noise v(vctrl) iprobe {NOISE_SWEEP} 1", "setplot noise1", "write jitter_filter.raw", "destroy all"]
    files["filter"] = "jitter_filter.raw"
    for name in files.values():
        (corner.folder / name).unlink(missing_ok=True)
    probe = corner.folder / "jitter_pump_probe.cir"
    probe.write_text("* NOISE PROBE\nIprobe 0 vctrl dc 0 ac 1\n")
    run("jitter_pump_noise", noise_deck(f"* jitter_pump_noise: pump and filter at {corner.name}", corner,
                                         ["benches/supplies.cir", "benches/jitter/pump.cir", str(probe)],
                                         {"state": 0, "vctrl": f"{vctrl:.5f}"}, control, PUMP_SETTLE, hierarchy=(),
                                         gmin=PUMP_GMIN),
        corner.folder)
    return {key: read_spectra(corner.folder / name, probed=False) for key, name in files.items()}


def white_and_flicker(frequency, density):
    """The white level and the 1/f coefficient (density = white + flicker / f) that fit a spectrum best
    in relative terms, neither negative."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.shape != density.shape or len(frequency) < 2 or np.any(frequency <= 0) or np.any(density <= 0):
        raise ValueError("a spectrum needs two or more positive points")
    basis = np.column_stack([1 / density, 1 / (frequency * density)])
    best = None
    for columns in ([0, 1], [0], [1]):
        solution, *_ = np.linalg.lstsq(basis[:, columns], np.ones_like(density), rcond=None)
        if np.any(solution < 0):
            continue
        coefficients = np.zeros(2)
        coefficients[columns] = solution
        error = np.sum((basis @ coefficients - 1) ** 2)
        if best is None or error < best[0]:
            best = (error, coefficients)
    return float(best[1][0]), float(best[1][1])


def gated_charge_noise(frequency, on, off, pulse=PUMP_PULSE, period=T_REF, current=I_CP, upto=1e9):
    """Two-sided PSD (s^2/Hz) of the pump's charge noise per reference period as a timing error at the
    detector, from its single-sided current noise with UP and DN1 on VCTRL and off. White noise counts
    for the time it reaches VCTRL, flicker as its mean over the period."""
    frequency = np.asarray(frequency, dtype=float)
    duty = pulse / period
    fitted = frequency <= upto
    result = np.zeros_like(frequency)
    for share, density in ((duty, on), (1 - duty, off)):
        density = np.asarray(density, dtype=float)
        white, _ = white_and_flicker(frequency[fitted], density[fitted])
        result = result + share * white + share ** 2 * np.clip(np.asarray(density) - white, 0, None)
    return (period / current) ** 2 * result / 2


# LOOP

def injection_transfer(frequency, f_ref, residual):
    """(1 - 1/z) / (1 - r/z) at z = exp(j 2 pi f / f_ref): the ring's phase to the output, open loop."""
    z = np.exp(2j * math.pi * np.asarray(frequency, dtype=float) / f_ref)
    return (1 - 1 / z) / (1 - residual / z)


def loop_transfers(frequency, f_ref, loop):
    """Transfers to the detector error, from the ring's own phase and from a timing error at the detector.
    With no loop gain the filter's integrator is never excited, and only the injection remains."""
    z = np.exp(2j * math.pi * np.asarray(frequency, dtype=float) / f_ref)
    if loop.gain == 0 and loop.proportional == 0:
        if abs(loop.residual) >= 1:
            raise ValueError(f"the injection with r = {loop.residual} is not stable")
        return injection_transfer(frequency, f_ref, loop.residual), np.zeros_like(z)
    r, a = loop.residual, loop.pole
    if not 0 < a <= 1:
        raise ValueError(f"the pole's share a = {a} lies outside (0, 1]")
    characteristic = np.polyadd(np.polymul(np.polymul([1, -r], [1, a - 1]), [1, -1]),
                                [0, a * (loop.gain + loop.proportional), -a * loop.proportional, 0])
    roots = np.roots(characteristic)
    if np.any(np.abs(roots) >= 1):
        raise ValueError(f"the loop with r = {r}, K = {loop.gain}, Kp = {loop.proportional} and a = {a} is not "
                         f"stable (roots {', '.join(f'{abs(root):.3f}' for root in roots)} in magnitude)")
    forward = a / (1 - (1 - a) / z) * (loop.gain / (z - 1) + loop.proportional / z)
    denominator = 1 - r / z + forward
    return (1 - 1 / z) / denominator, -forward / denominator


def interpolate(frequency, density, at):
    """Log-log interpolation of a density, flat above its last frequency; none below its first."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    at = np.asarray(at, dtype=float)
    if np.any(at < frequency[0] * (1 - 1e-9)):
        raise ValueError(f"a density from {frequency[0]:.3g} Hz is asked at {np.min(at):.3g} Hz")
    if np.any(density <= 0):
        raise ValueError("densities must be positive for log interpolation")
    return np.exp(np.interp(np.log(np.clip(at, frequency[0], None)), np.log(frequency), np.log(density)))


@dataclass
class Source:
    name: str
    kind: str  # ring: phase-rate PSD of the free ring; detector: timing PSD at the detector; sampled: the
    # same before the detector samples it once a reference period; edge: timing PSD at the output
    frequency: list
    density: list


@dataclass
class Result:
    frequency: np.ndarray
    output: dict = field(default_factory=dict)  # two-sided timing PSD at the output, s^2/Hz
    rms: dict = field(default_factory=dict)
    total: float = 0.0
    free_ring: np.ndarray = None  # L(f) of the free ring, all ring sources, 1/Hz
    loop: Loop = None


def integrate(sources, loop, f_ring=F_TARGET, f_ref=F_REF, band=BAND, points=BAND_POINTS, aliases=ALIASES):
    """Output timing noise of every source and its rms over the band."""
    if not sources:
        raise ValueError("no noise sources")
    grid = np.geomspace(band[0], band[1], points)
    ring, detector = loop_transfers(grid, f_ref, loop)
    result = Result(grid, free_ring=np.zeros_like(grid), loop=loop)
    offsets = np.arange(-aliases, aliases + 1) * f_ref
    for source in sources:
        frequency, density = np.asarray(source.frequency, dtype=float), np.asarray(source.density, dtype=float)
        if frequency.shape != density.shape or frequency.ndim != 1 or np.any(np.diff(frequency) <= 0):
            raise ValueError(f"{source.name}: frequencies and densities do not pair up")
        if source.kind == "ring":
            shifted = np.abs(grid[:, None] - offsets[None, :])
            rate = interpolate(frequency, density, shifted)
            sampled = np.sum(rate / (2 * (2 * math.pi * shifted) ** 2), axis=1) / (2 * math.pi * f_ring) ** 2
            output = np.abs(ring) ** 2 * sampled
            result.free_ring += interpolate(frequency, density, grid) / (2 * (2 * math.pi * grid) ** 2)
        elif source.kind == "detector":
            output = np.abs(detector) ** 2 * interpolate(frequency, density, grid)
        elif source.kind == "sampled":
            # Nothing is known above the last frequency, so no alias is taken from there.
            shifted = np.abs(grid[:, None] - offsets[None, :])
            inside = shifted <= frequency[-1]
            folded = np.where(inside, interpolate(frequency, density, np.minimum(shifted, frequency[-1])), 0)
            output = np.abs(detector) ** 2 * np.sum(folded, axis=1)
        elif source.kind == "edge":
            output = interpolate(frequency, density, grid)
        else:
            raise ValueError(f"{source.name}: unknown kind {source.kind!r}")
        result.output[source.name] = output
        result.rms[source.name] = math.sqrt(2 * np.trapezoid(output * grid, np.log(grid)))
    result.total = math.sqrt(sum(value ** 2 for value in result.rms.values()))
    return result


def phase_noise(outputs, f_out=F_TARGET):
    """L(f) in dBc/Hz at the output for every source (name to timing PSD) and their sum."""
    scale = (2 * math.pi * f_out) ** 2
    curves = {name: 10 * np.log10(scale * output) for name, output in outputs.items()}
    curves["total"] = 10 * np.log10(scale * sum(outputs.values()))
    return curves


def ring_gates_together(result):
    """The integration's outputs and rms figures with the ring's gates summed into one source."""
    gates = [gate.name for gate in GATES]
    outputs = {name: output for name, output in result.output.items() if name not in gates}
    rms = {name: value for name, value in result.rms.items() if name not in gates}
    outputs["ring gates"] = sum(result.output[name] for name in gates)
    rms["ring gates"] = math.sqrt(sum(result.rms[name] ** 2 for name in gates))
    return outputs, rms


# SOURCES FROM THE RUNS

def ring_sources(kicks, ops, spectra, f_ring, temperature):
    """Phase-rate spectra of every gate's own devices and of the shared lines, and each gate's white
    level as an edge's timing variance."""
    grid = np.arange(PHASES) / PHASES
    thermal = VOLTS_PER_KELVIN * (temperature + 273.15)
    frequency = spectra["lines"].frequency
    white = int(np.argmin(np.abs(np.log(frequency / f_ring))))
    sources, edge_variance = [], {}
    reference = spectra[("balanced", GATES[0].name, "p")].names
    for key, found in spectra.items():
        if found.names != reference or not np.array_equal(found.frequency, frequency):
            raise ValueError(f"the .noise run {key} lists other generators or frequencies")
    for gate in GATES:
        pulled, released = static_states(gate, ops)
        order = (pulled, "balanced", released)
        chosen = spectra[("balanced", gate.name, "p")].select(gate.devices, "xline.")
        if not chosen:
            raise ValueError(f"no noise generator matches {gate.devices}")
        p, n, dm = (np.stack([spectra[(state, gate.name, output)].referred[chosen] for state in order])
                    for output in ("p", "n", "dm"))
        amplitude_p, amplitude_n = signed_amplitudes(p, n, dm)
        difference = kicks.profiles[gate.pull[0]] - kicks.profiles[gate.pull[1]]
        pull = np.tanh(difference / (2 * thermal))
        rate = gate_phase_noise(kicks.sensitivity[gate.name].at(grid), pull, amplitude_p, amplitude_n, white)
        sources.append(Source(gate.name, "ring", frequency.tolist(), rate.tolist()))
        # A gate carries two edges a period, so each edge takes half the period's white phase diffusion.
        edge_variance[gate.name] = rate[white] * kicks.period / (2 * (2 * math.pi * f_ring) ** 2) / 2
    lines = spectra["lines"]
    shared = lines.select(SHARED, "xline.")
    if not shared:
        raise ValueError(f"no noise generator matches {SHARED}")
    rate = (2 * math.pi * f_ring) ** 2 * np.sum(lines.output[shared], axis=0)
    sources.append(Source("line bias", "ring", frequency.tolist(), rate.tolist()))
    sources.append(dummy_line_source(lines, kicks.delays))
    return sources, edge_variance


def loop_sources(pump, slope, f_ring):
    frequency = pump["on"].frequency
    current = {state: np.sum(pump[state].output[pump[state].select(("xpump.", "xbias."))], axis=0)
               for state in ("on", "off")}
    # With UP and DN1 in the dump only the trim bleed reaches VCTRL, so more noise there is a failed solve.
    if np.any(current["off"] > current["on"]):
        worst = int(np.argmax(current["off"] / current["on"]))
        raise ValueError(f"the pump reads more noise with UP and DN1 in the dump than on VCTRL, "
                         f"{current['off'][worst]:.3g} against {current['on'][worst]:.3g} A^2/Hz at "
                         f"{frequency[worst]:.3g} Hz")
    filtered = pump["filter"]
    voltage = np.sum(filtered.output[filtered.select(("xfilter.", "xlevel."))], axis=0)
    return [Source("pump", "detector", frequency.tolist(), gated_charge_noise(frequency, current["on"],
                                                                              current["off"]).tolist()),
            Source("filter", "ring", frequency.tolist(), ((2 * math.pi * slope) ** 2 * voltage).tolist())]


def edge_sources(edge_variance, frequency):
    """The MUX's own edge noise on every injected edge, and the detector's two paths with their gates
    sized as the ring's."""
    flat = np.ones(len(frequency))
    detector = 2 * sum(count * edge_variance[name] for name, count in DETECTOR_PATH.items())
    return [Source("injected edge", "edge", list(frequency), (edge_variance["mux"] * T_REF * flat).tolist()),
            Source("detector gates", "detector", list(frequency), (detector * T_REF * flat).tolist())]


def line_parts(lines, f_ring):
    """The line bias's phase-rate spectrum by generator, named by its instance path, leaving out silent ones."""
    parts = {}
    for index in lines.select(SHARED, "xline."):
        rate = (2 * math.pi * f_ring) ** 2 * lines.output[index]
        if np.max(rate) > 0:
            parts[instance_path(lines.names[index], "xline.")] = np.maximum(rate, 1e-300 * np.max(rate)).tolist()
    return parts


def line_shares(facts, loop, count=LINE_PARTS):
    """The largest generators of the line bias, each with its rms jitter alone, largest first."""
    parts = facts.get("line_parts")
    if not parts:
        return []
    sources = [Source(name, "ring", parts["frequency"], rate) for name, rate in parts["rates"].items()]
    result = integrate(sources, loop, f_ring=facts["f_ring"])
    return sorted(result.rms.items(), key=lambda item: -item[1])[:count]


def dummy_line_source(lines, delays):
    """The line bias's noise on the detector's dummy path, as if the CLKOUT path took none of it.

    lines is the .noise run of the lines' frequency sum. The path's delay takes the ring's fractional
    frequency noise with the opposite sign, and the detector samples it once a reference period.
    """
    shared = lines.select(SHARED, "xline.")
    if not shared:
        raise ValueError(f"no noise generator matches {SHARED}")
    path = sum(delays[name] for name in DUMMY_PATH)
    density = path ** 2 * np.sum(lines.output[shared], axis=0) / 2
    return Source("line bias at the detector", "sampled", lines.frequency.tolist(), density.tolist())


# RUN

def measure_sources(corner, band, known=None):
    """Every noise source of the MDLL at the corner, with the runs' facts, as a JSON-ready dict."""
    vctrl, frequency, slope = tune(corner, band, known)
    print(f"jitter: band {band} at VCTRL {vctrl:.4f} V runs at {frequency / 1e9:.5f} GHz, "
          f"df/dV {slope / 1e9:.4f} GHz/V", flush=True)
    kicks = analyse_kicks(kick_run(corner, band, vctrl))
    for gate in GATES:
        sensitivity = kicks.sensitivity[gate.name]
        charge = kicks.capacitance[gate.name] * kicks.swing[gate.name]
        print(f"jitter: {gate.node} {kicks.capacitance[gate.name] * 1e15:.0f} fF, swing "
              f"{kicks.swing[gate.name] * 1e3:.0f} mV, ISF rms {sensitivity.rms * charge:.3f}, "
              f"dc {sensitivity.mean * charge:+.4f}, fit residual {sensitivity.residual * charge:.4f}, "
              f"delay {kicks.delays[gate.name] * 1e12:.2f} ps", flush=True)
    total = sum(np.sum(np.abs(shifts)) for shifts in kicks.shifts.values())
    print(f"jitter: the kick windows leave {kicks.unsettled * 1e12:+.4f} ps of the settled shift out, against "
          f"{total * 1e12:.3f} ps of kicked shifts in all", flush=True)
    print("jitter: fractional frequency per volt " + ", ".join(f"{line} {value:+.4f}/V"
                                                              for line, value in kicks.lines.items())
          + f", period residual {kicks.line_residual * 1e15:.1f} fs, probes moved the lines by "
          + ", ".join(f"{value * 1e3:.2f} mV" for value in kicks.line_steps.values()), flush=True)

    ops, spectra = ring_noise(corner, band, vctrl, kicks.lines)
    check_lines(ops)
    parts = {"frequency": spectra["lines"].frequency.tolist(), "rates": line_parts(spectra["lines"], frequency)}
    sources, edge_variance = ring_sources(kicks, ops, spectra, frequency, corner.temp)
    sources += loop_sources(pump_noise(corner, vctrl), slope, frequency)
    sources += edge_sources(edge_variance, spectra["lines"].frequency)
    return {"corner": corner.name, "folder": str(corner.folder), "band": band, "vctrl": vctrl, "f_ring": frequency,
            "slope": slope, "period": kicks.period,
            "kicks": {gate.name: {"phases": kicks.phases[gate.name].tolist(), "shifts": kicks.shifts[gate.name].tolist(),
                                  "capacitance": kicks.capacitance[gate.name], "swing": kicks.swing[gate.name],
                                  "delay": kicks.delays[gate.name],
                                  "fit_residual": kicks.sensitivity[gate.name].residual}
                      for gate in GATES},
            "lines": kicks.lines, "line_parts": parts, "sources": [asdict(source) for source in sources]}


def load(folder):
    path = Path(folder) / RESULTS
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no jitter results (run python3 -m mdllclock.jitter run first)")
    try:
        facts = json.loads(path.read_text())
        sources = [Source(**source) for source in facts["sources"]]
        return facts, sources
    except (json.JSONDecodeError, KeyError, TypeError) as failure:
        raise ValueError(f"{path}: garbled jitter results ({failure})") from None


def summary(facts, sources, loop):
    """Print the figure and each source's share, and return the integration."""
    result = integrate(sources, loop, f_ring=facts["f_ring"])
    print(f"jitter: loop r = {loop.residual:+.3f}, K = {loop.gain:.4f}, Kp = {loop.proportional:.4f}, "
          f"a = {loop.pole:.3f} ({loop.origin})", flush=True)
    print(f"jitter: {facts['corner']}, band {facts['band']}, VCTRL {facts['vctrl']:.4f} V, from {facts['folder']}; "
          "a model estimate from .noise and the ring's impulse sensitivity, with a noiseless reference", flush=True)
    free = 10 * math.log10(float(np.interp(math.log(1e6), np.log(result.frequency), result.free_ring)))
    print(f"jitter: free-running ring L(1 MHz) = {free:.1f} dBc/Hz", flush=True)
    for name, value in sorted(result.rms.items(), key=lambda item: -item[1]):
        print(f"jitter: {name} {value * 1e12:.4f} ps rms ({100 * value ** 2 / result.total ** 2:.1f} % of the "
              "variance)", flush=True)
    line = result.rms.get("line bias")
    for name, value in line_shares(facts, loop):
        print(f"jitter: line bias from {name} {value * 1e12:.4f} ps rms ({100 * value ** 2 / line ** 2:.1f} % of "
              "its variance)", flush=True)
    report("jitter_ps", result.total * 1e12)
    return result


def jitter(corner, band=None, line=None, loop=None):
    """The integrated jitter at the corner. With the blocks bench's line sweep, (band, VCTRL) to
    (frequency, delay) or to the frequency alone, its band and points are taken instead of new line runs."""
    before = child_cpu()
    facts = measured(corner, band, line)
    print(f"jitter runs: {child_cpu() - before:.0f} s CPU", flush=True)
    return summary(facts, [Source(**source) for source in facts["sources"]], loop or Loop())


def measured(corner, band=None, line=None):
    """The runs of the estimate, kept in the corner's folder, without the loop."""
    if band is None:
        band = band_search(corner)
    facts = measure_sources(corner, band, None if line is None else line_points(line, band))
    (corner.folder / RESULTS).write_text(json.dumps(facts, indent=1))
    return facts


def line_points(line, band):
    """VCTRL to frequency of the band's points in a line sweep that maps (band, VCTRL) to (frequency, delay)
    or to the frequency alone."""
    points = {}
    for (code, vctrl), result in line.items():
        if code == band:
            points[float(vctrl)] = float(result[0] if isinstance(result, (tuple, list)) else result)
    if len(points) < 2:
        raise ValueError(f"the line sweep holds {len(points)} points in band {band}, not two or more")
    return points


# PLOT

COLOURS = {"ring gates": "tab:blue", "line bias": "tab:red", "line bias at the detector": "salmon", "pump": "tab:purple", "filter": "tab:brown",
           "injected edge": "tab:pink", "detector gates": "tab:olive"}


def plot(folder, png, loop=None):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    facts, sources = load(folder)
    result = integrate(sources, loop or Loop(), f_ring=facts["f_ring"])
    outputs, rms = ring_gates_together(result)
    curves = phase_noise(outputs)
    figure = Figure(figsize=(7.5, 3.8), dpi=100)
    FigureCanvasAgg(figure)
    axes = figure.subplots()
    axes.semilogx(result.frequency, 10 * np.log10(result.free_ring), color="0.6", ls="--", lw=0.9,
                  label="free ring, ring sources")
    for name, curve in curves.items():
        if name != "total":
            axes.semilogx(result.frequency, curve, lw=0.9, color=COLOURS.get(name),
                          label=f"{name}, {rms[name] * 1e12:.3f} ps")
    axes.semilogx(result.frequency, curves["total"], color="k", lw=1.4, label=f"total, {result.total * 1e12:.3f} ps")
    axes.set_xlabel("offset from 3.2 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_xlim(result.frequency[0], result.frequency[-1])
    axes.set_ylim(np.min(curves["total"]) - 50, np.max(curves["total"]) + 40)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize="x-small", loc="upper left", bbox_to_anchor=(1.02, 1), borderaxespad=0)
    axes.set_title(f"{facts['corner']}, model estimate from .noise and the ring's impulse sensitivity, "
                   f"r = {result.loop.residual:+.2f}, K = {result.loop.gain:.3f}"
                   + (f", a = {result.loop.pole:.2f}" if result.loop.pole < 1 else ""), fontsize="small")
    figure.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=100)


# COMMAND LINE

def development_corner(name):
    """A kit corner from make kit, with the cells that the jitter runs use, in build/jitter/NAME."""
    from .testbench import cells_netlist, header, supplies
    folder = ROOT / "build/jitter" / name
    folder.mkdir(parents=True, exist_ok=True)
    cells = cells_netlist(folder, ("mux", "delay", "gate", "line_bias", "bias", "driver", "pump", "filter", "level"),
                          stdcells=True)
    os.environ["SPICE_USERINIT_DIR"] = str(ROOT / "build/spice")
    return Corner(name, *supplies(name), header(name), cells, folder)


def main(argv):
    parser = argparse.ArgumentParser(description="integrated jitter from the ring's impulse sensitivity and .noise")
    commands = parser.add_subparsers(dest="command", required=True)
    running = commands.add_parser("run")
    running.add_argument("--corner", choices=("tt_27C", "ss_125C", "ff_m40C"),
                         help="a kit corner from make kit, when not started by the sign-off command")
    for name in ("integrate", "plot"):
        command = commands.add_parser(name)
        command.add_argument("folder")
        if name == "plot":
            command.add_argument("png")
        command.add_argument("--r", type=float, default=Loop.residual)
        command.add_argument("--gain", type=float, default=Loop.gain)
        command.add_argument("--proportional", type=float, default=Loop.proportional)
        command.add_argument("--pole", type=float, default=Loop.pole)
    options = parser.parse_args(argv[1:])
    try:
        if options.command == "run":
            corner = development_corner(options.corner) if options.corner else Corner.from_environment()
            jitter(corner)
            return 0
        given = (options.r, options.gain, options.proportional, options.pole)
        loop = Loop(*given[:3], Loop.origin if given == (Loop.residual, Loop.gain, Loop.proportional, Loop.pole)
                    else "given on the command line", options.pole)
        if options.command == "integrate":
            summary(*load(options.folder), loop)
        else:
            plot(options.folder, options.png, loop)
    except (SimulationError, ValueError, OSError) as failure:
        print(f"jitter failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
