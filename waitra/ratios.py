# ------------------------------------------------------------------------------------------------
# ratios.py: sweep of the trim's ratio table fc(k) / fc(16)
# ------------------------------------------------------------------------------------------------
"""Writes the trim's ratio table, swept on the transistor filter at tt or (--ideal) geometric.

With --netlist, the sweep runs on the cells that file holds (the drawn cells extracted, the others
as schematics) in place of the leaf cells under cells/."""
import argparse
import os
import sys
import tempfile

import numpy as np

from waitra import bench
from waitra.ngspice import Session
from waitra.table import CENTRE, CODES, TABLE, ideal, write


def sweep(folder, root, header=None, netlist=None):
    """fc(k) / fc(16) of the filter at tt, one AC sweep a code in one session.

    The header defaults to the kit's tt corner and the netlist to the leaf cells under root/cells.
    """
    setting = bench.kit_setting(folder, root, "tt", header, netlist)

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
    parser.add_argument("--netlist", help="cells to sweep, in place of the leaf cells under cells/")
    args = parser.parse_args(argv)
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    if args.ideal:
        write(ideal(), "python3 -m waitra.ratios --ideal", "the ideal geometric law r^(k-16), "
              "r = 1.68^(1/31), not yet swept on the transistor filter", args.output)
        return 0
    try:
        netlist = os.path.abspath(args.netlist) if args.netlist else None
        if netlist and not os.path.isfile(netlist):
            raise FileNotFoundError(f"no netlist {netlist}")
        ratios = sweep(args.dir, root, netlist=netlist)
        command = "python3 -m waitra.ratios" + (f" --netlist {args.netlist}" if args.netlist else "")
        what = "the drawn cells extracted" if args.netlist else "the schematics"
        write(ratios, command, f"fc(k) / fc(16) swept on the transistor filter at tt, {what}", args.output)
    except Exception as error:
        print(f"ratio sweep failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
