"""Block testbenches run at a chosen corner in a run folder of their own."""

import os
import re
import tomllib
from pathlib import Path

from . import stress
from .ngspice import ROOT, SimulationError, run

CORNERS = ("tt_27C", "ss_125C", "ff_m40C")
STDCELLS = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
CORNER_INCLUDE = re.compile(r"^\s*\.include\s+\S*build/corners/\S+\s*$", re.IGNORECASE | re.MULTILINE)


def header(corner):
    """The corner's model header that make kit writes."""
    if corner not in CORNERS:
        raise SimulationError(f"unknown corner {corner!r}, not one of {', '.join(CORNERS)}")
    path = ROOT / "build/corners" / f"{corner}.spice"
    if not path.is_file():
        raise SimulationError(f"{path} is missing, run make kit first")
    return path


def supplies(corner):
    """VDD, VCC and temperature of a sign-off corner, from the locked limits."""
    with open(ROOT / "signoff/mdll.limits.toml", "rb") as handle:
        corners = {item["name"]: item for item in tomllib.load(handle)["corner"]}
    if corner not in corners:
        raise SimulationError(f"unknown corner {corner!r}, not one of {', '.join(corners)}")
    item = corners[corner]
    return item["vdd"], item["params"]["vcc"], item["temp"]


def cells_netlist(folder, cells, stdcells=False):
    """A netlist in the folder that includes each named cell of circuits/, and the kit's standard cells."""
    path = Path(folder) / "cells.spice"
    path.write_text((f".include {STDCELLS}\n" if stdcells else "")
                    + "".join(f".include {ROOT / 'circuits' / cell}.sp\n" for cell in cells))
    return path


def deck(text, corner_header, folder=ROOT):
    """The deck with the corner header in place of its own corner, every include made absolute. A testbench
    that takes its corner from the command line has none of its own."""
    if len(CORNER_INCLUDE.findall(text)) > 1:
        raise SimulationError("the testbench includes more than one corner header from build/corners/")
    lines = CORNER_INCLUDE.sub("", text).splitlines()
    for index, line in enumerate(lines):
        match = stress.INCLUDE.match(line)
        if match:
            lines[index] = f".include {stress.resolve(match.group(2), folder, ROOT)}"
    return "\n".join([lines[0], f".include {corner_header}", *lines[1:]]) + "\n"


def fresh_folder(folder, patterns):
    """Make the run folder and delete the files that an earlier run left there, so none can be read again."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for pattern in patterns:
        for stale in folder.glob(pattern):
            stale.unlink()
    return folder


def simulate(name, text, folder):
    """Run the deck in its folder with the kit's start-up file, failing on any error in the log."""
    # The OSDI models and one thread a run come from the start-up file that make kit writes.
    os.environ["SPICE_USERINIT_DIR"] = str(ROOT / "build/spice")
    return run(name, text, folder)
