# ------------------------------------------------------------------------------------------------
# test_bench.py: the four command benches on the ideal filter stand-in
# ------------------------------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from waitra import bench, corner, stimulus
from waitra import table as ratio_table
from waitra.ngspice import Session

BOLTZMANN = 1.380649e-23
R = 1.68 ** (1 / 31)
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")


def butterworth_delay(frequency, corner_frequency):
    w = 2 * np.pi * frequency
    poles = 2 * np.pi * corner_frequency * np.array(
        [-1, complex(-0.5, math.sqrt(3) / 2), complex(-0.5, -math.sqrt(3) / 2)])
    return float(np.sum((-poles.real) / (poles.real ** 2 + (w - poles.imag) ** 2)))


def environment(cases, folder, header="header_tt.spice", netlist="standin/cells.spice", vddd="1.2"):
    values = dict(os.environ)
    values.update({
        "SIGNOFF_HEADER": os.path.join(cases, header) if not os.path.isabs(header) else header,
        "SIGNOFF_NETLIST": os.path.join(cases, netlist),
        "SIGNOFF_DIR": str(folder),
        "SIGNOFF_CORNER": "tt",
        "SIGNOFF_VDD": "3.3",
        "SIGNOFF_TEMP": "27",
        "SIGNOFF_SEED": "",
        "SIGNOFF_VDDD": vddd,
    })
    return values


def run_bench(name, cases, root, values):
    return subprocess.run([sys.executable, "-m", "waitra.bench", name, "--root", os.path.join(cases, "standin")],
                          cwd=root, env=values, capture_output=True, text=True, timeout=120)


def figures(done):
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    found = {}
    for line in lines:
        match = FIGURE.match(line)
        assert match, f"stray line on stdout: {line!r}"
        found[match[1]] = float(match[2])
    return found


def fails_quietly(done):
    assert done.returncode != 0
    assert "=" not in done.stdout
    assert done.stderr.strip()


# ------------------------------------------------------------------------------------------------
# End to end
# ------------------------------------------------------------------------------------------------
def test_trim_bench_at_code_16(cases, root, tmp_path):
    found = figures(run_bench("trim", cases, root, environment(cases, tmp_path)))
    assert list(found) == ["fc_mhz", "gd_ns", "atten_db", "shape_err_db", "code", "cm_err_mv"]
    assert found["code"] == 16
    assert found["cm_err_mv"] == pytest.approx(7.0, abs=1e-3)
    assert found["fc_mhz"] == pytest.approx(1.5, abs=1e-4)
    assert found["gd_ns"] == pytest.approx(butterworth_delay(100e3, 1.5e6) * 1e9, abs=0.02)
    assert found["atten_db"] == pytest.approx(10 * math.log10(1 + 3 ** 6), abs=0.01)
    assert found["shape_err_db"] < 1e-3
    assert (tmp_path / "trim.log").is_file() and (tmp_path / "trim.sp").is_file()


def test_trim_bench_moves_code(cases, root, tmp_path):
    values = environment(cases, tmp_path, "header_slow.spice", vddd="1.08")
    found = figures(run_bench("trim", cases, root, values))
    # the stand-in follows the geometric law; the trim reads the committed ratio table
    table = ratio_table.load()
    code = int(np.argmin(np.abs(1.2e6 * table - 1.5e6)))
    assert 28 <= code <= 31
    expected = 1.2e6 * R ** (code - 16)
    assert found["code"] == code
    assert found["fc_mhz"] == pytest.approx(expected / 1e6, abs=1e-4)
    assert found["gd_ns"] == pytest.approx(butterworth_delay(100e3, expected) * 1e9, abs=0.02)
    assert found["atten_db"] == pytest.approx(10 * math.log10(1 + (4.5e6 / expected) ** 6), abs=0.01)


def test_trim_bench_with_kit_header(cases, root, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(corner.header("tt") + ".param standin_cap_scale=1\n.param standin_a3=2.25\n"
                      ".param standin_cm1=0\n.param standin_cm2=0\n")
    found = figures(run_bench("trim", cases, root, environment(cases, tmp_path, str(header))))
    assert found["code"] == 16
    assert found["fc_mhz"] == pytest.approx(1.5, abs=1e-4)


@pytest.mark.parametrize("first, second, worst", [("3m", "-7m", 7.0), ("-9m", "4m", 9.0), ("0", "0", 0.0)])
def test_trim_bench_node_error(cases, root, tmp_path, first, second, worst):
    header = tmp_path / "header.spice"
    text = open(os.path.join(cases, "header_tt.spice")).read()
    text = text.replace("standin_cm1=3m", f"standin_cm1={first}").replace("standin_cm2=-7m", f"standin_cm2={second}")
    header.write_text(text)
    found = figures(run_bench("trim", cases, root, environment(cases, tmp_path, str(header))))
    assert found["cm_err_mv"] == pytest.approx(worst, abs=1e-3)


def test_trim_bench_refuses_a_latched_node(cases, root, tmp_path):
    # 300 mV off vcm stays there through every solver aid, so the bench gives no figure
    header = tmp_path / "header.spice"
    text = open(os.path.join(cases, "header_tt.spice")).read().replace("standin_cm2=-7m", "standin_cm2=300m")
    header.write_text(text)
    done = run_bench("trim", cases, root, environment(cases, tmp_path, str(header)))
    fails_quietly(done)
    assert "not the filter's" in done.stderr


def test_thd_bench(cases, root, tmp_path):
    found = figures(run_bench("thd", cases, root, environment(cases, tmp_path)))
    assert list(found) == ["thd_dbc"]
    # Output amplitude: 150 mV peak, gain 0.5, |H| at 300 kHz, hold and edge droop of the DAC
    amplitude = 0.075 / math.sqrt(1 + 0.2 ** 6) * np.sinc(300e3 / 12e6) * np.sinc(300e3 * 5e-9)
    third = 2.25 * amplitude ** 2 / 4
    assert found["thd_dbc"] == pytest.approx(20 * math.log10(third / (1 - 3 * third)), abs=0.05)


def test_noise_bench(cases, root, tmp_path):
    found = figures(run_bench("noise", cases, root, environment(cases, tmp_path)))
    assert list(found) == ["vn_uvrms"]
    # Only the 2 x 500 ohm source makes noise in the stand-in; the gain is 0.5 |H_bw|
    from scipy.integrate import quad
    power = quad(lambda f: 0.25 / (1 + (f / 1.5e6) ** 6), 10e3, 1.5e6)[0]
    expected = math.sqrt(4 * BOLTZMANN * 300.15 * 1e3 * power) * 1e6
    assert found["vn_uvrms"] == pytest.approx(expected, abs=0.006)


@pytest.mark.parametrize("header, vddd", [("header_tt.spice", "1.2"), ("header_slow.spice", "1.08")])
def test_supply_bench(cases, root, tmp_path, header, vddd):
    found = figures(run_bench("supply", cases, root, environment(cases, tmp_path, header, vddd=vddd)))
    assert list(found) == ["idd_ma"]
    assert found["idd_ma"] == pytest.approx(1.25, abs=1e-4)


# ------------------------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------------------------
@pytest.mark.parametrize("missing", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDDD"])
def test_missing_variable_fails(cases, root, tmp_path, missing):
    values = environment(cases, tmp_path)
    del values[missing]
    done = run_bench("trim", cases, root, values)
    fails_quietly(done)
    assert missing in done.stderr


def test_garbled_vddd_fails(cases, root, tmp_path):
    fails_quietly(run_bench("supply", cases, root, environment(cases, tmp_path, vddd="1.2V")))


@pytest.mark.parametrize("name", ["trim", "thd", "noise", "supply"])
def test_ngspice_error_fails(cases, root, tmp_path, name):
    values = environment(cases, tmp_path, netlist="standin/broken_cells.spice")
    done = run_bench(name, cases, root, values)
    fails_quietly(done)
    assert "standin_dac" in done.stderr


@pytest.mark.parametrize("name", ["trim", "thd", "noise", "supply"])
def test_trim_that_cannot_run_fails(cases, root, tmp_path, name):
    done = run_bench(name, cases, root, environment(cases, tmp_path, "header_dead.spice"))
    fails_quietly(done)
    assert "trim cannot run" in done.stderr


def test_missing_top_level_fails(cases, root, tmp_path):
    done = subprocess.run([sys.executable, "-m", "waitra.bench", "trim", "--root", str(tmp_path)],
                          cwd=root, env=environment(cases, tmp_path), capture_output=True, text=True)
    fails_quietly(done)
    assert "ladder.sp" in done.stderr


def test_unknown_bench_fails(cases, root, tmp_path):
    done = run_bench("bracket", cases, root, environment(cases, tmp_path))
    assert done.returncode != 0 and "=" not in done.stdout


# ------------------------------------------------------------------------------------------------
# Fixture parts
# ------------------------------------------------------------------------------------------------
def test_staircase_holds_samples_with_edges():
    points = stimulus.staircase(300e3, 1 / 300e3, amplitude=0.15)
    times = np.array([time for time, _ in points])
    values = np.array([value for _, value in points])
    assert np.all(np.diff(times) > 0)
    assert points[0] == (0.0, 0.0)
    assert len(points) == 2 + 2 * 39
    assert times[2] - times[1] == pytest.approx(5e-9)
    assert times[3] - times[1] == pytest.approx(1 / 12e6)
    assert values[1] == values[0] and values[3] == values[2]
    assert np.max(values) == pytest.approx(0.15, rel=1e-3)
    assert values[2] == pytest.approx(0.15 * math.sin(2 * math.pi / 40))


def test_staircase_refuses_an_edge_longer_than_a_sample():
    with pytest.raises(ValueError):
        stimulus.staircase(300e3, 1e-5, edge=1e-7)


def test_deck_includes_in_order(cases):
    setting = bench.Setting("/h/header.spice", "/h/cells.spice", "/tmp/run", 1.2, "ss_cold", "4")
    text = bench.deck(setting, "/project", "trim")
    includes = re.findall(r"(?m)^\.include (\S+)$", text)
    assert includes == ["/h/header.spice", "/h/cells.spice", "/project/cells/ladder.sp", "/project/cells/waitra.sp",
                        bench.FIXTURE]
    assert text.startswith("* waitra trim bench, corner ss_cold sample 4\n")
    assert re.search(r"(?m)^xip +inp inn outp outn d0 d1 d2 d3 d4 ibias vcm vdd vddd 0 waitra$",
                     open(bench.FIXTURE).read())
    assert text.rstrip().endswith(".end")


@pytest.mark.parametrize("code", [0, 1, 2, 8, 16, 21, 31])
def test_set_code_drives_msb_on_d4(cases, tmp_path, code):
    setting = bench.Setting(os.path.join(cases, "header_tt.spice"), os.path.join(cases, "standin", "cells.spice"),
                            str(tmp_path), 1.2)
    with Session(str(tmp_path)) as session:
        session.load_text(bench.deck(setting, os.path.join(cases, "standin"), "code"), "code.sp")
        fixture = bench.Fixture(session, 1.2)
        fixture.set_code(code)
        session.op()
        assert session.vector("v(xip.xdac.code)")[0] == pytest.approx(code)
        levels = [session.vector(f"v(d{bit})")[0] for bit in range(5)]
        assert levels == pytest.approx([1.2 * ((code >> bit) & 1) for bit in range(5)], abs=1e-9)
        with pytest.raises(bench.BenchError):
            fixture.set_code(32)


def test_leaf_cells_take_the_drawn_cells_from_their_layouts(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "build" / "layout").mkdir(parents=True)
    for cell in bench.LEAF_CELLS:
        (tmp_path / "cells" / f"{cell}.sp").write_text("")
    assert bench.leaf_cells(str(tmp_path)) == [str(tmp_path / "cells" / f"{cell}.sp") for cell in bench.LEAF_CELLS]
    with pytest.raises(bench.BenchError, match="make layout"):
        bench.leaf_cells(str(tmp_path), drawn=True)
    for cell in bench.DRAWN:
        (tmp_path / "build" / "layout" / f"{cell}.spice").write_text("")
    layout = tmp_path / "build" / "layout"
    paths = bench.leaf_cells(str(tmp_path), drawn=True)
    assert paths[:2] == [str(layout / "ota.spice"), str(layout / "cmfb.spice")]
    assert paths[2:] == [str(tmp_path / "cells" / f"{cell}.sp") for cell in ("dac", "vbbuf", "bias")]
