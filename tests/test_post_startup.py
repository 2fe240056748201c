# ------------------------------------------------------------------------------------------------
# test_post_startup.py: known answers of the startup figures
# ------------------------------------------------------------------------------------------------
import os
import re
import subprocess

import numpy as np
import pytest

from waitra import corner, lock, post
from waitra.measure import MeasurementError
from waitra.post import PostError

VCM = 1.0
NAMES = post.SETTLE_NAMES
DROP = 7.5e-6 * 25e3


def lock_nodes(error_pct=0.01, low=0.30, high=0.27, vlo=0.15, mop=1.2, drop=DROP):
    mon = mop - error_pct / 100 * lock.LOAD_UNITS * drop
    return {"mop": mop, "mon": mon, "refnd": mop - drop, "refpd": mon + drop,
            "vint": vlo + low, "vint2": vlo + high, "vlo": vlo}


def write_case(folder, case, start, settle, vb_final=post.VB_DESIGN, cm_offset=0.0,
               vb_start=0.0, stop=None, deck="startup", lock_end=None):
    """One record as the deck writes it: each node CM and vb move linearly from their start
    values and arrive exactly at start + settle, then stay (cm_offset away from vcm). The lock
    nodes hold a locked loop throughout, or the keywords of lock_nodes in lock_end over the
    record's last 2 us."""
    stop = start + 60e-6 if stop is None else stop
    time = np.union1d(np.linspace(0.0, start, 50), np.linspace(start, stop, 4001))
    fraction = np.clip((time - start) / settle, 0.0, 1.0)
    cm = VCM + cm_offset + (3.3 - VCM - cm_offset) * (1.0 - fraction)
    vb = vb_start + (vb_final - vb_start) * fraction
    nodes = {name: np.full_like(time, value) for name, value in lock_nodes().items()}
    if lock_end is not None:
        late = time > stop - 2e-6
        for name, value in lock_nodes(**lock_end).items():
            nodes[name][late] = value
    columns = [time, cm, cm, cm, np.full_like(time, VCM), vb, np.full_like(time, 3.3)]
    columns += [nodes[name] for name in lock.NODES]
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
SETTLES = {"ramp10u": 12e-6, "railhi": 6e-6, "raillo": 4e-6, "bound": 8e-6, "refdead": 2e-6}


def test_each_case_and_the_worst(tmp_path):
    write_all(tmp_path, SETTLES)
    figures = post.startup(str(tmp_path))
    for case, judged in post.STARTUP_CASES:
        expected = crossing(SETTLES[case], post.CM_TOLERANCE)
        assert figures[f"settle_{case}_us"] == pytest.approx(expected * 1e6, rel=2e-3)
    assert figures["settle_us"] == pytest.approx(figures["settle_ramp10u_us"])


@pytest.mark.parametrize("worst", ["railhi", "bound", "refdead"])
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


@pytest.mark.parametrize("case, state, words", [
    ("refdead", {"drop": 0.0}, "current error nan %.*reference current 0.000 uA"),
    ("refdead", {"drop": 0.05 * DROP, "error_pct": 0.0}, "reference current 0.375 uA"),
    ("bound", {"high": 0.0, "error_pct": -23.0}, "current error -23.000 %.*upper bound 0.0 mV"),
    ("bound", {"high": 0.0, "error_pct": -90.0}, "current error -90.000 %"),
    ("ramp10u", {"low": 0.02}, "lower bound 20.0 mV"),
    ("raillo", {"error_pct": 0.3}, "current error 0.300 %"),
])
def test_a_loop_out_of_lock_at_the_end_gives_no_figure(tmp_path, case, state, words):
    write_all(tmp_path, SETTLES, **{case: {"lock_end": state}})
    with pytest.raises(PostError, match=f"{case}, at .* us: the tracking loop is not locked.*{words}"):
        post.startup(str(tmp_path))


def test_lock_within_its_windows_stands(tmp_path):
    write_all(tmp_path, SETTLES, bound={"lock_end": {"error_pct": -0.19, "high": 0.051}})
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


def test_slow_ramp_out_of_lock_gives_no_figure(tmp_path):
    write_case(tmp_path, "ramp10m", 10e-3, 5e-6, deck="slowramp", lock_end={"high": 0.01})
    with pytest.raises(PostError, match="ramp10m.*upper bound"):
        post.slowramp(str(tmp_path))


def test_slow_ramp_reads_its_own_record(tmp_path):
    # the startup deck's records are no slow-ramp record
    write_all(tmp_path, SETTLES)
    with pytest.raises(PostError, match="no record.*slowramp_ramp10m"):
        post.slowramp(str(tmp_path))


# ------------------------------------------------------------------------------------------------
# Planted runs of the startup deck that must give no figure
# ------------------------------------------------------------------------------------------------
# The deck's .param planted selects one short case, never released, on the schematic cells: the
# references held dead in tracking mode at tt, and the integrator held at its upper bound at
# ff_cold. Each run takes about a minute.
PLANTED = [(1, "tt", "refdead", 0.2e-6, "reference current"),
           (2, "ff_cold", "bound", 10e-6, "upper bound")]


def run_planted(root, cases, folder, planted, name):
    with open(os.path.join(root, "benches", "startup.sp")) as handle:
        title, body = handle.read().split("\n", 1)
    body, count = re.subn(r"(?m)^\.param planted=0$", f".param planted={planted}", body)
    assert count == 1, "the startup deck has no line .param planted=0"
    with open(folder / ".spiceinit", "w") as handle:
        handle.write(corner.spiceinit())
    with open(folder / "deck.sp", "w") as handle:
        handle.write(f"{title}\n{corner.header(name)}.include {os.path.join(cases, 'startup_cells.spice')}\n"
                     f".option klu\n{body}")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0, f"ngspice stopped: {done.stderr[-2000:]}"
    assert not re.search(r"(?mi)^error", done.stdout + done.stderr), f"ngspice error, see {folder}/run.log"


@pytest.mark.parametrize("planted, name, case, judged, words", PLANTED)
def test_planted_run_gives_no_figure(root, cases, tmp_path, monkeypatch, capsys, planted, name, case, judged, words):
    run_planted(root, cases, tmp_path, planted, name)
    assert (tmp_path / f"startup_{case}.dat").is_file()
    with pytest.raises(PostError, match=f"{case}, at .* us: the tracking loop is not locked.*{words}"):
        post.settle_case(str(tmp_path), "startup", case, judged)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["startup"]) == 1
    assert capsys.readouterr().out == ""
