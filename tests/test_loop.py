# ------------------------------------------------------------------------------------------------
# test_loop.py: tracking loop gain broken at the master's vb input
# ------------------------------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from waitra import loop
from test_bench import environment, fails_quietly, figures
from test_hold import header

FU, FP = 100e3, 200e3          # the stand-in's integrator unity gain and its two poles
FREQUENCY = np.logspace(1, 8, 701)


def two_pole(frequency, unity=FU, pole=FP, sign=1):
    s = 1j * np.asarray(frequency)
    return sign * (unity / s) / (1 + s / pole) ** 2


def closed_form(unity=FU, pole=FP):
    """Crossover, phase margin and gain margin of two_pole."""
    # (unity / f) / (1 + (f / pole)^2) = 1, with x = f / pole: x^3 + x - unity / pole = 0
    roots = np.roots([1, 0, 1, -unity / pole])
    x = float(roots[np.argmin(np.abs(roots.imag))].real)
    return x * pole, 90 - 2 * math.degrees(math.atan(x)), 20 * math.log10(2 * pole / unity)


def run_loop(cases, root, values):
    return subprocess.run([sys.executable, "-m", "waitra.loop", "--root", os.path.join(cases, "standin")],
                          cwd=root, env=values, capture_output=True, text=True, timeout=120)


# ------------------------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------------------------
@pytest.mark.parametrize("unity, pole", [(100e3, 200e3), (200e3, 200e3), (50e3, 400e3)])
def test_margins_of_a_known_loop(unity, pole):
    crossover, phase, gain = closed_form(unity, pole)
    found = loop.margins(FREQUENCY, two_pole(FREQUENCY, unity, pole))
    assert found.crossover_hz == pytest.approx(crossover, rel=2e-3)
    assert found.phase_deg == pytest.approx(phase, abs=0.05)
    assert found.gain_db == pytest.approx(gain, abs=0.02)
    assert found.phase_crossover_hz == pytest.approx(pole, rel=2e-3)


def test_margins_without_a_phase_crossing():
    # one pole: the phase never reaches -180 degrees
    s = 1j * FREQUENCY
    found = loop.margins(FREQUENCY, (FU / s) / (1 + s / FP))
    assert found.phase_deg == pytest.approx(90 - math.degrees(math.atan(0.4551)), abs=0.05)
    assert math.isnan(found.gain_db) and math.isnan(found.phase_crossover_hz)


def test_integrator_with_finite_gain_starts_at_zero_degrees():
    s = 1j * FREQUENCY
    found = loop.margins(FREQUENCY, 1e5 / (1 + s / 1.0) / (1 + s / FP) ** 2)
    assert found.phase_deg == pytest.approx(closed_form()[1], abs=0.1)


@pytest.mark.parametrize("first, second", [(30.0, 50.0), (50.0, 30.0)])
def test_margins_take_the_worst_crossing(first, second):
    # the gain crosses 0 dB three times, each halfway between two points of equal phase
    frequency = np.array([1e3, 2e3, 3e3, 4e3, 5e3, 6e3, 7e3])
    gain_db = np.array([20, 10, -10, -10, 10, 10, -10])
    phase = np.array([-90, -180 + first, -180 + first, -110, -110, -180 + second, -180 + second])
    values = 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))
    found = loop.margins(frequency, values)
    assert found.phase_deg == pytest.approx(min(first, second), abs=1e-9)
    worst = (2e3, 3e3) if first < second else (6e3, 7e3)
    assert found.crossover_hz == pytest.approx(math.sqrt(worst[0] * worst[1]), rel=1e-9)


def test_positive_feedback_is_refused():
    with pytest.raises(loop.LoopError, match="positively"):
        loop.margins(FREQUENCY, two_pole(FREQUENCY, sign=-1))


@pytest.mark.parametrize("scale, side", [(1e-3, "below"), (1e6, "above")])
def test_loop_without_a_crossover_is_refused(scale, side):
    frequency = np.logspace(1, 4, 31)
    with pytest.raises(loop.LoopError, match=side):
        loop.margins(frequency, scale * np.ones_like(frequency, dtype=complex))


@pytest.mark.parametrize("frequency, values", [
    (np.array([1e3, 2e3]), np.array([10, 0.1], dtype=complex)),
    (np.array([1e3, 2e3, 3e3]), np.array([10, 1, 0.1, 0.01], dtype=complex)),
    (np.array([1e3, 3e3, 2e3]), np.array([10, 1, 0.1], dtype=complex)),
    (np.array([0.0, 2e3, 3e3]), np.array([10, 1, 0.1], dtype=complex)),
    (np.array([1e3, 2e3, 3e3]), np.array([10, np.nan, 0.1], dtype=complex)),
])
def test_garbled_loop_is_refused(frequency, values):
    with pytest.raises(loop.LoopError):
        loop.margins(frequency, values)


# ------------------------------------------------------------------------------------------------
# Top level and header
# ------------------------------------------------------------------------------------------------
def test_broken_top_moves_only_the_master_side(root):
    text = open(os.path.join(root, "cells", "waitra.sp")).read()
    broken = loop.broken_top(text)
    before, after = text.splitlines(), broken.splitlines()
    assert len(after) == len(before) + 1
    index = next(number for number, line in enumerate(before) if line.startswith("xtune"))
    assert after[index].split()[loop.VB_PORT] == "vbmaster"
    assert after[index].split()[:loop.VB_PORT] == before[index].split()[:loop.VB_PORT]
    assert after[index + 1] == "vloop vbmaster vb dc 0 ac 0"
    assert after[:index] == before[:index] and after[index + 2:] == before[index + 1:]
    assert re.search(r"(?m)^xbuf\s+vbin\s+vb\s+vb\s", broken)


@pytest.mark.parametrize("text, message", [
    ("xbuf vbin vb vb ib11 vdd vss vbbuf\n", "0 xtune"),
    ("xtune d0 d1 d2 d3 d4 track vdac vpref vbin vb vcm ib12 ib13 ib14 vdd vddd vss tune\n" * 2, "2 xtune"),
    ("xtune d0 d1 d2 d3 d4 track vdac vpref vb vbin vcm ib12 ib13 ib14 vdd vddd vss tune\n", "not vb"),
    ("xtune d0 d1 d2 d3 d4 track vdac vpref vbin\n+ vb vcm ib12 ib13 ib14 vdd vddd vss tune\n", "continuation"),
])
def test_broken_top_refuses_another_top(text, message):
    with pytest.raises(loop.LoopError, match=message):
        loop.broken_top(text)


def test_trim_header_sets_the_trim_conditions():
    text = "* ff_cold\n.option seed=4\n.temp -40\n.param vdd=3.6\n.param vddd=1.32\n.param standin_a3=2\n"
    trimmed, corner = loop.trim_header(text)
    assert corner == (-40.0, 3.6, 1.32)
    assert trimmed == "* ff_cold\n.option seed=4\n.temp 27\n.param vdd=3.3\n.param vddd=1.2\n.param standin_a3=2\n"


@pytest.mark.parametrize("text, message", [
    (".param vdd=3.6\n.param vddd=1.32\n", "temp"),
    (".temp 85\n.param vddd=1.32\n", "vdd"),
    (".temp 85\n.param vdd=3.6\n.param vdd=3.0\n.param vddd=1.32\n", "vdd"),
    (".temp 85\n.param vdd=3.6\n.param vddd=high\n", "not a number"),
])
def test_trim_header_refuses_a_garbled_header(text, message):
    with pytest.raises(loop.LoopError, match=message):
        loop.trim_header(text)


# ------------------------------------------------------------------------------------------------
# End to end on the stand-in
# ------------------------------------------------------------------------------------------------
def test_loop_bench_on_the_stand_in(cases, root, tmp_path):
    found = figures(run_loop(cases, root, environment(cases, tmp_path)))
    assert list(found) == ["pm_deg", "pm_trimmed_deg", "crossover_khz", "gm_trimmed_db", "gm_db",
                           "pm_code0_deg", "pm_code31_deg", "code"]
    crossover, phase, gain = closed_form()
    assert found["code"] == 16
    for name in ("pm_deg", "pm_trimmed_deg", "pm_code0_deg", "pm_code31_deg"):
        assert found[name] == pytest.approx(phase, abs=0.3)
    assert found["crossover_khz"] == pytest.approx(crossover / 1e3, rel=0.01)
    assert found["gm_db"] == pytest.approx(gain, abs=0.1)
    log = (tmp_path / "loop.log").read_text()
    assert "alter v.xip.vloop acmag = 1" in log and "alter vsig acmag = 0" in log


@pytest.mark.parametrize("temperature", [85, -40])
def test_loop_bench_trims_at_27_and_reads_at_the_corner(cases, root, tmp_path, temperature):
    # with capacitors that drift, a trim at the corner's temperature would leave code 16
    values = environment(cases, tmp_path, header(cases, tmp_path, temperature, cap_tc=1e-3))
    found = figures(run_loop(cases, root, values))
    assert found["code"] == 16
    log = (tmp_path / "loop.log").read_text()
    assert f"TEMP = {temperature:.6f}" in log
    assert ".temp 27" in (tmp_path / "header_trim.spice").read_text()


def test_loop_bench_with_a_seed_reads_the_trimmed_code_alone(cases, root, tmp_path):
    values = environment(cases, tmp_path)
    values["SIGNOFF_SEED"] = "3"
    found = figures(run_loop(cases, root, values))
    assert list(found) == ["pm_deg", "pm_trimmed_deg", "crossover_khz", "gm_trimmed_db", "gm_db", "code"]


def test_loop_bench_moves_the_supplies_to_the_corner(cases, root, tmp_path):
    text = open(os.path.join(cases, "header_tt.spice")).read().replace(".param vdd=3.3", ".param vdd=3.6")
    text = text.replace(".param vddd=1.2", ".param vddd=1.32")
    path = tmp_path / "corner.spice"
    path.write_text(text)
    figures(run_loop(cases, root, environment(cases, tmp_path, str(path), vddd="1.32")))
    log = (tmp_path / "loop.log").read_text()
    for source, value in (("vvdd", 3.6), ("vbench", 3.6), ("vvddd", 1.32), ("vtrack", 1.32)):
        assert f"alter {source} dc = {value}" in log
    assert ".param vdd=3.3" in (tmp_path / "header_trim.spice").read_text()


def test_loop_bench_refuses_a_parked_loop(cases, root, tmp_path):
    values = environment(cases, tmp_path, header(cases, tmp_path, lock_error=-90, lock_high=0.002))
    done = run_loop(cases, root, values)
    fails_quietly(done)
    assert "upper bound 2.0 mV" in done.stderr


def test_loop_bench_without_header_fails(cases, root, tmp_path):
    values = environment(cases, tmp_path)
    values["SIGNOFF_HEADER"] = str(tmp_path / "absent.spice")
    fails_quietly(run_loop(cases, root, values))
