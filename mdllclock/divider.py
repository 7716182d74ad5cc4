"""The divider testbench at one corner: lock timing of SEL and the window at N = 8 and 6, and rate limits.

    python3 -m mdllclock.divider [CORNER]
"""

import math
import re
import sys
from dataclasses import dataclass

import numpy as np

from . import measure, testbench, waves
from .ngspice import ROOT, SimulationError

TESTBENCH = ROOT / "benches/div_tb.sp"
PREFIX = "div_run_"
T_REF = 2.5e-9
HOLD_RELEASE = 20.05e-9
LOCK_STOP = 38e-9
RATE_SETTLE = 21e-9
SEL_CLEARANCE = 20e-12
VECTORS = ["ck", "ci", "sel", "divn", "half", "icc", "idd"]

# The ring tunes over 2.3 to 3.3 GHz, which lies between these two points of the rate sweep.
COUNTING_RANGE = (1.8, 3.4)


@dataclass(frozen=True)
class Run:
    name: str
    modulus: int
    period: float
    stop: float
    ghz: float = None


def runs(text):
    """The wrdata files that the testbench writes, from its two foreach loops."""
    found = []
    lock = re.search(r"^\s*foreach\s+nn\s+(.+)$", text, re.MULTILINE)
    rate = re.search(r"^\s*foreach\s+fghz\s+(.+)$", text, re.MULTILINE)
    if not lock or not rate:
        raise SimulationError("the testbench has no foreach nn or foreach fghz loop")
    for word in lock.group(1).split():
        found.append(Run(f"{PREFIX}lock_n{word}", int(word), T_REF / int(word), LOCK_STOP))
    for word in rate.group(1).split():
        period = 1e-9 / float(word)
        # The deck hands its stop time to tran through $&, which prints six digits.
        stop = float(f"{RATE_SETTLE + 7 * 8 * period:.6g}")
        found.append(Run(f"{PREFIX}rate_f{word}", 8, period, stop, float(word)))
    return found


# EDGES

def first_after(edges, moment):
    later = edges[edges > moment]
    return later[0] if len(later) else math.nan


def last_before(edges, moment):
    earlier = edges[edges < moment]
    return earlier[-1] if len(earlier) else math.nan


def lock_timing(run, modulus, period, hold_release=HOLD_RELEASE):
    """Failures and report lines for SEL and the detector's window, from the first SEL fall after hold."""
    time = run["time"]

    def edges(name, direction):
        return measure.crossings(time, run[name], direction)

    clock_fall, clock_rise = edges("ck", "fall"), edges("ck", "rise")
    clkin_rise = edges("ci", "rise")
    sel_rise, sel_fall = edges("sel", "rise"), edges("sel", "fall")
    divn_fall, divn_rise = edges("divn", "fall"), edges("divn", "rise")
    window = ((run["ci"] < 0) & (run["ck"] < 0) & (run["divn"] < 0)).astype(float) - 0.5
    window_open = measure.crossings(time, window, "rise")
    window_shut = measure.crossings(time, window, "fall")
    failures, lines = [], []

    # FIRST SEL FALL AFTER HOLD
    sel_fall = sel_fall[sel_fall > hold_release]
    if len(sel_fall) == 0:
        return ["sel never falls after hold"], lines
    first_fall = sel_fall[0]
    clkin_before, clock_before = last_before(clkin_rise, first_fall), last_before(clock_rise, first_fall)
    if math.isnan(clkin_before) or math.isnan(clock_before):
        return ["no clkin or clkout rising edge before the first sel fall"], lines
    overlap = max(clkin_before, clock_before)
    lines.append("first sel fall after hold at %.3f ns, %.1f ps after the clkin and clkout overlap began"
                 % (first_fall * 1e9, (first_fall - overlap) * 1e12))
    if np.any((sel_rise > hold_release) & (sel_rise < first_fall)):
        failures.append("sel pulses before its first fall")

    # EVERY SEL PULSE
    previous_fall = first_fall
    for rise in sel_rise[sel_rise > first_fall]:
        count = int(np.sum((clock_fall > previous_fall) & (clock_fall < rise)))
        last_clock_fall = last_before(clock_fall, rise)
        next_clkin = first_after(clkin_rise, rise)
        next_clock = first_after(clock_rise, rise)
        fall = first_after(sel_fall, rise)
        later_rise = max(next_clkin, next_clock)
        next_clock_fall = first_after(clock_fall, later_rise)
        if any(math.isnan(moment) for moment in (next_clkin, next_clock, fall, next_clock_fall)):
            break
        lines.append("sel: count %d, rises %.1f ps after clkout falls and %.1f ps before clkin rises, "
                     "falls %.1f ps after the later rising edge, %.1f ps before clkout falls"
                     % (count, (rise - last_clock_fall) * 1e12, (next_clkin - rise) * 1e12,
                        (fall - later_rise) * 1e12, (next_clock_fall - fall) * 1e12))
        if count != modulus:
            failures.append("sel count %d" % count)
        if rise > min(next_clkin, next_clock):
            failures.append("sel rises after a rising edge")
        if fall < later_rise:
            failures.append("sel falls before both clocks are high")
        if fall > next_clock_fall - SEL_CLEARANCE:
            failures.append("sel falls within 20 ps of the injected edge")
        previous_fall = fall

    # ONE SEL PULSE AND ONE WINDOW A REFERENCE PERIOD
    settled_clkin = clkin_rise[clkin_rise > first_fall]
    for start, stop in zip(settled_clkin[:-1], settled_clkin[1:]):
        opened = window_open[(window_open > start) & (window_open < stop)]
        low = divn_fall[(divn_fall > start - period) & (divn_fall < stop - period)]
        if len(opened) != 1:
            failures.append("%d windows in the reference period from %.3f ns" % (len(opened), start * 1e9))
        for moment in opened:
            shut = first_after(window_shut, moment)
            lines.append("window opens %.1f ps before clkin rises, for %.1f ps"
                         % ((stop - moment) * 1e12, (shut - moment) * 1e12))
        for moment in low:
            lines.append("divn low from %.1f ps before clkin rises, for %.1f ps"
                         % ((first_after(clkin_rise, moment) - moment) * 1e12,
                            (first_after(divn_rise, moment) - moment) * 1e12))
        pulses = np.sum((sel_rise > start) & (sel_rise < stop))
        if pulses != 1:
            failures.append("%d sel pulses in the reference period from %.3f ns" % (pulses, start * 1e9))
    if len(settled_clkin) < 3:
        failures.append("run too short")
    return failures, lines


def half_rate(run, period, hold_release=HOLD_RELEASE):
    """True if div2 rises every two clkout periods, within a quarter period, from the first SEL fall."""
    time = run["time"]
    sel_fall = measure.crossings(time, run["sel"], "fall")
    sel_fall = sel_fall[sel_fall > hold_release]
    if len(sel_fall) == 0:
        return False
    rises = measure.crossings(time, run["half"], "rise")
    rises = rises[rises > sel_fall[0]]
    if len(rises) < 4:
        return False
    return bool(np.all(np.abs(np.diff(rises) - 2 * period) < 0.25 * period))


def currents(run, span):
    """Mean VCC and VDD currents over the last ``span`` of the run."""
    time = run["time"]
    start = time[-1] - span
    if start < time[0]:
        raise ValueError("the run is shorter than the span of the supply currents")
    window = np.concatenate(([start], time[time > start]))
    return tuple(float(np.trapezoid(np.interp(window, time, run[name]), window) / span) for name in ("icc", "idd"))


# REPORT

def judge(folder, planned, hold_release=HOLD_RELEASE):
    """Print the figures of every planned run in the folder and return True if all of them pass.

    A missing, short or garbled file fails, as does any lock timing check and any rate in COUNTING_RANGE
    at which div2 or the whole chain does not count.
    """
    failed = False
    rates = []
    for run in planned:
        try:
            data = waves.read(folder / run.name, VECTORS, until=run.stop)
        except (OSError, ValueError) as error:
            print(f"FAIL {run.name}: {error}")
            failed = True
            continue

        if run.ghz is None:
            failures, lines = lock_timing(data, run.modulus, run.period, hold_release)
            print("N = %d, clkout %.2f GHz" % (run.modulus, 1e-9 / run.period))
            for line in lines:
                print("  " + line)
            icc, idd = currents(data, run.modulus * run.period)
            print("  supply %.2f mA from vcc, %.1f uA from vdd, iref not included" % (icc * 1e3, idd * 1e6))
            for failure in failures:
                print("  FAIL " + failure)
            failed = failed or bool(failures)
            continue

        failures, _ = lock_timing(data, run.modulus, run.period, hold_release)
        half = half_rate(data, run.period, hold_release)
        icc, _ = currents(data, run.modulus * run.period)
        rates.append((run.ghz, half, not failures))
        print("clkout %.2f GHz: div2 %s, chain %s, %.2f mA%s"
              % (run.ghz, "counts" if half else "FAILS", "FAILS" if failures else "counts", icc * 1e3,
                 " (%s)" % failures[0] if failures else ""))
        if COUNTING_RANGE[0] <= run.ghz <= COUNTING_RANGE[1] and not (half and not failures):
            print("  FAIL the divider must count from %.1f to %.1f GHz" % COUNTING_RANGE)
            failed = True

    if rates:
        good_half = [ghz for ghz, half, _ in rates if half]
        good_chain = [ghz for ghz, _, chain in rates if chain]
        print("div2_max_ghz = %.2f" % max(good_half, default=0))
        print("chain_max_ghz = %.2f" % max(good_chain, default=0))
        print("chain_min_ghz = %.2f" % min(good_chain, default=0))
    print("div_tb: %s" % ("FAIL" if failed else "PASS"))
    return not failed


def main(argv):
    if len(argv) > 2:
        print("usage: python3 -m mdllclock.divider [CORNER]", file=sys.stderr)
        return 2
    corner = argv[1] if len(argv) > 1 else "tt_27C"
    try:
        text = TESTBENCH.read_text()
        planned = runs(text)
        deck = testbench.deck(text, testbench.header(corner))
        folder = testbench.fresh_folder(ROOT / "build/divider" / corner, [PREFIX + "*", "div_tb.*"])
        print(f"corner = {corner}", flush=True)
        testbench.simulate("div_tb", deck, folder)
    except (SimulationError, OSError) as error:
        print(f"FAIL {error}")
        return 1
    return 0 if judge(folder, planned) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
