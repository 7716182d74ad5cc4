"""Static offset of detector and pump over temperature, with TRIM frozen at the code found at 27 C.

    python3 -m mdllclock.drift [--process tt]
"""

import argparse
import os
import sys

from .bench import TRIM_CODES, drifts, trim_sweep
from .crossings import Crossing, lock_corner
from .ngspice import ROOT, SimulationError

TEMPERATURES = (-40, 0, 27, 85, 125)
PASSIVES = {"tt": "typ", "ss": "wcs", "ff": "bcs"}


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--process", choices=sorted(PASSIVES), default="tt")
    process = parser.parse_args(argv[1:]).process
    os.environ["SPICE_USERINIT_DIR"] = str(ROOT / "build/spice")

    def corner(temp):
        passive = PASSIVES[process]
        crossing = Crossing(f"{process}_{temp}C", process, passive, passive, passive, process, temp, 1.2, 2.5)
        folder = ROOT / "build/drift" / crossing.name
        folder.mkdir(parents=True, exist_ok=True)
        return lock_corner(crossing, folder)

    try:
        code, untrimmed = trim_sweep(corner(27))
        print(f"TRIM at 27 C: {code} (untrimmed offset {untrimmed * 1e12:+.2f} ps)", flush=True)
        rows = []
        for temp in TEMPERATURES:
            offset, = drifts(corner(temp), [code], name="frozen", careful=True)
            rows.append((temp, offset))
    except (SimulationError, ValueError, OSError) as failure:
        print(f"drift failed: {failure}", file=sys.stderr)
        return 1
    print(f"offset with TRIM frozen at {code} ({process}, nominal supplies, scaled by the nominal C1 and pump current)")
    for temp, offset in rows:
        print(f"{temp:5d} C  {offset * 1e12:+7.2f} ps")
    print(f"spread {max(o for _, o in rows) * 1e12 - min(o for _, o in rows) * 1e12:.2f} ps over "
          f"{TEMPERATURES[0]} to {TEMPERATURES[-1]} C; the trim search's codes are {TRIM_CODES}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
