# ------------------------------------------------------------------------------------------------
# samples.py: one command bench over fixed mismatch seeds
# ------------------------------------------------------------------------------------------------
"""Runs one command bench (trim, thd, noise, supply) at a locked corner for mismatch seeds 1 to N
with the kit's mismatch models, on the filter as signed off (ota and cmfb extracted), and prints
each sample's figures and the worst of each."""
import argparse
import concurrent.futures
import os
import subprocess
import sys

from waitra import corner
from waitra.bench import leaf_cells
from waitra.crossings import ROOT, figures


def run(folder, corner_name, seed, bench):
    os.makedirs(folder, exist_ok=True)
    header = os.path.join(folder, "corner.spice")
    with open(header, "w") as handle:
        handle.write(corner.header(corner_name, seed))
    netlist = os.path.join(folder, "cells.spice")
    with open(netlist, "w") as handle:
        handle.writelines(f".include {path}\n" for path in leaf_cells(ROOT, drawn=True))
    vddd = corner.corners()[corner_name]["params"]["vddd"]
    environment = dict(os.environ, SIGNOFF_HEADER=header, SIGNOFF_NETLIST=netlist, SIGNOFF_DIR=folder,
                       SIGNOFF_CORNER=corner_name, SIGNOFF_SEED=str(seed), SIGNOFF_VDDD=str(vddd))
    done = subprocess.run([sys.executable, "-m", "waitra.bench", bench], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    with open(os.path.join(folder, "bench.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode:
        return {}, (done.stderr.strip().splitlines() or ["no message"])[-1]
    return figures(done.stdout), ""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("trim", "thd", "noise", "supply"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--dir", default=os.path.join(ROOT, "build", "samples"))
    parser.add_argument("-j", "--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    base = os.path.join(args.dir, f"{args.bench}_{args.corner}")
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        jobs = {seed: pool.submit(run, os.path.join(base, f"sample_{seed}"), args.corner, seed, args.bench)
                for seed in range(1, args.samples + 1)}
        results = {seed: job.result() for seed, job in jobs.items()}
    failed = 0
    for seed, (found, failure) in results.items():
        shown = ", ".join(f"{name} = {value:.6g}" for name, value in found.items())
        print(f"{args.bench} {args.corner} sample {seed}: {failure or shown}")
        failed += bool(failure)
    names = sorted({name for found, _ in results.values() for name in found})
    for name in names:
        values = [found[name] for found, _ in results.values() if name in found]
        print(f"{name}: {len(values)} samples, lowest {min(values):.6g}, highest {max(values):.6g}")
    print(f"{failed} of {args.samples} samples gave no figure")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
