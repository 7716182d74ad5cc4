import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import MaxNLocator

from . import measure, waves
from .bench import STEP as LOOP_STEP, locked

FIGURE_SIZE = (6.0, 3.5)  # in
DPI = 100
TUNING_COLUMNS = ("band", "vctrl", "f_ghz")

TUNING_HELP = """\
The tuning table is a CSV file with a header row that names the columns band,
vctrl and f_ghz, in any order, and one row per simulated point: the band code
(integer), VCTRL in V and the ring frequency in GHz. Other columns are ignored.
Every VCTRL value in the table gets its own curve, for example:

  band,vctrl,f_ghz
  0,0.8,1.752
  0,1.3,1.841
  0,1.8,1.930
"""


# LOCK TRANSIENT

def plot_lock(waves_path, png_path, n, lag, out="out", clkin="clkin", vctrl="vctrl",
              edge="rise", start=0.0, hysteresis=0.0, tolerance=5e-12, step=None):
    """Draw the lock transient and return the period errors and the reference times that end them."""
    data = waves.read(waves_path, [out, clkin, vctrl])
    time = data["time"]
    reference = measure.crossings(time, data[clkin], "rise", hysteresis=hysteresis)
    reference = reference[reference >= start]
    output = measure.crossings(time, data[out], edge, hysteresis=hysteresis)
    times, errors = measure.period_errors(output, reference, n, lag)

    figure = _figure()
    upper, lower = figure.subplots(2, 1, sharex=True)
    finite = np.isfinite(errors)
    upper.axhspan(-tolerance * 1e12, tolerance * 1e12, color="0.9", lw=0)
    upper.plot(times[finite] * 1e9, errors[finite] * 1e12, ".-", ms=4, lw=0.8)
    if not np.all(finite):
        # Periods without N output cycles have no error, so mark them at the top edge
        top = upper.get_ylim()[1]
        upper.plot(times[~finite] * 1e9, np.full(np.count_nonzero(~finite), top), "x", color="tab:red",
                   label="not N cycles")
        upper.legend(loc="lower right", fontsize="small")
    # The sign-off run's full loop ends one period past the step's time and holds no step, so the line
    # marks the step only where two or more periods follow it (the loop bench under make agreement).
    if step is not None and np.count_nonzero(times > step) >= 2:
        upper.axvline(step * 1e9, color="0.5", lw=0.8, ls="--")
    upper.set_ylabel("period error (ps)")
    upper.grid(True, lw=0.3)

    lower.plot(time * 1e9, data[vctrl], lw=0.8, color="tab:green")
    lower.set_ylabel("VCTRL (V)")
    lower.set_xlabel("time (ns)")
    lower.grid(True, lw=0.3)

    figure.align_ylabels()
    figure.tight_layout()
    _save(figure, png_path)
    return times, errors


def lock_verdict(times, errors, step):
    """A line saying whether the periods before the phase step show lock, and whether they do."""
    try:
        cycles = locked(errors[times < step])
    except ValueError as failure:
        return f"loop not locked: {failure}", False
    return f"loop locked from reference period {cycles}", True


# TUNING CURVES

def read_tuning(path):
    """Return {vctrl: (bands, f_ghz)} from a tuning table, each sorted by band."""
    with open(path, newline="") as handle:
        table = csv.DictReader(handle)
        missing = [column for column in TUNING_COLUMNS if column not in (table.fieldnames or [])]
        if missing:
            raise ValueError(f"{path}: no column {', '.join(missing)}")
        curves = {}
        for row in table:
            try:
                band = int(row["band"])
                vctrl = float(row["vctrl"])
                f_ghz = float(row["f_ghz"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}:{table.line_num}: bad row {row}") from None
            if not (math.isfinite(vctrl) and math.isfinite(f_ghz)):
                raise ValueError(f"{path}:{table.line_num}: non-finite value")
            curves.setdefault(vctrl, []).append((band, f_ghz))
    if not curves:
        raise ValueError(f"{path}: no rows")
    result = {}
    for vctrl, points in sorted(curves.items()):
        points.sort()
        bands = [band for band, _ in points]
        if len(set(bands)) != len(bands):
            raise ValueError(f"{path}: band repeated at VCTRL {vctrl} V")
        result[vctrl] = (np.array(bands), np.array([f_ghz for _, f_ghz in points]))
    return result


def plot_tuning(csv_path, png_path):
    curves = read_tuning(csv_path)
    figure = _figure()
    axes = figure.subplots()
    for vctrl, (bands, f_ghz) in curves.items():
        axes.plot(bands, f_ghz, ".-", ms=4, lw=0.8, label=f"VCTRL {vctrl:g} V")
    axes.xaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_xlabel("band code")
    axes.set_ylabel("frequency (GHz)")
    axes.grid(True, lw=0.3)
    axes.legend(fontsize="small")
    figure.tight_layout()
    _save(figure, png_path)


def _save(figure, png_path):
    Path(png_path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png_path)


def _figure():
    figure = Figure(figsize=FIGURE_SIZE, dpi=DPI)
    FigureCanvasAgg(figure)
    return figure


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mdllclock.plots",
                                     description="Plots of the MDLL's lock transient and tuning curves.",
                                     epilog=TUNING_HELP, formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="command", required=True)

    lock = commands.add_parser("lock", help="period error per reference period and VCTRL against time",
                               description="Lock transient from a wrdata file (wr_singlescale, wr_vecnames).")
    lock.add_argument("waves", help="wrdata file")
    lock.add_argument("png", help="output image")
    lock.add_argument("--n", type=int, default=8, help="output cycles per reference period (default 8)")
    lock.add_argument("--lag", type=float, default=0.0,
                      help="delay from a CLKIN rising edge to the start of the search for its injected edge, in s")
    lock.add_argument("--out", default="out", help="differential output vector (default out)")
    lock.add_argument("--clkin", default="clkin", help="differential reference vector (default clkin)")
    lock.add_argument("--vctrl", default="vctrl", help="control voltage vector (default vctrl)")
    lock.add_argument("--edge", choices=("rise", "fall"), default="rise",
                      help="output crossing that carries the injected edge (default rise)")
    lock.add_argument("--start", type=float, default=0.0, help="ignore reference edges before this time, in s")
    lock.add_argument("--hysteresis", type=float, default=0.0, help="crossing hysteresis, in V")
    lock.add_argument("--step", type=float, default=LOOP_STEP,
                      help=f"time of the reference phase step, in s (default the loop bench's, {LOOP_STEP:g})")
    lock.add_argument("--require-lock", action="store_true",
                      help="say whether the periods before the step show lock, and exit 1 if they do not")

    tuning = commands.add_parser("tuning", help="frequency against band code at each VCTRL",
                                 description="Tuning curves from a CSV table.", epilog=TUNING_HELP,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    tuning.add_argument("table", help="tuning table (CSV)")
    tuning.add_argument("png", help="output image")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "lock":
            times, errors = plot_lock(arguments.waves, arguments.png, arguments.n, arguments.lag, out=arguments.out,
                                      clkin=arguments.clkin, vctrl=arguments.vctrl, edge=arguments.edge,
                                      start=arguments.start, hysteresis=arguments.hysteresis, step=arguments.step)
            if arguments.require_lock:
                line, held = lock_verdict(times, errors, arguments.step)
                print(line)
                return 0 if held else 1
        else:
            plot_tuning(arguments.table, arguments.png)
    except (ValueError, OSError) as failure:
        print(f"plots {arguments.command}: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
