# ------------------------------------------------------------------------------------------------
# test_post_function.py: known answers of the function figures
# ------------------------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from waitra import post
from waitra.post import PostError

STOP = 115e-6
CODES = [code for code, _, _ in post.FUNCTION_WINDOWS]
LOADS = [0.0, 40e-6, 55e-6, 70e-6, 85e-6, 100e-6]         # as the deck loads them
HEADER = "time out sig vb vddd code0 code1 code2 code3 code4"


def write_record(folder, gains_db, loaded=None, held=None, vb16=0.47, vddd=1.08):
    """A record as the deck writes it: the 100 kHz tone, the output at each code's gain, vb at the
    level of the code that loaded (loaded maps a code to the one that really loaded) and the
    register's outputs at the code that it holds (held maps a code to the one held)."""
    loaded, held = loaded or {}, held or {}
    time = np.arange(0, STOP + 1e-12, 10e-9)
    signal = 0.1 * np.sin(2 * math.pi * post.TONE * time)
    gain = np.full_like(time, 10 ** (gains_db[16] / 20))
    vb = np.full_like(time, vb16)
    bits = np.zeros((time.size, post.CODE_BITS))
    for code, load in zip(CODES, LOADS):
        after = time >= load
        gain[after] = 10 ** (gains_db[code] / 20)
        vb[after] = vb16 * post.STEP ** (loaded.get(code, code) - 16)
        for bit in range(post.CODE_BITS):
            bits[after, bit] = vddd * ((held.get(code, code) >> bit) & 1)
    data = np.column_stack([time, gain * signal, signal, vb, np.full_like(time, vddd), bits])
    path = folder / "function.dat"
    np.savetxt(path, data, header=HEADER, comments="")
    return path


def gains(**changes):
    values = {code: -6.03 for code in CODES}
    values.update({int(name[4:]): value for name, value in changes.items()})
    return values


def test_each_code_and_the_worst(tmp_path):
    write_record(tmp_path, gains(code0=-6.20, code31=-5.95))
    figures = post.function(str(tmp_path))
    assert figures["gain0_db"] == pytest.approx(-6.20, abs=1e-3)
    assert figures["gain31_db"] == pytest.approx(-5.95, abs=1e-3)
    assert figures["gain15_db"] == pytest.approx(-6.03, abs=1e-3)
    assert figures["gain_db"] == pytest.approx(-6.20, abs=1e-3)
    assert figures["vb_step_err_lsb"] < 0.05
    assert sorted(name for name in figures if name not in ("gain_db", "vb_step_err_lsb")) == \
        sorted(f"gain{code}_db" for code in CODES)


@pytest.mark.parametrize("high, low, worst", [(-5.70, -6.10, -5.70), (-5.95, -6.40, -6.40)])
def test_worst_in_either_direction(tmp_path, high, low, worst):
    write_record(tmp_path, gains(code21=high, code10=low))
    assert post.function(str(tmp_path))["gain_db"] == pytest.approx(worst, abs=1e-3)


@pytest.mark.parametrize("code, loaded", [(15, 14), (0, 1), (31, 30), (21, 20), (10, 8), (31, 15)])
def test_a_code_that_did_not_load_gives_no_figure(tmp_path, code, loaded):
    # a stuck bit moves vb by at least one LSB from the code that was asked for
    write_record(tmp_path, gains(), loaded={code: loaded})
    with pytest.raises(PostError, match=f"to code {code},.*did not load"):
        post.function(str(tmp_path))


def test_every_code_loaded_stands(tmp_path):
    write_record(tmp_path, gains())
    assert "gain_db" in post.function(str(tmp_path))


def test_missing_record_fails(tmp_path):
    with pytest.raises(PostError, match="no record"):
        post.function(str(tmp_path))


def test_short_record_fails(tmp_path):
    path = write_record(tmp_path, gains())
    data = np.loadtxt(path, skiprows=1)
    np.savetxt(path, data[data[:, 0] < 80e-6], header=HEADER, comments="")
    with pytest.raises(Exception):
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
