# ------------------------------------------------------------------------------------------------
# core.py: THD of the drawn core from its transient
# ------------------------------------------------------------------------------------------------
"""Reads core_out.txt that benches/core_thd.sp wrote in SIGNOFF_DIR and prints thd_dbc."""
import os
import sys

import numpy as np

from waitra import measure

FREQUENCY = 300e3       # Hz
SETTLE    = 10e-6       # s
PERIODS   = 4
VCM       = 1.0         # V
CM_ERROR  = 0.05        # V, widest output common-mode error over the window
MIN_PEAK  = 0.03        # V, smallest differential output tone


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "core_out.txt")
    if not os.path.exists(path):
        print(f"core: {path} is missing, so the transient did not finish", file=sys.stderr)
        return 1
    data = np.loadtxt(path)
    time, differential, common = data[:, 0], data[:, 1], data[:, 3]
    stop = SETTLE + PERIODS / FREQUENCY
    if time[-1] < stop * (1 - 1e-6):
        print(f"core: the record ends at {time[-1]:.4g} s, before {stop:.4g} s", file=sys.stderr)
        return 1

    # operating point: the output common mode must sit at vcm
    window = time >= SETTLE
    error = np.max(np.abs(common[window] - VCM))
    print(f"output common-mode error {error * 1e3:.2f} mV")
    if error > CM_ERROR:
        print(f"core: the output common mode is {error * 1e3:.1f} mV from vcm", file=sys.stderr)
        return 1

    try:
        amplitude, _ = measure.tone(time, differential, FREQUENCY, SETTLE, stop)
        if amplitude < MIN_PEAK:
            raise measure.MeasurementError(f"the output tone is {amplitude * 1e3:.1f} mV peak")
        value = measure.thd(time, differential, FREQUENCY, SETTLE, stop)
    except measure.MeasurementError as problem:
        print(f"core: {problem}", file=sys.stderr)
        return 1
    print(f"output tone {amplitude * 1e3:.1f} mV peak")
    print(f"thd_dbc = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
