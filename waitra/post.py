# ------------------------------------------------------------------------------------------------
# post.py: figures of the function and start-up decks
# ------------------------------------------------------------------------------------------------
"""Reads the records that the function, startup and slowramp decks write into their run folder and prints
their figures as `name = value`. A record that cannot be judged prints no figure and exits 1."""
import math
import os
import sys

import numpy as np

from waitra import measure
from waitra.bench import PASSBAND_DB
from waitra.table import CENTRE, STEP, VB0

VB_DESIGN = VB0 * STEP ** CENTRE          # vb at code 16, tt design
TONE = 100e3

# code windows of the function deck: (code, start, stop), the tone period before each load
FUNCTION_WINDOWS = ((16, 30e-6, 40e-6), (15, 45e-6, 55e-6), (0, 60e-6, 70e-6), (31, 75e-6, 85e-6),
                    (21, 90e-6, 100e-6), (10, 105e-6, 115e-6))
HALF_STEP = math.sqrt(STEP) - 1           # half an LSB of vb, relative
CODE_BITS = 5
LOGIC_MARGIN = 0.1                        # of vddd

# start-up cases: (name, release or end of ramp, from which it is judged)
STARTUP_CASES = (("ramp10u", 0.0), ("railhi", 10e-6), ("raillo", 10e-6), ("refdead", 0.2e-6))
SLOW_RAMP_CASES = (("ramp10m", 10e-3),)
CM_TOLERANCE = 0.020
VB_TOLERANCE = 0.01
SETTLED_HOLD = 5e-6


class PostError(RuntimeError):
    """A record is missing or cannot give its figure."""


def read_record(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames: time first."""
    if not os.path.exists(path):
        raise PostError(f"no record {path}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise PostError(f"{path} is garbled: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(names) + 1:
        raise PostError(f"{path} holds {data.shape[1]} columns and {data.shape[0]} rows, "
                        f"expected time and {len(names)} signals")
    if not np.all(np.isfinite(data)):
        raise PostError(f"{path} holds a value that is not finite")
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(names)}


def register_code(time, signals, start, stop):
    """The code that the trim register's outputs hold over a window; a bit that is neither within
    a tenth of vddd of ground nor of vddd is no logic level."""
    supply = measure.mean_current(time, signals["vddd"], start, stop)
    code = 0
    for bit in range(CODE_BITS):
        level = measure.mean_current(time, signals[f"code{bit}"], start, stop) / supply
        if LOGIC_MARGIN < level < 1 - LOGIC_MARGIN:
            raise PostError(f"code bit {bit} of the trim register sits at {level:.2f} vddd over "
                            f"{start * 1e6:.0f} to {stop * 1e6:.0f} us, no logic level")
        code |= int(level > 0.5) << bit
    return code


def function(folder):
    """Gain at 100 kHz furthest from -6.02 dB over the loaded codes; the trim register must hold
    each code, and vb at each code must stand in the design ratio to vb at code 16 within half an
    LSB."""
    names = ("out", "sig", "vb", "vddd") + tuple(f"code{bit}" for bit in range(CODE_BITS))
    time, signals = read_record(os.path.join(folder, "function.dat"), names)
    gains, levels = {}, {}
    for code, start, stop in FUNCTION_WINDOWS:
        held = register_code(time, signals, start, stop)
        if held != code:
            raise PostError(f"the trim register holds code {held} over {start * 1e6:.0f} to "
                            f"{stop * 1e6:.0f} us, not code {code}")
        output, _ = measure.tone(time, signals["out"], TONE, start, stop)
        source, _ = measure.tone(time, signals["sig"], TONE, start, stop)
        gains[code] = 20 * math.log10(output / source)
        levels[code] = measure.mean_current(time, signals["vb"], start, stop)
    error = 0.0
    for code, _, _ in FUNCTION_WINDOWS:
        ratio = levels[code] / levels[CENTRE]
        design = STEP ** (code - CENTRE)
        error = max(error, abs(ratio / design - 1))
        if abs(ratio / design - 1) > HALF_STEP:
            raise PostError(f"vb moved by {ratio:.5f} from code {CENTRE} to code {code}, against "
                            f"{design:.5f} by design, more than half an LSB off: the code did not load")
    worst = max(gains, key=lambda code: abs(gains[code] - PASSBAND_DB))
    figures = {f"gain{code}_db": gains[code] for code in sorted(gains)}
    figures["vb_step_err_lsb"] = error / (STEP - 1)
    figures["gain_db"] = gains[worst]
    return figures


def settle(folder, deck, cases):
    """Worst settle time over a deck's start-up cases, from the time each case is judged; vb must
    end at the string's tap 16 within half an LSB."""
    names = ("cm1", "cm2", "cm3", "vcm", "vb", "vdd", "tap")
    figures = {}
    for case, judged in cases:
        time, signals = read_record(os.path.join(folder, f"{deck}_{case}.dat"), names)
        final = signals["vb"][-1]
        if not 0.5 * VB_DESIGN <= final <= 2 * VB_DESIGN:
            raise PostError(f"{case}: vb ends at {final:.4f} V, outside 0.5 to 2 times its "
                            f"design value {VB_DESIGN:.4f} V (a dead reference)")
        tap = signals["tap"][-1]
        if abs(final / tap - 1) > HALF_STEP:
            raise PostError(f"{case}: vb ends at {final:.5f} V against {tap:.5f} V at tap {CENTRE} of "
                            f"the string, more than half an LSB off: code {CENTRE} did not load")
        keep = time >= judged
        errors = [signals[node][keep] - signals["vcm"][keep] for node in ("cm1", "cm2", "cm3")]
        settled = measure.settle_time(
            time[keep], errors + [signals["vb"][keep]], [0, 0, 0, final],
            [CM_TOLERANCE] * 3 + [VB_TOLERANCE * final], SETTLED_HOLD)
        figures[f"settle_{case}_us"] = (settled - judged) * 1e6
    figures["settle_us"] = max(figures.values())
    return figures


def startup(folder):
    return settle(folder, "startup", STARTUP_CASES)


def slowramp(folder):
    return settle(folder, "slowramp", SLOW_RAMP_CASES)


POSTS = {"function": function, "startup": startup, "slowramp": slowramp}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in POSTS:
        print(f"usage: python3 -m waitra.post {{{','.join(POSTS)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = POSTS[argv[0]](folder)
    except (PostError, measure.MeasurementError) as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
