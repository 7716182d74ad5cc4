"""Loop parameters from the files of one corner's block runs, and the typical parameter set.

    python3 -m model.fit run RUN_FOLDER OUT.json [--n 6]       every figure from the run folder
    python3 -m model.fit typical RUN_FOLDER OUT.json [--n 6]   the line from a tt_27C blocks run, the rest typed in

A run folder is one corner's folder of the blocks bench (build/signoff/<sim>/spec/blocks/<corner>), and
the folder's name is the corner's. N is 8 unless --n 6 is given. Every
file below must be there and whole: a missing file, a garbled line or a missing key raises FitError.
Each CSV file starts with exactly the header shown and has one value per column on every line.

tuning.csv       band,vctrl,f_ghz
                 The line sweep, as mdllclock.bench.write_tuning writes it: the ring's free-running
                 frequency in GHz at each VCTRL of the sweep, every band 0 to 31 from the blocks bench and
                 the band of the search alone from the loop bench. The typical set needs every band.
gain.csv         band,vctrl,f_ghz
                 The gain sweep's points (VCTRL 0.05 V either side of both ends of the fine range in the
                 band of the search), in tuning.csv's format; they join the line points of their band.
pd_transfer.csv  error_ps,charge_fc,charge_boost_fc,missed
                 The detector and pump at the fit's N over at least -1 to +1 ns of detector error
                 (positive: the ring's own N-th edge after CLKIN), errors increasing. The net charge into
                 VCTRL in fC in a reference period at that error that follows one at the same error, so
                 that a missed row holds MISSED's UP, with boost_on low and high. missed = 1 where the
                 injection is missed, which must hold for every error from the first flagged one on.
trim.csv         code,current_na
                 The TRIM bleed into VCTRL in nA at each code 0 to 63, each once.
wake.csv         t_ns,period_offset_ps
                 The ring's period less its settled period, in ps, over the time since line_on rose, in
                 ns, increasing from 0 or later; the last offset holds after the table's end.
loop_scalars.txt key = value, one a line, blank lines and lines starting with # ignored, every key
                 below exactly once and no other:
                 r                  the injection residual (inject bench)
                 c1_f, c2_f         filter capacitors with the isolation gate's share, F
                 r1_ohm             the filter's series resistor, ohm
                 pole_s             time constant of the pole between VCTRL and the line bias, s
                 kick_share         share of the detector's charge whose R1 kick reaches the ring
                 leak_a             DC current into VCTRL with the pump on, besides TRIM, A
                 standby_leak_a     current into VCTRL while isolated (negative: VCTRL droops), A
                 sampler_offset_ps  the EARLY sampler's offset o_s with SWAP = 0 (EARLY flips at -o_s), ps
                 sampler_offset_swap_ps  o_s with SWAP = 1 (EARLY as the logic reads it flips at +o_s), ps
                 inwin_low_ps, inwin_high_ps  the errors between which INWIN is high with SWAP = 0, ps
                 inwin_low_swap_ps, inwin_high_swap_ps  the same with SWAP = 1, ps
                 vmid_v, vfast_v    the preset voltages, V

The JSON file that Params.to_json writes holds the Params fields in SI units, with "generated" first.
"""

import csv
import hashlib
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from mdllclock.bench import BANDS, T_REF
from .loop import TRIM_CODES, TRIM_ZERO, Params

TUNING = "tuning.csv"
GAIN = "gain.csv"
PD_TRANSFER = "pd_transfer.csv"
TRIM = "trim.csv"
WAKE = "wake.csv"
SCALARS = "loop_scalars.txt"
LINE_HEADER = ["band", "vctrl", "f_ghz"]
PD_HEADER = ["error_ps", "charge_fc", "charge_boost_fc", "missed"]
TRIM_HEADER = ["code", "current_na"]
WAKE_HEADER = ["t_ns", "period_offset_ps"]
SCALAR_KEYS = ("r", "c1_f", "c2_f", "r1_ohm", "pole_s", "kick_share", "leak_a", "standby_leak_a",
               "sampler_offset_ps", "sampler_offset_swap_ps", "inwin_low_ps", "inwin_high_ps", "inwin_low_swap_ps",
               "inwin_high_swap_ps", "vmid_v", "vfast_v")
PD_SPAN_PS = 1000
PS, FC, NA, NS = 1e-12, 1e-15, 1e-9, 1e-9


class FitError(ValueError):
    pass


# READERS

def _rows(path, header):
    """The data rows of a CSV file with exactly ``header``, each as (line number, fields)."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: missing")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or [field.strip() for field in lines[0]] != header:
        raise FitError(f"{path}:1: the header must be {','.join(header)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise FitError(f"{path}:{number}: {len(fields)} fields, not {len(header)}")
        rows.append((number, [field.strip() for field in fields]))
    if not rows:
        raise FitError(f"{path}: no data rows")
    return rows


def _float(path, number, text):
    try:
        value = float(text)
    except ValueError:
        raise FitError(f"{path}:{number}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FitError(f"{path}:{number}: {text!r} is not finite")
    return value


def _int(path, number, text, low, high):
    try:
        value = int(text)
    except ValueError:
        raise FitError(f"{path}:{number}: {text!r} is not a whole number") from None
    if not low <= value <= high:
        raise FitError(f"{path}:{number}: {value} lies outside {low} to {high}")
    return value


def read_line_points(path):
    """{(band, vctrl): f_hz} from a file in tuning.csv's format."""
    points = {}
    for number, (band, vctrl, f_ghz) in _rows(path, LINE_HEADER):
        key = (_int(path, number, band, 0, BANDS - 1), _float(path, number, vctrl))
        if key in points:
            raise FitError(f"{path}:{number}: band {key[0]} at {key[1]} V appears twice")
        frequency = _float(path, number, f_ghz)
        if frequency <= 0:
            raise FitError(f"{path}:{number}: frequency {frequency} GHz is not positive")
        points[key] = frequency * 1e9
    return points


def line_from_points(points, where, every=True):
    """{band: [(vctrl, period)]} from (band, vctrl) -> f_hz points; every band must be there unless every
    is False."""
    bands = sorted({band for band, _ in points})
    missing = sorted(set(range(BANDS)) - set(bands)) if every else [] if bands else list(range(BANDS))
    if missing:
        raise FitError(f"{where}: no points for bands {missing}")
    return {band: sorted((vctrl, 1 / f) for (code, vctrl), f in points.items() if code == band)
            for band in bands}


def read_line(folder):
    """The line's curves from tuning.csv and gain.csv of a run folder, for the bands that tuning.csv holds."""
    folder = Path(folder)
    points = read_line_points(folder / TUNING)
    for key, frequency in read_line_points(folder / GAIN).items():
        if key in points:
            raise FitError(f"{folder / GAIN}: band {key[0]} at {key[1]} V is also in {TUNING}")
        points[key] = frequency
    return line_from_points(points, folder, every=False)


def read_pd_transfer(path):
    """(error_s, charge_c, charge_boost_c, missed) arrays from pd_transfer.csv."""
    error, charge, boost, missed = [], [], [], []
    for number, fields in _rows(path, PD_HEADER):
        error.append(_float(path, number, fields[0]) * PS)
        charge.append(_float(path, number, fields[1]) * FC)
        boost.append(_float(path, number, fields[2]) * FC)
        missed.append(_int(path, number, fields[3], 0, 1) == 1)
        if len(error) > 1 and error[-1] <= error[-2]:
            raise FitError(f"{path}:{number}: errors must increase")
    if error[0] > -PD_SPAN_PS * PS or error[-1] < PD_SPAN_PS * PS:
        raise FitError(f"{path}: errors span {error[0] / PS:g} to {error[-1] / PS:g} ps, not -{PD_SPAN_PS} to "
                       f"+{PD_SPAN_PS} ps")
    flagged = [index for index, flag in enumerate(missed) if flag]
    if not flagged:
        raise FitError(f"{path}: no error is flagged missed, so the table lacks the missed-injection case")
    if error[flagged[0]] <= 0 or not all(missed[flagged[0]:]):
        raise FitError(f"{path}: missed must hold from a positive error to the table's end")
    return np.array(error), np.array(charge), np.array(boost), np.array(missed)


def read_trim(path):
    """The bleed into VCTRL in A at each TRIM code, from trim.csv."""
    currents = {}
    for number, (code, current) in _rows(path, TRIM_HEADER):
        code = _int(path, number, code, 0, TRIM_CODES - 1)
        if code in currents:
            raise FitError(f"{path}:{number}: code {code} appears twice")
        currents[code] = _float(path, number, current) * NA
    missing = sorted(set(range(TRIM_CODES)) - set(currents))
    if missing:
        raise FitError(f"{path}: no current for codes {missing}")
    return np.array([currents[code] for code in range(TRIM_CODES)])


def read_wake(path):
    """(t_s, offset_s) arrays from wake.csv."""
    times, offsets = [], []
    for number, (t_ns, offset_ps) in _rows(path, WAKE_HEADER):
        times.append(_float(path, number, t_ns) * NS)
        offsets.append(_float(path, number, offset_ps) * PS)
        if times[-1] < 0 or (len(times) > 1 and times[-1] <= times[-2]):
            raise FitError(f"{path}:{number}: times must start at or after 0 and increase")
    return np.array(times), np.array(offsets)


def read_scalars(path):
    """{key: value} from loop_scalars.txt, every key of SCALAR_KEYS exactly once."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        key, equals, value = text.partition("=")
        key = key.strip()
        if not equals or key not in SCALAR_KEYS:
            raise FitError(f"{path}:{number}: {text!r} is not 'key = value' with a known key")
        if key in values:
            raise FitError(f"{path}:{number}: {key} appears twice")
        values[key] = _float(path, number, value.strip())
    missing = [key for key in SCALAR_KEYS if key not in values]
    if missing:
        raise FitError(f"{path}: missing keys {', '.join(missing)}")
    return values


def build(corner, n, line, pd, trim, wake, scalars):
    """Params from the readers' results; a figure that Params refuses raises FitError."""
    error, charge, boost, missed = pd
    try:
        return Params(corner=corner, n=n, line=line, r=scalars["r"], pd_error_s=error, pd_charge_c=charge,
                      pd_charge_boost_c=boost, missed_limit_s=float(error[np.argmax(missed)]),
                      trim_current_a=trim, leak_a=scalars["leak_a"], standby_leak_a=scalars["standby_leak_a"],
                      c1_f=scalars["c1_f"], c2_f=scalars["c2_f"], r1_ohm=scalars["r1_ohm"],
                      pole_s=scalars["pole_s"], kick_share=scalars["kick_share"],
                      sampler_offset_s=scalars["sampler_offset_ps"] * PS,
                      sampler_offset_swap_s=scalars["sampler_offset_swap_ps"] * PS,
                      inwin_edges_s=((scalars["inwin_low_ps"] * PS, scalars["inwin_high_ps"] * PS),
                                     (scalars["inwin_low_swap_ps"] * PS, scalars["inwin_high_swap_ps"] * PS)),
                      vmid_v=scalars["vmid_v"], vfast_v=scalars["vfast_v"], wake=list(zip(*wake)))
    except ValueError as failure:
        raise FitError(str(failure)) from None


def params_from_run(folder, n=8):
    """Params at N from every file of a run folder."""
    folder = Path(folder)
    return build(folder.name, n, read_line(folder), read_pd_transfer(folder / PD_TRANSFER),
                 read_trim(folder / TRIM), read_wake(folder / WAKE), read_scalars(folder / SCALARS))


# WRITERS, for the block runs that make these files
# The line's files take mdllclock.bench.write_tuning.

def _write(path, header, rows):
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(header)
        table.writerows(rows)


def write_pd_transfer(path, error_s, charge_c, charge_boost_c, missed):
    _write(path, PD_HEADER, [[f"{e / PS:.4f}", f"{q / FC:.5f}", f"{qb / FC:.5f}", int(bool(m))]
                             for e, q, qb, m in zip(error_s, charge_c, charge_boost_c, missed)])


def write_trim(path, current_a):
    _write(path, TRIM_HEADER, [[code, f"{current / NA:.4f}"] for code, current in enumerate(current_a)])


def write_wake(path, t_s, offset_s):
    _write(path, WAKE_HEADER, [[f"{t / NS:.4f}", f"{offset / PS:.4f}"] for t, offset in zip(t_s, offset_s)])


def write_scalars(path, scalars):
    """Write loop_scalars.txt from {key: value}, the sampler keys in ps and the rest in SI units."""
    Path(path).write_text("".join(f"{key} = {scalars[key]!r}\n" for key in SCALAR_KEYS))


def load(path):
    """Params from a JSON file written by Params.to_json."""
    try:
        return Params.from_json(path)
    except ValueError as failure:
        raise FitError(str(failure)) from None


# THE TYPICAL SET

# The typical sets take the gain sweep's points from the lines that the blocks bench prints.
GAIN_LINE = re.compile(r"^band (\d+) at (\d+\.\d+) V: (\d+\.\d+) GHz$")
GAIN_POINTS = 4


def read_gain_log(path):
    """The gain sweep's points {(band, vctrl): f_hz} from the lines that the blocks bench prints."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: missing")
    points = {}
    for line in path.read_text().splitlines():
        match = GAIN_LINE.match(line.strip())
        if match:
            points[(int(match[1]), float(match[2]))] = float(match[3]) * 1e9
    if len(points) != GAIN_POINTS:
        raise FitError(f"{path}: {len(points)} gain sweep points, not {GAIN_POINTS}")
    return points


# TYPED DESIGN FIGURES
I_CP = 400e-6
DN2_SHARE = 4
DN2_DEAD_ZONE = 20e-12
SEL_GATE = 30e-12
C1, C2, R1 = 0.5e-12, 0.1e-12, 500.0
POLE_HZ = 50e6
R_TYPED = -0.5
TRIM_STEP = 125e-9
VMID, VFAST = 1.3, 1.75
STANDBY_LEAK = -1e-9
INWIN_HALF_PS = 20.0
PD_GRID_PS = (-1000, -500, -300, -200, -100, -50, -30, -21, -20, -19, -10, -5, -2, 0, 2, 5, 10, 20, 50, 100, 150,
              200, 300, 500, 1000)

TYPED = [
    "detector and pump: UP and DN1 linear through zero at I_CP = 400 uA, a charge of I_CP times the error "
    "(architecture, Pump and filter, and Injection and the detector window)",
    "DN2 while boosting: 4 I_CP for the part of DN1 past t_rst + 20 ps, which is every fast error beyond 20 ps "
    "(architecture, Injection and the detector window)",
    "missed injection from half an output period less a 30 ps SEL gate, 126.25 ps at N = 8 and 178.33 ps at N = 6, "
    "with the charge going on as I_CP times the error there so that the detector keeps its sign "
    "(architecture, Injection and the detector window, and Tuning)",
    "filter C1 = 0.5 pF, C2 = 0.1 pF and R1 = 0.5 kOhm, the first cut's figures (architecture, Pump and filter)",
    "pole between VCTRL and the line bias at 50 MHz, the middle of 40 to 60 MHz (architecture, Tuning)",
    "kick_share = (C1/(C1 + C2))^2, with which the mean of R1's kick over a reference period is the architecture's "
    "8 % of the integral gain (architecture, Pump and filter)",
    "r = -0.5, the weak end of the latch-cell experiments (architecture, Tuning), because the inject bench has not "
    "measured r and the project row asks for |r| <= 0.3",
    "TRIM in offset binary, code 32 bleeding nothing and 125 nA a step, positive above 32 (Block ports, Behaviour "
    "at the pins), where the architecture still gives 2 uA in 62.5 nA steps",
    "no DC current into VCTRL with the pump on besides TRIM, as designed (architecture, Pump and filter)",
    "standby leakage of -1 nA, the relock budget's figure at 125 C taken as a bound at tt (architecture, Budgets)",
    "no sampler offset, since the samplers are identical (architecture, Injection and the detector window)",
    "vmid 1.3 V and vfast 1.75 V (Block ports, Signal conventions)",
    "no wake offset, a settled line, because no wake run of line bias, ring and pump exists yet "
    "(Logic and model rules, Wake from standby)",
]


def typed_tables(n=8):
    """The typed figures as the run files' tables at N: pd, trim, wake and scalars."""
    limit = T_REF / n / 2 - SEL_GATE
    grid = sorted(set(np.array(PD_GRID_PS) * PS) | {limit, limit - PS})
    error = np.array(grid)
    charge = I_CP * error
    boost = charge - DN2_SHARE * I_CP * np.maximum(0.0, -error - DN2_DEAD_ZONE)
    missed = np.arange(len(error)) >= grid.index(limit)
    trim = (np.arange(TRIM_CODES) - TRIM_ZERO) * TRIM_STEP
    wake = (np.array([0.0]), np.array([0.0]))
    scalars = {"r": R_TYPED, "c1_f": C1, "c2_f": C2, "r1_ohm": R1, "pole_s": 1 / (2 * math.pi * POLE_HZ),
               "kick_share": (C1 / (C1 + C2)) ** 2, "leak_a": 0.0, "standby_leak_a": STANDBY_LEAK,
               "sampler_offset_ps": 0.0, "sampler_offset_swap_ps": 0.0, "inwin_low_ps": -INWIN_HALF_PS,
               "inwin_high_ps": INWIN_HALF_PS, "inwin_low_swap_ps": -INWIN_HALF_PS, "inwin_high_swap_ps": INWIN_HALF_PS,
               "vmid_v": VMID, "vfast_v": VFAST}
    return (error, charge, boost, missed), trim, wake, scalars


def _digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:16]


def _commit():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def typical(run_folder, out, n=8):
    """The typical set at N: the line from a tt_27C blocks run's tuning.csv and the gain points of its log,
    every other figure typed in from the design (TYPED)."""
    run_folder = Path(run_folder)
    if run_folder.name != "tt_27C":
        raise FitError(f"{run_folder}: the typical set comes from a blocks run at tt_27C")
    points = read_line_points(run_folder / TUNING)
    log = run_folder / "command.log"
    for key, frequency in read_gain_log(log).items():
        if key in points:
            raise FitError(f"{log}: band {key[0]} at {key[1]} V is also in {TUNING}")
        points[key] = frequency
    pd, trim, wake, scalars = typed_tables(n)
    params = build(run_folder.name, n, line_from_points(points, run_folder), pd, trim, wake, scalars)
    generated = {
        "command": f"python3 -m model.fit typical {run_folder} {out}" + (" --n 6" if n == 6 else ""),
        "tree": f"commit {_commit()}, the tree the blocks run was made on",
        "from_run": {
            "line": f"{run_folder / TUNING} (sha256 {_digest(run_folder / TUNING)}), the blocks bench's line sweep "
                    "at tt_27C, every band at 0.8, 1.3 and 1.8 V (schematic)",
            "gain points": f"{log} (sha256 {_digest(log)}), the four gain sweep points that the blocks bench "
                           "prints in the band of its search, since it writes no gain.csv yet (schematic)",
        },
        "typed_in": TYPED,
        "note": "Every figure under typed_in is a design figure typed in, not a measurement. Each is to be replaced "
                "by the blocks bench's own runs (pd_transfer.csv, trim.csv, wake.csv, loop_scalars.txt) through "
                "'python3 -m model.fit run'.",
    }
    params.to_json(out, generated)
    return params


def main(argv):
    arguments = argv[1:]
    n = 8
    if arguments[-2:] == ["--n", "6"]:
        arguments, n = arguments[:-2], 6
    if len(arguments) != 3 or arguments[0] not in ("run", "typical"):
        print(__doc__, file=sys.stderr)
        return 2
    command, folder, out = arguments
    try:
        if command == "typical":
            typical(folder, out, n)
        else:
            params_from_run(folder, n).to_json(out, {
                "command": f"python3 -m model.fit run {folder} {out}" + (" --n 6" if n == 6 else ""),
                "tree": f"commit {_commit()}", "from_run": str(folder), "typed_in": []})
    except FitError as failure:
        print(f"model.fit {command} failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
