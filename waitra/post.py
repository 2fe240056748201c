# ------------------------------------------------------------------------------------------------
# post.py: figures of the function and start-up decks
# ------------------------------------------------------------------------------------------------
"""Reads the records that the function, startup and slowramp decks write into their run folder and prints
their figures as `name = value`. A record that cannot be judged prints no figure and exits 1."""
import math
import os
import sys

import numpy as np

from waitra import lock, measure, stimulus
from waitra.bench import PASSBAND_DB
from waitra.table import CENTRE, DIRECT, SPANS, STEP, TRACK, VB0

VB_DESIGN = VB0 * STEP ** CENTRE          # vb at code 16, tt design
TONE = 100e3
HALF_STEP = math.sqrt(STEP) - 1           # half an LSB of the dac's law, relative
TRACK_STEP = SPANS[TRACK] ** (1 / 31)     # Vd(k - 1) / Vd(k), the tune cell's string
HALF_TRACK_STEP = math.sqrt(TRACK_STEP) - 1
CODE_BITS = 5
LOGIC_MARGIN = 0.1                        # of vddd
LOCK_SPAN = 1e-6                          # s, the lock nodes are averaged over this before a read


def tone_windows():
    """(code, start, stop) of each code, the tone period before the next load or mode change,
    and (mode, start, stop) of each mode change at the last code, before the next change or the
    end of the record."""
    loads = [start for start, _ in stimulus.LOADS]
    changes = [start for start, _ in stimulus.MODE_CHANGES] + [stimulus.FUNCTION_STOP]
    codes = [CENTRE] + [code for _, code in stimulus.LOADS]
    stops = loads + changes[:1]
    period = 1 / TONE
    modes = [TRACK if track else DIRECT for _, track in stimulus.MODE_CHANGES]
    return (tuple((code, stop - period, stop) for code, stop in zip(codes, stops)),
            tuple((mode, stop - period, stop) for mode, stop in zip(modes, changes[1:])))


# code windows of the function deck: (code, start, stop), and the windows after each mode change
FUNCTION_WINDOWS, MODE_WINDOWS = tone_windows()
HELD_CODE = stimulus.LOADS[-1][1]
# Codes 0, 21 and 31 put the loop at or near a bound at some corners (code 31 within 10 mV of the
# upper bound at tt, codes 21 and 31 parked there at ss_hot, code 0 21 mV from the lower one at
# ff_cold), where no lock window can be met, so only their gain and Vd are judged. The lock is
# judged at the codes about the trimmed ones
LOCKED_CODES = (16, 15, 10)

# start-up cases: (name, release or end of ramp, from which it is judged)
STARTUP_CASES = (("ramp10u", 0.0), ("railhi", 10e-6), ("raillo", 10e-6), ("bound", 10e-6),
                 ("refdead", 0.2e-6))
SLOW_RAMP_CASES = (("ramp10m", 10e-3),)
SETTLE_NAMES = ("cm1", "cm2", "cm3", "vcm", "vb", "vdd") + tuple(lock.NODES)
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


def locked_at(time, signals, at, what):
    """The lock figures from the lock nodes averaged over LOCK_SPAN before at; a loop outside any
    lock window gives no figure."""
    voltages = {name: measure.mean_current(time, signals[name], at - LOCK_SPAN, at) for name in lock.NODES}
    try:
        return lock.judge(lock.figures(voltages))
    except lock.LockError as error:
        raise PostError(f"{what}, at {at * 1e6:.1f} us: {error}") from None


# ------------------------------------------------------------------------------------------------
# Function deck
# ------------------------------------------------------------------------------------------------
def function(folder):
    """Gain at 100 kHz furthest from -6.02 dB over the loaded codes, and over the windows after the
    mode changes. The trim register must hold each code; Vd at each code must stand in the tune
    string's design ratio to Vd at code 16 within half an LSB; the loop must be locked at the end
    of each code in LOCKED_CODES and after the return to tracking; in direct mode vb must stand at
    the dac's tap of the held code within half an LSB, and after the return at its tracking value
    before the change within half an LSB."""
    names = (("out", "sig", "vb", "vddd") + tuple(f"code{bit}" for bit in range(CODE_BITS))
             + ("vd", "tap") + tuple(lock.NODES))
    time, signals = read_record(os.path.join(folder, "function.dat"), names)

    def held(start, stop, code):
        found = register_code(time, signals, start, stop)
        if found != code:
            raise PostError(f"the trim register holds code {found} over {start * 1e6:.0f} to "
                            f"{stop * 1e6:.0f} us, not code {code}")

    def gain(start, stop):
        output, _ = measure.tone(time, signals["out"], TONE, start, stop)
        source, _ = measure.tone(time, signals["sig"], TONE, start, stop)
        return 20 * math.log10(output / source)

    def mean(name, start, stop):
        return measure.mean_current(time, signals[name], start, stop)

    # ---- codes ----
    gains, drives, levels, locks = {}, {}, {}, []
    for code, start, stop in FUNCTION_WINDOWS:
        held(start, stop, code)
        gains[code] = gain(start, stop)
        drives[code] = mean("vd", start, stop)
        levels[code] = mean("vb", start, stop)
        if code in LOCKED_CODES:
            locks.append(locked_at(time, signals, stop, f"code {code}"))
    error = 0.0
    for code, _, _ in FUNCTION_WINDOWS:
        ratio = drives[code] / drives[CENTRE]
        design = TRACK_STEP ** (CENTRE - code)
        error = max(error, abs(ratio / design - 1))
        if abs(ratio / design - 1) > HALF_TRACK_STEP:
            raise PostError(f"Vd moved by {ratio:.5f} from code {CENTRE} to code {code}, against "
                            f"{design:.5f} by the tune string's law, more than half an LSB off: "
                            f"the code did not load")

    # ---- mode changes at the held code ----
    mode_gains, mode_errors = {}, []
    for mode, start, stop in MODE_WINDOWS:
        held(start, stop, HELD_CODE)
        mode_gains[mode] = gain(start, stop)
        level = mean("vb", start, stop)
        if mode == DIRECT:
            tap = mean("tap", start, stop)
            shift, step, half = level / tap - 1, STEP, HALF_STEP
            against = f"the dac's tap {HELD_CODE} at {tap:.5f} V"
        else:
            locks.append(locked_at(time, signals, stop, "tracking again"))
            before = levels[HELD_CODE]
            shift, step, half = level / before - 1, TRACK_STEP, HALF_TRACK_STEP
            against = f"{before:.5f} V in tracking before the change"
        if abs(shift) > half:
            raise PostError(f"after the change to {mode} mode vb stands at {level:.5f} V against "
                            f"{against}, more than half an LSB off")
        mode_errors.append(abs(shift) / (step - 1))

    worst = max(gains, key=lambda code: abs(gains[code] - PASSBAND_DB))
    figures = {f"gain{code}_db": gains[code] for code in sorted(gains)}
    figures["vd_step_err_lsb"] = error / (TRACK_STEP - 1)
    figures["gain_db"] = gains[worst]
    figures["lock_err_pct"] = max(abs(found.error_pct) for found in locks)
    figures["lock_margin_mv"] = min(found.margin_mv for found in locks)
    figures["mode_vb_err_lsb"] = max(mode_errors)
    figures["mode_gain_db"] = mode_gains[max(mode_gains, key=lambda mode: abs(mode_gains[mode] - PASSBAND_DB))]
    return figures


# ------------------------------------------------------------------------------------------------
# Start-up decks
# ------------------------------------------------------------------------------------------------
def settle_case(folder, deck, case, judged):
    """Settle time of one start-up case from the time it is judged: the loop must be locked at the
    end of the record and vb must end within 0.5 to 2 times its tt design value."""
    time, signals = read_record(os.path.join(folder, f"{deck}_{case}.dat"), SETTLE_NAMES)
    locked_at(time, signals, time[-1], case)
    final = signals["vb"][-1]
    if not 0.5 * VB_DESIGN <= final <= 2 * VB_DESIGN:
        raise PostError(f"{case}: vb ends at {final:.4f} V, outside 0.5 to 2 times its "
                        f"design value {VB_DESIGN:.4f} V (a dead reference)")
    keep = time >= judged
    errors = [signals[node][keep] - signals["vcm"][keep] for node in ("cm1", "cm2", "cm3")]
    settled = measure.settle_time(
        time[keep], errors + [signals["vb"][keep]], [0, 0, 0, final],
        [CM_TOLERANCE] * 3 + [VB_TOLERANCE * final], SETTLED_HOLD)
    return (settled - judged) * 1e6


def settle(folder, deck, cases):
    """Worst settle time over a deck's start-up cases."""
    figures = {f"settle_{case}_us": settle_case(folder, deck, case, judged) for case, judged in cases}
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
    except (PostError, measure.MeasurementError, lock.LockError) as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
