# ------------------------------------------------------------------------------------------------
# drift.py: fc at the 27 C trim code over temperature
# ------------------------------------------------------------------------------------------------
"""Trims the filter at 27 C for each process at 3.3 V, keeps that code, measures fc at -40, 27 and
85 C, in tracking and in direct mode, and writes the tables to doc/drift.rst and the curves to
doc/drift.png.

Every point runs in its own ngspice process, on the filter as signed off: the ota and cmfb from
build/layout/, the dac, vb buffer and bias cell as schematics."""
import argparse
import concurrent.futures
import dataclasses
import math
import numbers
import os
import re
import subprocess
import sys
import textwrap

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ------------------------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------------------------
PROCESSES       = ("tt", "ss", "ff")
MODES           = ("track", "direct")
TEMPERATURES    = (-40, 27, 85)      # C
TRIM_AT         = 27                 # C
BASE_CORNER     = "tt"               # supplies and passives of every point
MAX_JOBS        = 2

FIGURE = re.compile(r"^([a-z_][a-z_0-9]*) = ([-+0-9.eE]+)$")


class DriftError(RuntimeError):
    """A point gave no figure, or the table cannot be formed."""


# ------------------------------------------------------------------------------------------------
# Arithmetic
# ------------------------------------------------------------------------------------------------
def drift_ppm(corners, low=TEMPERATURES[0], high=TEMPERATURES[-1], reference=TRIM_AT):
    """The end-point slope of fc from low to high, relative to fc at reference, in ppm/K.

    corners maps temperature in C to fc in Hz."""
    for temperature in (low, high, reference):
        if temperature not in corners:
            raise DriftError(f"no fc at {temperature} C")
        value = corners[temperature]
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
            raise DriftError(f"fc at {temperature} C is {value!r}, not a frequency")
    if high <= low:
        raise DriftError(f"the span {low} to {high} C is empty")
    return (corners[high] - corners[low]) / (corners[reference] * (high - low)) * 1e6


# ------------------------------------------------------------------------------------------------
# One point
# ------------------------------------------------------------------------------------------------
def condition(process, temperature):
    """The locked tt corner with the process and temperature replaced."""
    from waitra import corner

    base = dict(corner.corners()[BASE_CORNER])
    return dict(base, name=f"{process}_{temperature}C", process=process, temp=temperature)


def supplies():
    """vdd, vddd and the passives' models of every point, from the locked base corner."""
    entry = condition(PROCESSES[0], TRIM_AT)
    passives = {key: entry.get(key, "typ") for key in ("res", "cap", "hbt")}
    return entry["vdd"], entry["params"]["vddd"], passives


def point(process, temperature, code, folder, mode="track"):
    """fc at one point: with code None the trim bench's own trim, otherwise fc at that code.

    Returns (code, fc in Hz)."""
    from waitra import bench, corner, measure
    from waitra.ngspice import Session

    entry = condition(process, temperature)
    os.makedirs(folder, exist_ok=True)
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write(corner.corner_header(entry))
    setting = bench.kit_setting(folder, ROOT, BASE_CORNER, header=header, drawn=True)
    setting = dataclasses.replace(setting, corner=entry["name"], vddd=entry["params"]["vddd"])

    with Session(folder, log="drift.log", transient_op=True) as session:
        session.load_text(bench.deck(setting, ROOT, "drift", probes=True, mode=mode,
                                     lock_probes=mode == bench.TRACK), "drift.sp")
        bench.start(session)
        fixture = bench.Fixture(session, setting.vddd, mode)
        if code is None:
            result, (frequency, response) = bench.trimmed(fixture)
            return result.code, measure.corner_frequency(frequency, response, bench.REFERENCE)
        return int(code), fixture.corner(code)


def run_point(process, temperature, code, folder, mode="track"):
    """One point in its own Python and ngspice process; returns (code, fc in Hz)."""
    os.makedirs(folder, exist_ok=True)
    command = [sys.executable, "-m", "waitra.drift", "--point", process, str(temperature), "--dir", folder,
               "--mode", mode]
    if code is not None:
        command += ["--code", str(code)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(folder, "point.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    found = {match[1]: match[2] for match in map(FIGURE.match, done.stdout.splitlines()) if match}
    if done.returncode or not {"code", "fc_hz"} <= set(found):
        reason = done.stderr.strip().splitlines()[-1] if done.stderr.strip() else f"exit {done.returncode}"
        raise DriftError(f"{process} at {temperature} C, {mode} mode: {reason}")
    return int(found["code"]), float(found["fc_hz"])


# ------------------------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------------------------
@dataclasses.dataclass
class Row:
    process: str
    code: int | None = None
    corners: dict = dataclasses.field(default_factory=dict)
    failures: list = dataclasses.field(default_factory=list)
    mode: str = "track"

    def drift(self):
        try:
            return drift_ppm(self.corners)
        except DriftError:
            return None

    def hold(self):
        """The largest |fc(T) / fc(27 C) - 1| in %, as the hold bench forms it, or None without every
        point."""
        from waitra import hold
        try:
            drift_ppm(self.corners)
        except DriftError:
            return None
        return hold.hold_pct(self.corners, TRIM_AT)


def sweep(folder, jobs=MAX_JOBS, modes=MODES):
    """Trim each process at 27 C, then measure at the other temperatures with that code, in each
    mode."""
    rows = {(mode, process): Row(process, mode=mode) for mode in modes for process in PROCESSES}
    others = [temperature for temperature in TEMPERATURES if temperature != TRIM_AT]

    def place(mode, process, temperature):
        return os.path.join(folder, mode, process, f"{temperature}C")

    with concurrent.futures.ThreadPoolExecutor(min(jobs, MAX_JOBS)) as pool:
        trims = {pool.submit(run_point, process, TRIM_AT, None, place(mode, process, TRIM_AT), mode): key
                 for key in rows for mode, process in [key]}
        fixed = {}
        for job in concurrent.futures.as_completed(trims):
            key = trims[job]
            mode, process = key
            try:
                rows[key].code, rows[key].corners[TRIM_AT] = job.result()
            except Exception as error:
                rows[key].failures.append(str(error))
                continue
            for temperature in others:
                submitted = pool.submit(run_point, process, temperature, rows[key].code,
                                        place(mode, process, temperature), mode)
                fixed[submitted] = (key, temperature)
        for job in concurrent.futures.as_completed(fixed):
            key, temperature = fixed[job]
            try:
                rows[key].corners[temperature] = job.result()[1]
            except Exception as error:
                rows[key].failures.append(str(error))
    return [rows[key] for key in rows]


# ------------------------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------------------------
def table(header, lines):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(str(item).ljust(width) for item, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(str(item).ljust(width) for item, width in zip(line, widths)).rstrip() for line in lines]
    return "\n".join(text + [rule])


def figures(rows):
    lines = []
    for row in rows:
        shown = [f"{row.corners[temperature] / 1e6:.4f}" if temperature in row.corners else "no figure"
                 for temperature in TEMPERATURES]
        drift, hold = row.drift(), row.hold()
        lines.append([row.process, "no figure" if row.code is None else row.code, *shown,
                      "no figure" if drift is None else f"{drift:.0f}",
                      "no figure" if hold is None else f"{hold:.2f}"])
    return table(["process", "code", *[f"fc {t} C (MHz)" for t in TEMPERATURES], "drift (ppm/K)",
                  "largest change (%)"], lines)


def record(rows, folder, output, picture, note):
    failures = [failure for row in rows for failure in row.failures]
    if failures:
        outcome = ("Some points gave no figure, and their rows are incomplete:\n\n"
                   + "\n".join(f"- {failure}" for failure in failures))
    else:
        outcome = "Every point gave a figure."
    low, high = TEMPERATURES[0], TEMPERATURES[-1]
    circuit = textwrap.fill(
        f"The one-point trim is made at each corner. A part trimmed once at {TRIM_AT} C keeps its code as "
        "the die temperature changes. In tracking mode the master ota holds G at the code's ratio over "
        "the tune cell's resistor, so fc follows that resistor and the filter's capacitors. In direct mode "
        "vb comes from the dac's tap, so fc follows the temperature coefficient of the trimmed filter. The "
        f"figures below were made on {note}, on the filter as signed off, with the ota and cmfb extracted "
        "from their layouts and the dac, tune cell, vb buffer and bias cell as schematics, without "
        "mismatch.", 96)
    vdd, vddd, passives = supplies()
    models = "typical" if set(passives.values()) == {"typ"} else \
        "at " + ", ".join(f"{key} {value}" for key, value in passives.items())
    by_mode = {mode: [row for row in rows if row.mode == mode] for mode in MODES}
    text = f""".. ------------------------------------------------------------------------------------------------
.. drift.rst: corner frequency over temperature at a fixed code
.. ------------------------------------------------------------------------------------------------
.. Generated by `make drift` (python3 -m waitra.drift), which ran the points in {folder}.

========================================
Waitra corner frequency over temperature
========================================

1. Fixed-code drift
===================

{circuit}

Each process was run at its nominal supply of {vdd} V with vddd = {vddd} V and the rppd, cap_cmim
and HBT models {models}, the supplies and passives of the locked {BASE_CORNER} corner. The trim was made at
{TRIM_AT} C by the trim bench's own procedure (fc at code 16, then the code from the ratio table of
the mode), and fc was then measured at that code at each temperature, one ngspice run a point. The
drift is the end-point slope (fc({high} C) - fc({low} C)) / ({high - low} K fc({TRIM_AT} C)), and the
largest change is the largest |fc(T) / fc({TRIM_AT} C) - 1| over the three temperatures.

1.1 Tracking mode
-----------------

The table below gives the trimmed code and fc at each temperature in tracking mode.

{figures(by_mode["track"])}

1.2 Direct mode
---------------

The table below gives the same in direct mode.

{figures(by_mode["direct"])}

{outcome}

2. Curves
=========

The figure below draws the same points, one line a process and mode.

.. image:: {os.path.basename(picture)}
"""
    with open(output, "w") as handle:
        handle.write(text)


def draw(rows, output):
    vdd, _, passives = supplies()
    models = "passives typical" if set(passives.values()) == {"typ"} else "passives " + "/".join(passives.values())

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.0, 3.4))
    for row in rows:
        temperatures = sorted(row.corners)
        if not temperatures:
            continue
        label = f"{row.process} {row.mode}, code {row.code}"
        style = "o-" if row.mode == "track" else "s--"
        axes.plot(temperatures, [row.corners[t] / 1e6 for t in temperatures], style, label=label)
    axes.axhline(1.5, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("fc (MHz)")
    axes.set_title(f"fc at the code trimmed at {TRIM_AT} C\n{vdd} V, {models}, ota and cmfb extracted",
                   fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


# ------------------------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.path.join(ROOT, "build", "drift"), help="run folder")
    parser.add_argument("--output", default=os.path.join(ROOT, "doc", "drift.rst"))
    parser.add_argument("--picture", default=os.path.join(ROOT, "doc", "drift.png"))
    parser.add_argument("-j", "--jobs", type=int, default=MAX_JOBS)
    parser.add_argument("--point", nargs=2, metavar=("PROCESS", "TEMP"), help=argparse.SUPPRESS)
    parser.add_argument("--code", type=int, help=argparse.SUPPRESS)
    parser.add_argument("--mode", choices=MODES, default="track", help=argparse.SUPPRESS)
    args = parser.parse_args(argv)
    folder = os.path.abspath(args.dir)

    # one point, the worker of the sweep; only figures go to stdout
    if args.point:
        from waitra import bench
        process, temperature = args.point[0], int(args.point[1])
        try:
            os.makedirs(folder, exist_ok=True)
            with bench.quiet_stdout(os.path.join(folder, "ngspice.stdout")):
                code, value = point(process, temperature, args.code, folder, args.mode)
        except Exception as error:
            print(f"drift point failed: {error}", file=sys.stderr)
            return 1
        print(f"code = {code}")
        print(f"fc_hz = {value:.9g}")
        return 0

    if not 1 <= args.jobs <= MAX_JOBS:
        print(f"drift: at most {MAX_JOBS} ngspice processes run at once", file=sys.stderr)
        return 2
    from waitra import bench
    note = bench.source_note()
    rows = sweep(folder, args.jobs)
    draw(rows, args.picture)
    record(rows, os.path.relpath(folder, ROOT), args.output, args.picture, note)
    vdd, vddd, passives = supplies()
    print(f"{note}: trimmed at {TRIM_AT} C; every point at vdd {vdd} V, vddd {vddd} V, "
          + ", ".join(f"{key} {value}" for key, value in passives.items()) + ", no mismatch, ota and cmfb extracted")
    for row in rows:
        shown = ", ".join(f"{t} C {row.corners[t] / 1e6:.4f} MHz" for t in sorted(row.corners))
        drift = row.drift()
        print(f"{row.process} {row.mode}: code {row.code}, {shown}"
              + ("" if drift is None else f", {drift:.0f} ppm/K"))
        for failure in row.failures:
            print(f"  failed: {failure}", file=sys.stderr)
    return 1 if any(row.failures for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
