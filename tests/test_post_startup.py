# ------------------------------------------------------------------------------------------------
# test_post_startup.py: known answers of the startup figures
# ------------------------------------------------------------------------------------------------
import numpy as np
import pytest

from waitra import post
from waitra.measure import MeasurementError
from waitra.post import PostError

VCM = 1.0
NAMES = ("cm1", "cm2", "cm3", "vcm", "vb", "vdd", "tap")


def write_case(folder, case, start, settle, vb_final=post.VB_DESIGN, cm_offset=0.0,
               vb_start=0.0, stop=None, tap_error=0.0, deck="startup"):
    """One record as the deck writes it: each node CM and vb move linearly from their start
    values and arrive exactly at start + settle, then stay (cm_offset away from vcm). The string's
    tap 16 stands at vb_final (1 + tap_error) throughout."""
    stop = start + 60e-6 if stop is None else stop
    time = np.union1d(np.linspace(0.0, start, 50), np.linspace(start, stop, 4001))
    fraction = np.clip((time - start) / settle, 0.0, 1.0)
    cm = VCM + cm_offset + (3.3 - VCM - cm_offset) * (1.0 - fraction)
    vb = vb_start + (vb_final - vb_start) * fraction
    columns = [time, cm, cm, cm, np.full_like(time, VCM), vb, np.full_like(time, 3.3),
               np.full_like(time, vb_final * (1 + tap_error))]
    path = folder / f"{deck}_{case}.dat"
    header = " ".join(("time",) + NAMES)
    np.savetxt(path, np.column_stack(columns), header=header, comments="")
    return path


def write_all(folder, settles, **changes):
    for case, judged in post.STARTUP_CASES:
        write_case(folder, case, judged, settles[case], **changes.get(case, {}))


def crossing(settle, band):
    """Time after the judged instant at which the linear CM ramp enters its band."""
    return settle * (1.0 - band / (3.3 - VCM))


# ------------------------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------------------------
SETTLES = {"ramp10u": 12e-6, "railhi": 6e-6, "raillo": 4e-6, "refdead": 2e-6}


def test_each_case_and_the_worst(tmp_path):
    write_all(tmp_path, SETTLES)
    figures = post.startup(str(tmp_path))
    for case, judged in post.STARTUP_CASES:
        expected = crossing(SETTLES[case], post.CM_TOLERANCE)
        assert figures[f"settle_{case}_us"] == pytest.approx(expected * 1e6, rel=2e-3)
    assert figures["settle_us"] == pytest.approx(figures["settle_ramp10u_us"])


@pytest.mark.parametrize("worst", ["railhi", "refdead"])
def test_worst_case_in_either_place(tmp_path, worst):
    settles = dict(SETTLES, ramp10u=3e-6)
    settles[worst] = 20e-6
    write_all(tmp_path, settles)
    figures = post.startup(str(tmp_path))
    assert figures["settle_us"] == pytest.approx(figures[f"settle_{worst}_us"])
    assert figures["settle_us"] == pytest.approx(
        crossing(20e-6, post.CM_TOLERANCE) * 1e6, rel=2e-3)


def test_time_counts_from_the_release(tmp_path):
    write_all(tmp_path, dict(SETTLES, railhi=1e-6, ramp10u=1e-6))
    figures = post.startup(str(tmp_path))
    assert figures["settle_railhi_us"] == pytest.approx(
        crossing(1e-6, post.CM_TOLERANCE) * 1e6, rel=2e-3)


def test_vb_can_set_the_figure(tmp_path):
    # vb still moving after every CM has arrived: 1 % of its final value sets the time
    write_all(tmp_path, SETTLES, refdead={"vb_start": 0.0})
    baseline = post.startup(str(tmp_path))["settle_refdead_us"]
    path = tmp_path / "startup_refdead.dat"
    data = np.loadtxt(path, skiprows=1)
    data[:, 5] = post.VB_DESIGN * np.clip((data[:, 0] - 0.2e-6) / 10e-6, 0.0, 1.0)
    np.savetxt(path, data, header=" ".join(("time",) + NAMES), comments="")
    figures = post.startup(str(tmp_path))
    assert figures["settle_refdead_us"] == pytest.approx(9.9, rel=2e-3)
    assert figures["settle_refdead_us"] > baseline


# ------------------------------------------------------------------------------------------------
# No figure
# ------------------------------------------------------------------------------------------------
@pytest.mark.parametrize("vb_final", [0.02, 0.5 * post.VB_DESIGN * 0.98, 2.05 * post.VB_DESIGN])
def test_dead_or_wild_reference_gives_no_figure(tmp_path, vb_final):
    write_all(tmp_path, SETTLES, refdead={"vb_final": vb_final})
    with pytest.raises(PostError, match="refdead"):
        post.startup(str(tmp_path))


@pytest.mark.parametrize("tap_error", [0.0086, -0.0086, 0.017])
def test_vb_away_from_its_tap_gives_no_figure(tmp_path, tap_error):
    # half an LSB is 0.84 %; a stuck d0 moves vb one LSB (1.69 %) from the tap that was loaded
    write_all(tmp_path, SETTLES, railhi={"tap_error": tap_error})
    with pytest.raises(PostError, match="railhi.*tap 16"):
        post.startup(str(tmp_path))


@pytest.mark.parametrize("tap_error", [0.008, -0.008])
def test_vb_near_its_tap_stands(tmp_path, tap_error):
    write_all(tmp_path, SETTLES, railhi={"tap_error": tap_error})
    assert "settle_us" in post.startup(str(tmp_path))


@pytest.mark.parametrize("offset", [0.03, -0.03])
def test_cm_off_vcm_never_settles(tmp_path, offset):
    write_all(tmp_path, SETTLES, raillo={"cm_offset": offset})
    with pytest.raises(MeasurementError, match="outside"):
        post.startup(str(tmp_path))


def test_settling_at_the_end_of_the_record_fails(tmp_path):
    write_all(tmp_path, SETTLES, ramp10u={"stop": 14e-6})
    with pytest.raises(MeasurementError, match="stay only"):
        post.startup(str(tmp_path))


def test_missing_record_fails(tmp_path):
    write_all(tmp_path, SETTLES)
    (tmp_path / "startup_refdead.dat").unlink()
    with pytest.raises(PostError, match="no record"):
        post.startup(str(tmp_path))


def test_garbled_record_fails(tmp_path):
    write_all(tmp_path, SETTLES)
    (tmp_path / "startup_railhi.dat").write_text("time cm1\n0 1 2\nnot numbers\n")
    with pytest.raises(PostError):
        post.startup(str(tmp_path))


def test_main_prints_nothing_and_exits_1_without_records(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["startup"]) == 1
    assert capsys.readouterr().out == ""


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    write_all(tmp_path, SETTLES)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["startup"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1].startswith("settle_us = ")
    assert len(lines) == len(post.STARTUP_CASES) + 1


# ------------------------------------------------------------------------------------------------
# Slow ramp: one case, judged from the end of the 10 ms ramp
# ------------------------------------------------------------------------------------------------
def test_slow_ramp_counts_from_the_end_of_the_ramp(tmp_path):
    write_case(tmp_path, "ramp10m", 10e-3, 5e-6, deck="slowramp")
    figures = post.slowramp(str(tmp_path))
    assert figures["settle_ramp10m_us"] == pytest.approx(crossing(5e-6, post.CM_TOLERANCE) * 1e6, rel=2e-3)
    assert figures["settle_us"] == pytest.approx(figures["settle_ramp10m_us"])


def test_slow_ramp_with_a_dead_reference_gives_no_figure(tmp_path):
    write_case(tmp_path, "ramp10m", 10e-3, 5e-6, vb_final=0.0183, deck="slowramp")
    with pytest.raises(PostError, match="ramp10m.*dead reference"):
        post.slowramp(str(tmp_path))


def test_slow_ramp_reads_its_own_record(tmp_path):
    # the startup deck's records are no slow-ramp record
    write_all(tmp_path, SETTLES)
    with pytest.raises(PostError, match="no record.*slowramp_ramp10m"):
        post.slowramp(str(tmp_path))
