# ------------------------------------------------------------------------------------------------
# test_logic.py: summaries of the logic bench and reports of the flow
# ------------------------------------------------------------------------------------------------
import os

import pytest

from waitra import flow, logic
from waitra.flow import FlowError
from waitra.logic import LogicError


def case(cases, name):
    with open(os.path.join(cases, "logic", name)) as handle:
        return handle.read()


# ------------------------------------------------------------------------------------------------
# Testbench summary
# ------------------------------------------------------------------------------------------------
def test_summary_without_failures(cases):
    assert logic.parse(case(cases, "summary_pass.txt")) == 0


def test_summary_with_failures(cases):
    assert logic.parse(case(cases, "summary_failures.txt")) == 3


@pytest.mark.parametrize("name, words", [
    ("summary_missing.txt", "no summary"),
    ("summary_short.txt", "fewer than"),
    ("summary_garbled.txt", "cannot be read"),
    ("summary_disagrees.txt", "were printed"),
    ("summary_twice.txt", "2 summary lines"),
    ("timing_slow.log", "no summary"),
])
def test_summary_that_cannot_be_judged(cases, name, words):
    with pytest.raises(LogicError, match=words):
        logic.parse(case(cases, name))


def test_check_count_is_a_floor(cases):
    text = case(cases, "summary_pass.txt")
    assert logic.parse(text, expected_checks=8354) == 0
    with pytest.raises(LogicError, match="fewer than"):
        logic.parse(text, expected_checks=8355)


def test_bench_prints_only_its_figure(tmp_path, monkeypatch, capsys, root):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic.main(["--root", root]) == 0
    assert capsys.readouterr().out == "failures = 0\n"
    assert os.path.isfile(tmp_path / "run" / logic.LOG)


def test_bench_without_icarus_prints_nothing(tmp_path, monkeypatch, capsys, root):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main(["--root", root]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "iverilog is not on PATH" in captured.err


def test_bench_without_its_testbench(tmp_path, monkeypatch, capsys):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "trim_reg.sv").write_text("module trim_reg; endmodule\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic.main(["--root", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_bench_whose_rtl_does_not_compile(tmp_path, monkeypatch, capsys, root):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "trim_reg.sv").write_text("module trim_reg (input logic clk\n")
    with open(os.path.join(root, "rtl", "trim_reg_tb.sv")) as handle:
        (tmp_path / "rtl" / "trim_reg_tb.sv").write_text(handle.read())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic.main(["--root", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "iverilog exited" in captured.err


# ------------------------------------------------------------------------------------------------
# Flow timing logs
# ------------------------------------------------------------------------------------------------
def test_setup_and_hold_slack(cases):
    assert flow.timing_slack(case(cases, "timing_slow.log"), "max", "recovery check") == \
        pytest.approx(15.0601)
    assert flow.timing_slack(case(cases, "timing_fast.log"), "min", "removal check") == \
        pytest.approx(0.1394)


def test_reset_path_worse_than_the_worst_line(cases):
    text = case(cases, "timing_slow.log").replace("15.5057   slack (MET)", "-0.3000   slack (VIOLATED)")
    assert flow.timing_slack(text, "max", "recovery check") == pytest.approx(-0.3)


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("worst slack max 15.0601", ""), "worst slack max"),
    (lambda text: text.replace("worst slack max 15.0601", "worst slack max nan"), "worst slack max"),
    (lambda text: text.replace("worst slack max", "worst slack min"), "worst slack max"),
    (lambda text: text.replace("recovery check", "setup check"), "no recovery check"),
    (lambda text: text.replace("15.5057   slack (MET)", ""), "has no slack"),
    (lambda text: text.replace("---- check_setup\n",
                               "---- check_setup\nThere are 5 unconstrained endpoints.\n"), "check_setup"),
    (lambda text: text + "[WARNING STA-0337] port 'rst' not found.\n", "warning"),
    (lambda text: text.replace("---- worst slack\n", ""), "no section"),
])
def test_timing_log_that_cannot_be_judged(cases, change, words):
    with pytest.raises(FlowError, match=words):
        flow.timing_slack(change(case(cases, "timing_slow.log")), "max", "recovery check")


# ------------------------------------------------------------------------------------------------
# Router violations
# ------------------------------------------------------------------------------------------------
def test_clean_route():
    assert flow.route_violations("", "[INFO DRT-0199]   Number of violations = 0.\n") == 0


def test_violations_left(cases):
    assert flow.route_violations(case(cases, "route_drc.rpt"), case(cases, "route_left.log")) == 6


@pytest.mark.parametrize("report, log, words", [
    (None, "route_clean.log", "no DRC report"),
    ("route_drc.rpt", "route_clean.log", "lists 6 violations"),
    ("", "route_left.log", "lists 0 violations"),
    ("", "summary_pass.txt", "no violation count"),
])
def test_route_that_cannot_be_judged(cases, report, log, words):
    text = case(cases, report) if report else report
    with pytest.raises(FlowError, match=words):
        flow.route_violations(text, case(cases, log))
