# ------------------------------------------------------------------------------------------------
# plots.py: datasheet curves of the trimmed filter
# ------------------------------------------------------------------------------------------------
"""Trims the transistor filter at one corner and draws its response against the ideal Butterworth."""
import argparse
import os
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
    s = 1j * frequency / fc
    ideal = gain / ((s + 1) * (s * s + s + 1))
    delay = -np.gradient(np.unwrap(np.angle(transfer)), 2 * np.pi * frequency)
    ideal_delay = -np.gradient(np.unwrap(np.angle(ideal)), 2 * np.pi * frequency)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 5.0), sharex=True)
    top.semilogx(frequency, 20 * np.log10(np.abs(transfer)), label=f"transistors, code {code}")
    top.semilogx(frequency, 20 * np.log10(np.abs(ideal)), "--", label="ideal Butterworth")
    top.set_ylim(-60, 0)
    top.set_ylabel("gain (dB)")
    top.set_title(f"Waitra after trim, {corner_name}, {view}: fc {fc / 1e6:.3f} MHz")
    top.grid(True, which="both", alpha=0.3)
    top.legend(loc="lower left")
    bottom.semilogx(frequency, delay * 1e9)
    bottom.semilogx(frequency, ideal_delay * 1e9, "--")
    bottom.set_ylim(0, 500)
    bottom.set_xlim(10e3, 20e6)
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_ylabel("group delay (ns)")
    bottom.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=os.path.join(ROOT, "build", "plots"))
    parser.add_argument("--output", default=os.path.join(ROOT, "doc", "response_tt.png"))
    parser.add_argument("--drawn", action="store_true", help="the ota and cmfb extracted, from build/layout/")
    args = parser.parse_args(argv)
    view = "ota and cmfb extracted" if args.drawn else "schematic"
    try:
        code, frequency, transfer = response(args.corner, os.path.join(args.dir, args.corner), args.drawn)
        draw(args.corner, code, frequency, transfer, args.output, view)
    except Exception as error:
        print(f"plot failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
