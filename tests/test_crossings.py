# ------------------------------------------------------------------------------------------------
# test_crossings.py: figures and verdicts of the crossings run
# ------------------------------------------------------------------------------------------------
import pytest

from waitra import corner, crossings


def test_figures_read_only_name_value_lines():
    text = "fc0_mhz = 1.3430e+00\nnote: fc0_mhz is low\nvb0_v = 3.696e-01 \nbad = 1.2.3x\n"
    assert crossings.figures(text) == {"fc0_mhz": pytest.approx(1.343), "vb0_v": pytest.approx(0.3696)}


def test_rows_are_the_every_corner_rows_of_trim_bracket_and_function():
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



def test_function_crossings_cross_both_supplies_at_each_corner():
    found = crossings.function_crossings()
    locked = corner.corners()
    assert len(found) == 4 * len(locked) == 20
    assert len({item["name"] for item in found}) == 20
    for item in found:
        base = locked[item["corner"]]
        assert (item["process"], item["temp"]) == (base["process"], base["temp"])
        assert (item.get("res"), item.get("cap")) == (base.get("res"), base.get("cap"))
        assert item["vdd"] in (3.0, 3.6) and item["params"]["vddd"] in (1.08, 1.32)
    pairs = {(item["corner"], item["vdd"], item["params"]["vddd"]) for item in found}
    assert ("ss_cold", 3.6, 1.32) in pairs and ("tt", 3.0, 1.08) in pairs


def test_function_crossing_names_and_headers():
    assert crossings.volts(3.0) == "3v0" and crossings.volts(1.08) == "1v08" and crossings.volts(3.6) == "3v6"
    item = next(c for c in crossings.function_crossings() if c["name"] == "ff_hot_3v0_1v08")
    text = corner.corner_header(item)
    assert "mos_ff" in text and "res_bcs" in text and ".temp 85" in text
    assert ".param vdd=3.0" in text and ".param vddd=1.08" in text


def test_rows_hold_the_function_row_at_the_supply_crossings():
    names = [name for name, *_ in crossings.rows()]
    assert "function_corners" in names
    supplies = crossings.function_crossings()[:3]
    found = {(supplies[0]["name"], "function"): ({"gain_db": -6.04}, ""),
             (supplies[1]["name"], "function"): ({"gain_db": -6.61}, ""),
             (supplies[2]["name"], "function"): ({}, "timestep too small at 40.002 us, node d0s")}
    state = {(name, where): status for name, where, _, status in crossings.judge(found, [], supplies)}
    assert state[("function_corners", supplies[0]["name"])] == "met"
    assert state[("function_corners", supplies[1]["name"])] == "missed"
    assert state[("function_corners", supplies[2]["name"])] == "not measured"
    assert not any(where in [c["name"] for c in crossings.CROSSINGS] for _, where in state)


def test_failure_of_names_the_stop():
    stop = ('doAnalyses: TRAN:  Timestep too small; time = 4.00018e-05, timestep = 2.5e-20: '
            'trouble with node "d0s"\ntran simulation(s) aborted\n')
    assert crossings.failure_of(stop, 0) == "timestep too small at 40.002 us, node d0s"
    assert crossings.failure_of("Error: unknown subckt: xdac\n", 1) == "ngspice failed, see run.log"
    assert crossings.failure_of("fc0_mhz = 1.3\n", 0) == ""


def test_function_lines_keep_failures_without_figures():
    supplies = crossings.function_crossings()[:2]
    found = {(supplies[0]["name"], "function"): (
                 {"gain_db": -6.0463, "gain16_db": -6.0421, "vd_step_err_lsb": 0.0033, "run_minutes": 7.9}, ""),
             (supplies[1]["name"], "function"): ({"run_minutes": 2.6}, "timestep too small at 40.002 us, node d0s")}
    first, second = crossings.function_lines(found, supplies)
    assert first[:3] == [supplies[0]["name"], "ran", "-6.0463"] and first[-1] == "7.9"
    assert second[1].startswith("timestep too small") and set(second[2:-1]) == {"-"}


def test_cell_paths_take_the_drawn_netlists_from_a_given_folder(tmp_path):
    for cell in ("ota", "cmfb"):
        (tmp_path / f"{cell}.spice").write_text(f".subckt {cell}\n.ends\n")
    paths = crossings.cell_paths(str(tmp_path))
    assert paths[:2] == [str(tmp_path / "ota.spice"), str(tmp_path / "cmfb.spice")]
    assert paths[2].endswith("cells/dac.sp")
    with pytest.raises(FileNotFoundError):
        crossings.cell_paths(str(tmp_path / "missing"))
