"""Start-up of the bias, line bias and ring from a supply ramp.

    python3 -m mdllclock.startup                     run by the sign-off command as the startup bench
    python3 -m mdllclock.startup --crossing NAME     at a crossing of the specification's ranges, outside CI
"""

import argparse
import math
import os
import sys

import numpy as np

from . import measure, meters, waves
from .bench import bits, report
from .ngspice import ROOT, Corner, SimulationError, deck, run

# Each case: figure prefix, supply ramp from 0 V, time from the end of the ramp until SEL falls and the
# ring runs free, and the largest step. The ring's frequency moves with the step (3.293, 3.261 and
# 3.221 GHz at the 0.4 ns limit, 10 ps and 5 ps at tt_27C), and runs limited to 5 ps stopped with
# "timestep too small" during the bias start at ss_125C and ff_m40C, so the frequency is printed as the
# 1 us case runs and the swing shows that the ring runs.
CASES = [("", 1e-6, 0.4e-6, 0.2e-9), ("fast_", 20e-9, 0.4e-6, 0.2e-9)]
# With the ring of light gates a run stops now and then with a timestep too small in an npn of a CLKOUT
# load, the driver or the bandgap, at the ramp's end, in the hold or where SEL falls, and which corner
# fails moves with the method, the step and the tolerances. Nothing in the saved nodes moves at those
# times. A case that stops so is run again under Gear, and the method is printed. Gear slows the ring,
# which touches only the frequency, printed for information.
METHODS = ("trap", "gear")
RING_TIME = 10e-9
RING_FROM = 3e-9
ERROR_AFTER = 100e-9
SETTLE_BAND = 0.01
BAND = 13
VCTRL = 1.3
VECTORS = ["iref_line", "iref_pump", "vbg", "clkout"]
CELLS = ["bias", "line_bias", "mux", "delay", "gate", "driver"]


def startup_deck(corner, name, ramp, start, step, method="trap"):
    params = ({f"bit{bit}": level for bit, level in enumerate(bits(BAND, 5))}
              | {"vctrl": VCTRL, "ramp": f"{ramp:.4e}", "tstart": f"{start:.4e}"})
    control = ["set wr_singlescale", "set wr_vecnames", "set numdgt=16", f"option method={method}",
               "save i(viref_line) i(viref_pump) v(xbias.vbg) v(clkout_p) v(clkout_n)",
               f"tran {step:.4e} {start + RING_TIME:.4e} 0 {step:.4e} uic",
               "let iref_line = i(viref_line)",
               "let iref_pump = i(viref_pump)",
               "let vbg = v(xbias.vbg)",
               "let clkout = v(clkout_p) - v(clkout_n)",
               f"wrdata {name}.txt " + " ".join(VECTORS)]
    return deck(f"* {name}: bias, line bias and ring from a {ramp * 1e9:g} ns supply ramp at {corner.name}", corner,
                ["benches/cml_stand_ins.sp", "benches/startup.cir"], params, control)


def settle_time(time, value, final, band, after):
    """Time from `after` until the waveform stays within a relative band of its final value, 0 if it
    already does."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not (math.isfinite(final) and final != 0 and band > 0):
        raise ValueError("the final value must be finite and non-zero, and the band positive")
    if len(time) < 2 or not time[0] <= after < time[-1]:
        raise ValueError(f"the data do not cover {after:.4g} s")
    outside = np.abs(value / final - 1) > band
    if outside[-1]:
        raise ValueError("the waveform is outside the band at its end")
    if not outside.any():
        return 0.0
    last = int(np.flatnonzero(outside)[-1])
    return max(0.0, float(time[last + 1]) - after)


def startup(corner):
    for prefix, ramp, run_free, step in CASES:
        name = prefix + "startup"
        start = ramp + run_free
        stop = start + RING_TIME
        for method in METHODS:
            (corner.folder / f"{name}.txt").unlink(missing_ok=True)
            try:
                run(name, startup_deck(corner, name, ramp, start, step, method), corner.folder)
                break
            except SimulationError as failure:
                if "imestep too small" not in (corner.folder / f"{name}.log").read_text() or method == METHODS[-1]:
                    raise
                print(f"{name}: {method} stopped with a timestep too small ({failure})", flush=True)
        print(f"{name}: method {method}", flush=True)
        data = waves.read(corner.folder / f"{name}.txt", VECTORS, until=stop)
        time = data["time"]

        # BIAS
        before = time <= start
        for vector in ("iref_line", "iref_pump"):
            final = meters.mean(time, data[vector], start - 20e-9, start)
            report(f"{prefix}{vector}_ua", final * 1e6)
            settle = settle_time(time[before], data[vector][before], final, SETTLE_BAND, ramp)
            report(f"{prefix}{vector}_settle_ns", settle * 1e9)
            error = float(np.interp(ramp + ERROR_AFTER, time, data[vector])) / final - 1
            report(f"{prefix}{vector}_error_pct", 100 * abs(error))
        report(f"{prefix}vbg_v", meters.mean(time, data["vbg"], start - 20e-9, start))

        # RING
        running = time > start + RING_FROM
        report(f"{prefix}ring_swing_mv", 1e3 * np.ptp(data["clkout"][running]))
        report(f"{prefix}ring_ghz", measure.frequency(time, data["clkout"], start + RING_FROM, 4) / 1e9)


def crossing_corner(name):
    """A development corner at one of the crossings, with its own header and the bench's cells."""
    from .crossings import CROSSINGS

    crossing = next((item for item in CROSSINGS if item.name == name), None)
    if crossing is None:
        raise SimulationError(f"no crossing {name!r}")
    folder = ROOT / "build/startup" / name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "corner.spice"
    header.write_text(crossing.header())
    cells = folder / "cells.spice"
    cells.write_text("".join(f".include {ROOT / 'circuits' / cell}.sp\n" for cell in CELLS))
    os.environ["SPICE_USERINIT_DIR"] = str(ROOT / "build/spice")
    return Corner(crossing.name, crossing.vdd, crossing.vcc, crossing.temp, header, cells, folder)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--crossing")
    options = parser.parse_args(argv[1:])
    try:
        corner = crossing_corner(options.crossing) if options.crossing else Corner.from_environment()
        startup(corner)
    except (SimulationError, ValueError, OSError) as failure:
        print(f"startup failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
