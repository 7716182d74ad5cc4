"""Each block's shortest bench at the crossings of process, passives, supply and temperature, with every
npn's peak VCE and VBC.

    python3 -m mdllclock.crossings [--jobs 4] [--only NAME ...]
    python3 -m mdllclock.crossings --table     doc/crossings_table.rst from the last run's results
"""

import argparse
import csv
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import stress, testbench
from .bench import release_deck, release_step
from .ngspice import ROOT, Corner, SimulationError

MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
VCE_RULE = 1.4
FIGURE = re.compile(r"^\s*([a-z][\w.]*)\s*=\s*([-+]?\d[\d.]*(?:e[-+]?\d+)?)", re.IGNORECASE | re.MULTILINE)


@dataclass(frozen=True)
class Crossing:
    name: str
    mos: str
    resistor: str
    capacitor: str
    hbt: str
    diode: str
    temp: float
    vdd: float
    vcc: float

    def header(self):
        models = os.path.expandvars(MODELS)
        return "\n".join([f"* {self.name}",
                          f".lib {models}/cornerMOSlv.lib mos_{self.mos}",
                          f".lib {models}/cornerMOShv.lib mos_{self.mos}",
                          f".lib {models}/cornerRES.lib res_{self.resistor}",
                          f".lib {models}/cornerCAP.lib cap_{self.capacitor}",
                          f".lib {models}/cornerHBT.lib hbt_{self.hbt}",
                          f".lib {models}/cornerDIO.lib dio_{self.diode}",
                          f".include {models}/sg13g2_bondpad.lib",
                          f".temp {self.temp:g}",
                          f".param vdd={self.vdd:g}",
                          f".param vcc={self.vcc:g}"]) + "\n"


CROSSINGS = [
    Crossing("slow_cold_low", "ss", "wcs", "wcs", "wcs", "ss", -40, 1.14, 2.375),
    Crossing("fast_hot_low", "ff", "bcs", "bcs", "bcs", "ff", 125, 1.14, 2.375),
    Crossing("slow_devices_fast_passives", "ss", "bcs", "bcs", "wcs", "ss", 27, 1.2, 2.5),
    Crossing("fast_devices_slow_passives", "ff", "wcs", "wcs", "bcs", "ff", 27, 1.2, 2.5),
    Crossing("typical_hot_high", "tt", "typ", "typ", "typ", "tt", 125, 1.26, 2.625),
    Crossing("typical_cold_high", "tt", "typ", "typ", "typ", "tt", -40, 1.26, 2.625),
]

# SHORTEST BENCH OF EACH BLOCK
TESTBENCHES = {
    "bias": "benches/bias_start_tb.sp",
    "level": "benches/level_tb.sp",
    "converter": "benches/converter_tb.sp",
    "driver": "benches/driver_tb.sp",
    "div2 and div34": "benches/div_tb.sp",
    "mux, delay and line_bias": "benches/line_step_tb.sp",
}
RELEASE_CELLS = ["bias", "level", "line_bias", "mux", "gate", "pdc", "pump", "filter"]
RELEASE_NAME = "pdc, pump and filter"


def with_measures(text, root):
    """The deck with a peak VCE and VBC measure for every npn it holds, ahead of its control block."""
    folder = Path(root)
    source = folder / "flat.sp"
    source.write_text(text)
    devices = stress.npns(stress.read_deck(source, ROOT))
    extra = stress.measures(devices)
    # A deck that saves chosen vectors keeps only those, so the copies must be saved too.
    if re.search(r"^\s*\.?save\b", text, re.IGNORECASE | re.MULTILINE):
        extra += [f".save v({line.split()[1]})" for line in extra if line.startswith("E")]
    lines = text.splitlines()
    at = next((index for index, line in enumerate(lines) if line.strip().lower() in (".control", ".end")),
              len(lines))
    return "\n".join(lines[:at] + extra + lines[at:]) + "\n", devices


def run_testbench(crossing, path, folder):
    header = folder / "corner.spice"
    header.write_text(crossing.header())
    path = ROOT / path
    text, devices = with_measures(testbench.deck(path.read_text(), header, path.parent), folder)
    return testbench.simulate("deck", text, folder), devices


def lock_corner(crossing, folder):
    """The crossing as a sign-off corner for the decks of detector, pump and filter in lock."""
    header = folder / "corner.spice"
    header.write_text(crossing.header())
    cells = testbench.cells_netlist(folder, RELEASE_CELLS, stdcells=True)
    return Corner(crossing.name, crossing.vdd, crossing.vcc, crossing.temp, header, cells, folder)


def run_release(crossing, folder):
    """The release bench's deck (detector, pump and filter in lock) at the crossing, and its VCTRL step."""
    corner = lock_corner(crossing, folder)
    # The release deck's start at 1 ns steps failed at typical_hot_high, so the crossings take the careful start.
    text, devices = with_measures(release_deck(corner, careful=True), folder)
    log = testbench.simulate("release", text, folder)
    step = release_step(folder)
    return log + f"\nboost_release_mv = {abs(step) * 1e3:.4g}\n", devices


def one(crossing, block, path):
    folder = ROOT / "build/crossings" / crossing.name / re.sub(r"\W+", "_", block)
    folder.mkdir(parents=True, exist_ok=True)
    row = {"crossing": crossing.name, "block": block, "bench": path or "release bench"}
    try:
        log, devices = run_release(crossing, folder) if path is None else run_testbench(crossing, path, folder)
        peaks = stress.peaks(log, devices)
    except (SimulationError, ValueError, OSError) as failure:
        return row | {"status": f"failed: {failure}"}
    figures = [f"{name}={value}" for name, value in FIGURE.findall(log)
               if not re.match(r"(vce|vbc)_\d{4}$", name, re.IGNORECASE)]
    row |= {"status": "ran", "npn": len(peaks), "over_rule": sum(1 for _, peak, _ in peaks if peak > VCE_RULE),
            "figures": " ".join(figures)}
    if peaks:
        vce = max(peaks, key=lambda item: item[1])
        vbc = max(peaks, key=lambda item: item[2])
        row |= {"vce_max": f"{vce[1]:.3f}", "vce_device": vce[0].path,
                "vbc_max": f"{vbc[2]:.3f}", "vbc_device": vbc[0].path}
    return row


RESULTS = ROOT / "build/crossings/results.csv"
TABLE = ROOT / "doc/crossings_table.rst"


def write_table(results=RESULTS, table=TABLE):
    """The results as an rst table, generated here and committed with this generator."""
    with open(results, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{results} holds no row")
    lines = [".. Generated by python3 -m mdllclock.crossings --table from build/crossings/results.csv.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Crossing", "     - Block", "     - Run", "     - npn", "     - Over 1.4 V",
             "     - Peak VCE (V)", "     - Device", "     - Peak VBC (V)"]
    for row in rows:
        lines += [f"   * - {row['crossing']}", f"     - {row['block']}", f"     - {row['status']}",
                  f"     - {row['npn'] or '-'}", f"     - {row['over_rule'] or '-'}",
                  f"     - {row['vce_max'] or '-'}",
                  f"     - ``{row['vce_device']}``" if row["vce_device"] else "     - -",
                  f"     - {row['vbc_max'] or '-'}"]
    table.write_text("\n".join(lines) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--table", action="store_true", help="only write the rst table from the last results")
    parser.add_argument("--only", nargs="*", default=None, help="crossing names")
    parser.add_argument("--block", nargs="*", default=None,
                        help="run these blocks again and replace their rows in the last results")
    options = parser.parse_args(argv[1:])
    if options.table:
        write_table()
        return 0
    crossings = [crossing for crossing in CROSSINGS if options.only is None or crossing.name in options.only]
    if not crossings:
        print("no crossing of that name", file=sys.stderr)
        return 2

    jobs = [(crossing, block, path) for crossing in crossings
            for block, path in [*TESTBENCHES.items(), (RELEASE_NAME, None)]
            if options.block is None or block in options.block]
    if not jobs:
        print("no block of that name", file=sys.stderr)
        return 2
    with ThreadPoolExecutor(options.jobs) as pool:
        rows = list(pool.map(lambda job: one(*job), jobs))
    if options.block is not None:
        with open(RESULTS, newline="") as handle:
            last = list(csv.DictReader(handle))
        fresh = {(row["crossing"], row["block"]): row for row in rows}
        rows = [fresh.pop((row["crossing"], row["block"]), row) for row in last] + list(fresh.values())

    table = RESULTS
    fields = ["crossing", "block", "bench", "status", "npn", "over_rule", "vce_max", "vce_device",
              "vbc_max", "vbc_device", "figures"]
    with open(table, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fields)
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print(f"{row['crossing']:28s} {row['block']:26s} {row['status'][:60]:60s} "
              f"VCE {row.get('vce_max', '-'):>6s} ({row.get('vce_device', '-')})")
    print(f"table: {table}")
    return 1 if any(row["status"] != "ran" for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
