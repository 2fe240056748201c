# ------------------------------------------------------------------------------------------------
# plots.py: datasheet curves of the trimmed filter
# ------------------------------------------------------------------------------------------------
"""Trims the transistor filter at one corner or several and draws its response and group delay
against the ideal Butterworth."""
import argparse
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def response(corner_name, folder, drawn=False):
    """The trimmed code, and frequency, response and group delay of the filter at one corner.

    With drawn, the ota and cmfb are the extracted netlists from build/layout/."""
    from waitra import bench
    from waitra.ngspice import Session

    setting = bench.kit_setting(folder, ROOT, corner_name, drawn=drawn)
    with Session(folder, log="plots.log", transient_op=True) as session:
        session.load_text(bench.deck(setting, ROOT, "datasheet plot"), "plots.sp")
        # The trim bench's 200 us transient fallback, since ngspice's own 10 us misses ss_cold's operating point
        session.command(bench.OPTRAN)
        fixture = bench.Fixture(session, setting.vddd)
        result, (frequency, transfer) = bench.trimmed(fixture)
    return result.code, frequency, transfer


def draw(corner_name, code, frequency, transfer, output, view="schematic"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from waitra import measure

    fc = measure.corner_frequency(frequency, transfer)
    gain = measure.gain_at(frequency, transfer, 10e3)
    ideal = butterworth(frequency, fc, gain)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 5.0), sharex=True)
    top.semilogx(frequency, 20 * np.log10(np.abs(transfer)), label=f"transistors, code {code}")
    top.semilogx(frequency, 20 * np.log10(np.abs(ideal)), "--", label="ideal Butterworth")
    top.set_ylim(-60, 0)
    top.set_ylabel("gain (dB)")
    top.set_title(f"Waitra after trim, {corner_name}, {view}: fc {fc / 1e6:.3f} MHz")
    top.grid(True, which="both", alpha=0.3)
    top.legend(loc="lower left")
    bottom.semilogx(frequency, delay(frequency, transfer) * 1e9)
    bottom.semilogx(frequency, delay(frequency, ideal) * 1e9, "--")
    bottom.set_ylim(0, 500)
    bottom.set_xlim(10e3, 20e6)
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_ylabel("group delay (ns)")
    bottom.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def butterworth(frequency, fc, gain):
    s = 1j * frequency / fc
    return gain / ((s + 1) * (s * s + s + 1))


def delay(frequency, transfer):
    return -np.gradient(np.unwrap(np.angle(transfer)), 2 * np.pi * frequency)


def draw_corners(curves, response_path, delay_path, view):
    """Response and group delay after trim at every corner against the ideal Butterworth at 1.5 MHz.

    curves maps a corner to (code, frequency, transfer)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from waitra import measure

    frequency = next(iter(curves.values()))[1]
    ideal = butterworth(frequency, 1.5e6, 0.5)

    figure, axis = plt.subplots(figsize=(6.0, 3.6))
    for name, (code, frequency, transfer) in curves.items():
        fc = measure.corner_frequency(frequency, transfer)
        axis.semilogx(frequency, 20 * np.log10(np.abs(transfer)),
                      label=f"{name}, code {code}, {fc / 1e6:.3f} MHz")
    axis.semilogx(frequency, 20 * np.log10(np.abs(ideal)), "k--", label="Butterworth, 1.5 MHz")
    axis.set_xlim(10e3, 20e6)
    axis.set_ylim(-60, 0)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_title(f"Response after trim, {view}")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="lower left", fontsize=7)
    figure.tight_layout()
    figure.savefig(response_path, dpi=80)

    figure, axis = plt.subplots(figsize=(6.0, 3.6))
    for name, (code, frequency, transfer) in curves.items():
        axis.semilogx(frequency, delay(frequency, transfer) * 1e9, label=f"{name}, code {code}")
    axis.semilogx(frequency, delay(frequency, ideal) * 1e9, "k--", label="Butterworth, 1.5 MHz")
    axis.axvline(100e3, color="grey", lw=0.8)
    axis.set_xlim(10e3, 5e6)
    axis.set_ylim(0, 400)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("group delay (ns)")
    axis.set_title(f"Group delay after trim, {view}")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="upper left", fontsize=7)
    figure.tight_layout()
    figure.savefig(delay_path, dpi=80)


def one_corner(corner_name, folder, drawn):
    """Trim one corner in its own process, since libngspice holds one circuit a process; the curve
    goes to folder/curve.npz."""
    os.makedirs(folder, exist_ok=True)
    code, frequency, transfer = response(corner_name, folder, drawn)
    np.savez(os.path.join(folder, "curve.npz"), code=code, frequency=frequency, transfer=transfer)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="one corner, or several separated by commas")
    parser.add_argument("--dir", default=os.path.join(ROOT, "build", "plots"))
    parser.add_argument("--output", default=os.path.join(ROOT, "doc", "response.png"),
                        help="the plot of one corner, or the response plot of several")
    parser.add_argument("--delay-output", default=os.path.join(ROOT, "doc", "group_delay.png"),
                        help="the group-delay plot of several corners")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--one", action="store_true", help=argparse.SUPPRESS)
    parser.add_argument("--drawn", action="store_true", help="the ota and cmfb extracted, from build/layout/")
    args = parser.parse_args(argv)
    view = "ota and cmfb extracted" if args.drawn else "schematic"
    names = [name for name in args.corner.split(",") if name]
    try:
        if args.one:
            one_corner(names[0], os.path.join(args.dir, names[0]), args.drawn)
            return 0
        if len(names) == 1:
            code, frequency, transfer = response(names[0], os.path.join(args.dir, names[0]), args.drawn)
            draw(names[0], code, frequency, transfer, args.output, view)
            return 0
        curves = {}
        for start in range(0, len(names), args.jobs):
            batch = names[start:start + args.jobs]
            runs = [subprocess.Popen([sys.executable, "-m", "waitra.plots", "--one", "--corner", name,
                                      "--dir", args.dir] + (["--drawn"] if args.drawn else []), cwd=ROOT)
                    for name in batch]
            for name, run in zip(batch, runs):
                if run.wait() != 0:
                    raise RuntimeError(f"the trim at {name} failed")
        for name in names:
            data = np.load(os.path.join(args.dir, name, "curve.npz"))
            curves[name] = (int(data["code"]), data["frequency"], data["transfer"])
        draw_corners(curves, args.output, args.delay_output, view)
    except Exception as error:
        print(f"plot failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
