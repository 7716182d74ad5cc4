"""The closed loop on behavioural stand-ins, any named blocks taken from circuits/, and its period error.

    python3 -m mdllclock.behavioural RUN_DIR CORNER [BLOCK ...] [--band B --trim T]
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, testbench, waves
from .ngspice import ROOT, SimulationError

TESTBENCH = ROOT / "benches/behavioural/loop_tb.sp"
WAVES = "loop_waves.txt"
VECTORS = ["out", "clkin", "vctrl", "ivcc"]
N = 8
LAG = 80e-12
TOLERANCE = 5e-12
BAND_BITS = 5
TRIM_BITS = 6
KIT_CELL = re.compile(r"\bsg13g2_[a-z0-9]+_\d", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", word.lower())
    if not match:
        raise ValueError(f"{word!r} is not a SPICE number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def stop_time(text):
    """The stop time of the deck's .tran line."""
    match = re.search(r"^\s*\.tran\s+\S+\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise SimulationError("the loop deck has no .tran line")
    return spice_number(match.group(1))


# DECK

def set_bits(text, name, code, width):
    if not 0 <= code < 1 << width:
        raise SimulationError(f"{name} code {code} does not fit {width} bits")
    for bit in range(width):
        line = re.compile(rf"^V{name}{bit} {name}{bit} 0 .*$", re.MULTILINE)
        level = "{vdd}" if (code >> bit) & 1 else "0"
        text, found = line.subn(f"V{name}{bit} {name}{bit} 0 {level}", text)
        if found != 1:
            raise SimulationError(f"the loop deck has no single source V{name}{bit}")
    return text


def loop_deck(text, blocks=(), band=16, trim=32):
    """The loop deck text with the band and trim codes set and each named block taken from circuits/."""
    text = set_bits(text, "band", band, BAND_BITS)
    text = set_bits(text, "trim", trim, TRIM_BITS)

    cells = False
    for block in dict.fromkeys(blocks):
        circuit = ROOT / "circuits" / f"{block}.sp"
        if not circuit.is_file():
            raise SimulationError(f"no circuits/{block}.sp")
        stand_in = re.compile(rf"^\.include benches/behavioural/{re.escape(block)}\.sp\s*$", re.MULTILINE)
        text, found = stand_in.subn(f".include circuits/{block}.sp", text)
        if found != 1:
            raise SimulationError(f"the loop deck has no stand-in for {block}")
        cells = cells or bool(KIT_CELL.search(circuit.read_text()))

    # kit cells used by any swapped block, loaded once ahead of the blocks
    if cells:
        text = re.sub(r"^\* BLOCKS$", f"* BLOCKS\n.include {testbench.STDCELLS}", text, count=1, flags=re.MULTILINE)
        if testbench.STDCELLS not in text:
            raise SimulationError("the loop deck has no * BLOCKS line to load the kit cells under")
    return text


# PERIOD ERROR

def period_table(data):
    """Reference times, period errors and VCTRL of every reference period."""
    time = data["time"]
    out_edges = measure.crossings(time, data["out"], "fall")
    ref_edges = measure.crossings(time, data["clkin"], "rise")
    times, errors = measure.period_errors(out_edges, ref_edges, N, LAG)
    # VCTRL is sampled a quarter of a reference period before the edge, clear of the pump pulse.
    reference = np.median(np.diff(ref_edges))
    return times, errors, np.interp(times - reference / 4, time, data["vctrl"])


def report(data):
    """Print the period error of every reference period and the lock figures; True if the loop locks."""
    times, errors, vctrl = period_table(data)
    print(f"{'period':>6} {'t_ns':>8} {'error_ps':>9} {'vctrl_v':>8}")
    for index, (when, error, volts) in enumerate(zip(times, errors, vctrl)):
        print(f"{index:6d} {when * 1e9:8.2f} {error * 1e12:9.2f} {volts:8.4f}")

    finite = np.isfinite(errors)
    if not finite.any():
        print("no reference period holds N output periods")
        return False
    first = int(np.argmax(finite))
    print(f"start_error_ps = {errors[first] * 1e12:.2f}")
    try:
        locked = measure.lock_cycles(errors, TOLERANCE)
    except ValueError as failure:
        print(f"lock_cycles not measured: {failure}")
        return False
    if locked is None:
        print("lock_cycles = none")
        return False
    last = np.abs(errors[-10:])
    print(f"lock_cycles = {locked}")
    print(f"periods_after_lock = {len(errors) - locked}")
    print(f"locked_error_ps = {measure.locked_period_error(errors) * 1e12:.2f}")
    print(f"locked_error_max_ps = {last.max() * 1e12:.2f}")
    window = data["time"] >= times[-10]
    span = data["time"][window]
    print(f"ivcc_ma = {-np.trapezoid(data['ivcc'][window], span) / (span[-1] - span[0]) * 1e3:.2f}")
    return True


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run_dir", type=Path)
    parser.add_argument("corner", choices=testbench.CORNERS)
    parser.add_argument("blocks", nargs="*", metavar="BLOCK", help="blocks taken from circuits/")
    parser.add_argument("--band", type=int, default=16)
    parser.add_argument("--trim", type=int, default=32)
    options = parser.parse_intermixed_args(argv[1:])

    print(f"corner = {options.corner}")
    print(f"swapped = {' '.join(options.blocks) or 'none'}")
    print(f"band = {options.band} trim = {options.trim}", flush=True)
    try:
        source = TESTBENCH.read_text()
        text = testbench.deck(loop_deck(source, options.blocks, options.band, options.trim),
                              testbench.header(options.corner))
        folder = testbench.fresh_folder(options.run_dir.resolve(), [WAVES, "loop_tb.*"])
        log = testbench.simulate("loop_tb", text, folder)
        data = waves.read(folder / WAVES, VECTORS, until=stop_time(source))
    except (SimulationError, OSError, ValueError) as error:
        print(f"FAIL {error}")
        return 1
    for line in log.splitlines():
        if line.startswith("Total analysis time"):
            print(line.strip())
    return 0 if report(data) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
