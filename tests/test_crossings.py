# ------------------------------------------------------------------------------------------------
# test_crossings.py: figures and verdicts of the crossings run
# ------------------------------------------------------------------------------------------------
import pytest

from waitra import corner, crossings


def test_figures_read_only_name_value_lines():
    text = "fc0_mhz = 1.3430e+00\nnote: fc0_mhz is low\nvb0_v = 3.696e-01 \nbad = 1.2.3x\n"
    assert crossings.figures(text) == {"fc0_mhz": pytest.approx(1.343), "vb0_v": pytest.approx(0.3696)}


def test_rows_are_the_every_corner_rows_of_trim_and_bracket():
    names = [name for name, *_ in crossings.rows()]
    assert {"fc_trimmed", "fc_code0", "fc_code31", "group_delay_100k", "atten_4p5M"} <= set(names)
    assert "fc_trimmed_mismatch" not in names and "noise" not in names and "function_tt" not in names


def results(fc, fc31):
    found = {}
    for item in crossings.CROSSINGS:
        found[(item["name"], "trim")] = ({"fc_mhz": fc.get(item["name"], 1.5), "gd_ns": 220.0,
                                          "atten_db": 28.0}, "")
        found[(item["name"], "bracket")] = ({"fc0_mhz": 1.3, "fc31_mhz": fc31.get(item["name"], 1.7)}, "")
    return found


@pytest.mark.parametrize("low, high", [("ss_cold_3v6", "ff_hot_3v0"), ("ff_hot_3v0", "ss_cold_3v6")])
def test_judge_marks_each_crossing_on_its_own(low, high):
    verdicts = crossings.judge(results({low: 1.43, high: 1.52}, {}))
    state = {(name, where): status for name, where, _, status in verdicts}
    assert state[("fc_trimmed", low)] == "missed"
    assert state[("fc_trimmed", high)] == "met"
    assert state[("fc_trimmed_stretch", high)] == "met"
    assert state[("fc_trimmed_stretch", low)] == "missed (stretch)"


def test_judge_reports_a_missing_figure():
    found = results({}, {})
    found[("ss_passives_bcs", "bracket")] = ({}, "ngspice failed, see run.log")
    state = {(name, where): status for name, where, _, status in crossings.judge(found)}
    assert state[("fc_code31", "ss_passives_bcs")] == "not measured"
    assert state[("fc_code31", "ff_passives_wcs")] == "met"


def test_crossing_headers_name_their_passives():
    text = corner.corner_header(crossings.CROSSINGS[2])
    assert "mos_ss" in text and "res_bcs" in text and "cap_bcs" in text and ".param vddd=1.2" in text

