# ------------------------------------------------------------------------------------------------
# test_model.py: fitting code of the ota model on known answers
# ------------------------------------------------------------------------------------------------
import math
import os

import numpy as np
import pytest

from waitra import bench, model
from waitra.model import FitError

FREQUENCY = np.logspace(5, math.log10(6e6), 37)


def pole_response(frequency, fp):
    s = 2j * np.pi * frequency
    return 1 / (1 + s / (2 * np.pi * fp))


def lead_response(frequency, fp, kl, fl):
    return pole_response(frequency, fp) + kl * (1 - pole_response(frequency, fl))


# ------------------------------------------------------------------------------------------------
# Polynomials
# ------------------------------------------------------------------------------------------------
def test_polynomial_recovers_a_cubic_about_its_centre():
    vb = np.linspace(0.30, 0.62, 12)
    gm = 60e-6 + 120e-6 * (vb - 0.47) - 30e-6 * (vb - 0.47) ** 2 + 50e-6 * (vb - 0.47) ** 3
    found = model.polynomial(vb, gm, 3, 0.47)
    assert found == pytest.approx([60e-6, 120e-6, -30e-6, 50e-6], rel=1e-6)
    assert model.evaluate(found, 0.47, 0.47) == pytest.approx(60e-6, rel=1e-9)
    assert model.evaluate(found, 0.62, 0.47) == pytest.approx(gm[-1], rel=1e-9)


def test_polynomial_centre_matters():
    vb = np.linspace(0.3, 0.6, 8)
    found = model.polynomial(vb, 2 * vb, 1, 0.5)
    assert found == pytest.approx([1.0, 2.0])


@pytest.mark.parametrize("x, y, order", [
    ([0.3, 0.4, 0.5], [1.0, 2.0, 3.0], 3),
    ([0.3, 0.4, 0.5], [1.0, 2.0], 1),
    ([0.3, 0.3, 0.3, 0.3], [1.0, 2.0, 3.0, 4.0], 2),
    ([0.3, 0.4, math.nan, 0.6], [1.0, 2.0, 3.0, 4.0], 1),
    (["a", "b", "c"], [1.0, 2.0, 3.0], 1),
])
def test_polynomial_refuses_bad_input(x, y, order):
    with pytest.raises(FitError):
        model.polynomial(x, y, order, 0.45)


# ------------------------------------------------------------------------------------------------
# gm and a3
# ------------------------------------------------------------------------------------------------
@pytest.mark.parametrize("a3", [0.25, -0.4])
def test_odd_fit_recovers_gm_and_a3(a3):
    voltage = np.linspace(-0.2, 0.2, 41)
    current = 61e-6 * (voltage - a3 * voltage ** 3)
    gm, found = model.odd_fit(voltage, current)
    assert gm == pytest.approx(61e-6, rel=1e-9)
    assert found == pytest.approx(a3, rel=1e-6)


def test_odd_fit_ignores_offset_and_fifth_order_term():
    voltage = np.linspace(-0.2, 0.2, 41)
    current = 50e-6 * (voltage - 0.3 * voltage ** 3 + 2.0 * voltage ** 5) + 1e-9
    gm, a3 = model.odd_fit(voltage, current)
    assert gm == pytest.approx(50e-6, rel=1e-3)
    assert a3 == pytest.approx(0.3, rel=2e-2)


def test_odd_fit_refuses_a_one_sided_sweep_and_a_negative_gm():
    voltage = np.linspace(0.0, 0.2, 21)
    with pytest.raises(FitError):
        model.odd_fit(voltage, 60e-6 * voltage)
    voltage = np.linspace(-0.2, 0.2, 41)
    with pytest.raises(FitError, match="not positive"):
        model.odd_fit(voltage, -60e-6 * voltage)
    with pytest.raises(FitError):
        model.odd_fit(voltage, 60e-6 * voltage[:-1])


def test_hd3_of_a_known_cubic():
    # a3 = 1 /V^2 at 100 mV: third 0.0025 against a fundamental of 1 - 0.0075
    assert model.hd3_dbc(1.0, 0.1) == pytest.approx(20 * math.log10(0.0025 / 0.9925), abs=1e-9)
    assert model.hd3_dbc(0.25, 0.15) < model.hd3_dbc(1.0, 0.15)


# ------------------------------------------------------------------------------------------------
# Excess response
# ------------------------------------------------------------------------------------------------
@pytest.mark.parametrize("fp", [40e6, 80e6, 150e6])
def test_excess_fit_finds_a_single_pole(fp):
    poles, error = model.excess_fit(FREQUENCY, [pole_response(FREQUENCY, fp)])
    assert poles[0] == pytest.approx(fp, rel=1e-3)
    assert error < 1e-3


def test_excess_fit_finds_the_pole_of_each_curve():
    cases = [30e6, 55e6, 90e6, 300e6]
    poles, error = model.excess_fit(FREQUENCY, [pole_response(FREQUENCY, fp) for fp in cases])
    assert poles == pytest.approx(cases, rel=2e-3)
    assert error < 0.01


def test_excess_fit_reports_a_lead_it_cannot_follow():
    # a lead that turns the phase positive at 1.5 MHz is beyond one pole, and the phase error says so
    ratio = lead_response(FREQUENCY, 30e6, 0.6, 12e6)
    at = np.argmin(np.abs(FREQUENCY - 1.5e6))
    assert np.angle(ratio[at]) > 0
    _, error = model.excess_fit(FREQUENCY, [ratio])
    assert error > model.PHASE_TOLERANCE


def test_excess_polynomials_follow_the_curves_between_points():
    vb = np.linspace(0.42, 0.75, 7)
    fp = 80e6 + 60e6 * (vb - 0.57) + 200e6 * (vb - 0.57) ** 2
    ratios = [pole_response(FREQUENCY, pole) for pole in fp]
    poles, error = model.excess_polynomials(vb, FREQUENCY, ratios, 0.57)
    assert poles == pytest.approx([80e6, 60e6, 200e6], rel=1e-2)
    assert error < 0.01
    between = 0.5 * (vb[2] + vb[3])
    expected = pole_response(1.5e6, model.evaluate([80e6, 60e6, 200e6], between, 0.57))
    found = model.excess(1.5e6, model.evaluate(poles, between, 0.57))
    assert np.degrees(np.angle(found / expected)) == pytest.approx(0.0, abs=0.01)


def test_excess_polynomials_need_more_curves_than_coefficients():
    vb = np.array([0.4, 0.5])
    ratios = [pole_response(FREQUENCY, 40e6)] * 2
    with pytest.raises(FitError, match="cannot fix"):
        model.excess_polynomials(vb, FREQUENCY, ratios, 0.45)
    with pytest.raises(FitError, match="against"):
        model.excess_polynomials(np.array([0.4, 0.5, 0.6]), FREQUENCY, ratios, 0.45)


def test_excess_fit_refuses_garbled_input():
    good = pole_response(FREQUENCY, 40e6)
    with pytest.raises(FitError):
        model.excess_fit(FREQUENCY, [good[:-1]])
    with pytest.raises(FitError):
        model.excess_fit(FREQUENCY[::-1], [good])
    with pytest.raises(FitError):
        model.excess_fit(FREQUENCY, [])
    broken = good.copy()
    broken[3] = np.nan
    with pytest.raises(FitError):
        model.excess_fit(FREQUENCY, [broken])


# ------------------------------------------------------------------------------------------------
# Admittance and common-mode balance
# ------------------------------------------------------------------------------------------------
def test_admittance_fit():
    admittance = 20e-9 + 2j * np.pi * FREQUENCY * 72e-15
    g, c = model.admittance_fit(FREQUENCY, admittance)
    assert g == pytest.approx(20e-9, rel=1e-9)
    assert c == pytest.approx(72e-15, rel=1e-9)


@pytest.mark.parametrize("slope", [148e-6, 60e-6])
def test_balance_of_a_line(slope):
    control = np.arange(0.3, 1.5, 0.005)
    cmc0, found = model.balance(control, slope * (control - 0.82))
    assert cmc0 == pytest.approx(0.82, abs=1e-9)
    assert found == pytest.approx(slope, rel=1e-9)


def test_balance_needs_exactly_one_crossing():
    control = np.linspace(0.3, 1.5, 100)
    with pytest.raises(FitError, match="0 times"):
        model.balance(control, 1e-6 + 0 * control)
    with pytest.raises(FitError, match="2 times"):
        model.balance(control, (control - 0.5) * (control - 1.0))


# ------------------------------------------------------------------------------------------------
# Whole fit and card
# ------------------------------------------------------------------------------------------------
def blocks(codes):
    dc_vb = np.linspace(codes[0], codes[-1], 12)
    ac_vb = np.linspace(codes[0], codes[-1], 7)
    poles = 80e6 + 100e6 * (ac_vb - 0.47)
    return model.Blocks(
        codes=codes, dc_vb=dc_vb, gm=60e-6 + 120e-6 * (dc_vb - 0.47), a3=0.25 + 0.4 * (dc_vb - 0.47),
        ac_vb=ac_vb, frequency=FREQUENCY, ratios=[pole_response(FREQUENCY, fp) for fp in poles],
        cout=72e-15 + 130e-15 * (ac_vb - 0.47), go=np.full(7, 20e-9), cin=np.full(7, 3e-15),
        cmc0=0.82, gcm=148e-6, gocm=19e-9, vhold=1.0, icm=18.5e-6, ccmc=230e-15, gib=13.9e-6, cvb=2e-15)


def test_fit_of_synthetic_blocks():
    codes = 0.36 * 1.68 ** (np.arange(32) / 31)
    found = model.fit(blocks(codes))
    vb = codes[16]
    at = found.at(vb)
    assert found.vbref == pytest.approx(vb)
    assert at["gm"] == pytest.approx(60e-6 + 120e-6 * (vb - 0.47), rel=1e-6)
    assert at["a3"] == pytest.approx(0.25 + 0.4 * (vb - 0.47), rel=1e-6)
    assert at["fp"] == pytest.approx(80e6 + 100e6 * (vb - 0.47), rel=2e-3)
    assert at["cout"] == pytest.approx(72e-15 + 130e-15 * (vb - 0.47), rel=1e-6)


def test_fit_refuses_a_kinked_gm():
    codes = 0.36 * 1.68 ** (np.arange(32) / 31)
    data = blocks(codes)
    data.gm[5] *= 1.2
    with pytest.raises(FitError, match="gm polynomial"):
        model.fit(data)


def test_fit_refuses_a_phase_lead():
    codes = 0.36 * 1.68 ** (np.arange(32) / 31)
    data = blocks(codes)
    data.ratios = [lead_response(FREQUENCY, 30e6, 0.6, 12e6) for _ in data.ratios]
    with pytest.raises(FitError, match="excess response misses"):
        model.fit(data)


def test_card_holds_every_parameter():
    codes = 0.36 * 1.68 ** (np.arange(32) / 31)
    found = model.fit(blocks(codes))
    card = found.card()
    assert card.startswith(f".model {model.CARD} {model.MODULE}\n")
    words = dict(word.split("=") for line in card.splitlines()[1:] for word in line[2:].split())
    assert set(words) == set(found.parameters())
    assert float(words["gm0"]) == pytest.approx(found.gm[0], rel=1e-9)
    assert float(words["cmc0"]) == pytest.approx(0.82, rel=1e-9)


# ------------------------------------------------------------------------------------------------
# Netlist of the model filter
# ------------------------------------------------------------------------------------------------
def test_without_cell_drops_the_ota_and_keeps_the_rest(cases):
    text = model.without_cell(model.expanded(os.path.join(cases, "model", "cells.spice")), "ota")
    assert ".subckt ota " not in text
    assert "rkeep" not in text
    assert ".subckt cmfb" in text and "rcm cmc vss 1k" in text
    assert ".subckt dac" in text


def test_without_cell_refuses_an_open_subcircuit(cases):
    with pytest.raises(bench.BenchError, match="no .ends"):
        model.without_cell(model.expanded(os.path.join(cases, "model", "open_ota.spice")), "ota")


def test_without_cell_drops_every_definition(cases):
    # the sign-off netlist holds the extracted ota and, for the tune cell, its schematic
    text = model.without_cell(model.expanded(os.path.join(cases, "model", "two_ota.spice")), "ota")
    assert ".subckt ota" not in text.lower()


def test_without_cell_needs_the_cell(cases):
    with pytest.raises(bench.BenchError, match="no subcircuit named ota"):
        model.without_cell(model.expanded(os.path.join(cases, "model", "cmfb.spice")), "ota")


def test_expanded_reports_a_missing_include(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".include nowhere.spice\n")
    with pytest.raises(bench.BenchError, match="missing"):
        model.expanded(str(path))


# ------------------------------------------------------------------------------------------------
# Compiled model
# ------------------------------------------------------------------------------------------------
MODEL_DECK = """* compiled ota model against its parameters
.model {card} waitra_ota vbref=0.47 gm0=60u gm1=120u a30=0.25 fp0=40meg
+ gcm=150u cmc0=0.8 icm=20u
vvdd  vdd  0    3.3
vvb   vb   0    0.47
vcmc  cmc  0    0.8
vdiff diff 0    dc 0 ac 1
einp  inp  vcm  diff 0 0.5
einn  inn  vcm  diff 0 -0.5
vcm   vcm  0    1.0
vsp   vcm  outp dc 0
vsn   vcm  outn dc 0
nota  inp  inn  outp outn vb cmc ib vdd 0 {card}
rib   ib   0    1meg
.end
"""


def test_compiled_model_gives_gm_sign_and_pole(tmp_path):
    from waitra.ngspice import Session
    osdi = model.compile_model(str(tmp_path))
    with Session(str(tmp_path), log="model.log") as session:
        session.command(f"osdi {osdi}")
        session.load_text(MODEL_DECK.format(card=model.CARD), "model.sp")
        session.alter("vdiff", dc=0.1)
        session.op()
        # current out of outp enters vsp at its minus node, so i(vsp) is negative
        assert float(session.vector("i(vsp)").real[0]) == pytest.approx(-60e-6 * (0.1 - 0.25e-3), rel=1e-6)
        assert float(session.vector("i(vsn)").real[0]) == pytest.approx(60e-6 * (0.1 - 0.25e-3), rel=1e-6)
        session.alter("vdiff", dc=0)
        session.ac(20, 1e5, 1e9)
        frequency = session.vector("frequency").real
        gm = -session.vector("i(vsp)")
        at = np.argmin(np.abs(frequency - 40e6))
        assert abs(gm[0]) == pytest.approx(60e-6, rel=1e-4)
        assert np.degrees(np.angle(gm[at])) == pytest.approx(-np.degrees(np.arctan(frequency[at] / 40e6)), abs=0.01)
        assert abs(frequency[at] / 40e6 - 1) < 0.1
