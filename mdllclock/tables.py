import argparse
import csv
import math
import os
import re
import resource
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from . import measure, testbench, waves
from .ngspice import ROOT, SimulationError, run

CORNERS = testbench.CORNERS
FOLDER = ROOT / "build/tables"
DOC = ROOT / "doc/tables.rst"
PLOTS = ROOT / "doc/plots"
COMMAND = "make tables"

# CML GATE
# Scale 1 is the replica's own gate (tail 12u ng=2, PMOS 8u ng=2, rppd 23.2 um) at 0.1 mA.
UNIT_CURRENT = 0.1e-3  # A
CURRENTS = (0.1e-3, 0.2e-3, 0.3e-3, 0.4e-3, 0.6e-3, 0.8e-3, 1.0e-3, 1.2e-3)  # A, whole multiples of the unit
LATCH_SHARES = (0, 10, 20, 30)  # % of the tail
FANOUTS = (1, 2, 3, 4, 5)
SWING = 0.3  # V per side
SOURCE_EDGES = (0.3e-9, 1.3e-9, 2.3e-9)  # s, rise, fall, rise
STOP = 3.3e-9  # s
GUARD = 0.1e-9  # s, a window opens this long before its source edge
SETTLE_BAND = 0.05
MAX_STEP = 2e-12  # s
PSEUDO_STEP = "50p"

# HV MOS
MOS_TYPES = ("nmos", "pmos")
LENGTHS = (0.45, 0.6, 1.0)  # um
MOS_WIDTH = 10.0  # um, ng=2
DRAIN_VOLTS = (0.3, 1.0)
DRAIN_STEP = 0.01  # V either side of each VDS for gds
GATE_STEP = 0.002  # V
GM_ID = (2, 3, 4, 6, 8, 10, 12, 15, 18, 20)  # 1/V


# MEASUREMENT

def transition(time, vin, vout, start, stop, direction, band=SETTLE_BAND):
    """Delay, 10 to 90 % edge and settling time of the one output transition that follows an input
    zero crossing in ``direction`` inside (start, stop), as a dict in s and V.

    The output's initial and final levels are its values at start and stop. Settling is counted from the
    input's zero crossing to the last time the output is outside ``band`` of the step around its final level.
    """
    if not (math.isfinite(start) and math.isfinite(stop) and start < stop):
        raise ValueError("the window must satisfy start < stop")
    inputs = measure.crossings(time, vin, direction)
    outputs = measure.crossings(time, vout, direction)
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if start < time[0] or stop > time[-1]:
        raise ValueError("the window lies outside the data")

    inputs = inputs[(inputs > start) & (inputs < stop)]
    if len(inputs) != 1:
        raise ValueError(f"{len(inputs)} input crossings ({direction}) in the window, not one")
    t_in = inputs[0]

    # Levels
    initial, final = np.interp([start, stop], time, vout)
    step = final - initial
    if (step > 0) != (direction == "rise") or step == 0:
        raise ValueError(f"the output steps {step:+.3g} V on a {direction} of the input")
    late = np.interp(stop - 0.1 * (stop - start), time, vout)
    if abs(final - late) > 0.01 * abs(step):
        raise ValueError("the output has not settled by the end of the window")

    # Zero crossing
    outputs = outputs[(outputs > t_in) & (outputs < stop)]
    if len(outputs) == 0:
        raise ValueError("no output crossing follows the input crossing")

    # 10 to 90 %
    low = measure.crossings(time, vout, direction, level=initial + 0.1 * step)
    low = low[(low > start) & (low < stop)]
    if len(low) == 0:
        raise ValueError("the output never passes 10 % of its step")
    high = measure.crossings(time, vout, direction, level=initial + 0.9 * step)
    high = high[(high > low[0]) & (high < stop)]
    if len(high) == 0:
        raise ValueError("the output never passes 90 % of its step")

    # Settling
    inside = (time > t_in) & (time <= stop)
    error = np.abs(vout[inside] - final) - band * abs(step)
    outside = np.flatnonzero(error > 0)
    if len(outside) == 0:
        raise ValueError("the output was already settled at the input crossing")
    times = time[inside]
    last = outside[-1]
    if last + 1 >= len(times):
        raise ValueError("the output is outside the settling band at the end of the window")
    fraction = error[last] / (error[last] - error[last + 1])
    settled = times[last] + fraction * (times[last + 1] - times[last])

    return {"delay": outputs[0] - t_in, "edge": high[0] - low[0], "settle": settled - t_in, "step": step}


def gate_figures(time, vin, vout, out_p, out_n, windows):
    """Figures of one gate over its (direction, start, stop) windows: mean delay, worst edge and settling,
    and the smallest swing of either output side, in s and V."""
    if {direction for direction, _, _ in windows} != {"rise", "fall"}:
        raise ValueError("the windows must hold a rising and a falling transition")
    delays, edges, settles, swings = [], [], [], []
    for direction, start, stop in windows:
        result = transition(time, vin, vout, start, stop, direction)
        delays.append(result["delay"])
        edges.append(result["edge"])
        settles.append(result["settle"])
        for side in (out_p, out_n):
            initial, final = np.interp([start, stop], time, side)
            swings.append(abs(final - initial))
    return {"delay": float(np.mean(delays)), "edge": max(edges), "settle": max(settles), "swing": min(swings)}


def read_sweep(path, names):
    """Columns of a wrdata file of a DC sweep, whose first column is the swept source, in rising order."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such sweep file")
    lines = [line.split() for line in path.read_text(encoding="ascii", errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise waves.WaveformError(f"{path}: fewer than two data rows")
    header, rows = lines[0], lines[1:]
    if any(len(row) != len(header) for row in rows):
        raise waves.WaveformError(f"{path}: a row does not match the {len(header)} names of the header")
    try:
        values = np.array(rows, dtype=float)
    except ValueError:
        raise waves.WaveformError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(values)):
        raise waves.WaveformError(f"{path}: non-finite value")
    if np.all(np.diff(values[:, 0]) < 0):
        values = values[::-1]
    if np.any(np.diff(values[:, 0]) <= 0):
        raise waves.WaveformError(f"{path}: the swept value neither rises nor falls steadily")
    columns = {name: values[:, index] for index, name in enumerate(header)}
    return values[:, 0], {name: columns[waves.find_name(columns, name, path)] for name in names}


def load_setting(drive, drop, target=SWING):
    """The PMOS drive at which the full-current drop equals ``target``, interpolated on the first crossing."""
    drive = np.asarray(drive, dtype=float)
    drop = np.asarray(drop, dtype=float)
    if drive.shape != drop.shape or len(drive) < 2:
        raise ValueError("drive and drop must be equal arrays of two or more points")
    above = drop >= target
    changes = np.flatnonzero(above[:-1] != above[1:])
    if len(changes) == 0:
        raise ValueError(f"the drop spans {drop.min():.3f} to {drop.max():.3f} V and never passes {target} V")
    index = changes[0]
    fraction = (target - drop[index]) / (drop[index + 1] - drop[index])
    return float(drive[index] + fraction * (drive[index + 1] - drive[index]))


def mos_table(vgs, id_low, id_high, drain_step, gm_id=GM_ID):
    """VGS, ID, gm/ID and gds/ID of one device at the given gm/ID, from ID against VGS at VDS -
    drain_step and VDS + drain_step. Points are taken above the peak of gm/ID (moderate to strong
    inversion), where gm/ID falls as VGS rises."""
    vgs = np.asarray(vgs, dtype=float)
    id_low = np.asarray(id_low, dtype=float)
    id_high = np.asarray(id_high, dtype=float)
    if not (vgs.shape == id_low.shape == id_high.shape) or len(vgs) < 5:
        raise ValueError("VGS and the two currents must be equal arrays of five or more points")
    if np.any(np.diff(vgs) <= 0):
        raise ValueError("VGS does not increase")
    current = (id_low + id_high) / 2
    if np.any(current <= 0):
        raise ValueError("the drain current must be positive (give magnitudes)")

    gm = np.gradient(current, vgs)
    gds = (id_high - id_low) / (2 * drain_step)
    ratio = gm / current
    peak = int(np.argmax(ratio))
    rows = []
    for target in gm_id:
        # The first sample above the peak at or below the target, so that a small step in the model's
        # curve cannot pick a second crossing
        below = np.flatnonzero(ratio[peak:] <= target)
        if target > ratio[peak] or len(below) == 0:
            rows.append(None)
            continue
        index = peak + below[0]
        fraction = (ratio[index - 1] - target) / (ratio[index - 1] - ratio[index])

        def pick(values):
            return float(values[index - 1] + fraction * (values[index] - values[index - 1]))

        rows.append({"gm_id": target, "vgs": pick(vgs), "id": pick(current), "gds_id": pick(gds / current),
                     "gain": pick(gm / gds)})
    return rows


# CML DECKS

def gate_subckt(share):
    """The gate at one latch share, with bench masters of its own that set its tail currents."""
    pair = 1 - share / 100
    latch = share / 100
    lines = [f".subckt gate_l{share} in_p in_n out_p out_n vload vcc vss",
             "Xq1 out_n in_p tail vss npn13G2 Nx=1",
             "Xq2 out_p in_n tail vss npn13G2 Nx=1",
             f"Xt tail bias_pair vss vss sg13_hv_nmos w={{12u*scale*{pair:g}}} l=0.45u ng={{2*scale}}",
             "Xm1 out_n vload vcc vcc sg13_hv_pmos w={8u*scale} l=0.45u ng={2*scale}",
             "Xm2 out_p vload vcc vcc sg13_hv_pmos w={8u*scale} l=0.45u ng={2*scale}",
             "Xr1 vcc out_n vss rppd w=1u l={23.2u/scale} b=0",
             "Xr2 vcc out_p vss rppd w=1u l={23.2u/scale} b=0",
             "Cw1 out_p vss 5f",
             "Cw2 out_n vss 5f",
             f"Ipair vcc bias_pair {{{UNIT_CURRENT:g}*scale*trim*{pair:g}}}",
             f"Xpair bias_pair bias_pair vss vss sg13_hv_nmos w={{12u*scale*{pair:g}}} l=0.45u ng={{2*scale}}"]
    if share:
        lines += ["Xq3 out_n out_p latch vss npn13G2 Nx=1",
                  "Xq4 out_p out_n latch vss npn13G2 Nx=1",
                  f"Xl latch bias_latch vss vss sg13_hv_nmos w={{12u*scale*{latch:g}}} l=0.45u ng={{2*scale}}",
                  f"Ilatch vcc bias_latch {{{UNIT_CURRENT:g}*scale*trim*{latch:g}}}",
                  f"Xlatch bias_latch bias_latch vss vss sg13_hv_nmos w={{12u*scale*{latch:g}}} l=0.45u "
                  "ng={2*scale}"]
    lines.append(f".ends gate_l{share}")
    return lines


# An ideal VCC, because vload stopped the first transient with timestep too small behind 0.1 ohm and 100 nF
SUPPLY = ["Vcc vcc 0 {vcc}"]


def scale_of(current):
    scale = current / UNIT_CURRENT
    if abs(scale - round(scale)) > 1e-9 or round(scale) < 1:
        raise ValueError(f"{current} A is not a whole multiple of {UNIT_CURRENT} A")
    return round(scale)


def corner_vcc(corner):
    match = re.search(r"^\.param\s+vcc\s*=\s*([0-9.]+)\s*$", testbench.header(corner).read_text(), re.MULTILINE)
    if not match:
        raise SimulationError(f"the {corner} header sets no vcc")
    return float(match.group(1))


def bias_deck(corner, trims=None):
    """DC sweep of the load PMOS drive (VCC less vload) for each current, with the input of one gate
    switched hard. A trim scales the masters' currents at each current."""
    vcc = corner_vcc(corner)
    trims = trims or {current: 1.0 for current in CURRENTS}
    lines = [f"* CML gate load setting at {corner}",
             f".include {testbench.header(corner)}",
             ".param scale=1 trim=1",
             *gate_subckt(0),
             *SUPPLY,
             "Vdrive vcc vload 0",
             "Vin_p vcc in_p 0",
             "Vin_n vcc in_n 0.4",
             "Vsense vcc gate_vcc 0",
             "Xgate in_p in_n out_p out_n vload gate_vcc 0 gate_l0",
             ".options gmin=1e-10",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames"]
    for current in CURRENTS:
        scale = scale_of(current)
        lines += [f"alterparam scale={scale}",
                  f"alterparam trim={trims[current]:.5f}",
                  "reset",
                  # Newton's method missed the operating point at ss_125C and 0.4 mA
                  f"optran 0 0 0 {PSEUDO_STEP} 200n 0",
                  # Sweep down from full drive, because the op with the PMOS off saturates the npn
                  # and found no solution at ss_125C
                  f"dc vdrive {vcc:g} 0.4 -0.005",
                  "let drop = v(gate_vcc) - v(out_n)",
                  "let load = i(vsense)",
                  f"wrdata bias_{scale}.txt drop load"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def chain(share, fanout):
    return f"l{share}f{fanout}"


def delay_deck(corner, settings):
    """One transient per current of every latch share and fan-out, each in its own chain of a driver,
    the gate under test and its loads."""
    def edge(when):
        return f"(1+tanh((time-{when:g})/10p))"

    signs = "".join(f" {'+' if index % 2 == 0 else '-'} {edge(when)}" for index, when in enumerate(SOURCE_EDGES))
    lines = [f"* CML gate delay at {corner}",
             f".include {testbench.header(corner)}",
             ".param scale=1 trim=1 drive=1",
             *(line for share in LATCH_SHARES for line in gate_subckt(share)),
             *SUPPLY,
             "Vdrive vcc vload {drive}",
             # Smooth source edges, because a PWL corner stops trap with timestep too small
             f"Bsource_p source_p 0 V = v(vcc) - {SWING / 2:g} + {SWING / 2:g}*(-1{signs})",
             f"Bsource_n source_n 0 V = 2*v(vcc) - {SWING:g} - v(source_p)"]
    vectors = []
    for share in LATCH_SHARES:
        bias = f"vload vcc 0 gate_l{share}"
        for fanout in FANOUTS:
            name = chain(share, fanout)
            gates = {f"drive_{name}": (f"a_p_{name}", f"a_n_{name}", f"b_p_{name}", f"b_n_{name}"),
                     f"dut_{name}": (f"b_p_{name}", f"b_n_{name}", f"c_p_{name}", f"c_n_{name}"),
                     **{f"load{index}_{name}": (f"c_p_{name}", f"c_n_{name}", f"d_p{index}_{name}",
                                                 f"d_n{index}_{name}") for index in range(1, fanout + 1)}}
            lines += [f"Rs_p_{name} source_p a_p_{name} 50",
                      f"Rs_n_{name} source_n a_n_{name} 50",
                      *(f"X{gate} {' '.join(nodes)} {bias}" for gate, nodes in gates.items())]
            vectors.append(name)
    # The latches find no operating point at the default gmin, as in the detector's decks
    lines += [".options method=trap reltol=1e-4 gmin=1e-10",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames"]
    for current in CURRENTS:
        scale = scale_of(current)
        lines += [f"alterparam scale={scale}",
                  f"alterparam trim={settings[current]['trim']:.5f}",
                  f"alterparam drive={settings[current]['drive']:.4f}",
                  "reset",
                  # Newton, gmin stepping and source stepping all ended in NaN at some currents, with and
                  # without node guesses, so the operating point comes from a pseudo-transient
                  f"optran 0 0 0 {PSEUDO_STEP} 200n 0",
                  f"tran 0.5p {STOP:g} 0 {MAX_STEP:g}"]
        saved = []
        for name in vectors:
            lines += [f"let in_{name} = v(b_p_{name}) - v(b_n_{name})",
                      f"let out_{name} = v(c_p_{name}) - v(c_n_{name})",
                      f"let p_{name} = v(c_p_{name})",
                      f"let n_{name} = v(c_n_{name})"]
            saved += [f"in_{name}", f"out_{name}", f"p_{name}", f"n_{name}"]
        lines.append(f"wrdata delay_{scale}.txt {' '.join(saved)}")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


WINDOWS = (("fall", SOURCE_EDGES[1] - GUARD, SOURCE_EDGES[2] - GUARD),
           ("rise", SOURCE_EDGES[2] - GUARD, STOP - GUARD))


def cml_corner(corner, log=print):
    folder = testbench.fresh_folder(FOLDER / corner, ["bias_*.txt", "delay_*.txt", "cml.csv"])

    # Load setting
    # The masters sit at VDS = VGS and the tails near 1.6 V, which gave 17 % more tail current than the
    # masters' at tt_27C. A first sweep finds that ratio, and the second runs with the masters trimmed by it.
    settings = {current: {"trim": 1.0} for current in CURRENTS}
    for attempt in ("untrimmed", "trimmed"):
        run(f"bias_{attempt}_{corner}", bias_deck(corner, {current: settings[current]["trim"] for current in CURRENTS}),
            folder)
        for current in CURRENTS:
            drive, columns = read_sweep(folder / f"bias_{scale_of(current)}.txt", ["drop", "load"])
            setting = load_setting(drive, columns["drop"])
            load = float(np.interp(setting, drive, columns["load"]))
            if attempt == "untrimmed":
                settings[current]["trim"] = current / load
            settings[current].update(drive=setting, load=load)

    # Transients
    run(f"delay_{corner}", delay_deck(corner, settings), folder)
    rows = []
    for current in CURRENTS:
        data = waves.read(folder / f"delay_{scale_of(current)}.txt", until=STOP)
        time = data["time"]
        for share in LATCH_SHARES:
            for fanout in FANOUTS:
                name = chain(share, fanout)
                row = {"corner": corner, "current": current, "share": share, "fanout": fanout,
                       "drive": settings[current]["drive"], "load": settings[current]["load"]}
                try:
                    row.update(gate_figures(time, *(data[waves.find_name(data, f"{kind}_{name}")]
                                                    for kind in ("in", "out", "p", "n")), WINDOWS))
                except ValueError as failure:
                    log(f"{corner} {current * 1e3:g} mA, latch {share} %, fan-out {fanout}: {failure}")
                    row["failure"] = str(failure)
                rows.append(row)

    with open(folder / "cml.csv", "w", newline="") as stream:
        columns = ["corner", "current", "share", "fanout", "drive", "load", "delay", "edge", "settle", "swing",
                   "failure"]
        writer = csv.DictWriter(stream, columns)
        writer.writeheader()
        writer.writerows(rows)
    return rows


def read_cml(corner):
    """The CML rows that the last run at the corner left in its cml.csv."""
    path = FOLDER / corner / "cml.csv"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no CML figures, run make tables")
    rows = []
    with open(path, newline="") as stream:
        for record in csv.DictReader(stream):
            try:
                row = {"corner": record["corner"], "current": float(record["current"]), "share": int(record["share"]),
                       "fanout": int(record["fanout"]), "drive": float(record["drive"]), "load": float(record["load"])}
                if record["failure"]:
                    row["failure"] = record["failure"]
                else:
                    row.update({key: float(record[key]) for key in ("delay", "edge", "settle", "swing")})
            except (KeyError, TypeError, ValueError):
                raise ValueError(f"{path}: garbled row {record}") from None
            rows.append(row)
    expected = {(current, share, fanout) for current in CURRENTS for share in LATCH_SHARES for fanout in FANOUTS}
    found = [(row["current"], row["share"], row["fanout"]) for row in rows]
    if sorted(found) != sorted(expected) or any(row["corner"] != corner for row in rows):
        raise ValueError(f"{path}: the rows do not cover the table's grid at {corner} exactly once")
    return rows


# MOS DECK

def mos_deck(corner):
    """ID against VGS of each hv device at each VDS and VDS plus and minus a small step. The PMOS sources sit
    at vcc, so one gate sweep serves both types (VSG = vcc - vg)."""
    vcc = corner_vcc(corner)
    lines = [f"* hv MOS gm/ID at {corner}",
             f".include {testbench.header(corner)}",
             f"Vtop top 0 {vcc:g}",
             "Vg g 0 0"]
    for length in LENGTHS:
        tag = f"{round(length * 100)}"
        lines += [f"Vdn{tag} dn{tag} 0 0.3",
                  f"Xn{tag} dn{tag} g 0 0 sg13_hv_nmos w={MOS_WIDTH:g}u l={length:g}u ng=2",
                  f"Vdp{tag} dp{tag} 0 {vcc - 0.3:g}",
                  f"Xp{tag} dp{tag} g top top sg13_hv_pmos w={MOS_WIDTH:g}u l={length:g}u ng=2"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for volts in DRAIN_VOLTS:
        for side, offset in (("low", -DRAIN_STEP), ("high", DRAIN_STEP)):
            drain = volts + offset
            saved = []
            for length in LENGTHS:
                tag = f"{round(length * 100)}"
                lines += [f"alter vdn{tag} dc={drain:g}", f"alter vdp{tag} dc={vcc - drain:g}"]
            lines.append(f"dc vg 0 {vcc:g} {GATE_STEP:g}")
            for length in LENGTHS:
                tag = f"{round(length * 100)}"
                # ngspice gives the current into a source's positive node, so the NMOS drain current is -i
                lines += [f"let nmos_{tag} = -i(vdn{tag})", f"let pmos_{tag} = i(vdp{tag})"]
                saved += [f"nmos_{tag}", f"pmos_{tag}"]
            lines.append(f"wrdata mos_{round(volts * 100)}_{side}.txt {' '.join(saved)}")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def mos_corner(corner):
    folder = testbench.fresh_folder(FOLDER / corner, ["mos_*.txt"])
    run(f"mos_{corner}", mos_deck(corner), folder)
    return read_mos(corner)


def read_mos(corner):
    folder = FOLDER / corner
    vcc = corner_vcc(corner)
    tables = {}
    for volts in DRAIN_VOLTS:
        sweeps = {}
        for side in ("low", "high"):
            names = [f"{kind}_{round(length * 100)}" for kind in MOS_TYPES for length in LENGTHS]
            sweeps[side] = read_sweep(folder / f"mos_{round(volts * 100)}_{side}.txt", names)
        gate = sweeps["low"][0]
        for kind in MOS_TYPES:
            for length in LENGTHS:
                name = f"{kind}_{round(length * 100)}"
                low, high = sweeps["low"][1][name], sweeps["high"][1][name]
                if kind == "nmos":
                    vgs = gate
                else:
                    # VSG falls as the gate rises, so flip the sweep
                    vgs, low, high = (vcc - gate)[::-1], low[::-1], high[::-1]
                # Leakage near zero bias can cross zero, and only the inversion branch is tabulated
                on = vgs >= 0.2
                tables[kind, length, volts] = mos_table(vgs[on], low[on], high[on], DRAIN_STEP)
    return tables


# DOCUMENT

def _table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def _figure(row, key, unit):
    if "failure" in row:
        return "n/a"
    return f"{row[key] / unit:.1f}" if key != "swing" else f"{row[key] * 1e3:.0f}"


def document(cml, mos):
    lines = [f".. Generated by {COMMAND} (python3 -m mdllclock.tables). Do not edit.", "",
             "Sizing tables", "=============", "",
             "We size the CML gates and the hv MOS of the tails, loads and mirrors from these tables. Every "
             "figure is a schematic figure from the kit's corner models. The decks are written and run by "
             f"``{COMMAND}`` under build/tables/<corner>/.", ""]

    lines += ["CML gate", "--------", "",
              "The gate is one npn13G2 pair (Nx=1) on an hv NMOS tail (l=0.45u), loaded by a triode hv PMOS in "
              "parallel with rppd on each side, as in the load replica of the line bias. At 0.1 mA the gate has "
              "the replica's own sizes (tail 12u ng=2, PMOS 8u ng=2, rppd w=1u l=23.2u). At higher currents the "
              "tail and PMOS widths and finger counts grow with the current and the rppd length shrinks with it. "
              "The npn pair stays at Nx=1, so the tables show where that pair runs fastest.", "",
              "Each point is a chain of three kinds of identical gates: a driver, the gate under test and one "
              "to five gates on its outputs (the fan-out F). Every output carries 5 fF of wire per side. The "
              "driver takes 300 mV per side with 22 ps edges through 50 ohm. A latch, where present, is a "
              "cross-coupled npn13G2 pair (Nx=1) on the outputs that takes its share of the tail current, so "
              "the total current stays at the tail current of the table. Every gate has bench masters of its "
              "own (an ideal current into a diode of the tail's size), so no two gates share a bias line.", "",
              "The load is set in a DC run of one gate with its input switched hard (bias_trimmed_<corner>.sp). "
              "VCC - vload is chosen so that the conducting side drops 300 mV. The masters sit at VDS = VGS "
              "while the tails sit near 1.6 V, so a first run finds the ratio of the two currents and the "
              "masters are trimmed by it. The load current below is the current of that DC run.", "",
              "The transients are one run of trap at a 2 ps maximum step per corner (delay_<corner>.sp). The "
              "figures are taken on one falling and one rising transition, each after 1 ns at rest:", "",
              "- delay is the mean time from the input's differential zero crossing to the output's,",
              "- edge is the slower 10 to 90 % time of the differential output,",
              "- settling is the longer time from the input's zero crossing until the differential output "
              "stays within 5 % of its step around the final level,",
              "- swing is the smaller step of either output side.", "",
              "A point whose output still moves by more than 1 % of its step in the last 100 ps before the "
              "next edge gives no figure and is marked n/a.", ""]
    for corner in CORNERS:
        rows = [row for row in cml if row["corner"] == corner]
        if not rows:
            lines += [f"The CML gate was not run at {corner}.", ""]
            continue
        heading = f"CML gate at {corner}"
        lines += [heading, "~" * len(heading), ""]
        settings = {row["current"]: row for row in rows}
        lines += _table(f"Load setting at {corner} (bias_trimmed_{corner}.sp, schematic)",
                        ["Tail (mA)", "VCC - vload (V)", "Load current (mA)"],
                        [[f"{current * 1e3:g}", f"{settings[current]['drive']:.3f}",
                          f"{settings[current]['load'] * 1e3:.3f}"] for current in CURRENTS])
        for key, title, unit in (("delay", "Delay (ps)", 1e-12), ("settle", "Settling to 5 % (ps)", 1e-12),
                                 ("edge", "Edge 10 to 90 % (ps)", 1e-12), ("swing", "Swing per side (mV)", 1e-3)):
            table = []
            for share in LATCH_SHARES:
                for current in CURRENTS:
                    points = {row["fanout"]: row for row in rows
                              if row["share"] == share and row["current"] == current}
                    table.append([f"{share}", f"{current * 1e3:g}",
                                  *(_figure(points[fanout], key, unit) for fanout in FANOUTS)])
            lines += _table(f"{title} at {corner} (delay_{corner}.sp, schematic)",
                            ["Latch (%)", "Tail (mA)", *(f"F{fanout}" for fanout in FANOUTS)], table)
        failed = [row for row in rows if "failure" in row]
        if failed:
            lines += [f"The points marked n/a at {corner}:", ""]
            lines += [f"- {row['current'] * 1e3:g} mA, latch {row['share']} %, fan-out {row['fanout']}: "
                      f"{row['failure']}" for row in failed]
            lines.append("")

    lines += ["hv MOS", "------", "",
              f"Each device is w={MOS_WIDTH:g}u ng=2 with source and bulk tied, swept in VGS at VDS 0.3 V and "
              f"1.0 V (mos_<corner>.sp). gm is the slope of ID against VGS in {GATE_STEP * 1e3:g} mV steps, and "
              f"gds the change of ID between VDS - {DRAIN_STEP * 1e3:g} mV and VDS + {DRAIN_STEP * 1e3:g} mV. "
              "ID/W is per um of total width, and PMOS figures are magnitudes. The rows lie above the peak of "
              "gm/ID, from weak into strong inversion. A cell is left blank where the device never reaches "
              "that gm/ID. At VDS 0.3 V the devices leave saturation at low gm/ID, which the low gm/gds there "
              "shows.", ""]
    for corner in CORNERS:
        if not any(key for key in mos if key[0] == corner):
            lines += [f"The hv MOS were not run at {corner}.", ""]
            continue
        heading = f"hv MOS at {corner}"
        lines += [heading, "~" * len(heading), ""]
        for kind in MOS_TYPES:
            for length in LENGTHS:
                header = ["gm/ID (1/V)"]
                for volts in DRAIN_VOLTS:
                    header += [f"ID/W (uA/um) {volts:g} V", f"VGS (V) {volts:g} V", f"gds/ID (1/V) {volts:g} V",
                               f"gm/gds {volts:g} V"]
                table = []
                for index, target in enumerate(GM_ID):
                    cells = [f"{target}"]
                    for volts in DRAIN_VOLTS:
                        point = mos[corner, kind, length, volts][index]
                        if point is None:
                            cells += ["", "", "", ""]
                        else:
                            cells += [f"{point['id'] / MOS_WIDTH * 1e6:.3g}", f"{point['vgs']:.3f}",
                                      f"{point['gds_id']:.3f}", f"{point['gain']:.0f}"]
                    table.append(cells)
                lines += _table(f"sg13_hv_{kind} l={length:g}u at {corner} (mos_{corner}.sp, schematic)",
                                header, table)
    return "\n".join(lines).rstrip() + "\n"


# PLOTS

def plot_cml(cml, path, corner="tt_27C"):
    rows = [row for row in cml if row["corner"] == corner and row["share"] == 0 and "failure" not in row]
    if not rows:
        raise ValueError(f"no CML figures at {corner} to plot")
    figure = Figure(figsize=(6.0, 3.5))
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    for fanout in (1, 3, 5):
        points = sorted((row["current"], row["delay"], row["settle"]) for row in rows if row["fanout"] == fanout)
        current, delay, settle = (np.array(values) for values in zip(*points))
        line, = axes.plot(current * 1e3, delay * 1e12, marker="o", label=f"delay, fan-out {fanout}")
        axes.plot(current * 1e3, settle * 1e12, marker="s", linestyle="--", color=line.get_color(),
                  label=f"settling, fan-out {fanout}")
    axes.set_xlabel("tail current (mA)")
    axes.set_ylabel("time (ps)")
    axes.set_yscale("log")
    axes.set_title(f"CML gate without latch, {corner}, schematic")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def plot_mos(mos, path, corner="tt_27C", volts=1.0):
    figure = Figure(figsize=(6.0, 3.5))
    FigureCanvasAgg(figure)
    density, gain = figure.subplots(1, 2)
    for kind, style in (("nmos", "-"), ("pmos", "--")):
        for length in LENGTHS:
            points = [point for point in mos[corner, kind, length, volts] if point is not None]
            if not points:
                raise ValueError(f"no gm/ID points for {kind} l={length}u at {corner}")
            ratio = [point["gm_id"] for point in points]
            density.plot(ratio, [point["id"] / MOS_WIDTH * 1e6 for point in points], style, marker=".",
                         label=f"{kind} {length:g}u")
            gain.plot(ratio, [point["gain"] for point in points], style, marker=".", label=f"{kind} {length:g}u")
    density.set_yscale("log")
    density.set_xlabel("gm/ID (1/V)")
    density.set_ylabel("ID/W (uA/um)")
    gain.set_xlabel("gm/ID (1/V)")
    gain.set_ylabel("gm/gds")
    gain.set_yscale("log")
    for axes in (density, gain):
        axes.grid(True, which="both", alpha=0.3)
    gain.legend(fontsize=7)
    figure.suptitle(f"hv MOS at VDS {volts:g} V, {corner}, schematic", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


# MAIN

def corner_job(corner, parts):
    cml = cml_corner(corner) if "cml" in parts else []
    mos = mos_corner(corner) if "mos" in parts else {}
    return cml, {(corner, *key): value for key, value in mos.items()}


def main(argv):
    parser = argparse.ArgumentParser(description="CML gate delay and hv MOS gm/ID tables")
    parser.add_argument("--corners", nargs="+", choices=CORNERS, default=list(CORNERS))
    parser.add_argument("--parts", nargs="+", choices=("cml", "mos"), default=["cml", "mos"])
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=2)
    parser.add_argument("--document", action="store_true",
                        help="rewrite the document and plots from the last runs, without simulating")
    options = parser.parse_args(argv[1:])
    os.environ["SPICE_USERINIT_DIR"] = str(ROOT / "build/spice")
    started = clock.monotonic()

    def job(corner):
        if not options.document:
            return corner_job(corner, options.parts)
        mos = read_mos(corner) if "mos" in options.parts else {}
        return (read_cml(corner) if "cml" in options.parts else [],
                {(corner, *key): value for key, value in mos.items()})

    try:
        for corner in options.corners:
            testbench.header(corner)
        with ThreadPoolExecutor(max_workers=options.jobs) as pool:
            results = list(pool.map(job, options.corners))
    except (SimulationError, ValueError, OSError) as failure:
        print(f"tables failed: {failure}", file=sys.stderr)
        return 1
    cml = [row for rows, _ in results for row in rows]
    mos = {key: value for _, tables in results for key, value in tables.items()}

    seconds = clock.monotonic() - started
    DOC.write_text(document(cml, mos))
    PLOTS.mkdir(parents=True, exist_ok=True)
    try:
        if "cml" in options.parts and "tt_27C" in options.corners:
            plot_cml(cml, PLOTS / "cml_delay_tt_27C.png")
        if "mos" in options.parts and "tt_27C" in options.corners:
            plot_mos(mos, PLOTS / "hv_mos_gm_id_tt_27C.png")
    except ValueError as failure:
        print(f"tables failed: {failure}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"wrote {DOC.relative_to(ROOT)} in {seconds:.0f} s wall, "
          f"{usage.ru_utime + usage.ru_stime:.0f} s CPU of ngspice")
    failed = [row for row in cml if "failure" in row]
    if failed:
        print(f"{len(failed)} CML points gave no figure", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
