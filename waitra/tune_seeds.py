# ------------------------------------------------------------------------------------------------
# tune_seeds.py: master G error over mismatch seeds and corners
# ------------------------------------------------------------------------------------------------
"""Runs benches/blocks/tune_offset.sp for mismatch seeds 1 to 20 at tt, and without mismatch at the
five locked corners, one ngspice process a run, and prints the G error of a filter ota at the
locked vb against I_ref / Vd at 27 C, its drift at -40 and 85 C, and their statistics.

The deck and every file that it includes are read once, before the first run, and written into
each run folder, so all runs simulate the same circuit while the cells are being edited."""
import argparse
import concurrent.futures
import dataclasses
import hashlib
import math
import os
import re
import subprocess
import sys

from waitra.drift import table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "blocks", "tune_offset.sp")

# ------------------------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------------------------
SEEDS         = range(1, 21)
SEED_CORNER   = "tt"
CORNERS       = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
TEMPERATURES  = ("m40", "27", "85")
MAX_JOBS      = 3
TIME_LIMIT    = 1800            # s, one ngspice run
LOCK_WINDOW   = 0.2             # %, the lock row's current error

FIGURE = re.compile(r"^([a-z_][a-z_0-9]*)\s+=\s+([-+0-9.eE]+|nan|inf)\s*$", re.IGNORECASE)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
LIBRARY = re.compile(r"^\.lib\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
SECTION = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.IGNORECASE)
NEEDED = ("vb_v_27", "vd_mv_27", "iref_ua_27", "lock_error_pct_m40", "lock_error_pct_27", "lock_error_pct_85",
          "g_error_pct_27", "g_drift_pct_m40", "g_drift_pct_85", "draw_delvto_mv", "draw_nsmm_rsh")


class SeedError(RuntimeError):
    """A run gave no figure, or the runs cannot be summed up."""


# ------------------------------------------------------------------------------------------------
# Mismatch header
# ------------------------------------------------------------------------------------------------
def sections(path):
    """The section names of a kit library file."""
    with open(path) as handle:
        return {match[1].lower() for match in map(SECTION.match, handle) if match}


def unswitched(header, sections_of=sections):
    """The .lib lines of a mismatch header that stay on a nominal section although their library
    has a mismatch variant, as (file, section) pairs; raises when the header holds no .lib line or
    names a section that its file lacks."""
    found = []
    libraries = [match for match in map(LIBRARY.match, header.splitlines()) if match]
    if not libraries:
        raise SeedError("the header selects no library")
    for match in libraries:
        path, section = match[1], match[2].lower()
        known = sections_of(os.path.expandvars(path))
        if section not in known:
            raise SeedError(f"{os.path.basename(path)} has no section {section}")
        if not section.endswith("_mismatch") and f"{section}_mismatch" in known:
            found.append((os.path.basename(path), section))
    return found


# ------------------------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------------------------
@dataclasses.dataclass
class Run:
    name: str
    figures: dict = dataclasses.field(default_factory=dict)
    failure: str = ""


def figures(text):
    return {match[1]: float(match[2]) for match in map(FIGURE.match, text.splitlines()) if match}


def judged(name, text, returncode):
    """A run's figures, or its failure: a non-zero exit, a missing figure or one that is not a
    number voids the run."""
    found = figures(text)
    found["transient_starts"] = sum(line.startswith("transient start") for line in text.splitlines())
    if returncode:
        reasons = [line.strip() for line in text.splitlines()
                   if line.startswith(("no lock", "no operating point", "vb moved", "the mismatch draw"))]
        return Run(name, found, reasons[-1] if reasons else f"ngspice exit {returncode}")
    missing = [key for key in NEEDED if key not in found]
    if missing:
        return Run(name, found, "no figure " + ", ".join(missing))
    bad = [key for key in NEEDED if not math.isfinite(found[key])]
    if bad:
        return Run(name, found, "figure not a number: " + ", ".join(bad))
    return Run(name, found)


def snapshot(deck=DECK, root=ROOT):
    """The deck and the files that it includes, by their paths relative to root; corner.spice is
    written for each run."""
    with open(deck) as handle:
        text = handle.read()
    files = {"deck.sp": text}
    for match in map(INCLUDE.match, text.splitlines()):
        if not match or match[1] == "corner.spice":
            continue
        path = os.path.join(root, match[1])
        if not os.path.isfile(path):
            raise SeedError(f"the deck includes {match[1]}, which is not there")
        with open(path) as handle:
            files[match[1]] = handle.read()
    return files


def run(folder, files, corner_name, seed=None):
    from waitra import corner

    name = corner_name if seed is None else f"seed {seed}"
    os.makedirs(folder, exist_ok=True)
    try:
        header = corner.header(corner_name, seed)
        left = unswitched(header) if seed is not None else []
    except (KeyError, OSError, SeedError) as error:
        return Run(name, failure=str(error.args[0] if error.args else error))
    if left:
        shown = ", ".join(f"{section} of {path}" for path, section in left)
        return Run(name, failure=f"the header keeps {shown} without mismatch")
    with open(os.path.join(folder, "corner.spice"), "w") as handle:
        handle.write(header)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(corner.spiceinit())
    for path, text in files.items():
        os.makedirs(os.path.dirname(os.path.join(folder, path)), exist_ok=True)
        with open(os.path.join(folder, path), "w") as handle:
            handle.write(text)
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        return Run(name, failure=f"no result within {TIME_LIMIT} s")
    text = done.stdout + done.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(text)
    return judged(name, text, done.returncode)


# ------------------------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------------------------
@dataclasses.dataclass
class Summary:
    count: int
    mean_pct: float
    sigma_pct: float
    drift_pct: float            # the largest |drift| at -40 or 85 C, with its sign
    drift_at: str
    lock_missed: int            # runs whose current error leaves the lock row's window somewhere


def summary(runs):
    """Mean and sample sigma of the 27 C error, and the largest drift, over runs with figures;
    every seed must have drawn its own devices."""
    good = [item for item in runs if not item.failure]
    if len(good) < 2:
        raise SeedError(f"{len(good)} run{'' if len(good) == 1 else 's'} with figures, too few for a sigma")
    draws = [(item.figures["draw_delvto_mv"], item.figures["draw_nsmm_rsh"]) for item in good]
    if len(set(draws)) < len(draws):
        raise SeedError("two seeds drew the same devices")
    if any(delvto == 0 for delvto, _ in draws):
        raise SeedError("a seed drew no mismatch")
    errors = [item.figures["g_error_pct_27"] for item in good]
    mean = sum(errors) / len(errors)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in errors) / (len(errors) - 1))
    drifts = [(item.figures[f"g_drift_pct_{tag}"], f"{item.name} at {celsius(tag)} C")
              for item in good for tag in ("m40", "85")]
    drift, where = max(drifts, key=lambda pair: abs(pair[0]))
    missed = sum(any(not abs(item.figures.get(f"lock_error_pct_{tag}", math.nan)) <= LOCK_WINDOW
                     for tag in TEMPERATURES) for item in good)
    return Summary(len(good), mean, sigma, drift, where, missed)


def celsius(tag):
    return "-40" if tag == "m40" else tag


def span_needed(sigma_pct, spread=1.57, margin=0.10, sigmas=3.0):
    """The code span that covers the corners' R C spread and +-sigmas of the G error, with margin
    at each end."""
    error = sigmas * sigma_pct / 100
    return spread * (1 + error) / (1 - error) * (1 + margin) ** 2


# ------------------------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------------------------
def source_note(cell_text):
    """The run's commit and uncommitted files, as the other generated records name them, and the
    hash of the tune cell as run."""
    from waitra import bench
    return bench.source_note() + f" (cells/tune.sp as run: sha256 {hashlib.sha256(cell_text.encode()).hexdigest()[:12]})"


def seed_table(runs):
    lines = []
    for item in runs:
        if item.failure:
            lines.append([item.name, "no figure", "", "", "", "", item.failure])
            continue
        shown = item.figures
        lines.append([item.name, f"{shown['vb_v_27']:.4f}", f"{shown['lock_error_pct_27']:+.3f}",
                      f"{shown['g_error_pct_27']:+.3f}", f"{shown['g_drift_pct_m40']:+.3f}",
                      f"{shown['g_drift_pct_85']:+.3f}", f"{shown['transient_starts']:.0f}"])
    return table(["run", "vb 27 C (V)", "lock error 27 C (%)", "G error 27 C (%)", "drift -40 C (%)",
                  "drift 85 C (%)", "transient starts"], lines)


def corner_table(runs):
    lines = []
    for item in runs:
        if item.failure:
            lines.append([item.name, "no figure", "", "", "", "", item.failure])
            continue
        shown = item.figures
        lines.append([item.name, f"{shown['vb_v_27']:.4f}", f"{shown['vd_mv_27']:.2f}",
                      f"{shown['iref_ua_27']:.3f}", f"{shown['g_error_pct_27']:+.3f}",
                      f"{shown['g_drift_pct_m40']:+.3f} / {shown['g_drift_pct_85']:+.3f}",
                      f"{shown['transient_starts']:.0f}"])
    return table(["corner", "vb 27 C (V)", "Vd (mV)", "I_ref (uA)", "G error 27 C (%)",
                  "drift -40 / 85 C (%)", "transient starts"], lines)


# ------------------------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.path.join(ROOT, "build", "tune_seeds"), help="run folder")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="seeds 1 to N")
    parser.add_argument("--no-corners", action="store_true", help="skip the five corners")
    parser.add_argument("-j", "--jobs", type=int, default=MAX_JOBS)
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MAX_JOBS:
        print(f"tune_seeds: at most {MAX_JOBS} ngspice processes run at once", file=sys.stderr)
        return 2
    folder = os.path.abspath(args.dir)
    try:
        files = snapshot()
    except (OSError, SeedError) as error:
        print(f"tune_seeds: {error}", file=sys.stderr)
        return 1
    note = source_note(files.get("cells/tune.sp", ""))

    jobs = [(os.path.join(folder, f"seed_{seed}"), SEED_CORNER, seed) for seed in range(1, args.seeds + 1)]
    if not args.no_corners:
        jobs += [(os.path.join(folder, name), name, None) for name in CORNERS]
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: run(job[0], files, *job[1:]), jobs))

    seeds = [item for item in results if item.name.startswith("seed")]
    corners = [item for item in results if not item.name.startswith("seed")]
    print(f"tune_offset on {note}")
    failed = [item for item in results if item.failure]
    if seeds:
        print(f"\nmismatch seeds 1 to {args.seeds} at {SEED_CORNER}, code 16\n")
        print(seed_table(seeds))
        try:
            found = summary(seeds)
        except SeedError as error:
            print(f"tune_seeds: {error}", file=sys.stderr)
            return 1
        print()
        print(f"seeds = {found.count}")
        print(f"g_error_mean_pct = {found.mean_pct:.4f}")
        print(f"g_error_sigma_pct = {found.sigma_pct:.4f}")
        print(f"g_drift_largest_pct = {found.drift_pct:.4f}")
        print(f"span_needed = {span_needed(found.sigma_pct):.3f}")
        print(f"lock_window_missed = {found.lock_missed}")
        print(f"largest drift: {found.drift_at}")
    if corners:
        print("\nno mismatch, code 16\n")
        print(corner_table(corners))
    for item in failed:
        print(f"tune_seeds: {item.name}: {item.failure}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
