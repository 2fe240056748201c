# ------------------------------------------------------------------------------------------------
# test_stimulus.py: trim register loads and mode changes of the function deck
# ------------------------------------------------------------------------------------------------
import re

import numpy as np
import pytest

from waitra import post, stimulus
from waitra.table import CENTRE

VDDD = 1.2


def volts(word):
    if word == "0":
        return 0.0
    share = re.fullmatch(r"\{vddd(?:\*([0-9.]+))?\}", word)
    assert share, word
    return VDDD * float(share[1] or 1)


def sources(text):
    """Each card of register_sources as (times, levels) at vddd = VDDD."""
    found = {}
    for name, body in re.findall(r"^(v\w+) \w+ 0 pwl\((.*?)\)", text, re.M | re.S):
        words = re.sub(r"\n\+", " ", body).split()
        found[name] = (np.array([float(word) for word in words[0::2]]), np.array([volts(word) for word in words[1::2]]))
    return found


def level(card, time):
    return float(np.interp(time, *card))


def test_loads_follow_the_function_windows():
    windows = post.FUNCTION_WINDOWS
    assert windows[0][0] == CENTRE
    expected = [(stop, code) for (_, _, stop), (code, _, _) in zip(windows, windows[1:])]
    assert [code for _, code in stimulus.LOADS] == [code for _, code in expected]
    assert [start for start, _ in stimulus.LOADS] == pytest.approx([stop for stop, _ in expected])


def test_each_edge_is_cut_into_even_pieces():
    points = stimulus.ramp(40e-6, True)
    assert len(points) == stimulus.EDGE_PIECES + 1
    assert np.diff([time for time, _ in points]) == pytest.approx(stimulus.EDGE / stimulus.EDGE_PIECES)
    assert points[0][1] == "0" and points[-1][1] == "{vddd}" and points[10][1] == "{vddd*0.5000}"
    assert stimulus.ramp(0, False)[0][1] == "{vddd}" and stimulus.ramp(0, False)[-1][1] == "0"


def test_a_held_level_adds_no_edge():
    points = stimulus.logic_points([(1e-6, 1), (2e-6, 1), (3e-6, 0)])
    assert len(points) == 2 * (stimulus.EDGE_PIECES + 1) + 1
    with pytest.raises(ValueError):
        stimulus.logic_points([(1e-6, 1), (1.002e-6, 0)])


def test_register_sources_load_each_code():
    found = sources(stimulus.register_sources())
    assert set(found) == {"vrst", "vclk", "vload"} | {f"vr{bit}" for bit in range(5)}
    assert level(found["vrst"], 11.9e-6) == 0 and level(found["vrst"], 12.1e-6) == pytest.approx(VDDD)
    for start, code in stimulus.LOADS:
        ahead = start - 10e-9
        held = sum(int(level(found[f"vr{bit}"], ahead) > VDDD / 2) << bit for bit in range(5))
        assert held == code
        assert level(found["vload"], ahead) == pytest.approx(VDDD)
        assert level(found["vload"], start + 0.6 * stimulus.CLOCK_PERIOD) == 0
        times = start + np.arange(-10e-9, stimulus.CLOCK_EDGES * stimulus.CLOCK_PERIOD, 1e-9)
        clock = np.array([level(found["vclk"], time) for time in times]) > VDDD / 2
        assert np.count_nonzero(np.diff(clock.astype(int)) == 1) == stimulus.CLOCK_EDGES
        assert not clock[0] and not clock[-1]


def test_register_sources_refuse_a_code_wider_than_the_register():
    with pytest.raises(ValueError):
        stimulus.register_sources(loads=((40e-6, 32),))


def test_mode_source_rises_with_the_supply_and_changes_at_the_held_code():
    found = sources(stimulus.mode_source())
    assert set(found) == {"vtrack"}
    card = found["vtrack"]
    assert level(card, 0.0) == 0 and level(card, stimulus.SUPPLY_RAMP / 2) == pytest.approx(VDDD / 2)
    assert level(card, stimulus.SUPPLY_RAMP) == pytest.approx(VDDD)
    (low, first), (high, second) = stimulus.MODE_CHANGES
    assert (first, second) == (0, 1)
    assert stimulus.LOADS[-1][0] < low < high < stimulus.FUNCTION_STOP
    assert level(card, low - 1e-9) == pytest.approx(VDDD) and level(card, low + stimulus.EDGE) == 0
    assert level(card, high - 1e-9) == 0 and level(card, high + stimulus.EDGE) == pytest.approx(VDDD)
    edge = card[0][(card[0] >= low) & (card[0] <= low + stimulus.EDGE)]
    assert np.diff(edge) == pytest.approx(stimulus.EDGE / stimulus.EDGE_PIECES)


def test_generated_file_is_current():
    with open(f"{post.__file__.rsplit('/', 2)[0]}/benches/stimulus/trim_loads.sp") as handle:
        text = handle.read()
    assert text.split("\n", 3)[3] == stimulus.function_sources()
