# ------------------------------------------------------------------------------------------------
# test_post_function.py: known answers of the function figures
# ------------------------------------------------------------------------------------------------
import math
import os
import re

import numpy as np
import pytest

from waitra import lock, post, stimulus
from waitra.post import PostError

STOP = stimulus.FUNCTION_STOP
CODES = [code for code, _, _ in post.FUNCTION_WINDOWS]
LOADS = [0.0] + [start for start, _ in stimulus.LOADS]             # as the deck loads them
CHANGES = [start for start, _ in stimulus.MODE_CHANGES]
HELD = post.HELD_CODE
NAMES = (("out", "sig", "vb", "vddd") + tuple(f"code{bit}" for bit in range(post.CODE_BITS))
         + ("vd", "tap") + tuple(lock.NODES))
HEADER = " ".join(("time",) + NAMES)
VD16 = 0.1292
VB16 = 0.459
TAP = 0.4277                  # the dac's tap of the held code
DROP = 7.5e-6 * 25e3


def lock_nodes(error_pct=0.01, low=0.30, high=0.27, vlo=0.15, mop=1.2):
    mon = mop - error_pct / 100 * lock.LOAD_UNITS * DROP
    return {"mop": mop, "mon": mon, "refnd": mop - DROP, "refpd": mon + DROP,
            "vint": vlo + low, "vint2": vlo + high, "vlo": vlo}


def write_record(folder, gains_db, loaded=None, held=None, locks=None, direct=TAP, back=None,
                 mode_gains=None, vddd=1.08):
    """A record as the deck writes it: the 100 kHz tone, the output at each code's gain, Vd at the
    tap of the code that loaded (loaded maps a code to the one that really loaded), vb along the
    tracking law, the register's outputs at the code that it holds (held maps a code to the one
    held) and the lock nodes of each code (locks maps a code, "direct" or "track" to the keywords
    of lock_nodes). After the mode changes vb stands at direct, then at back times its tracking
    value."""
    loaded, held, locks, mode_gains = loaded or {}, held or {}, locks or {}, mode_gains or {}
    time = np.arange(0, STOP + 1e-12, 10e-9)
    signal = 0.1 * np.sin(2 * math.pi * post.TONE * time)
    gain = np.ones_like(time)
    vb, vd = np.zeros_like(time), np.zeros_like(time)
    bits = np.zeros((time.size, post.CODE_BITS))
    nodes = {name: np.zeros_like(time) for name in lock.NODES}

    def fill(after, decibels, level, drive, code, state):
        gain[after] = 10 ** (decibels / 20)
        vb[after], vd[after] = level, drive
        for bit in range(post.CODE_BITS):
            bits[after, bit] = vddd * ((code >> bit) & 1)
        for name, value in lock_nodes(**state).items():
            nodes[name][after] = value

    for code, load in zip(CODES, LOADS):
        drive = VD16 * post.TRACK_STEP ** (16 - loaded.get(code, code))
        fill(time > load, gains_db[code], VB16 * post.TRACK_STEP ** (code - 16), drive,
             held.get(code, code), locks.get(code, {}))
    tracking = VB16 * post.TRACK_STEP ** (HELD - 16)
    drive = VD16 * post.TRACK_STEP ** (16 - HELD)
    fill(time > CHANGES[0], mode_gains.get("direct", -6.03), direct, 0.0, HELD,
         locks.get("direct", {"error_pct": -90.0}))
    fill(time > CHANGES[1], mode_gains.get("track", -6.03), tracking * (back or 1.0), drive, HELD,
         locks.get("track", {}))
    columns = [time, gain * signal, signal, vb, np.full_like(time, vddd), bits, vd,
               np.full_like(time, TAP)] + [nodes[name] for name in lock.NODES]
    path = folder / "function.dat"
    np.savetxt(path, np.column_stack(columns), header=HEADER, comments="")
    return path


def gains(**changes):
    values = {code: -6.03 for code in CODES}
    values.update({int(name[4:]): value for name, value in changes.items()})
    return values


# ------------------------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------------------------
def test_each_code_and_the_worst(tmp_path):
    write_record(tmp_path, gains(code0=-6.20, code31=-5.95))
    figures = post.function(str(tmp_path))
    assert figures["gain0_db"] == pytest.approx(-6.20, abs=1e-3)
    assert figures["gain31_db"] == pytest.approx(-5.95, abs=1e-3)
    assert figures["gain15_db"] == pytest.approx(-6.03, abs=1e-3)
    assert figures["gain_db"] == pytest.approx(-6.20, abs=1e-3)
    assert figures["vd_step_err_lsb"] < 0.02
    assert figures["lock_err_pct"] == pytest.approx(0.01, rel=1e-6)
    assert figures["lock_margin_mv"] == pytest.approx(270.0)
    assert figures["mode_vb_err_lsb"] < 0.02
    assert sorted(name for name in figures if name.startswith("gain") and name != "gain_db") == \
        sorted(f"gain{code}_db" for code in CODES)


@pytest.mark.parametrize("high, low, worst", [(-5.70, -6.10, -5.70), (-5.95, -6.40, -6.40)])
def test_worst_in_either_direction(tmp_path, high, low, worst):
    write_record(tmp_path, gains(code21=high, code10=low))
    assert post.function(str(tmp_path))["gain_db"] == pytest.approx(worst, abs=1e-3)


@pytest.mark.parametrize("direct, track, worst", [(-6.30, -6.00, -6.30), (-6.05, -5.60, -5.60)])
def test_mode_gain_is_the_worst_of_both_windows(tmp_path, direct, track, worst):
    write_record(tmp_path, gains(code10=-6.50), mode_gains={"direct": direct, "track": track})
    figures = post.function(str(tmp_path))
    assert figures["mode_gain_db"] == pytest.approx(worst, abs=1e-3)
    assert figures["gain_db"] == pytest.approx(-6.50, abs=1e-3)


def test_windows_follow_the_loads_and_the_mode_changes():
    period = 1 / post.TONE
    stops = [start for start, _ in stimulus.LOADS] + CHANGES + [STOP]
    windows = list(post.FUNCTION_WINDOWS) + list(post.MODE_WINDOWS)
    assert [stop for _, _, stop in windows] == pytest.approx(stops)
    assert all(stop - start == pytest.approx(period) for _, start, stop in windows)
    assert [mode for mode, _, _ in post.MODE_WINDOWS] == ["direct", "track"]
    assert [track for _, track in stimulus.MODE_CHANGES] == [0, 1]


# ------------------------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------------------------
@pytest.mark.parametrize("code, loaded", [(15, 14), (0, 1), (31, 30), (21, 20), (10, 8), (31, 15)])
def test_a_code_that_did_not_load_gives_no_figure(tmp_path, code, loaded):
    # a stuck bit moves Vd by at least one LSB of the tune string from the code that was asked for
    write_record(tmp_path, gains(), loaded={code: loaded})
    with pytest.raises(PostError, match=f"to code {code},.*did not load"):
        post.function(str(tmp_path))


@pytest.mark.parametrize("code, held", [(15, 16), (0, 4), (31, 15), (10, 26)])
def test_a_code_that_the_register_did_not_take_gives_no_figure(tmp_path, code, held):
    write_record(tmp_path, gains(), held={code: held})
    with pytest.raises(PostError, match=f"holds code {held} .*not code {code}"):
        post.function(str(tmp_path))


def test_a_bit_between_levels_gives_no_figure(tmp_path):
    path = write_record(tmp_path, gains())
    data = np.loadtxt(path, skiprows=1)
    data[:, 7] = 0.5 * data[:, 4]
    np.savetxt(path, data, header=HEADER, comments="")
    with pytest.raises(PostError, match="bit 2 .* no logic level"):
        post.function(str(tmp_path))


# ------------------------------------------------------------------------------------------------
# Lock
# ------------------------------------------------------------------------------------------------
@pytest.mark.parametrize("code, state, words", [
    (16, {"error_pct": 0.25}, "current error"),
    (15, {"error_pct": -0.3}, "current error"),
    (15, {"high": 0.02}, "upper bound"),
    (10, {"low": 0.04}, "lower bound"),
    ("track", {"error_pct": 0.5}, "current error"),
    (16, {"mop": 1.2, "error_pct": -92.0, "high": 0.0}, "current error"),
])
def test_a_loop_out_of_lock_gives_no_figure(tmp_path, code, state, words):
    write_record(tmp_path, gains(), locks={code: state})
    with pytest.raises(PostError, match=f"not locked.*{words}"):
        post.function(str(tmp_path))


def test_code_21_parked_at_the_top_still_gives_figures(tmp_path):
    # ss_hot: code 21 parks at the upper bound, 1.2 % short of the reference current
    write_record(tmp_path, gains(), locks={21: {"error_pct": -1.2, "high": 0.002}})
    assert "gain_db" in post.function(str(tmp_path))


@pytest.mark.parametrize("code", [0, 31])
def test_codes_at_a_bound_are_not_judged_for_lock(tmp_path, code):
    write_record(tmp_path, gains(), locks={code: {"high": 0.001, "error_pct": -23.0}})
    assert "gain_db" in post.function(str(tmp_path))


def test_lock_is_read_at_the_end_of_the_window(tmp_path):
    # a loop that leaves the window only in the last microsecond of code 15 is caught
    path = write_record(tmp_path, gains())
    data = np.loadtxt(path, skiprows=1)
    stop = stimulus.LOADS[1][0]
    late = (data[:, 0] > stop - 1e-6) & (data[:, 0] < stop)
    mop = NAMES.index("mop") + 1
    data[late, mop] += 0.01 * DROP
    np.savetxt(path, data, header=HEADER, comments="")
    with pytest.raises(PostError, match=f"code 15, at {stop * 1e6:.1f} us.*not locked"):
        post.function(str(tmp_path))


# ------------------------------------------------------------------------------------------------
# Mode change
# ------------------------------------------------------------------------------------------------
@pytest.mark.parametrize("shift", [0.0087, -0.0087, 0.02])
def test_direct_vb_off_the_tap_gives_no_figure(tmp_path, shift):
    # half an LSB of the dac's law is 0.84 %
    write_record(tmp_path, gains(), direct=TAP * (1 + shift))
    with pytest.raises(PostError, match="direct mode .*tap 10.*half an LSB"):
        post.function(str(tmp_path))


@pytest.mark.parametrize("back", [1.0165, 0.9835, 1.0321])
def test_tracking_vb_off_its_value_before_the_change_gives_no_figure(tmp_path, back):
    # half an LSB of the tune string's law is 1.59 %
    write_record(tmp_path, gains(), back=back)
    with pytest.raises(PostError, match="track mode .*tracking before the change.*half an LSB"):
        post.function(str(tmp_path))


@pytest.mark.parametrize("direct, back", [(TAP * 1.008, 1.0), (TAP, 1.0145), (TAP * 0.992, 0.986)])
def test_vb_within_half_an_lsb_stands(tmp_path, direct, back):
    write_record(tmp_path, gains(), direct=direct, back=back)
    figures = post.function(str(tmp_path))
    assert 0.4 < figures["mode_vb_err_lsb"] < 0.5


def test_direct_mode_needs_no_lock(tmp_path):
    write_record(tmp_path, gains(), locks={"direct": {"error_pct": -95.0, "high": 0.0}})
    assert "mode_gain_db" in post.function(str(tmp_path))


# ------------------------------------------------------------------------------------------------
# Records and the deck
# ------------------------------------------------------------------------------------------------
def test_missing_record_fails(tmp_path):
    with pytest.raises(PostError, match="no record"):
        post.function(str(tmp_path))


def test_short_record_fails(tmp_path):
    path = write_record(tmp_path, gains())
    data = np.loadtxt(path, skiprows=1)
    np.savetxt(path, data[data[:, 0] < STOP - 20e-6], header=HEADER, comments="")
    with pytest.raises(Exception):
        post.function(str(tmp_path))


def test_main_prints_nothing_and_exits_1_on_a_lost_lock(tmp_path, monkeypatch, capsys):
    write_record(tmp_path, gains(), locks={"track": {"low": 0.0}})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["function"]) == 1
    assert capsys.readouterr().out == ""


def test_deck_records_what_the_post_reads(root):
    with open(os.path.join(root, "benches", "function.sp")) as handle:
        deck = handle.read()
    columns = re.search(r"(?m)^wrdata function\.dat (.*)$", deck)[1].split()
    expected = (["v(outp)-v(outn)", "v(sig)", "v(xip.vb)", "v(vddd)"]
                + [f"v(d{bit}s)" for bit in range(post.CODE_BITS)]
                + ["v(xip.xtune.vdp)-v(xip.xtune.vdn)", f"v(xip.xdac.t{HELD})"]
                + [f"v({node})" for node in lock.NODES.values()])
    assert columns == expected
    stop = float(re.search(r"(?m)^tran \S+ (\S+)u ", deck)[1]) * 1e-6
    assert stop == pytest.approx(STOP)


def test_staircase_lasts_the_record(root):
    with open(os.path.join(root, "benches", "stimulus", "stair_100k.sp")) as handle:
        text = handle.read()
    assert float(re.findall(r"([0-9.e+-]+) [-0-9.]+\s*\n\+ \)", text)[-1]) == pytest.approx(STOP)
