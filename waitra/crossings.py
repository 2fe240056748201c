# ------------------------------------------------------------------------------------------------
# crossings.py: block and function benches at the specification's crossings
# ------------------------------------------------------------------------------------------------
"""Runs each block's shortest deck and the filter's trim and bracket benches at the crossings of
process, supply, temperature and passives that the specification's ranges allow, and the function
bench at the crossings of vdd and vddd at each corner, and writes the figures, failures too, to
doc/crossings.rst."""
import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib

from waitra import corner
from waitra.bench import DRAWN, LEAF_CELLS, leaf_cells
from waitra.post import FUNCTION_WINDOWS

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

# function bench: both supply ranges crossed at each corner's process, temperature and passives
FUNCTION_VDD  = (3.0, 3.6)
FUNCTION_VDDD = (1.08, 1.32)


def volts(value):
    whole, _, fraction = f"{value:.2f}".partition(".")
    return f"{whole}v{fraction.rstrip('0') or '0'}"


def function_crossings(path=corner.LIMITS):
    """Each locked corner at vdd 3.0 and 3.6 V against vddd 1.08 and 1.32 V."""
    found = []
    for name, entry in corner.corners(path).items():
        for vdd in FUNCTION_VDD:
            for vddd in FUNCTION_VDDD:
                found.append(dict(entry, name=f"{name}_{volts(vdd)}_{volts(vddd)}", vdd=vdd,
                                  params=dict(entry.get("params", {}), vddd=vddd), corner=name))
    return found


# the shortest deck of each block, in benches/blocks
BLOCK_DECKS = [("ota", "ota_op"), ("cmfb", "cmfb_loop"), ("dac", "dac_codes"),
               ("level shifters", "level_shift"), ("reference", "reference_start"),
               ("vbbuf", "vbbuf_offset"), ("bias", "bias_out")]


# ------------------------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------------------------
def figures(text):
    return {match[1]: float(match[2]) for match in map(FIGURE.match, text.splitlines()) if match}


def cell_paths(layout=None):
    """The leaf cells as signed off, with the drawn ota and cmfb from layout where it is given."""
    if layout is None:
        return leaf_cells(ROOT, drawn=True)
    paths = []
    for cell, path in zip(LEAF_CELLS, leaf_cells(ROOT)):
        if cell in DRAWN:
            path = os.path.join(os.path.abspath(layout), f"{cell}.spice")
            if not os.path.isfile(path):
                raise FileNotFoundError(f"no drawn netlist {path}")
        paths.append(path)
    return paths


def prepare(folder, crossing, layout=None):
    """Run folder with the crossing's header, the leaf cells and the kit's start-up file."""
    os.makedirs(folder, exist_ok=True)
    header = os.path.join(folder, "corner.spice")
    with open(header, "w") as handle:
        handle.write(corner.corner_header(crossing))
    netlist = os.path.join(folder, "cells.spice")
    with open(netlist, "w") as handle:
        handle.writelines(f".include {path}\n" for path in cell_paths(layout))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(corner.spiceinit())
    return header, netlist


def run_block(folder, crossing, deck, layout=None):
    prepare(folder, crossing, layout)
    shutil.copy(os.path.join(ROOT, "benches", "blocks", deck + ".sp"), os.path.join(folder, "deck.sp"))
    return run_ngspice(folder)


def filter_deck(folder, crossing, deck, layout=None):
    """A whole-filter deck of benches/ with the crossing's header and the leaf cells."""
    header, netlist = prepare(folder, crossing, layout)
    with open(os.path.join(ROOT, "benches", deck)) as handle:
        title, body = handle.read().split("\n", 1)
    # KLU, as the sign-off configuration's [spice] options give it: with the extracted wiring
    # capacitors Sparse 1.3 takes minutes for each operating point of the filter
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(f"{title}\n.include {header}\n.include {netlist}\n.option klu\n{body}")


def run_bracket(folder, crossing, layout=None):
    filter_deck(folder, crossing, "bracket.sp", layout)
    return run_ngspice(folder)


def run_function(folder, crossing, layout=None):
    """The function deck and its post script; a run that stops or that the script cannot judge
    gives its reason."""
    filter_deck(folder, crossing, "function.sp", layout)
    started = time.monotonic()
    found, failure = run_ngspice(folder)
    if not failure:
        done = subprocess.run([sys.executable, "-m", "waitra.post", "function"], cwd=ROOT,
                              env=dict(os.environ, SIGNOFF_DIR=folder), capture_output=True, text=True)
        with open(os.path.join(folder, "post.log"), "w") as handle:
            handle.write(done.stdout + done.stderr)
        found = figures(done.stdout)
        if done.returncode:
            failure = (done.stderr.strip().splitlines() or [f"post exited {done.returncode}"])[-1]
    found["run_minutes"] = (time.monotonic() - started) / 60
    return found, failure


STOP = re.compile(r"timestep too small; time = ([-+0-9.eE]+).*?trouble with node \"?([^\"\s]+)", re.I)


def failure_of(text, code):
    """Why an ngspice run gave no figures, or nothing where it ran through."""
    if stop := STOP.search(text):
        return f"timestep too small at {float(stop[1]) * 1e6:.3f} us, node {stop[2]}"
    if code != 0 or re.search(r"(?im)^\s*error|timestep too small|simulation\(s\) aborted", text):
        return "ngspice failed, see run.log"
    return ""


def run_ngspice(folder):
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    return figures(done.stdout), failure_of(done.stdout + done.stderr, done.returncode)


def run_trim(folder, crossing, layout=None):
    header, netlist = prepare(folder, crossing, layout)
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
JUDGED = ("trim", "bracket", "function")


def rows(path=corner.LIMITS):
    """The locked rows that trim, bracket and function figures hold at every corner: (name, figure,
    min, max, stretch)."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    found = []
    for row in table["spec"]:
        bench, _, figure = row["figure"].partition(".")
        if bench in JUDGED and "corners" not in row and "samples" not in row:
            found.append((row["name"], row["figure"], row.get("min"), row.get("max"), row.get("stretch", False)))
    return found


def judge(results, crossings=None, supplies=None):
    """Each locked row at each crossing of its bench: met, missed or not measured. The trim and
    bracket rows hold at the crossings, the function rows at the supply crossings."""
    crossings = CROSSINGS if crossings is None else crossings
    supplies = function_crossings() if supplies is None else supplies
    verdicts = []
    for name, figure, low, high, stretch in rows():
        bench, _, key = figure.partition(".")
        for crossing in supplies if bench == "function" else crossings:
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


def function_lines(results, supplies):
    """One line a function run: status, the gain at each loaded code, the vb step error and the run time."""
    lines = []
    for crossing in supplies:
        found, failure = results[(crossing["name"], "function")]
        gains = [found.get(f"gain{code}_db") for code, _, _ in FUNCTION_WINDOWS]
        numbers = [found.get("gain_db")] + gains + [found.get("vd_step_err_lsb")]
        minutes = found.get("run_minutes")
        lines.append([crossing["name"], failure or "ran"]
                     + ["-" if value is None else f"{value:.4f}" for value in numbers]
                     + ["-" if minutes is None else f"{minutes:.1f}"])
    return lines


def record(results, verdicts, folder, output, crossings=None, supplies=None):
    crossings = CROSSINGS if crossings is None else crossings
    supplies = function_crossings() if supplies is None else supplies
    crossings_text = table(["crossing", "process", "vdd (V)", "temp (C)", "rppd", "cap_cmim", "vddd (V)"],
                           [[c["name"], c["process"], c["vdd"], c["temp"], c["res"], c["cap"], c["params"]["vddd"]]
                            for c in crossings])
    supplies_text = table(["crossing", "corner", "process", "temp (C)", "rppd", "cap_cmim", "vdd (V)", "vddd (V)"],
                          [[c["name"], c["corner"], c["process"], c["temp"], c.get("res", "typ"),
                            c.get("cap", "typ"), c["vdd"], c["params"]["vddd"]] for c in supplies])
    blocks = []
    for crossing in crossings:
        for block, deck in BLOCK_DECKS + [("filter", "trim"), ("filter", "bracket")]:
            found, failure = results[(crossing["name"], deck)]
            shown = ", ".join(f"{name} {value:.4g}" for name, value in found.items()) or "no figure"
            blocks.append([crossing["name"], block, deck, failure or "ran", shown])
    functions = function_lines(results, supplies)
    rows_text = table(["row", "crossing", "figure", "status"],
                      [[name, where, "-" if value is None else f"{value:.4g}", state]
                       for name, where, value, state in verdicts])
    missed = [item for item in verdicts if item[3] in ("missed", "not measured")]
    failed = [line for line in blocks if line[3] != "ran"] + [line for line in functions if line[1] != "ran"]
    summary = (f"{len(missed)} locked row results were missed or not measured, and {len(failed)} deck runs "
               f"failed." if missed or failed else
               "Every locked row held at every crossing, and every deck ran.")
    codes = [f"code {code}" for code, _, _ in FUNCTION_WINDOWS]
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

{crossings_text}

The function bench ran at the supply crossings below, vdd 3.0 and 3.6 V against vddd 1.08 and
1.32 V at each corner's process, temperature and passives, on the filter as signed off with the
trim register in the kit's standard cells.

{supplies_text}

2. Locked rows at the crossings
===============================

The trim and bracket benches ran at each crossing and the function bench at each supply
crossing, and their figures are held to the locked rows that apply at every corner. {summary}

{rows_text}

3. Block decks
==============

Each block's shortest deck in benches/blocks ran at each crossing. The figures are those that the
deck prints, in its own units, and a deck that failed says so.

{table(["crossing", "block", "deck", "status", "figures"], blocks)}

4. Function bench
=================

The table below gives the passband gain at 100 kHz after each code load in dB, the gain furthest
from -6.02 dB, the largest error of the vb steps in LSB and the run's wall time in minutes. A run
that stopped or that the post script could not judge gives its reason.

{table(["crossing", "status", "gain_db"] + codes + ["vd_step_err_lsb", "minutes"], functions)}
"""
    with open(output, "w") as handle:
        handle.write(text)


def select(crossings, names):
    return crossings if names is None else [crossing for crossing in crossings if crossing["name"] in names]


def collect(jobs, results):
    for key, job in jobs.items():
        try:
            results[key] = job.result()
        except Exception as error:
            results[key] = ({}, f"could not run: {error}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.path.join(ROOT, "build", "crossings"))
    parser.add_argument("--output", default=os.path.join(ROOT, "doc", "crossings.rst"))
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--function-jobs", type=int, default=3,
                        help="function runs at once, each one ngspice run of about 10 minutes")
    parser.add_argument("--only", help="these crossings alone, with commas between them")
    parser.add_argument("--layout", help="folder of the drawn ota and cmfb netlists in place of build/layout")
    args = parser.parse_args(argv)
    names = None if args.only is None else set(args.only.split(","))
    crossings = select(CROSSINGS, names)
    supplies = select(function_crossings(), names)
    if names is not None and (unknown := names - {c["name"] for c in crossings + supplies}):
        parser.error(f"no crossing {', '.join(sorted(unknown))}")
    results = {}
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        for crossing in crossings:
            base = os.path.join(args.dir, crossing["name"])
            for _, deck in BLOCK_DECKS:
                jobs[(crossing["name"], deck)] = pool.submit(run_block, os.path.join(base, deck), crossing, deck,
                                                             args.layout)
            jobs[(crossing["name"], "trim")] = pool.submit(run_trim, os.path.join(base, "trim"), crossing, args.layout)
            jobs[(crossing["name"], "bracket")] = pool.submit(run_bracket, os.path.join(base, "bracket"), crossing,
                                                              args.layout)
        collect(jobs, results)
    # The function runs follow the block runs, in a pool of their own, so that no more ngspice
    # runs share the cores than the larger of the two counts
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(args.function_jobs) as pool:
        for crossing in supplies:
            folder = os.path.join(args.dir, "function", crossing["name"])
            jobs[(crossing["name"], "function")] = pool.submit(run_function, folder, crossing, args.layout)
        collect(jobs, results)
    verdicts = judge(results, crossings, supplies)
    record(results, verdicts, os.path.relpath(args.dir, ROOT), args.output, crossings, supplies)
    for name, where, value, state in verdicts:
        print(f"{name} {where}: {state}" + ("" if value is None else f" ({value:.4g})"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
