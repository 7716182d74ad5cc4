#!/usr/bin/env python3
"""Print the period error of each reference period from a loop_tb.sp wrdata file."""

import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
try:
    from mdllclock import measure, waves as wavefile
except ImportError:
    measure = wavefile = None


def read_waves(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names):
        raise ValueError(f"{path}: {len(names)} names but {data.shape[1]} columns")
    return {name: data[:, column] for column, name in enumerate(names)}


def crossings(time, value, direction):
    if direction == "rise":
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    share = value[index] / (value[index] - value[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def period_errors(out_edges, ref_edges, n, lag):
    injected = np.searchsorted(out_edges, ref_edges + lag)
    times, errors = [], []
    for previous, current, ref in zip(injected[:-1], injected[1:], ref_edges[1:]):
        if current >= len(out_edges):
            break
        if current - previous != n:
            times.append(ref)
            errors.append(np.inf)
            continue
        periods = np.diff(out_edges[previous:current + 1])
        times.append(ref)
        errors.append(periods[-1] - periods[:-1].mean())
    return np.array(times), np.array(errors)


def lock_index(errors, tolerance):
    outside = np.nonzero(~(np.abs(errors) <= tolerance))[0]
    if len(outside) == 0:
        return 0
    if outside[-1] == len(errors) - 1:
        return None
    return outside[-1] + 1


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves")
    parser.add_argument("--n", type=int, default=8)
    parser.add_argument("--lag", type=float, default=80e-12, help="injected edge follows CLKIN by at least this")
    parser.add_argument("--tolerance", type=float, default=5e-12)
    args = parser.parse_args()

    if measure:
        waves = wavefile.read(args.waves)
        time = waves["time"]
        out_edges = measure.crossings(time, waves["out"], "fall")
        ref_edges = measure.crossings(time, waves["clkin"], "rise")
        times, errors = measure.period_errors(out_edges, ref_edges, args.n, args.lag)
    else:
        waves = read_waves(args.waves)
        time = waves["time"]
        out_edges = crossings(time, waves["out"], "fall")
        ref_edges = crossings(time, waves["clkin"], "rise")
        times, errors = period_errors(out_edges, ref_edges, args.n, args.lag)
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
    locked = lock_index(errors, args.tolerance)
    print(f"start_error_ps = {errors[first] * 1e12:.2f}")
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
