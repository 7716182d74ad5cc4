#!/usr/bin/env python3
"""Print the period error of each reference period from a loop_tb.sp wrdata file."""

import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from mdllclock import measure, waves as wavefile  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves")
    parser.add_argument("--n", type=int, default=8)
    parser.add_argument("--lag", type=float, default=80e-12, help="injected edge follows CLKIN by at least this")
    parser.add_argument("--tolerance", type=float, default=5e-12)
    args = parser.parse_args()

    waves = wavefile.read(args.waves)
    time = waves["time"]
    out_edges = measure.crossings(time, waves["out"], "fall")
    ref_edges = measure.crossings(time, waves["clkin"], "rise")
    times, errors = measure.period_errors(out_edges, ref_edges, args.n, args.lag)
    # sample VCTRL a quarter of a reference period before the edge, clear of the pump pulse
    reference = np.median(np.diff(ref_edges))
    vctrl = np.interp(times - reference / 4, time, waves["vctrl"])

    print(f"{'period':>6} {'t_ns':>8} {'error_ps':>9} {'vctrl_v':>8}")
    for index, (when, error, volts) in enumerate(zip(times, errors, vctrl)):
        print(f"{index:6d} {when * 1e9:8.2f} {error * 1e12:9.2f} {volts:8.4f}")

    finite = np.isfinite(errors)
    if not finite.any():
        print("no complete reference period")
        return 1
    first = int(np.argmax(finite))
    print(f"start_error_ps = {errors[first] * 1e12:.2f}")
    try:
        locked = measure.lock_cycles(errors, args.tolerance)
    except ValueError as failure:
        print(f"lock_cycles not measured: {failure}")
        return 1
    if locked is None:
        print("lock_cycles = none")
        return 1
    last = np.abs(errors[-10:])
    print(f"lock_cycles = {locked}")
    print(f"periods_after_lock = {len(errors) - locked}")
    print(f"locked_error_ps = {last.mean() * 1e12:.2f}")
    print(f"locked_error_max_ps = {last.max() * 1e12:.2f}")
    window = time >= times[-10]
    if "ivcc" in waves:
        print(f"ivcc_ma = {-waves['ivcc'][window].mean() * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
