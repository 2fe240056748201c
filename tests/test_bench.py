# ------------------------------------------------------------------------------------------------
# test_bench.py: the command benches on the ideal filter stand-in
# ------------------------------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from waitra import bench, corner, lock, stimulus
from waitra import table as ratio_table
from waitra.ngspice import Session

BOLTZMANN = 1.380649e-23
R = 1.68 ** (1 / 31)                 # the stand-in's code law in direct mode, the dac's
R_TRACK = 2.66 ** (1 / 31)            # in tracking mode, the tune string's
TRIM_FIGURES = ["fc_mhz", "gd_ns", "atten_db", "shape_err_db", "code", "cm_err_mv"]
LOCK_FIGURES = ["lock_error_pct", "lock_margin_mv", "lock_reference_ua"]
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


def run_bench(name, cases, root, values, *options):
    return subprocess.run([sys.executable, "-m", "waitra.bench", name, *options, "--root",
                           os.path.join(cases, "standin")],
                          cwd=root, env=values, capture_output=True, text=True, timeout=120)


def planted(cases, folder, **parameters):
    """The stand-in's tt header with some of its parameters replaced."""
    text = open(os.path.join(cases, "header_tt.spice")).read()
    for name, value in parameters.items():
        text, count = re.subn(rf"(?m)^\.param standin_{name}=\S+$", f".param standin_{name}={value}", text)
        assert count == 1, name
    path = folder / "planted.spice"
    path.write_text(text)
    return str(path)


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
    assert list(found) == TRIM_FIGURES + LOCK_FIGURES
    assert found["lock_error_pct"] == pytest.approx(0.01, abs=1e-4)
    assert found["lock_margin_mv"] == pytest.approx(270.0, abs=0.1)
    assert found["lock_reference_ua"] == pytest.approx(7.5, abs=1e-3)
    assert found["code"] == 16
    assert found["cm_err_mv"] == pytest.approx(7.0, abs=1e-3)
    assert found["fc_mhz"] == pytest.approx(1.5, abs=1e-4)
    assert found["gd_ns"] == pytest.approx(butterworth_delay(100e3, 1.5e6) * 1e9, abs=0.02)
    assert found["atten_db"] == pytest.approx(10 * math.log10(1 + 3 ** 6), abs=0.01)
    assert found["shape_err_db"] < 1e-3
    assert (tmp_path / "trim.log").is_file() and (tmp_path / "trim.sp").is_file()


@pytest.mark.parametrize("name, options, mode, law, codes", [
    ("trim", (), ratio_table.TRACK, R_TRACK, (22, 28)),
    ("trim_direct", (), ratio_table.DIRECT, R, (28, 31)),
    ("trim", ("--direct",), ratio_table.DIRECT, R, (28, 31)),
])
def test_trim_bench_moves_code(cases, root, tmp_path, name, options, mode, law, codes):
    values = environment(cases, tmp_path, "header_slow.spice", vddd="1.08")
    found = figures(run_bench(name, cases, root, values, *options))
    # the stand-in follows the mode's geometric law; the trim reads the mode's committed table
    table = ratio_table.load(mode)
    code = int(np.argmin(np.abs(1.2e6 * table - 1.5e6)))
    assert codes[0] <= code <= codes[1]
    assert list(found) == TRIM_FIGURES + (LOCK_FIGURES if mode == ratio_table.TRACK else [])
    expected = 1.2e6 * law ** (code - 16)
    assert found["code"] == code
    assert found["fc_mhz"] == pytest.approx(expected / 1e6, abs=1e-4)
    assert found["gd_ns"] == pytest.approx(butterworth_delay(100e3, expected) * 1e9, abs=0.02)
    assert found["atten_db"] == pytest.approx(10 * math.log10(1 + (4.5e6 / expected) ** 6), abs=0.01)


def test_trim_bench_with_kit_header(cases, root, tmp_path):
    header = tmp_path / "header.spice"
    standin = [line for line in open(os.path.join(cases, "header_tt.spice")).read().splitlines()
               if line.startswith(".param standin_")]
    header.write_text(corner.header("tt") + "\n".join(standin).replace("standin_cm1=3m", "standin_cm1=0")
                      .replace("standin_cm2=-7m", "standin_cm2=0") + "\n")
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


@pytest.mark.parametrize("case, parameters, message", [
    ("dead reference", {"lock_reference": 0, "lock_low": 0}, "reference current 0.000 uA"),
    ("parked loop", {"lock_error": -90, "lock_high": 0.002}, "current error -90.000 %"),
    ("reversed sense", {"lock_error": 12, "lock_low": 0.0005}, "lower bound 0.5 mV"),
    ("loop at its top", {"lock_high": 0.03}, "upper bound 30.0 mV"),
])
@pytest.mark.parametrize("name", ["trim", "thd"])
def test_bench_refuses_a_failed_lock(cases, root, tmp_path, name, case, parameters, message):
    done = run_bench(name, cases, root, environment(cases, tmp_path, planted(cases, tmp_path, **parameters)))
    fails_quietly(done)
    assert "not locked" in done.stderr and message in done.stderr


@pytest.mark.parametrize("parameters, error, margin, reference", [
    ({"lock_reference": 0, "lock_low": 0}, None, 0.0, 0.0),
    ({"lock_error": -90, "lock_high": 0.002}, -90.0, 2.0, 7.5),
    ({"lock_error": 12, "lock_low": 0.0005}, 12.0, 0.5, 7.5),
    ({"lock_high": 0.03}, 0.01, 30.0, 7.5),
])
def test_lock_bench_reports_a_failed_lock_as_it_stands(cases, root, tmp_path, parameters, error, margin, reference):
    # the loop alone is judged by its rows (tune_lock, tune_lock_margin, tune_lock_reference):
    # after the last solver aid the missed lock's figures are printed, and each case misses a row
    done = run_bench("lock", cases, root, environment(cases, tmp_path, planted(cases, tmp_path, **parameters)))
    found = figures(done)
    assert list(found) == ["error_pct", "margin_mv", "reference_ua", "vb_v"]
    if error is None:
        assert not math.isfinite(found["error_pct"])
    else:
        assert found["error_pct"] == pytest.approx(error, abs=1e-3)
    assert found["margin_mv"] == pytest.approx(margin, abs=0.1)
    assert found["reference_ua"] == pytest.approx(reference, abs=1e-3)
    assert "not locked" in (tmp_path / "lock.log").read_text()


def test_direct_mode_does_not_judge_the_lock(cases, root, tmp_path):
    # the master is off in direct mode, so its nodes say nothing
    values = environment(cases, tmp_path, planted(cases, tmp_path, lock_reference=0, lock_low=0))
    found = figures(run_bench("trim_direct", cases, root, values))
    assert list(found) == TRIM_FIGURES
    assert found["code"] == 16


def test_lock_bench(cases, root, tmp_path):
    values = environment(cases, tmp_path, planted(cases, tmp_path, lock_error=-0.05, lock_low=0.12))
    found = figures(run_bench("lock", cases, root, values))
    assert list(found) == ["error_pct", "margin_mv", "reference_ua", "vb_v"]
    assert found["error_pct"] == pytest.approx(-0.05, abs=1e-4)
    assert found["margin_mv"] == pytest.approx(120.0, abs=0.1)
    assert found["reference_ua"] == pytest.approx(7.5, abs=1e-3)
    assert found["vb_v"] == pytest.approx(0.3632 * 1.68 ** (16 / 31), abs=1e-4)
    text = (tmp_path / "lock.sp").read_text()
    assert "ladder.sp" not in text and "fixture.sp" not in text and "xip" not in text
    assert re.search(r"(?m)^xtune d0 d1 d2 d3 d4 track vdac vpref vbin vb vcm ib12 ib13 ib14 vdd vddd 0 tune$", text)


def test_lock_bench_has_no_direct_mode(cases, root, tmp_path):
    done = run_bench("lock", cases, root, environment(cases, tmp_path), "--direct")
    fails_quietly(done)
    assert "tracking mode only" in done.stderr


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


@pytest.mark.parametrize("name", ["trim", "trim_direct", "lock", "thd", "noise", "supply"])
def test_ngspice_error_fails(cases, root, tmp_path, name):
    values = environment(cases, tmp_path, netlist="standin/broken_cells.spice")
    done = run_bench(name, cases, root, values)
    fails_quietly(done)
    assert "bias" in done.stderr


@pytest.mark.parametrize("name", ["trim", "trim_direct", "thd", "noise", "supply"])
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
    assert re.search(r"(?m)^xip +inp inn outp outn d0 d1 d2 d3 d4 track ibias vcm vdd vddd 0 waitra$",
                     open(bench.FIXTURE).read())
    assert text.rstrip().endswith(".end")


def test_deck_of_each_mode():
    setting = bench.Setting("/h/header.spice", "/h/cells.spice", "/tmp/run", 1.2, "tt")
    tracking = bench.deck(setting, "/project", "trim", probes=True, lock_probes=True)
    assert re.search(r"(?m)^vtrack tracks 0 dc \{vddd\}$", tracking)
    assert re.search(r"(?m)^\.nodeset v\(xip\.xtune\.o1\)=1\.5 v\(xip\.vb\)=0\.46 v\(xip\.vbin\)=0\.46 "
                     r"v\(xip\.xtune\.vint\)=0\.46$", tracking)
    for name, node in lock.NODES.items():
        assert f"\nbprobe_{name} probe_{name} 0 v = v({node}) * v(unit)\n" in tracking
    assert tracking.count("vunit unit 0 dc 0 ac 1") == 1
    assert bench.deck(setting, "/project", "thd", lock_probes=True).count("vunit unit 0 dc 0 ac 1") == 1

    direct = bench.deck(setting, "/project", "trim", probes=True, mode=bench.DIRECT)
    assert re.search(r"(?m)^vtrack tracks 0 dc 0$", direct)
    assert "xtune" not in direct and "probe_" not in direct
    assert "bcmerr3 cmerr3" in direct and "bcmerr3 cmerr3" in tracking
    with pytest.raises(bench.BenchError, match="tracking mode"):
        bench.deck(setting, "/project", "trim", mode=bench.DIRECT, lock_probes=True)
    with pytest.raises(ratio_table.TableError):
        bench.deck(setting, "/project", "trim", mode="tracking")


@pytest.mark.parametrize("name, direct, mode", [("trim", False, bench.TRACK), ("trim", True, bench.DIRECT),
                                                ("trim_direct", False, bench.DIRECT), ("lock", False, bench.TRACK),
                                                ("supply", True, bench.DIRECT)])
def test_bench_mode(name, direct, mode):
    assert bench.bench_mode(name, direct) == mode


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
    assert paths[2:] == [str(tmp_path / "cells" / f"{cell}.sp") for cell in ("dac", "vbbuf", "bias", "tune")]


class LastAidFails:
    """A session whose first operating points converge to a loop parked at its lower bound and
    whose last solver aid does not converge, as the reversed-sense fault did at ss_hot."""

    PARKED = {"xtune.mop": 0.80, "xtune.mon": 1.20, "xtune.refnd": 0.62, "xtune.refpd": 1.38,
              "xtune.vint": 0.15, "xtune.vint2": 0.88, "xtune.vlo": 0.15, "vb": 0.16}

    def __init__(self):
        self.current, self.count, self.lines = "", 0, []

    def alter(self, name, **values):
        pass

    def note(self, text):
        self.lines.append(text)

    def command(self, text):
        self.lines.append(text)
        if text.startswith("setplot "):
            self.current = text.split()[1]

    def op(self):
        self.count += 1
        if self.count == len(bench.SOLVER_AIDS) + 1:
            self.current = "const"
            raise bench.SimulationError("ngspice failed on 'op': Error: Transient op failed")
        self.current = f"op{self.count}"
        return self.current

    def plot(self):
        return self.current

    def vectors(self, plot=None):
        return [f"v({node})" for node in self.PARKED] if self.current.startswith("op") else []

    def vector(self, name):
        if not self.current.startswith("op"):
            raise bench.SimulationError(f"no vector {name}")
        return np.array([complex(self.PARKED[name[2:-1]], 0)])


LOCK_DECK_NODES = {short: node.replace("xip.", "", 1) for short, node in lock.NODES.items()}


def test_lock_bench_reports_the_last_converged_miss():
    session = LastAidFails()
    found = dict(bench.run_lock(bench.Fixture(session, 1.2, lock_nodes=LOCK_DECK_NODES)))
    # (0.80 - 1.20) / (4 x 0.18 V) = -55.6 %, 0.18 V / 25 kOhm = 7.2 uA, margin 0 mV
    assert float(found["error_pct"]) == pytest.approx(-55.5556, abs=1e-3)
    assert float(found["margin_mv"]) == pytest.approx(0.0, abs=0.05)
    assert float(found["reference_ua"]) == pytest.approx(7.2, abs=1e-3)
    assert f"setplot op{len(bench.SOLVER_AIDS)}" in session.lines


def test_lock_bench_fails_when_no_operating_point_converged():
    session = LastAidFails()
    session.count = len(bench.SOLVER_AIDS)      # the first attempt is the one that fails
    with pytest.raises(bench.SimulationError, match="Transient op failed"):
        bench.run_lock(bench.Fixture(session, 1.2, lock_nodes=LOCK_DECK_NODES))
