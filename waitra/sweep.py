# ------------------------------------------------------------------------------------------------
# sweep.py: all 32 codes on the model filter
# ------------------------------------------------------------------------------------------------
"""Fits the ota model to the drawn ota at every corner, runs codes 0 to 31 on the model filter, and
writes doc/sweep.rst and doc/fc_code.png. A corner or code that fails is written as a failure."""
import argparse
import concurrent.futures
import contextlib
import json
import os
import subprocess
import sys
import textwrap
import traceback

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
FIGURES = (("fc_mhz", "corner frequency (MHz)", "{:.4f}"),
           ("gd_ns", "group delay at 100 kHz (ns)", "{:.2f}"),
           ("atten_db", "attenuation at 4.5 MHz (dB)", "{:.2f}"),
           ("thd_dbc", "THD at 300 mVpp and 300 kHz (dBc)", "{:.2f}"))
RESULT = "sweep.json"
JOBS = 3


# ------------------------------------------------------------------------------------------------
# One corner
# ------------------------------------------------------------------------------------------------
def sweep_corner(corner_name, folder):
    """Fit, then every code on the model filter; returns the record of the corner."""
    import numpy as np

    from waitra import bench, model, stimulus

    record = {"corner": corner_name, "codes": [], "error": None}
    setting = bench.kit_setting(folder, ROOT, corner_name, drawn=True)
    codes, _, fitted = model.fitted(setting, folder)
    osdi = model.compile_model(folder)
    filter_setting = model.model_setting(setting, fitted, folder)
    record["vb"] = [float(value) for value in codes]
    record["fit"] = {"gm16_us": fitted.at(codes[16])["gm"] * 1e6,
                     "fp_mhz": [fitted.at(codes[0])["fp"] / 1e6, fitted.at(codes[-1])["fp"] / 1e6],
                     "hd3_dbc": [model.hd3_dbc(fitted.at(codes[0])["a3"]), model.hd3_dbc(fitted.at(codes[-1])["a3"])]}

    period = 1 / bench.THD_FREQUENCY
    stop = (bench.THD_SETTLE + bench.THD_PERIODS) * period
    signal = stimulus.staircase(bench.THD_FREQUENCY, stop, amplitude=bench.THD_SWING / 2)
    with filter_session(folder, "sweep", osdi, filter_setting, signal, setting.vddd) as (session, fixture):
        record["codes"] = [measured(session, fixture, code, stop) for code in range(model.CODES)]

    # A failed code runs once more in a session of its own, as each bench runs its trim. The session
    # that stepped through the earlier codes leaves ngspice a start from which a few codes at ss_cold
    # miss their operating point, while a fresh session reaches them.
    for index, entry in enumerate(record["codes"]):
        if "ac_error" in entry or "thd_error" in entry:
            try:
                with filter_session(folder, f"sweep_code{entry['code']}", osdi, filter_setting, signal,
                                    setting.vddd) as (session, fixture):
                    again = measured(session, fixture, entry["code"], stop)
            except Exception as error:
                again = dict(entry, thd_error=entry.get("thd_error", "") + f"; in a session of its own: {error}")
            again["stepped_error"] = entry.get("ac_error", entry.get("thd_error"))
            record["codes"][index] = again
    if not np.all(np.isfinite([entry.get("fc_mhz", 0.0) for entry in record["codes"]])):
        record["error"] = "a corner frequency is not finite"
    return record


@contextlib.contextmanager
def filter_session(folder, name, osdi, filter_setting, signal, vddd):
    """A session with the model filter loaded, and its fixture; the log is folder/name.log."""
    from waitra import bench
    from waitra.ngspice import Session

    with Session(folder, log=f"{name}.log", transient_op=True) as session:
        session.command(f"osdi {osdi}")
        session.load_text(bench.deck(filter_setting, ROOT, "model sweep", signal, probes=True), f"{name}.sp")
        session.command(bench.OPTRAN)
        session.save("v(outp)", "v(outn)", *(f"v(cmerr{index})" for index in range(1, len(bench.NODES) + 1)))
        yield session, bench.Fixture(session, vddd)


def measured(session, fixture, code, stop):
    """fc, group delay and attenuation from AC, and THD from a transient, at one code."""
    from waitra import bench, measure, model

    entry = {"code": code}
    try:
        fixture.set_code(code)
        frequency, response = fixture.response()
        entry["fc_mhz"] = measure.corner_frequency(frequency, response, bench.REFERENCE) / 1e6
        entry["gd_ns"] = measure.group_delay(frequency, response, bench.DELAY_AT) * 1e9
        entry["atten_db"] = measure.attenuation(frequency, response, bench.STOP_AT, bench.REFERENCE)
    except Exception as error:
        entry["ac_error"] = str(error)
    try:
        if "ac_error" in entry:
            raise bench.BenchError("no transient, since the AC run failed")
        model.retried(session, lambda: session.tran(bench.THD_STEP, stop, maximum=bench.THD_STEP))
        time = session.vector("time").real
        output = (session.vector("v(outp)") - session.vector("v(outn)")).real
        period = 1 / bench.THD_FREQUENCY
        entry["thd_dbc"] = measure.thd(time, output, bench.THD_FREQUENCY, start=bench.THD_SETTLE * period,
                                       stop=stop)
    except Exception as error:
        entry["thd_error"] = str(error)
    return entry


def worker(corner_name, folder):
    """Run one corner and write its record, an error included, to folder/sweep.json."""
    os.makedirs(folder, exist_ok=True)
    from waitra import bench
    try:
        with bench.quiet_stdout(os.path.join(folder, "sweep.stdout")):
            record = sweep_corner(corner_name, folder)
    except Exception as error:
        traceback.print_exc(file=sys.stderr)
        record = {"corner": corner_name, "codes": [], "error": str(error)}
    with open(os.path.join(folder, RESULT), "w") as handle:
        json.dump(record, handle, indent=1)
    return 0 if record["error"] is None else 1


def run_corner(corner_name, base):
    folder = os.path.join(base, corner_name)
    os.makedirs(folder, exist_ok=True)
    result = os.path.join(folder, RESULT)
    if os.path.exists(result):
        os.remove(result)
    with open(os.path.join(folder, "worker.log"), "w") as log:
        done = subprocess.run([sys.executable, "-m", "waitra.sweep", "--worker", corner_name, "--dir", base],
                              cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    try:
        with open(result) as handle:
            record = json.load(handle)
    except (OSError, ValueError):
        record = {"corner": corner_name, "codes": [],
                  "error": f"the corner's run ended with status {done.returncode} and left no record; "
                           f"see {os.path.join(folder, 'worker.log')}"}
    return record


# ------------------------------------------------------------------------------------------------
# Table and figure
# ------------------------------------------------------------------------------------------------
def cell(entry, key, form):
    if entry is None:
        return "failed"
    if key in entry:
        return form.format(entry[key])
    return "failed"


def failures(records):
    found = []
    for record in records:
        if record.get("error"):
            found.append((record["corner"], "all", record["error"]))
        for entry in record.get("codes", []):
            for key in ("ac_error", "thd_error"):
                if key in entry:
                    found.append((record["corner"], str(entry["code"]), entry[key]))
    return found


def brief(reason, clauses=1, width=160):
    """The first clauses of an error message, on one line and at most width characters."""
    text = "; ".join(reason.replace("\n", " ").split("; ")[:clauses])
    return text if len(text) <= width else text[:width - 3] + "..."


def table(rows, header):
    widths = [max(len(str(row[index])) for row in rows + [header]) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(word).ljust(width) for word, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(word).ljust(width) for word, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return lines


def write_rst(records, path, command, note):
    corners = [record["corner"] for record in records]
    by_corner = {record["corner"]: {entry["code"]: entry for entry in record.get("codes", [])} for record in records}
    lines = [
        ".. " + "-" * 96,
        f".. {os.path.basename(path)}: generated by make sweep, do not edit",
        ".. " + "-" * 96,
        "",
        "=====================================",
        "Waitra model sweep over the 32 codes",
        "=====================================",
        "",
        "1. Circuit",
        "==========",
        "",
    ]
    lines += textwrap.wrap(
        f"This file was generated by make sweep (``{command}``) on {note}. Every figure comes "
        "from the model filter, which is cells/ladder.sp and cells/waitra.sp with the Verilog-A model "
        "(model/ota.va) in place of each ota. The model was fitted at each corner to block simulations "
        "of the ota extracted from its layout (build/layout/ota.spice). The cmfb is extracted from its "
        "layout, and the dac, vb buffer and bias cell are schematics, so no figure here is from an ota "
        "of transistors. Each code is set without a trim, and the figures are measured as the trim and "
        "thd benches measure them.", 100)
    lines += [""]
    lines += textwrap.wrap(
        "The fit of each corner is summarised below: gm at code 16, and the second pole fp and the HD3 at "
        "150 mV peak at codes 0 and 31.", 100)
    lines += [""]
    rows = []
    for record in records:
        fit = record.get("fit")
        if fit:
            rows.append((record["corner"], f"{fit['gm16_us']:.2f}", f"{fit['fp_mhz'][0]:.1f}, {fit['fp_mhz'][1]:.1f}",
                         f"{fit['hd3_dbc'][0]:.1f}, {fit['hd3_dbc'][1]:.1f}"))
        else:
            rows.append((record["corner"], "failed", "failed", "failed"))
    lines += table(rows, ("corner", "gm16 (uS)", "fp (MHz)", "HD3 (dBc)"))
    for number, (key, title, form) in enumerate(FIGURES, start=2):
        heading = f"{number}. {title[0].upper()}{title[1:]}"
        lines += ["", heading, "=" * len(heading), "",
                  f"The table gives the {title.split(' (')[0]} of the model filter at each code.", ""]
        rows = [[str(code)] + [cell(by_corner[name].get(code), key, form) for name in corners]
                for code in range(32)]
        lines += table(rows, ["code"] + corners)
    heading = f"{len(FIGURES) + 2}. Failures"
    lines += ["", heading, "=" * len(heading), ""]
    again = [(record["corner"], str(entry["code"]), brief(entry["stepped_error"]))
             for record in records for entry in record.get("codes", []) if "stepped_error" in entry]
    if again:
        lines += textwrap.wrap(
            "The codes below failed in the session that stepped through the corner's codes, and each ran "
            "once more in a session of its own, as each bench runs its trim. Their figures in the tables "
            "above come from that second session, and the reason is the first session's.", 100)
        lines += [""] + table(again, ("corner", "code", "reason in the stepped session")) + [""]
    found = failures(records)
    if found:
        lines += ["Every code or corner that gave no figure is listed below with the reason.", ""]
        lines += table([(corner, code, brief(reason)) for corner, code, reason in found],
                       ("corner", "code", "reason"))
    else:
        lines.append("Every corner and code gave all four figures.")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def write_png(records, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.0, 4.0))
    for record in records:
        points = [(entry["code"], entry["fc_mhz"]) for entry in record.get("codes", []) if "fc_mhz" in entry]
        if points:
            axes.plot([code for code, _ in points], [value for _, value in points], marker=".", label=record["corner"])
    axes.axhline(1.5, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlim(0, 31)
    axes.set_xlabel("code")
    axes.set_ylabel("fc (MHz)")
    axes.set_title("Model filter, fitted to the extracted ota (make sweep)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper left")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--dir", default=os.path.join(ROOT, "build", "sweep"))
    parser.add_argument("--rst", default=os.path.join(ROOT, "doc", "sweep.rst"))
    parser.add_argument("--png", default=os.path.join(ROOT, "doc", "fc_code.png"))
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--worker", metavar="CORNER", help=argparse.SUPPRESS)
    args = parser.parse_args(argv)
    base = os.path.abspath(args.dir)
    if args.worker:
        return worker(args.worker, os.path.join(base, args.worker))

    corners = [name for name in args.corners.split(",") if name]
    unknown = [name for name in corners if name not in CORNERS]
    if unknown or not corners:
        print(f"unknown corners {unknown}; choose from {', '.join(CORNERS)}", file=sys.stderr)
        return 2
    jobs = max(1, min(args.jobs, JOBS, len(corners)))
    from waitra import bench
    note = bench.source_note()
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        records = list(pool.map(lambda name: run_corner(name, base), corners))
    command = "python3 -m waitra.sweep" + ("" if args.corners == ",".join(CORNERS) else f" --corners {args.corners}")
    write_rst(records, args.rst, command, note)
    write_png(records, args.png)
    for record in records:
        failed = len([entry for entry in record.get("codes", []) if "ac_error" in entry or "thd_error" in entry])
        state = record["error"] or f"{len(record.get('codes', []))} codes, {failed} with a failure"
        print(f"{record['corner']}: {state}")
    missing = [record for record in records if record.get("error") or len(record.get("codes", [])) != 32]
    return 1 if missing or failures(records) else 0


if __name__ == "__main__":
    sys.exit(main())
