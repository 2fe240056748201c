# ------------------------------------------------------------------------------------------------
# test_hold.py: fc held over temperature at the code trimmed at 27 C
# ------------------------------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

from waitra import hold
from test_bench import environment, fails_quietly, figures

TC = 100e-6              # per K, the stand-in capacitors' temperature coefficient


def run_hold(cases, root, values):
    return subprocess.run([sys.executable, "-m", "waitra.hold", "--root", os.path.join(cases, "standin")],
                          cwd=root, env=values, capture_output=True, text=True, timeout=120)


def header(cases, folder, temperature=27, **parameters):
    """The stand-in's tt header with its temperature and parameters replaced."""
    lines = []
    for line in open(os.path.join(cases, "header_tt.spice")).read().splitlines():
        if line.startswith(".temp"):
            line = f".temp {temperature}"
        for name, value in parameters.items():
            if line.startswith(f".param standin_{name}="):
                line = f".param standin_{name}={value}"
        lines.append(line)
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


# ------------------------------------------------------------------------------------------------
# Arithmetic
# ------------------------------------------------------------------------------------------------
def test_hold_is_the_largest_change():
    assert hold.hold_pct({27: 1.5e6, -40: 1.509e6, 85: 1.4925e6}) == pytest.approx(0.6, rel=1e-9)
    assert hold.hold_pct({27: 1.5e6, -40: 1.497e6, 85: 1.512e6}) == pytest.approx(0.8, rel=1e-9)
    assert hold.hold_pct({27: 1.5e6, -40: 1.5e6, 85: 1.5e6}) == 0.0


@pytest.mark.parametrize("corners", [
    {27: 1.5e6},
    {-40: 1.5e6, 85: 1.5e6},
    {27: 1.5e6, -40: float("nan"), 85: 1.5e6},
    {27: 0.0, -40: 1.5e6, 85: 1.5e6},
    {27: 1.5e6, -40: -1.5e6, 85: 1.5e6},
    {27: 1.5e6, -40: None, 85: 1.5e6},
    {27: 1.5e6, -40: True, 85: 1.5e6},
])
def test_hold_refuses_what_is_no_frequency(corners):
    with pytest.raises(hold.HoldError):
        hold.hold_pct(corners)


def test_header_at_sets_the_one_temperature_line():
    text = "* ss_cold\n.lib models mos_ss\n.option seed=3\n.temp -40\n.param vdd=3.0\n"
    assert hold.header_at(text, 27) == "* ss_cold\n.lib models mos_ss\n.option seed=3\n.temp 27\n.param vdd=3.0\n"


@pytest.mark.parametrize("text", ["* no temperature\n.param vdd=3.3\n", ".temp 27\n.temp 85\n"])
def test_header_at_refuses_other_than_one_line(text):
    with pytest.raises(hold.HoldError, match="temp"):
        hold.header_at(text, 27)


def test_analysed_at_reads_the_last_analysis():
    log = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n> option temp=-40\n"
           "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n")
    assert hold.analysed_at(log) == -40.0
    with pytest.raises(hold.HoldError):
        hold.analysed_at("> ac dec 100 5000 2e+07\n")


# ------------------------------------------------------------------------------------------------
# End to end on the stand-in
# ------------------------------------------------------------------------------------------------
@pytest.mark.parametrize("temperature", [27, 85, -40])
def test_hold_bench_trims_at_27(cases, root, tmp_path, temperature):
    # the corner's own temperature never reaches the trim: the capacitors at 27 C give code 16
    values = environment(cases, tmp_path, header(cases, tmp_path, temperature, cap_tc=TC))
    found = figures(run_hold(cases, root, values))
    assert list(found) == ["hold_pct", "fc_cold_mhz", "fc_27_mhz", "fc_hot_mhz", "code"]
    assert found["code"] == 16
    assert found["fc_27_mhz"] == pytest.approx(1.5, abs=1e-4)
    assert found["fc_cold_mhz"] == pytest.approx(1.5 / (1 - 67 * TC), abs=1e-4)
    assert found["fc_hot_mhz"] == pytest.approx(1.5 / (1 + 58 * TC), abs=1e-4)
    assert found["hold_pct"] == pytest.approx(100 * (1 / (1 - 67 * TC) - 1), abs=2e-3)
    log = (tmp_path / "hold.log").read_text()
    assert "TEMP = -40.000000" in log and "TEMP = 85.000000" in log
    assert f"> {hold.OPTRAN}\n" in log
    assert ".temp 27" in (tmp_path / "header_27C.spice").read_text()


def test_hold_bench_without_drift(cases, root, tmp_path):
    found = figures(run_hold(cases, root, environment(cases, tmp_path)))
    assert found["hold_pct"] == pytest.approx(0.0, abs=1e-3)
    assert found["fc_cold_mhz"] == found["fc_27_mhz"] == found["fc_hot_mhz"]


def test_hold_bench_refuses_a_lock_lost_over_temperature(cases, root, tmp_path):
    # 0.01 % at 27 C, 0.004 % a kelvin: -0.258 % at -40 C
    values = environment(cases, tmp_path, header(cases, tmp_path, lock_slope=0.004))
    done = run_hold(cases, root, values)
    fails_quietly(done)
    assert "not locked" in done.stderr and "current error -0.258 %" in done.stderr


def test_hold_bench_refuses_a_parked_loop(cases, root, tmp_path):
    values = environment(cases, tmp_path, header(cases, tmp_path, lock_error=-90, lock_high=0.002))
    done = run_hold(cases, root, values)
    fails_quietly(done)
    assert "upper bound 2.0 mV" in done.stderr


def test_hold_bench_without_header_fails(cases, root, tmp_path):
    values = environment(cases, tmp_path)
    values["SIGNOFF_HEADER"] = str(tmp_path / "absent.spice")
    done = run_hold(cases, root, values)
    fails_quietly(done)
    assert "SIGNOFF_HEADER" in done.stderr
