# ------------------------------------------------------------------------------------------------
# test_sweep.py: record of the model sweep
# ------------------------------------------------------------------------------------------------
from waitra import sweep

STEPPED = ("ngspice failed on 'ac dec 100 5000 2e+07': Error: Transient op failed, timestep too small; "
           "Error: The operating point could not be simulated successfully.")


def entry(code, **extra):
    return dict({"code": code, "fc_mhz": 1.0 + code / 100, "gd_ns": 200.0, "atten_db": 30.0, "thd_dbc": -55.0},
                **extra)


def records(first_codes):
    fit = {"gm16_us": 60.0, "fp_mhz": [100.0, 80.0], "hd3_dbc": [-57.0, -54.0]}
    found = [{"corner": name, "codes": [entry(code) for code in range(32)], "error": None, "fit": fit}
             for name in sweep.CORNERS]
    found[1]["codes"] = first_codes
    return found


def test_brief_keeps_the_first_clause():
    assert sweep.brief(STEPPED) == "ngspice failed on 'ac dec 100 5000 2e+07': Error: Transient op failed, timestep too small"
    assert len(sweep.brief("x" * 400)) == 160
    assert sweep.brief("one\nline") == "one line"


def test_record_lists_codes_run_again_and_keeps_their_figures(tmp_path):
    codes = [entry(code) for code in range(32)]
    codes[26] = entry(26, stepped_error=STEPPED)
    path = tmp_path / "sweep.rst"
    sweep.write_rst(records(codes), str(path), "python3 -m waitra.sweep", "commit 1234567")
    text = path.read_text()
    assert "on commit 1234567." in text
    assert "ran once more in a session of its own" in " ".join(text.split())
    assert "ss_cold  26    ngspice failed on 'ac dec" in text
    assert "Every corner and code gave all four figures." in text
    row = next(line for line in text.splitlines() if line.startswith("26    1.2600"))
    assert row.split()[2] == "1.2600"


def test_record_lists_a_code_that_failed_twice(tmp_path):
    codes = [entry(code) for code in range(32)]
    codes[18] = {"code": 18, "ac_error": STEPPED, "thd_error": "no transient, since the AC run failed",
                 "stepped_error": STEPPED}
    path = tmp_path / "sweep.rst"
    sweep.write_rst(records(codes), str(path), "python3 -m waitra.sweep", "commit 1234567")
    text = path.read_text()
    assert "Every code or corner that gave no figure is listed below with the reason." in text
    assert "Every corner and code gave all four figures." not in text
    row = next(line for line in text.splitlines() if line.startswith("18    "))
    assert row.split()[2] == "failed"
