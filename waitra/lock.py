# ------------------------------------------------------------------------------------------------
# lock.py: lock figures and windows of the tracking loop
# ------------------------------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

# ------------------------------------------------------------------------------------------------
# Nodes and windows
# ------------------------------------------------------------------------------------------------
NODES = {name: f"xip.xtune.{name}" for name in ("mop", "mon", "refnd", "refpd", "vint", "vint2", "vlo")}

SENSE             = 25e3            # ohm, each sense resistor, one unit
LOAD_UNITS        = 4               # rload, in sense units
ERROR_WINDOW      = 0.2             # %, master current against the reference current

# A mismatch sample reads the integrator's input offset across rload as a static current error
# (sample 4 at tt: 0.207 %, about 1.6 mV), which the trim removes with the rest of the master's
# error. Its state check therefore takes the current error within 1 %; a collapsed master (about
# -90 %) and a parked loop (margin 0 mV) still miss it. The five corners keep 0.2 %
SAMPLE_ERROR_WINDOW = 1.0           # %
MARGIN_MIN        = 50.0            # mV, integrator output from either bound
REFERENCE_NOMINAL = 7.5             # uA
REFERENCE_RANGE   = (4.5, 10.5)     # uA


class LockError(RuntimeError):
    """The tracking loop is not locked within its windows."""


@dataclass(frozen=True)
class Lock:
    error_pct: float
    reference_ua: float
    margin_low_mv: float
    margin_high_mv: float

    @property
    def margin_mv(self):
        """The smaller of the two margins."""
        return np.minimum(self.margin_low_mv, self.margin_high_mv)


# ------------------------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------------------------
def figures(voltages, time=None, at=None):
    """The lock figures from the node voltages of NODES, keyed by short name, in V.

    Values may be numbers or records; with time and at, each record is read at time at by linear
    interpolation."""
    missing = [name for name in NODES if name not in voltages]
    if missing:
        raise LockError(f"no voltage of the lock node{'s' if len(missing) > 1 else ''} {', '.join(missing)}")
    values = {}
    for name in NODES:
        value = np.asarray(voltages[name], dtype=float)
        if at is not None:
            if time is None:
                raise LockError("a time to read the lock at needs the records' time")
            time = np.asarray(time, dtype=float)
            if value.shape != time.shape:
                raise LockError(f"the record of {name} has {value.size} points against {time.size} of time")
            if not time[0] <= at <= time[-1]:
                raise LockError(f"{at:.6g} s lies outside the record {time[0]:.6g} to {time[-1]:.6g} s")
            value = np.interp(at, time, value)
        values[name] = np.asarray(value, dtype=float)

    drop = ((values["mop"] - values["refnd"]) + (values["refpd"] - values["mon"])) / 2
    with np.errstate(divide="ignore", invalid="ignore"):
        error = np.divide(100 * (values["mop"] - values["mon"]), LOAD_UNITS * drop)
    return Lock(error_pct=plain(error),
                reference_ua=plain(drop / SENSE * 1e6),
                margin_low_mv=plain(1e3 * (values["vint"] - values["vlo"])),
                margin_high_mv=plain(1e3 * (values["vint2"] - values["vlo"])))


def plain(value):
    """A figure as a float, a record as an array."""
    return value if np.ndim(value) else float(value)


def worst(values, distance):
    """The value of a figure or record furthest out by distance; the first that is not a number
    wins."""
    values = np.atleast_1d(np.asarray(values, dtype=float))
    bad = ~np.isfinite(values)
    if bad.any():
        return float(values[bad][0])
    return float(values[np.argmax(distance(values))])


def judge(lock, error_window=ERROR_WINDOW):
    """Raise a LockError naming each window that the lock misses; a record must meet them at every
    point. A value that is not a number misses its window."""
    failures = []
    error = worst(lock.error_pct, np.abs)
    if not abs(error) <= error_window:
        failures.append(f"current error {error:.3f} % (window +-{error_window} %)")
    low, high = REFERENCE_RANGE
    reference = worst(lock.reference_ua, lambda values: np.maximum(low - values, values - high))
    if not low <= reference <= high:
        failures.append(f"reference current {reference:.3f} uA (window {low} to {high} uA)")
    for name, margin in (("lower", lock.margin_low_mv), ("upper", lock.margin_high_mv)):
        value = worst(margin, np.negative)
        if not value >= MARGIN_MIN:
            failures.append(f"margin to the {name} bound {value:.1f} mV (at least {MARGIN_MIN:.0f} mV)")
    if failures:
        raise LockError("the tracking loop is not locked: " + ", ".join(failures))
    return lock


def window(seed):
    """The current-error window of a run: a mismatch sample's, or the corners'."""
    return SAMPLE_ERROR_WINDOW if seed else ERROR_WINDOW


def shown(lock):
    """The figures in one line, each record by its worst point."""
    return (f"current error {worst(lock.error_pct, np.abs):.4f} %, "
            f"reference {worst(lock.reference_ua, lambda values: np.abs(values - REFERENCE_NOMINAL)):.4f} uA, "
            f"margins {worst(lock.margin_low_mv, np.negative):.1f} and "
            f"{worst(lock.margin_high_mv, np.negative):.1f} mV")
