# ------------------------------------------------------------------------------------------------
# ratios.py: sweep of the trim's ratio table fc(k) / fc(16)
# ------------------------------------------------------------------------------------------------
"""Writes the trim's ratio table of a mode, swept on the transistor filter at tt or (--ideal) the
mode's geometric law: tracking mode to waitra/ratios_track.csv, with --direct direct mode to
waitra/ratios.csv.

With --drawn, the sweep runs on the filter as signed off: the ota and cmfb from build/layout/, the
others as schematics."""
import argparse
import os
import sys
import tempfile

import numpy as np

from waitra import bench, lock
from waitra.ngspice import Session
from waitra.table import CENTRE, CODES, DIRECT, SPANS, TABLES, TRACK, ideal, write


def sweep(folder, root, header=None, netlist=None, drawn=False, mode=TRACK):
    """fc(k) in Hz of the filter at tt, one AC sweep a code in one session, and in tracking mode
    the lock at each code (None in direct mode).

    The header defaults to the kit's tt corner and the netlist to the leaf cells under root
    (bench.leaf_cells, with drawn the ota and cmfb extracted). A code whose lock misses its
    windows is measured all the same, since the top codes may sit at the loop's bound at tt.
    """
    # The sweep settles each code as the trim bench does: ngspice's own 10 us transient fallback
    # left codes 0 to 7 of the direct mode with the passband gain in its window and fc at 120 kHz,
    # so the fallback runs 200 us and the node common modes are checked
    setting = bench.kit_setting(folder, root, "tt", header, netlist, drawn)
    track = mode == TRACK

    corners = np.zeros(CODES)
    locks = [None] * CODES
    with Session(folder, log="ratios.log", transient_op=True) as session:
        session.load_text(bench.deck(setting, root, "ratio sweep", probes=True, mode=mode, lock_probes=track),
                          "ratios.sp")
        bench.start(session)
        fixture = bench.Fixture(session, setting.vddd, mode, judge_lock=False)
        for code in range(CODES):
            corners[code] = fixture.corner(code)
            if track:
                locks[code] = fixture.lock()
    return corners, locks


def table(corners, locks, mode=TRACK):
    """The ratios fc(k) / fc(16) and the table's remarks on the codes that did not lock.

    A code that did not lock but whose current error lies within its window still regulates G, so
    its ratio stands; a code whose loop sits at a bound continues the mode's design law from the
    nearest code that regulates, on the side of code 16."""
    step = SPANS[mode] ** (1 / 31)
    outside, parked = [], []
    for code, found in enumerate(locks):
        if found is None:
            continue
        try:
            lock.judge(found)
        except lock.LockError:
            outside.append(code)
            if not abs(found.error_pct) <= lock.ERROR_WINDOW:
                parked.append(code)
    if CENTRE in parked:
        raise lock.LockError(f"the loop does not lock at code {CENTRE}, so no ratio can be formed")

    corners = np.array(corners, dtype=float)
    for code in sorted((code for code in parked if code > CENTRE)):
        corners[code] = corners[code - 1] * step
    for code in sorted((code for code in parked if code < CENTRE), reverse=True):
        corners[code] = corners[code + 1] / step

    remarks = []
    if outside:
        remarks.append(f"codes that did not lock at tt (lock windows of the tracking loop missed): {listed(outside)}")
    if parked:
        remarks.append(f"codes whose loop sat at a bound, their ratios continuing the law {SPANS[mode]}^(1/31) "
                       f"from the nearest code that regulated: {listed(parked)}")
    regulating = [code for code in outside if code not in parked]
    if regulating:
        remarks.append(f"codes whose current error stayed within its window, their ratios as measured: "
                       f"{listed(regulating)}")
    return corners / corners[CENTRE], remarks


def listed(codes):
    return ", ".join(str(code) for code in codes)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ideal", action="store_true", help="write the mode's geometric design law")
    parser.add_argument("--direct", action="store_true", help="direct mode: vb from the dac's tap, master off")
    parser.add_argument("--dir", default=os.path.join(tempfile.gettempdir(), "waitra_ratios"),
                        help="run folder of the sweep")
    parser.add_argument("--output", help="the table to write; by default the mode's table in waitra/")
    parser.add_argument("--drawn", action="store_true",
                        help="sweep the filter as signed off, the ota and cmfb from build/layout/")
    args = parser.parse_args(argv)
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    mode = DIRECT if args.direct else TRACK
    output = args.output or TABLES[mode]
    options = ["--direct"] if args.direct else []
    what = "direct mode (track = 0)" if args.direct else "tracking mode"
    if args.ideal:
        command = " ".join(["python3 -m waitra.ratios", "--ideal"] + options)
        write(ideal(mode), command, f"the ideal geometric law r^(k-16), r = {SPANS[mode]}^(1/31), of "
              f"{what}, not yet swept on the transistor filter", output)
        return 0
    try:
        note = bench.source_note(root)
        corners, locks = sweep(args.dir, root, drawn=args.drawn, mode=mode)
        ratios, remarks = table(corners, locks, mode)
        command = " ".join(["python3 -m waitra.ratios"] + (["--drawn"] if args.drawn else []) + options)
        cells = "the ota and cmfb extracted" if args.drawn else "the schematics"
        write(ratios, command, f"fc(k) / fc(16) swept on the transistor filter in {what} at tt, {cells}, "
              f"on {note}", output, remarks)
    except Exception as error:
        print(f"ratio sweep failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
