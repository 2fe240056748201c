# ------------------------------------------------------------------------------------------------
# trim.py: one-measurement corner frequency trim
# ------------------------------------------------------------------------------------------------
import math
from dataclasses import dataclass

import numpy as np

from waitra import table as ratio_table

TARGET = 1.5e6


class TrimError(RuntimeError):
    """The trim could not measure the filter or choose a code."""


@dataclass
class Trim:
    code: int
    measured: float
    predicted: float


def choose_code(measured, ratios, target=TARGET):
    """The code k that minimises |fc(16) ratio(k) - target| over the table's codes 0 to 31.

    A corner beyond the table's reach lands on code 0 or 31, and a tie goes to the lower code.
    """
    ratios = ratio_table.check(ratios)
    try:
        measured = float(measured)
    except (TypeError, ValueError):
        raise TrimError(f"the trim cannot run, since fc at code {ratio_table.CENTRE} "
                        f"is not a number: {measured!r}") from None
    if not math.isfinite(measured) or measured <= 0:
        raise TrimError(f"the trim cannot run, since fc at code {ratio_table.CENTRE} is {measured!r} Hz")
    return int(np.argmin(np.abs(measured * ratios - target)))


def trim(measure, ratios=None, target=TARGET, mode=ratio_table.TRACK):
    """Measure fc once at code 16 with measure(code) and choose the code from the ratio table, by
    default the mode's."""
    ratios = ratio_table.load(mode) if ratios is None else ratio_table.check(ratios)
    try:
        measured = measure(ratio_table.CENTRE)
    except Exception as error:
        raise TrimError(f"the trim cannot run, since fc at code {ratio_table.CENTRE} "
                        f"was not measured: {error}") from error
    code = choose_code(measured, ratios, target)
    return Trim(code, float(measured), float(measured * ratios[code]))
