"""Checks the divider testbench runs and prints the figures."""
import glob
import os
import sys

import numpy as np

HOLD_RELEASE = 20.05e-9
TREF = 2.5e-9


def crossings(time, wave, rising):
    if rising:
        index = np.where((wave[:-1] < 0) & (wave[1:] >= 0))[0]
    else:
        index = np.where((wave[:-1] >= 0) & (wave[1:] < 0))[0]
    return time[index] - wave[index] * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])


def load(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    return {name: data[:, column] for column, name in enumerate(names)}


def first_after(edges, moment):
    later = edges[edges > moment]
    return later[0] if len(later) else np.nan


def check_run(path, modulus, period, quiet=False):
    """Returns (failures, lines) for one run with the ring stand-in."""
    run = load(path)
    time = run['time']
    clock_fall = crossings(time, run['ck'], False)
    clock_rise = crossings(time, run['ck'], True)
    clkin_rise = crossings(time, run['ci'], True)
    sel_rise = crossings(time, run['sel'], True)
    sel_fall = crossings(time, run['sel'], False)
    divn_fall = crossings(time, run['divn'], False)
    divn_rise = crossings(time, run['divn'], True)
    window = ((run['ci'] < 0) & (run['ck'] < 0) & (run['divn'] < 0)).astype(float) - 0.5
    window_open = crossings(time, window, True)
    window_shut = crossings(time, window, False)
    failures = []
    lines = []

    sel_fall = sel_fall[sel_fall > HOLD_RELEASE]
    if len(sel_fall) == 0:
        return ['sel never falls after hold'], lines
    first_fall = sel_fall[0]
    overlap = max(clkin_rise[clkin_rise < first_fall][-1], clock_rise[clock_rise < first_fall][-1])
    lines.append('first sel fall after hold at %.3f ns, %.1f ps after the clkin and clkout overlap began'
                 % (first_fall * 1e9, (first_fall - overlap) * 1e12))
    if sel_rise[(sel_rise > HOLD_RELEASE) & (sel_rise < first_fall)].size:
        failures.append('sel pulses before its first fall')

    previous_fall = first_fall
    for rise in sel_rise[sel_rise > first_fall]:
        count = np.sum((clock_fall > previous_fall) & (clock_fall < rise))
        last_clock_fall = clock_fall[clock_fall < rise][-1]
        next_clkin = first_after(clkin_rise, rise)
        next_clock = first_after(clock_rise, rise)
        fall = first_after(sel_fall, rise)
        if np.isnan(fall) or np.isnan(next_clkin) or np.isnan(next_clock):
            break
        later_rise = max(next_clkin, next_clock)
        next_clock_fall = first_after(clock_fall, later_rise)
        lines.append('sel: count %d, rises %.1f ps after clkout falls and %.1f ps before clkin rises, '
                     'falls %.1f ps after the later rising edge, %.1f ps before clkout falls'
                     % (count, (rise - last_clock_fall) * 1e12, (next_clkin - rise) * 1e12,
                        (fall - later_rise) * 1e12, (next_clock_fall - fall) * 1e12))
        if count != modulus:
            failures.append('sel count %d' % count)
        if rise > min(next_clkin, next_clock):
            failures.append('sel rises after a rising edge')
        if fall < later_rise:
            failures.append('sel falls before both clocks are high')
        if fall > next_clock_fall - 20e-12:
            failures.append('sel falls within 20 ps of the injected edge')
        previous_fall = fall

    settled_clkin = clkin_rise[clkin_rise > first_fall]
    for start, stop in zip(settled_clkin[:-1], settled_clkin[1:]):
        opened = window_open[(window_open > start) & (window_open < stop)]
        low = divn_fall[(divn_fall > start - period) & (divn_fall < stop - period)]
        if len(opened) != 1:
            failures.append('%d windows in the reference period from %.3f ns' % (len(opened), start * 1e9))
        for moment in opened:
            shut = first_after(window_shut, moment)
            lines.append('window opens %.1f ps before clkin rises, for %.1f ps'
                         % ((stop - moment) * 1e12, (shut - moment) * 1e12))
        for moment in low:
            lines.append('divn low from %.1f ps before clkin rises, for %.1f ps'
                         % ((stop - moment) * 1e12, (first_after(divn_rise, moment) - moment) * 1e12))
    if len(settled_clkin) < 3:
        failures.append('run too short')
    return failures, lines


def currents(path, span):
    run = load(path)
    keep = run['time'] > run['time'][-1] - span
    return np.mean(run['icc'][keep]), np.mean(run['idd'][keep])


def half_rate_ok(path, period):
    run = load(path)
    sel_fall = crossings(run['time'], run['sel'], False)
    sel_fall = sel_fall[sel_fall > HOLD_RELEASE]
    if len(sel_fall) == 0:
        return False
    rises = crossings(run['time'], run['half'], True)
    rises = rises[rises > sel_fall[0]]
    if len(rises) < 4:
        return False
    return bool(np.all(np.abs(np.diff(rises) - 2 * period) < 0.25 * period))


def main(prefix):
    global TREF
    failed = False
    for modulus in (8, 6):
        path = prefix + 'lock_n%d' % modulus
        if not os.path.exists(path):
            continue
        period = TREF / modulus
        failures, lines = check_run(path, modulus, period)
        print('N = %d, clkout %.2f GHz' % (modulus, 1e-9 / period))
        for line in lines:
            print('  ' + line)
        icc, idd = currents(path, TREF)
        print('  supply %.2f mA from vcc, %.1f uA from vdd, iref not included' % (icc * 1e3, idd * 1e6))
        for failure in failures:
            print('  FAIL ' + failure)
        failed = failed or bool(failures)

    rates = []
    for path in sorted(glob.glob(prefix + 'rate_f*'), key=lambda name: float(name.split('_f')[-1])):
        fghz = float(path.split('_f')[-1])
        period = 1e-9 / fghz

        saved, TREF = TREF, 8 * period
        failures, _ = check_run(path, 8, period)
        TREF = saved
        half = half_rate_ok(path, period)
        icc, _ = currents(path, 8 * period)
        rates.append((fghz, half, not failures))
        print('clkout %.2f GHz: div2 %s, chain %s, %.2f mA%s' % (fghz, 'counts' if half else 'FAILS',
              'counts' if not failures else 'FAILS', icc * 1e3, '' if not failures else ' (' + failures[0] + ')'))
    if rates:
        good_half = [rate for rate, half, _ in rates if half]
        good_chain = [rate for rate, _, chain in rates if chain]
        print('div2_max_ghz = %.2f' % max(good_half, default=0))
        print('chain_max_ghz = %.2f' % max(good_chain, default=0))
        print('chain_min_ghz = %.2f' % min(good_chain, default=0))
    print('div_tb lock timing: %s' % ('FAIL' if failed else 'PASS'))


if __name__ == '__main__':
    main(sys.argv[1] if len(sys.argv) > 1 else 'div_run_')
