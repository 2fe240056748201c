# ------------------------------------------------------------------------------------------------
# loop.py: tune loop gain, broken at the master's vb input
# ------------------------------------------------------------------------------------------------
"""Trims the filter in tracking mode at 27 C, 3.3 V and vddd 1.2 V with the corner's process and
passives, holds the trimmed code at the corner's temperature and supplies, and reads the tracking
loop's gain through a series source between the vb buffer's output and the master's vb input. The
seven filter otas stay on the buffer's output. Without a mismatch seed the loop is also read at
codes 0 and 31. Prints the phase and gain margins and the crossover."""
import argparse
import dataclasses
import math
import os
import re
import sys

import numpy as np

from waitra import bench, hold, lock
from waitra.ngspice import Session

TRIM_AT         = {"temp": 27, "vdd": 3.3, "vddd": 1.2}
EDGE_CODES      = (0, 31)
SWEEP           = (20, 10, 100e6)    # points a decade, Hz
START_PHASE     = (-135, 45)         # degrees, at the sweep's first frequency

BREAK_SOURCE    = "vloop"
MASTER_SIDE     = "vbmaster"
VB_PORT         = 10                 # xtune's vb, counted from the instance name

PARAMETER_LINE  = r"(?im)^[ \t]*\.param[ \t]+{name}[ \t]*=[ \t]*(\S+)[ \t]*$"


class LoopError(RuntimeError):
    """The loop gain cannot be read as asked."""


# ------------------------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Margins:
    phase_deg: float            # worst over the 0 dB crossings
    crossover_hz: float         # where that worst one lies
    gain_db: float              # worst over the -180 degree crossings, nan where there is none
    phase_crossover_hz: float


def _crossings(frequency, values, level):
    """Log-frequency points where values passes level, with the fraction of each interval."""
    points = []
    for index in range(len(values) - 1):
        low, high = values[index] - level, values[index + 1] - level
        if low == 0 or low * high < 0:
            fraction = 0.0 if low == 0 else low / (low - high)
            points.append((index, fraction))
    return points


def _at(values, index, fraction):
    return values[index] + fraction * (values[index + 1] - values[index])


def margins(frequency, loop):
    """Phase and gain margins of a return ratio T (complex, rising frequency).

    T must be a negative-feedback loop: its phase at the first frequency, where the unwrapping
    starts, lies within START_PHASE. Every crossing of 0 dB and of -180 degrees counts, and the
    worst of each is given. A loop whose gain never reaches 0 dB in the record has no phase margin
    to read."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop.shape or frequency.size < 3:
        raise LoopError("the loop gain needs one complex value at each of at least three frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise LoopError("the loop gain holds a value that is not a number")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise LoopError("the frequencies do not rise from above 0 Hz")
    axis = np.log10(frequency)
    gain = 20 * np.log10(np.abs(loop))
    found = _crossings(axis, gain, 0.0)
    if not found:
        side = "below" if gain[0] < 0 else "above"
        raise LoopError(f"the loop gain stays {side} 0 dB from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")

    # a negative-feedback loop starts between its DC value (0 degrees) and its integrator (-90)
    start = math.degrees(np.angle(loop[0]))
    if not START_PHASE[0] < start < START_PHASE[1]:
        raise LoopError(f"the loop gain at {frequency[0]:.3g} Hz has a phase of {start:.1f} degrees, not "
                        f"{START_PHASE[0]} to {START_PHASE[1]}: the loop feeds back positively")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    unity = [(180 + _at(phase, *point), 10 ** _at(axis, *point)) for point in found]
    phase_margin, crossover = min(unity)

    turned = [(-_at(gain, *point), 10 ** _at(axis, *point)) for point in _crossings(axis, phase, -180.0)]
    gain_margin, phase_crossover = min(turned) if turned else (math.nan, math.nan)
    return Margins(phase_margin, crossover, gain_margin, phase_crossover)


# ------------------------------------------------------------------------------------------------
# Top level with the loop broken
# ------------------------------------------------------------------------------------------------
def broken_top(text):
    """The top level with the tune cell's vb port moved to MASTER_SIDE, and a series source from
    the buffer's vb to it; every other line as it is."""
    lines = text.splitlines()
    tune = [index for index, line in enumerate(lines) if re.match(r"(?i)^\s*xtune\s", line)]
    if len(tune) != 1:
        raise LoopError(f"the top level holds {len(tune)} xtune instances, not one")
    index = tune[0]
    if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
        raise LoopError("the xtune instance runs on over a continuation line")
    words = lines[index].split()
    if len(words) <= VB_PORT or words[VB_PORT].lower() != "vb":
        raise LoopError(f"xtune's port {VB_PORT} is not vb: {lines[index].strip()}")
    words[VB_PORT] = MASTER_SIDE
    lines[index] = " ".join(words)
    lines.insert(index + 1, f"{BREAK_SOURCE} {MASTER_SIDE} vb dc 0 ac 0")
    return "\n".join(lines) + "\n"


def parameter(text, name):
    """The value of the header's one .param line of name."""
    found = re.findall(PARAMETER_LINE.format(name=re.escape(name)), text)
    if len(found) != 1:
        raise LoopError(f"the corner's header holds {len(found)} .param lines of {name}, not one")
    try:
        return float(found[0])
    except ValueError:
        raise LoopError(f"the header's {name} is {found[0]!r}, not a number") from None


def trim_header(text):
    """The header at the trim's temperature and supplies, and the corner's own (temp, vdd, vddd)."""
    temperature = hold.TEMPERATURE_LINE.findall(text)
    if len(temperature) != 1:
        raise LoopError(f"the corner's header holds {len(temperature)} .temp lines, not one")
    at_corner = (float(temperature[0].split()[1]), parameter(text, "vdd"), parameter(text, "vddd"))
    text = hold.header_at(text, TRIM_AT["temp"])
    for name in ("vdd", "vddd"):
        text = re.sub(PARAMETER_LINE.format(name=name), f".param {name}={TRIM_AT[name]}", text)
    return text, at_corner


# ------------------------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------------------------
def read_loop(fixture, code, judged, temperature):
    """The margins at code, the other AC sources silent; judged keeps the lock check on."""
    session = fixture.session
    fixture.judge_lock = judged
    fixture.set_code(code)
    fixture.solve(lambda: session.ac(*SWEEP))
    with open(session.log_path) as handle:
        analysed = hold.analysed_at(handle.read())
    if abs(analysed - temperature) > 1e-6:
        raise LoopError(f"ngspice analysed at {analysed:g} C, not at the corner's {temperature:g} C")
    frequency = session.vector("frequency").real
    loop = -session.vector("v(xip.vb)") / session.vector(f"v(xip.{MASTER_SIDE})")
    found = fixture.lock()
    session.note(f"code {code}: {lock.shown(found)}")
    try:
        result = margins(frequency, loop)
    except LoopError as error:
        if judged:
            raise
        session.note(f"code {code}: no margin to read, {error}")
        return None
    session.note(f"code {code}: phase margin {result.phase_deg:.2f} deg at {result.crossover_hz:.4g} Hz, "
                 f"gain margin {result.gain_db:.2f} dB at {result.phase_crossover_hz:.4g} Hz")
    return result


def run(setting, root=bench.ROOT):
    """Trim at 27 C, 3.3 V and 1.2 V, then read the loop at the corner; returns the figures."""
    with open(setting.header) as handle:
        text, (temperature, vdd, vddd) = trim_header(handle.read())
    os.makedirs(setting.folder, exist_ok=True)
    header = os.path.join(setting.folder, "header_trim.spice")
    with open(header, "w") as handle:
        handle.write(text)
    with open(os.path.join(root, "cells", "waitra.sp")) as handle:
        top = broken_top(handle.read())
    top_path = os.path.join(setting.folder, "waitra_loop.sp")
    with open(top_path, "w") as handle:
        handle.write(top)
    trimmed_at = dataclasses.replace(setting, header=header, vddd=TRIM_AT["vddd"])

    with Session(setting.folder, log="loop.log", transient_op=True) as session:
        session.load_text(bench.deck(trimmed_at, root, "loop", probes=True, lock_probes=True, top=top_path),
                          "loop.sp")
        bench.start(session, hold.OPTRAN)
        fixture = bench.Fixture(session, TRIM_AT["vddd"], error_window=lock.window(setting.seed))

        # trim at 27 C, 3.3 V and 1.2 V
        result, _ = bench.trimmed(fixture)

        # the corner, the code held, the signal silent and the break driven
        session.command(f"option temp={temperature:g}")
        for source in ("vvdd", "vbench"):
            session.alter(source, dc=vdd)
        for source in ("vvddd", "vtrack"):
            session.alter(source, dc=vddd)
        fixture.vddd = vddd
        session.alter("vsig", acmag=0)
        session.alter(f"v.xip.{BREAK_SOURCE}", acmag=1)

        found = {result.code: read_loop(fixture, result.code, True, temperature)}
        if not setting.seed:
            for code in EDGE_CODES:
                if code != result.code:
                    found[code] = read_loop(fixture, code, False, temperature)

    trimmed_loop = found[result.code]
    read = [margin for margin in found.values() if margin is not None]
    worst = min(read, key=lambda margin: margin.phase_deg)
    figures = [
        ("pm_deg", f"{worst.phase_deg:.2f}"),
        ("pm_trimmed_deg", f"{trimmed_loop.phase_deg:.2f}"),
        ("crossover_khz", f"{trimmed_loop.crossover_hz / 1e3:.1f}"),
    ]
    if not math.isnan(trimmed_loop.gain_db):
        figures.append(("gm_trimmed_db", f"{trimmed_loop.gain_db:.2f}"))
    gains = [margin.gain_db for margin in read if not math.isnan(margin.gain_db)]
    if gains:
        figures.append(("gm_db", f"{min(gains):.2f}"))
    for code in EDGE_CODES:
        if found.get(code) is not None and code != result.code:
            figures.append((f"pm_code{code}_deg", f"{found[code].phase_deg:.2f}"))
    figures.append(("code", f"{result.code:d}"))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=bench.ROOT, help="project root holding cells/ladder.sp and cells/waitra.sp")
    args = parser.parse_args(argv)
    root = os.path.abspath(args.root)
    return bench.report("loop", lambda found: run(found, root))


if __name__ == "__main__":
    sys.exit(main())
