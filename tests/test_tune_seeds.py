# ------------------------------------------------------------------------------------------------
# test_tune_seeds.py: mismatch header, run verdicts and G error statistics
# ------------------------------------------------------------------------------------------------
import math
import os

import pytest

from waitra import corner, tune_seeds
from waitra.tune_seeds import Run, SeedError


def case(cases, name):
    with open(os.path.join(cases, "tune_offset", name)) as handle:
        return handle.read()


def seed_run(number, error, drift_cold=0.0, drift_hot=0.0, draw=None, lock=0.0):
    figures = {"g_error_pct_27": error, "g_drift_pct_m40": drift_cold, "g_drift_pct_85": drift_hot,
               "draw_delvto_mv": 0.1 * number if draw is None else draw, "draw_nsmm_rsh": 1.0 + number,
               "lock_error_pct_m40": 0.0, "lock_error_pct_27": lock, "lock_error_pct_85": 0.0}
    return Run(f"seed {number}", figures)


# ------------------------------------------------------------------------------------------------
# Mismatch header
# ------------------------------------------------------------------------------------------------
def test_seed_header_switches_every_library_that_has_a_mismatch_variant():
    assert tune_seeds.unswitched(corner.header("tt", 3)) == []


def test_nominal_header_is_caught():
    left = tune_seeds.unswitched(corner.header("tt"))
    assert {path for path, _ in left} == {"cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib",
                                          "cornerCAP.lib", "cornerHBT.lib"}


def test_library_without_mismatch_variant_is_not_flagged():
    kit = {"dio.lib": {"dio_tt", "dio_tt_stat"}, "mos.lib": {"mos_tt", "mos_tt_mismatch"}}
    header = ".lib dio.lib dio_tt\n.lib mos.lib mos_tt_mismatch\n"
    assert tune_seeds.unswitched(header, sections_of=kit.get) == []
    header = ".lib dio.lib dio_tt\n.lib mos.lib mos_tt\n"
    assert tune_seeds.unswitched(header, sections_of=kit.get) == [("mos.lib", "mos_tt")]


def test_unknown_section_and_empty_header_fail():
    kit = {"mos.lib": {"mos_tt"}}
    with pytest.raises(SeedError, match="no section mos_xx"):
        tune_seeds.unswitched(".lib mos.lib mos_xx\n", sections_of=kit.get)
    with pytest.raises(SeedError, match="no library"):
        tune_seeds.unswitched("* nothing\n.temp 27\n", sections_of=kit.get)


# ------------------------------------------------------------------------------------------------
# Run verdicts
# ------------------------------------------------------------------------------------------------
def test_locked_log_gives_figures(cases):
    found = tune_seeds.judged("seed 3", case(cases, "locked.log"), 0)
    assert not found.failure
    assert found.figures["g_error_pct_27"] == pytest.approx(-0.803744)
    assert found.figures["g_drift_pct_85"] == pytest.approx(0.131315)


def test_spurious_state_gives_no_figure(cases):
    found = tune_seeds.judged("tt", case(cases, "nolock.log"), 1)
    assert found.failure.startswith("no lock at 27 C")


def test_exit_without_reason_fails(cases):
    found = tune_seeds.judged("tt", case(cases, "locked.log"), 1)
    assert found.failure == "ngspice exit 1"


def test_missing_figure_fails(cases):
    text = "\n".join(line for line in case(cases, "locked.log").splitlines()
                     if not line.startswith("g_drift_pct_85"))
    assert tune_seeds.judged("tt", text, 0).failure == "no figure g_drift_pct_85"


def test_figure_not_a_number_fails(cases):
    text = case(cases, "locked.log").replace("g_error_pct_27 = -0.803744", "g_error_pct_27 = nan")
    assert "not a number" in tune_seeds.judged("tt", text, 0).failure


def test_snapshot_holds_every_include(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "one.sp").write_text("* one\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.include corner.spice\n.include cells/one.sp\n.end\n")
    files = tune_seeds.snapshot(str(deck), str(tmp_path))
    assert sorted(files) == ["cells/one.sp", "deck.sp"]
    deck.write_text("* deck\n.include cells/two.sp\n.end\n")
    with pytest.raises(SeedError, match="cells/two.sp"):
        tune_seeds.snapshot(str(deck), str(tmp_path))


# ------------------------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------------------------
def test_mean_sigma_and_largest_drift():
    runs = [seed_run(1, -2.0, 0.1, -0.3), seed_run(2, 0.0, -0.7, 0.2), seed_run(3, 2.0, 0.4, 0.5)]
    found = tune_seeds.summary(runs)
    assert found.count == 3
    assert found.mean_pct == pytest.approx(0.0)
    assert found.sigma_pct == pytest.approx(2.0)
    assert found.drift_pct == pytest.approx(-0.7)
    assert found.drift_at == "seed 2 at -40 C"


def test_failed_runs_left_out_of_the_statistics():
    runs = [seed_run(1, 1.0), seed_run(2, 3.0), Run("seed 3", failure="no lock at 27 C")]
    found = tune_seeds.summary(runs)
    assert (found.count, found.mean_pct, found.sigma_pct) == (2, pytest.approx(2.0), pytest.approx(math.sqrt(2)))


def test_lock_window_misses_counted():
    runs = [seed_run(1, 1.0, lock=0.15), seed_run(2, 3.0, lock=-0.6), seed_run(3, 2.0, lock=math.nan)]
    assert tune_seeds.summary(runs).lock_missed == 2


def test_too_few_runs_fail():
    with pytest.raises(SeedError, match="too few"):
        tune_seeds.summary([seed_run(1, 1.0), Run("seed 2", failure="no operating point at 27 C")])


def test_repeated_draw_fails():
    with pytest.raises(SeedError, match="same devices"):
        tune_seeds.summary([seed_run(1, 1.0), Run("seed 2", dict(seed_run(1, 2.0).figures))])


def test_draw_without_mismatch_fails():
    with pytest.raises(SeedError, match="no mismatch"):
        tune_seeds.summary([seed_run(1, 1.0), seed_run(2, 2.0, draw=0.0)])


def test_span_needed():
    # 1.57 x 1.21 with no error; 1.57 x 1.12 / 0.88 x 1.21 at 4 % sigma
    assert tune_seeds.span_needed(0.0) == pytest.approx(1.8997)
    assert tune_seeds.span_needed(4.0) == pytest.approx(1.57 * 1.12 / 0.88 * 1.21)


def test_unknown_corner_gives_no_figure(tmp_path):
    found = tune_seeds.run(str(tmp_path / "run"), {"deck.sp": "* deck\n.end\n"}, "no_such_corner", seed=1)
    assert found.failure.startswith("no corner")
