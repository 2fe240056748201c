# ------------------------------------------------------------------------------------------------
# phase.py: phase of one ota's G at the corner frequency
# ------------------------------------------------------------------------------------------------
"""Sets vb so that one ota, loaded as in the filter, has G = 60 uS, and prints the phase of G at
1.5 MHz there and over the vb of codes 0, 16 and 31, at the corner given in SIGNOFF_*."""
import argparse
import os
import sys

import numpy as np

from waitra import bench, model
from waitra.ngspice import Session, SimulationError

# ------------------------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------------------------
G_TARGET      = 60e-6               # S, the G that the ladder's capacitors were sized for
LOW           = 10e3                # Hz, where G is read
CORNER        = 1.5e6               # Hz, where its phase is read
VB_RANGE      = (0.2, 0.9)          # V, the search for G_TARGET stays inside
G_TOLERANCE   = 1e-4                # relative
VB_STEP       = 0.02                # V, largest step of vb between two operating points
ITERATIONS    = 30
SPREAD_CODES  = (0, 16, 31)

# The low gates sit Vo = vb R' / R_vi below the high gates (cells/ota.sp); an operating point off
# that by more than the window is a dead or unsettled shift loop, not the ota at that vb
SHIFT_RATIO   = 0.8
SHIFT_WINDOW  = 0.1                 # relative
SHIFT_NODES   = ("v(xdut.highp)", "v(xdut.lowp)", "v(xdut.highn)", "v(xdut.lown)")


class PhaseError(RuntimeError):
    """The bench cannot reach its condition."""


# ------------------------------------------------------------------------------------------------
# Measure
# ------------------------------------------------------------------------------------------------
def transfer(session):
    """G at LOW and CORNER of the ota in the block deck of waitra.model, outputs shorted."""
    # ngspice's lin sweep of two points gives one, so three are run and the middle one dropped
    model.retried(session, lambda: session.ac(3, LOW, CORNER, sweep="lin"))
    frequency = session.vector("frequency").real
    if frequency.size != 3 or not np.allclose(frequency[[0, 2]], (LOW, CORNER), rtol=1e-9):
        raise SimulationError(f"the AC run gave the frequencies {frequency}, not {LOW:g} to {CORNER:g} Hz")
    drive = session.vector("v(pinp)") - session.vector("v(pinn)")
    return ((session.vector("i(vsoutn)") - session.vector("i(vsoutp)")) / 2 / drive)[[0, 2]]


def check_shift(session, vb):
    """The operating point's level shift on both sides against SHIFT_RATIO vb."""
    highp, lowp, highn, lown = (float(session.vector(name).real[0]) for name in SHIFT_NODES)
    for side, shift in (("positive", highp - lowp), ("negative", highn - lown)):
        if not abs(shift / (SHIFT_RATIO * vb) - 1) <= SHIFT_WINDOW:
            raise PhaseError(f"the {side} low gate sits {shift * 1e3:.1f} mV below its high gate at vb = "
                             f"{vb:.4f} V, not {SHIFT_RATIO * vb * 1e3:.1f} mV; the shift loop is not at its "
                             "operating point")


def settle(session, vb):
    """The operating point at vb with its shift checked, retried with each of the trim bench's
    solver aids in turn. At ss_cold and vb = 0.30 V Newton and gmin stepping failed, and ngspice's
    short transient fallback stopped with the shift loop still slewing (24.5 mV of shift); 1 TOhm
    node shunts then let gmin stepping reach the operating point."""
    for aid in (None,) + bench.SOLVER_AIDS:
        if aid:
            session.command(aid)
            session.note(f"retried after '{aid}'")
        model.retried(session, session.op)
        try:
            return check_shift(session, vb)
        except PhaseError:
            if aid == bench.SOLVER_AIDS[-1]:
                raise


def move(session, vb):
    """vb walked to its new value in steps of at most VB_STEP, each an operating point from the
    last, since Newton missed jumps of 70 mV at ss_cold."""
    start = getattr(session, "present_vb", None)
    steps = 1 if start is None else max(1, int(np.ceil(abs(vb - start) / VB_STEP)))
    for value in np.linspace(vb if start is None else start, vb, steps + 1)[1:]:
        session.alter("vvb", dc=float(value))
        settle(session, float(value))
    session.present_vb = vb


def reading(session, vb):
    """G at LOW in S and the phase of G at CORNER against LOW in degrees, at vb."""
    move(session, vb)
    values = transfer(session)
    gain = float(values[0].real)
    if not gain > 0:
        raise PhaseError(f"G at {LOW:g} Hz is {gain * 1e6:.3g} uS at vb = {vb:.4f} V; the ota does not work there")
    return gain, float(np.degrees(np.angle(values[1] / values[0])))


def vb_for(session, target=G_TARGET, start=None):
    """vb at which G at LOW equals target, by secant steps from start inside VB_RANGE."""
    low, high = VB_RANGE
    previous = float(np.mean(VB_RANGE)) if start is None else start
    g_previous = reading(session, previous)[0]
    present = float(np.clip(previous * target / g_previous, low, high))
    for _ in range(ITERATIONS):
        gain, angle = reading(session, present)
        if abs(gain / target - 1) < G_TOLERANCE:
            return present, angle
        if gain == g_previous:
            raise PhaseError(f"G does not move with vb near {present:.4f} V")
        step = float(np.clip(present + (target - gain) * (present - previous) / (gain - g_previous), low, high))
        if step == present:
            raise PhaseError(f"G is {gain * 1e6:.2f} uS at the end of the vb range, {present} V, and never "
                             f"reaches {target * 1e6:.1f} uS")
        previous, g_previous, present = present, gain, step
    raise PhaseError(f"G did not reach {target * 1e6:.1f} uS within {G_TOLERANCE:g} in {ITERATIONS} steps")


def spread(phases):
    """Largest minus smallest of the phases; a missing or undefined phase fails."""
    values = np.asarray(phases, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise PhaseError(f"no spread of the phases {list(phases)}")
    return float(values.max() - values.min())


def run(setting):
    codes = model.code_voltages(setting, setting.folder)
    with Session(setting.folder, log="phase.log", transient_op=True) as session:
        session.load_text(model.block_deck(setting, float(codes[16])), "phase.sp")
        model.retried(session, session.op)
        session.present_vb = float(codes[16])
        vb, phase = vb_for(session, start=float(codes[16]))
        at_codes = [reading(session, float(codes[code])) for code in SPREAD_CODES]
    figures = [("phase_deg", f"{phase:.3f}"), ("vb_v", f"{vb:.4f}"),
               ("phase_codes_deg", f"{spread([value for _, value in at_codes]):.3f}")]
    for code, (gain, value) in zip(SPREAD_CODES, at_codes):
        figures += [(f"phase_code{code}_deg", f"{value:.3f}"), (f"gm_code{code}_us", f"{gain * 1e6:.2f}"),
                    (f"vb_code{code}_v", f"{codes[code]:.4f}")]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    return bench.report("phase", run, label="ota_phase")


if __name__ == "__main__":
    sys.exit(main())
