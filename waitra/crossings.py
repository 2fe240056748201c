# ------------------------------------------------------------------------------------------------
# crossings.py: block benches at the specification's crossings
# ------------------------------------------------------------------------------------------------
"""Runs each block's shortest deck and the filter's trim and bracket benches at the crossings of
process, supply, temperature and passives that the specification's ranges allow, and writes the
figures, failures too, to doc/crossings.rst."""
import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
import tomllib

from waitra import corner
from waitra.bench import leaf_cells

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^([a-z_][a-z_0-9]*)\s+=\s+([-+0-9.eE]+)\s*$")
# ------------------------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------------------------
CROSSINGS = [
    {"name": "ss_cold_3v6", "process": "ss", "vdd": 3.6, "temp": -40, "res": "wcs", "cap": "wcs",
     "hbt": "wcs", "params": {"vddd": 1.08}, "about": "slow and cold at 3.6 V, vddd 1.08 V"},
    {"name": "ff_hot_3v0", "process": "ff", "vdd": 3.0, "temp": 85, "res": "bcs", "cap": "bcs",
     "hbt": "bcs", "params": {"vddd": 1.32}, "about": "fast and hot at 3.0 V, vddd 1.32 V"},
    {"name": "ss_passives_bcs", "process": "ss", "vdd": 3.3, "temp": 27, "res": "bcs", "cap": "bcs",
     "hbt": "wcs", "params": {"vddd": 1.2}, "about": "slow devices, rppd and cap_cmim at bcs, 27 C"},
    {"name": "ff_passives_wcs", "process": "ff", "vdd": 3.3, "temp": 27, "res": "wcs", "cap": "wcs",
     "hbt": "bcs", "params": {"vddd": 1.2}, "about": "fast devices, rppd and cap_cmim at wcs, 27 C"},
]

# the shortest deck of each block, in benches/blocks
BLOCK_DECKS = [("ota", "ota_op"), ("cmfb", "cmfb_loop"), ("dac", "dac_codes"),
               ("level shifters", "level_shift"), ("reference", "reference_start"),
               ("vbbuf", "vbbuf_offset"), ("bias", "bias_out")]


# ------------------------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------------------------
def figures(text):
    return {match[1]: float(match[2]) for match in map(FIGURE.match, text.splitlines()) if match}


def prepare(folder, crossing):
    """Run folder with the crossing's header, the leaf cells and the kit's start-up file."""
    os.makedirs(folder, exist_ok=True)
    header = os.path.join(folder, "corner.spice")
    with open(header, "w") as handle:
        handle.write(corner.corner_header(crossing))
    netlist = os.path.join(folder, "cells.spice")
    with open(netlist, "w") as handle:
        handle.writelines(f".include {path}\n" for path in leaf_cells(ROOT, drawn=True))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(corner.spiceinit())
    return header, netlist


def run_block(folder, crossing, deck):
    prepare(folder, crossing)
    shutil.copy(os.path.join(ROOT, "benches", "blocks", deck + ".sp"), os.path.join(folder, "deck.sp"))
    return run_ngspice(folder)


def run_bracket(folder, crossing):
    header, netlist = prepare(folder, crossing)
    with open(os.path.join(ROOT, "benches", "bracket.sp")) as handle:
        title, body = handle.read().split("\n", 1)
    # KLU, as the sign-off configuration's [spice] options give it: with the extracted wiring
    # capacitors Sparse 1.3 takes minutes for each operating point of the filter
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(f"{title}\n.include {header}\n.include {netlist}\n.option klu\n{body}")
    return run_ngspice(folder)


def run_ngspice(folder):
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    failed = done.returncode != 0 or re.search(r"(?im)^\s*error|timestep too small|simulation\(s\) aborted",
                                               done.stdout + done.stderr)
    return figures(done.stdout), "ngspice failed, see run.log" if failed else ""


def run_trim(folder, crossing):
    header, netlist = prepare(folder, crossing)
    environment = dict(os.environ, SIGNOFF_HEADER=header, SIGNOFF_NETLIST=netlist, SIGNOFF_DIR=folder,
                       SIGNOFF_CORNER=crossing["name"], SIGNOFF_SEED="",
                       SIGNOFF_VDDD=str(crossing["params"]["vddd"]))
    done = subprocess.run([sys.executable, "-m", "waitra.bench", "trim"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    with open(os.path.join(folder, "bench.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    return figures(done.stdout), done.stderr.strip().splitlines()[-1] if done.returncode else ""


# ------------------------------------------------------------------------------------------------
# Judgement and record
# ------------------------------------------------------------------------------------------------
def rows(path=corner.LIMITS):
    """The locked rows that trim and bracket figures hold at every corner: (name, figure, min, max, stretch)."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    found = []
    for row in table["spec"]:
        bench, _, figure = row["figure"].partition(".")
        if bench in ("trim", "bracket") and "corners" not in row and "samples" not in row:
            found.append((row["name"], row["figure"], row.get("min"), row.get("max"), row.get("stretch", False)))
    return found


def judge(results):
    """Each locked row at each crossing: met, missed or not measured."""
    verdicts = []
    for name, figure, low, high, stretch in rows():
        bench, _, key = figure.partition(".")
        for crossing in CROSSINGS:
            value = results.get((crossing["name"], bench), ({}, ""))[0].get(key)
            if value is None:
                state = "not measured"
            elif (low is not None and value < low) or (high is not None and value > high):
                state = "missed (stretch)" if stretch else "missed"
            else:
                state = "met"
            verdicts.append((name, crossing["name"], value, state))
    return verdicts


def table(header, lines):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(str(item).ljust(width) for item, width in zip(header, widths)), rule]
    text += ["  ".join(str(item).ljust(width) for item, width in zip(line, widths)) for line in lines]
    return "\n".join(text + [rule])


def record(results, verdicts, folder, output):
    crossings = table(["crossing", "process", "vdd (V)", "temp (C)", "rppd", "cap_cmim", "vddd (V)"],
                      [[c["name"], c["process"], c["vdd"], c["temp"], c["res"], c["cap"], c["params"]["vddd"]]
                       for c in CROSSINGS])
    blocks = []
    for crossing in CROSSINGS:
        for block, deck in BLOCK_DECKS + [("filter", "trim"), ("filter", "bracket")]:
            found, failure = results[(crossing["name"], deck)]
            shown = ", ".join(f"{name} {value:.4g}" for name, value in found.items()) or "no figure"
            blocks.append([crossing["name"], block, deck, failure or "ran", shown])
    rows_text = table(["row", "crossing", "figure", "status"],
                      [[name, where, "-" if value is None else f"{value:.4g}", state]
                       for name, where, value, state in verdicts])
    missed = [item for item in verdicts if item[3] in ("missed", "not measured")]
    failed = [line for line in blocks if line[3] != "ran"]
    summary = (f"{len(missed)} locked row results were missed or not measured, and {len(failed)} deck runs "
               f"failed." if missed or failed else
               "Every locked row held at every crossing, and every deck ran.")
    text = f""".. ------------------------------------------------------------------------------------------------
.. crossings.rst: block benches at the crossings of the ranges
.. ------------------------------------------------------------------------------------------------
.. Generated by `make crossings` (python3 -m waitra.crossings), which ran the decks in {folder}.

===============================
Waitra crossings of the ranges
===============================

1. Crossings
============

The locked corners pair slow devices with the low supply and fast devices with the high one, and
set the passives with the devices. The crossings below take the other pairings that the
specification's ranges allow. Each was run once, outside the sign-off run: the block decks on
the blocks' schematics, the trim and bracket on the filter as signed off, with the ota and cmfb
extracted from their layouts.

{crossings}

2. Locked rows at the crossings
===============================

The trim and bracket benches ran at each crossing, and their figures are held to the locked rows
that apply at every corner. {summary}

{rows_text}

3. Block decks
==============

Each block's shortest deck in benches/blocks ran at each crossing. The figures are those that the
deck prints, in its own units, and a deck that failed says so.

{table(["crossing", "block", "deck", "status", "figures"], blocks)}
"""
    with open(output, "w") as handle:
        handle.write(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.path.join(ROOT, "build", "crossings"))
    parser.add_argument("--output", default=os.path.join(ROOT, "doc", "crossings.rst"))
    parser.add_argument("-j", "--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        for crossing in CROSSINGS:
            base = os.path.join(args.dir, crossing["name"])
            for _, deck in BLOCK_DECKS:
                jobs[(crossing["name"], deck)] = pool.submit(run_block, os.path.join(base, deck), crossing, deck)
            jobs[(crossing["name"], "trim")] = pool.submit(run_trim, os.path.join(base, "trim"), crossing)
            jobs[(crossing["name"], "bracket")] = pool.submit(run_bracket, os.path.join(base, "bracket"), crossing)
        results = {}
        for key, job in jobs.items():
            try:
                results[key] = job.result()
            except Exception as error:
                results[key] = ({}, f"could not run: {error}")
    verdicts = judge(results)
    record(results, verdicts, os.path.relpath(args.dir, ROOT), args.output)
    for name, where, value, state in verdicts:
        print(f"{name} {where}: {state}" + ("" if value is None else f" ({value:.4g})"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
