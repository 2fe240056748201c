# ------------------------------------------------------------------------------------------------
# test_lock.py: lock figures and windows of the tracking loop
# ------------------------------------------------------------------------------------------------
import math
import os
import re

import numpy as np
import pytest

from waitra import lock

# ------------------------------------------------------------------------------------------------
# Hand-made node voltages
# ------------------------------------------------------------------------------------------------
DROP = 7.5e-6 * 25e3     # V, the reference current through one sense resistor


def voltages(error_pct=0.02, drop=DROP, low=0.30, high=0.27, vlo=0.15, mop=1.2):
    """Lock nodes with the given current error, sense drop and margins to the bounds (V)."""
    mon = mop - error_pct / 100 * lock.LOAD_UNITS * drop
    return {"mop": mop, "mon": mon, "refnd": mop - drop, "refpd": mon + drop,
            "vint": vlo + low, "vint2": vlo + high, "vlo": vlo}


def test_nodes_sit_in_the_tune_cell():
    assert set(lock.NODES) == {"mop", "mon", "refnd", "refpd", "vint", "vint2", "vlo"}
    assert all(node == f"xip.xtune.{name}" for name, node in lock.NODES.items())


def test_good_lock():
    found = lock.figures(voltages(error_pct=0.02))
    assert found.error_pct == pytest.approx(0.02, rel=1e-9)
    assert found.reference_ua == pytest.approx(7.5, rel=1e-12)
    assert found.margin_low_mv == pytest.approx(300.0)
    assert found.margin_high_mv == pytest.approx(270.0)
    assert found.margin_mv == pytest.approx(270.0)
    assert lock.judge(found) is found


def test_block_deck_values_at_tt():
    # tune_lock at tt, code 16
    values = {"mop": 1.1872, "mon": 1.18719997, "refnd": 0.99882, "refpd": 1.37558, "vint": 0.45918,
              "vint2": 0.42082, "vlo": 0.15175}
    found = lock.judge(lock.figures(values))
    drop = ((1.1872 - 0.99882) + (1.37558 - 1.18719997)) / 2
    assert found.reference_ua == pytest.approx(drop / 25e3 * 1e6, rel=1e-12)
    assert found.error_pct == pytest.approx(100 * 3e-8 / (lock.LOAD_UNITS * drop), rel=1e-6)
    assert found.margin_mv == pytest.approx(269.07, abs=1e-6)


@pytest.mark.parametrize("error", [0.1999, -0.1999, 0.0])
def test_error_at_the_window_passes(error):
    lock.judge(lock.figures(voltages(error_pct=error)))


def test_drop_is_the_mean_of_both_sense_resistors():
    values = voltages(error_pct=0.0)
    values["refnd"] -= 0.010
    values["refpd"] -= 0.004
    found = lock.figures(values)
    assert found.reference_ua == pytest.approx((DROP + 0.003) / 25e3 * 1e6, rel=1e-12)
    assert found.error_pct == 0.0


# ------------------------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------------------------
def test_dead_reference_fails():
    # no current in the sense resistors: both ends at one voltage, the loop at its lower bound
    values = {"mop": 1.2, "mon": 1.2, "refnd": 1.2, "refpd": 1.2, "vint": 0.15, "vint2": 0.63, "vlo": 0.15}
    found = lock.figures(values)
    assert found.reference_ua == 0.0
    assert not math.isfinite(found.error_pct)
    with pytest.raises(lock.LockError) as caught:
        lock.judge(found)
    message = str(caught.value)
    assert "reference current 0.000 uA" in message
    assert "current error nan" in message
    assert "lower bound 0.0 mV" in message


@pytest.mark.parametrize("error, high, expected", [(-90.0, 0.002, "upper bound 2.0 mV"),
                                                   (0.01, 0.030, "upper bound 30.0 mV")])
def test_parked_loop_fails(error, high, expected):
    # the spurious state with the master's level shift collapsed, and a loop resting at its top
    # that still regulates
    with pytest.raises(lock.LockError, match=expected):
        lock.judge(lock.figures(voltages(error_pct=error, low=0.48, high=high)))


def test_parked_at_the_lower_bound_fails():
    with pytest.raises(lock.LockError, match="lower bound 1.0 mV"):
        lock.judge(lock.figures(voltages(error_pct=3.0, low=0.001, high=0.6)))


def test_reversed_sense_fails():
    # mop and mon swapped at the integrator: the loop runs to a bound and the error grows
    values = voltages(error_pct=12.0, low=0.0005, high=0.58)
    values["mop"], values["mon"] = values["mon"], values["mop"]
    found = lock.figures(values)
    assert found.error_pct < -0.2
    with pytest.raises(lock.LockError) as caught:
        lock.judge(found)
    assert "current error" in str(caught.value) and "lower bound" in str(caught.value)


@pytest.mark.parametrize("reference, passes", [(4.4, False), (4.5, True), (10.5, True), (10.6, False)])
def test_reference_range(reference, passes):
    found = lock.figures(voltages(drop=reference * 1e-6 * 25e3))
    if passes:
        lock.judge(found)
    else:
        with pytest.raises(lock.LockError, match="reference current"):
            lock.judge(found)


def test_error_just_outside_the_window_fails():
    with pytest.raises(lock.LockError, match=r"current error 0\.201 %"):
        lock.judge(lock.figures(voltages(error_pct=0.201)))


def test_margin_window():
    lock.judge(lock.figures(voltages(low=0.0501, high=0.0501)))
    with pytest.raises(lock.LockError, match="upper bound 49.0 mV"):
        lock.judge(lock.figures(voltages(high=0.049)))


def test_missing_node_fails():
    values = voltages()
    del values["vint2"]
    with pytest.raises(lock.LockError, match="vint2"):
        lock.figures(values)


def test_value_that_is_not_a_number_fails():
    values = voltages()
    values["vlo"] = float("nan")
    with pytest.raises(lock.LockError, match="lower bound nan"):
        lock.judge(lock.figures(values))


# ------------------------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------------------------
def records(time, lock_at):
    """A transient record whose loop locks at lock_at: before it, the integrator at its top."""
    locked = voltages(error_pct=0.01)
    parked = voltages(error_pct=-40.0, low=0.60, high=0.001)
    return {name: np.where(time < lock_at, parked[name], locked[name]) for name in lock.NODES}


def test_record_read_at_a_time():
    time = np.linspace(0, 50e-6, 501)
    values = records(time, 20e-6)
    lock.judge(lock.figures(values, time, at=30e-6))
    with pytest.raises(lock.LockError, match="upper bound 1.0 mV"):
        lock.judge(lock.figures(values, time, at=10e-6))


def test_record_interpolates_between_points():
    time = np.array([0.0, 1e-6])
    values = {name: np.array([value, value]) for name, value in voltages().items()}
    values["vint"] = np.array([0.15, 0.45])
    found = lock.figures(values, time, at=0.25e-6)
    assert found.margin_low_mv == pytest.approx(75.0)


def test_whole_record_must_meet_the_windows():
    time = np.linspace(0, 50e-6, 501)
    found = lock.figures(records(time, 20e-6))
    assert np.shape(found.error_pct) == time.shape
    with pytest.raises(lock.LockError, match="current error -40.000 %"):
        lock.judge(found)
    lock.judge(lock.figures({name: value[time >= 20e-6] for name, value in records(time, 20e-6).items()}))


@pytest.mark.parametrize("at", [-1e-6, 60e-6])
def test_time_outside_the_record_fails(at):
    time = np.linspace(0, 50e-6, 51)
    with pytest.raises(lock.LockError, match="outside the record"):
        lock.figures(records(time, 20e-6), time, at=at)


def test_time_without_record_time_fails():
    with pytest.raises(lock.LockError, match="time"):
        lock.figures(voltages(), at=1e-6)


def test_shown_line():
    assert lock.shown(lock.figures(voltages(error_pct=0.05))) == \
        "current error 0.0500 %, reference 7.5000 uA, margins 300.0 and 270.0 mV"


def test_a_mismatch_sample_takes_the_wider_window():
    offset = lock.figures(voltages(error_pct=0.6))
    with pytest.raises(lock.LockError, match="current error"):
        lock.judge(offset)
    lock.judge(offset, lock.window("4"))
    assert lock.window("") == lock.ERROR_WINDOW
    with pytest.raises(lock.LockError, match="current error"):
        lock.judge(lock.figures(voltages(error_pct=-90.0)), lock.window("4"))
    with pytest.raises(lock.LockError, match="upper bound"):
        lock.judge(lock.figures(voltages(error_pct=0.6, high=0.0)), lock.window("4"))


@pytest.mark.parametrize("deck, pattern", [
    ("benches/buffer.sp", r"let err_pct = 100\*\(.*\)/\((\d+)\*drop \+ 1e-9\)"),
    ("benches/cmloop.sp", r"blerr .*/max\((\d+)\*\("),
])
def test_decks_read_the_error_across_rload(root, deck, pattern):
    # the plain decks write the lock error again in ngspice; their rload is lock.LOAD_UNITS units
    found = re.findall(pattern, open(os.path.join(root, deck)).read())
    assert found and all(int(units) == lock.LOAD_UNITS for units in found)
