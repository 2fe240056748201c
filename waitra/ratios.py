# ------------------------------------------------------------------------------------------------
# ratios.py: sweep of the trim's ratio table fc(k) / fc(16)
# ------------------------------------------------------------------------------------------------
"""Writes the trim's ratio table, swept on the transistor filter at tt or (--ideal) geometric.

With --drawn, the sweep runs on the filter as signed off: the ota and cmfb from build/layout/, the
others as schematics."""
import argparse
import os
import sys
import tempfile

import numpy as np

from waitra import bench
from waitra.ngspice import Session
from waitra.table import CENTRE, CODES, TABLE, ideal, write


def sweep(folder, root, header=None, netlist=None, drawn=False):
    """fc(k) / fc(16) of the filter at tt, one AC sweep a code in one session.

    The header defaults to the kit's tt corner and the netlist to the leaf cells under root
    (bench.leaf_cells, with drawn the ota and cmfb extracted).
    """
    setting = bench.kit_setting(folder, root, "tt", header, netlist, drawn)

    corners = np.zeros(CODES)
    with Session(folder, log="ratios.log", transient_op=True) as session:
        session.load_text(bench.deck(setting, root, "ratio sweep"), "ratios.sp")
        fixture = bench.Fixture(session, setting.vddd)
        for code in range(CODES):
            corners[code] = fixture.corner(code)
    return corners / corners[CENTRE]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ideal", action="store_true", help="write the geometric design law")
    parser.add_argument("--dir", default=os.path.join(tempfile.gettempdir(), "waitra_ratios"),
                        help="run folder of the sweep")
    parser.add_argument("--output", default=TABLE)
    parser.add_argument("--drawn", action="store_true",
                        help="sweep the filter as signed off, the ota and cmfb from build/layout/")
    args = parser.parse_args(argv)
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    if args.ideal:
        write(ideal(), "python3 -m waitra.ratios --ideal", "the ideal geometric law r^(k-16), "
              "r = 1.68^(1/31), not yet swept on the transistor filter", args.output)
        return 0
    try:
        ratios = sweep(args.dir, root, drawn=args.drawn)
        command = "python3 -m waitra.ratios" + (" --drawn" if args.drawn else "")
        what = "the ota and cmfb extracted" if args.drawn else "the schematics"
        write(ratios, command, f"fc(k) / fc(16) swept on the transistor filter at tt, {what}", args.output)
    except Exception as error:
        print(f"ratio sweep failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
