# ------------------------------------------------------------------------------------------------
# test_phase.py: the ota_phase bench's search and reading on known answers
# ------------------------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from waitra import bench, phase
from waitra.ngspice import SimulationError


class StandIn:
    """An ota whose G at LOW is gain(vb) and whose current at CORNER leads by angle(vb) degrees."""

    def __init__(self, gain, angle, frequencies=(phase.LOW, (phase.LOW + phase.CORNER) / 2, phase.CORNER),
                 sense=1.0, shift=phase.SHIFT_RATIO):
        self.gain, self.angle, self.frequencies, self.sense = gain, angle, np.array(frequencies), sense
        self.shift = shift
        self.vb = None
        self.runs = 0
        self.analysis = None
        self.aids = []

    def op(self):
        self.analysis = "op"

    def alter(self, device, value=None, **parameters):
        assert device == "vvb"
        self.vb = parameters["dc"]

    def ac(self, points, start, stop, sweep="dec"):
        assert (points, start, stop, sweep) == (3, phase.LOW, phase.CORNER, "lin")
        self.runs += 1
        self.analysis = "ac"

    def command(self, text):
        self.aids.append(text)

    def note(self, text):
        pass

    def vector(self, name):
        if self.analysis == "op":
            high = 1.9
            levels = {"v(xdut.highp)": high, "v(xdut.highn)": high,
                      "v(xdut.lowp)": high - self.shift * self.vb, "v(xdut.lown)": high - self.shift * self.vb}
            return np.array([levels[name]])
        g = self.gain(self.vb)
        rotation = np.exp(1j * np.radians(self.angle(self.vb)))
        current = np.array([g, g * rotation, g * rotation])[:len(self.frequencies)] * self.sense
        values = {
            "frequency": self.frequencies.astype(complex),
            "v(pinp)": np.full(len(self.frequencies), 0.25 + 0j),
            "v(pinn)": np.full(len(self.frequencies), -0.25 + 0j),
            # G = (i(vsoutn) - i(vsoutp)) / 2 / (v(pinp) - v(pinn)); the drive is 0.5 V
            "i(vsoutn)": 0.5 * current,
            "i(vsoutp)": -0.5 * current,
        }
        return values[name]


def linear(slope):
    return lambda vb: slope * vb


def test_vb_for_finds_the_target_and_its_phase():
    session = StandIn(linear(120e-6), lambda vb: -2.0 * vb)
    vb, angle = phase.vb_for(session)
    assert vb == pytest.approx(0.5, rel=2 * phase.G_TOLERANCE)
    assert angle == pytest.approx(-1.0, abs=1e-3)


def test_reading_scales_by_the_drive_and_both_outputs():
    session = StandIn(linear(100e-6), lambda vb: 0.7)
    gain, angle = phase.reading(session, 0.6)
    assert gain == pytest.approx(60e-6, rel=1e-12)
    assert angle == pytest.approx(0.7, abs=1e-9)


@pytest.mark.parametrize("slope", [60e-6, 400e-6])
def test_vb_for_refuses_a_target_outside_the_range(slope):
    session = StandIn(linear(slope), lambda vb: 0.0)
    with pytest.raises(phase.PhaseError):
        phase.vb_for(session)


def test_reversed_output_sense_fails():
    session = StandIn(linear(120e-6), lambda vb: 0.0, sense=-1.0)
    with pytest.raises(phase.PhaseError):
        phase.reading(session, 0.5)


def test_lag_and_lead_keep_their_sign():
    lagging = StandIn(linear(120e-6), lambda vb: -3.0)
    leading = StandIn(linear(120e-6), lambda vb: +3.0)
    assert phase.reading(lagging, 0.5)[1] == pytest.approx(-3.0)
    assert phase.reading(leading, 0.5)[1] == pytest.approx(+3.0)


@pytest.mark.parametrize("shift", [0.0, 0.4, 1.6])
def test_dead_or_wrong_shift_fails_after_every_aid(shift):
    session = StandIn(linear(120e-6), lambda vb: 0.0, shift=shift)
    with pytest.raises(phase.PhaseError):
        phase.reading(session, 0.5)
    assert session.aids == list(bench.SOLVER_AIDS)


def test_a_good_shift_needs_no_aid_and_vb_moves_in_small_steps():
    session = StandIn(linear(120e-6), lambda vb: 0.0)
    session.present_vb = 0.30
    phase.reading(session, 0.60)
    assert session.aids == []
    assert session.vb == pytest.approx(0.60)
    assert session.present_vb == pytest.approx(0.60)


def test_wrong_frequencies_fail():
    session = StandIn(linear(120e-6), lambda vb: 0.0, frequencies=(phase.LOW, phase.CORNER))
    with pytest.raises(SimulationError):
        phase.reading(session, 0.5)


def test_spread_is_largest_minus_smallest_in_either_order():
    for angles in ([0.2, -0.5, -1.1], [-1.1, -0.5, 0.2]):
        assert phase.spread(angles) == pytest.approx(1.3)
    assert phase.spread([-0.4]) == 0.0
    with pytest.raises(phase.PhaseError):
        phase.spread([])
    with pytest.raises(phase.PhaseError):
        phase.spread([0.1, math.nan])
