# ------------------------------------------------------------------------------------------------
# hold.py: fc over temperature at the code trimmed at 27 C
# ------------------------------------------------------------------------------------------------
"""Trims the filter in tracking mode at 27 C with the corner's process, supplies and passives, then
reads fc at -40 and 85 C at that code in the same session, so a mismatch sample keeps its draw.
Prints hold_pct, the largest |fc(T) / fc(27 C) - 1| in %, and the three corner frequencies."""
import argparse
import dataclasses
import math
import numbers
import os
import re
import sys

from waitra import bench, lock, measure
from waitra.ngspice import Session

TRIM_AT         = 27             # C
TEMPERATURES    = (-40, 85)      # C, read at the trimmed code

# The transient fallback steps 50 ns, not the other benches' 100 ns: at -40 C with the ss process
# and rppd at bcs (ss_hot's cold point), 100 ns steps ran for over 9 minutes without settling and
# 50 ns steps settle the filter in about 75 s
OPTRAN          = "optran 1 1 1 50n 200u 0"

TEMPERATURE_LINE = re.compile(r"(?im)^[ \t]*\.temp[ \t]+\S+[ \t]*$")
ANALYSIS_AT = re.compile(r"Doing analysis at TEMP = ([-+0-9.eE]+)")


class HoldError(RuntimeError):
    """The hold figure cannot be formed."""


# ------------------------------------------------------------------------------------------------
# Arithmetic
# ------------------------------------------------------------------------------------------------
def header_at(text, temperature):
    """The corner's header with its one .temp line set to temperature."""
    found = TEMPERATURE_LINE.findall(text)
    if len(found) != 1:
        raise HoldError(f"the corner's header holds {len(found)} .temp lines, not one")
    return TEMPERATURE_LINE.sub(f".temp {temperature}", text)


def hold_pct(corners, reference=TRIM_AT):
    """The largest |fc(T) / fc(reference) - 1| in % over the other temperatures.

    corners maps temperature in C to fc in Hz."""
    if reference not in corners or len(corners) < 2:
        raise HoldError(f"the hold needs fc at {reference} C and at another temperature, got {sorted(corners)}")
    for temperature, value in corners.items():
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
            raise HoldError(f"fc at {temperature} C is {value!r}, not a frequency")
    return max(abs(value / corners[reference] - 1) * 100
               for temperature, value in corners.items() if temperature != reference)


def analysed_at(log_text):
    """The temperature of the last analysis that ngspice reported in a session's log, in C."""
    found = ANALYSIS_AT.findall(log_text)
    if not found:
        raise HoldError("the log reports no analysis temperature")
    return float(found[-1])


# ------------------------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------------------------
def run(setting, root=bench.ROOT):
    """Trim at 27 C, read fc at each of TEMPERATURES at that code, judging the lock at each;
    returns the figures."""
    with open(setting.header) as handle:
        text = header_at(handle.read(), TRIM_AT)
    os.makedirs(setting.folder, exist_ok=True)
    header = os.path.join(setting.folder, f"header_{TRIM_AT}C.spice")
    with open(header, "w") as handle:
        handle.write(text)
    trimmed_at = dataclasses.replace(setting, header=header)

    with Session(setting.folder, log="hold.log", transient_op=True) as session:
        session.load_text(bench.deck(trimmed_at, root, "hold", probes=True, lock_probes=True), "hold.sp")
        bench.start(session, OPTRAN)
        fixture = bench.Fixture(session, setting.vddd, error_window=lock.window(setting.seed))

        def checked(temperature):
            with open(session.log_path) as handle:
                found = analysed_at(handle.read())
            if abs(found - temperature) > 1e-6:
                raise HoldError(f"ngspice analysed at {found:g} C, not at {temperature} C")
            lock.judge(fixture.lock(), fixture.error_window)

        # trim at 27 C
        result, (frequency, response) = bench.trimmed(fixture)
        checked(TRIM_AT)
        corners = {TRIM_AT: measure.corner_frequency(frequency, response, bench.REFERENCE)}

        # the same code at each temperature
        for temperature in TEMPERATURES:
            session.command(f"option temp={temperature}")
            corners[temperature] = fixture.corner(result.code)
            checked(temperature)

    cold, hot = min(TEMPERATURES), max(TEMPERATURES)
    return [
        ("hold_pct", f"{hold_pct(corners):.3f}"),
        ("fc_cold_mhz", f"{corners[cold] / 1e6:.4f}"),
        ("fc_27_mhz", f"{corners[TRIM_AT] / 1e6:.4f}"),
        ("fc_hot_mhz", f"{corners[hot] / 1e6:.4f}"),
        ("code", f"{result.code:d}"),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=bench.ROOT, help="project root holding cells/ladder.sp and cells/waitra.sp")
    args = parser.parse_args(argv)
    root = os.path.abspath(args.root)
    return bench.report("hold", lambda found: run(found, root))


if __name__ == "__main__":
    sys.exit(main())
