# ------------------------------------------------------------------------------------------------
# test_rules.py: latch-up and wide-metal rules on small drawn layouts
# ------------------------------------------------------------------------------------------------
import subprocess
import sys

import klayout.db as db
import pytest

from waitra import rules

DBU = 0.001


def draw(path, shapes):
    """A GDS with one top cell holding rectangles (layer pair, x0, y0, x1, y1 in um)."""
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("top")
    for pair, x0, y0, x1, y1 in shapes:
        index = layout.layer(*pair)
        top.shapes(index).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return str(path)


def finding(path, rule):
    return {item.rule: item for item in rules.check(path)}[rule]


def tie(x, y, size=1.0):
    """A substrate tie: p+ active in the p-well."""
    return [(rules.ACTIV, x, y, x + size, y + size), (rules.PSD, x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2)]


def nplus(x, y, width=2.0, height=1.0):
    return [(rules.ACTIV, x, y, x + width, y + height)]


# ------------------------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------------------------
@pytest.mark.parametrize("gap, count", [(18.9, 0), (19.9, 0), (20.1, 1), (25.0, 1)])
def test_latchup_reach(tmp_path, gap, count):
    # the far end of the N+ area lies gap um from the tie's edge
    shapes = tie(0, 0) + nplus(1.0 + gap - 2.0, 0)
    assert finding(draw(tmp_path / "lu.gds", shapes), "LU.b").count == count


def test_latchup_on_a_diagonal(tmp_path):
    # the corner of the N+ area is 14.85 um away in x and in y, 21 um on the diagonal
    far = tie(0, 0) + nplus(15.85, 15.85, 1.0, 1.0)
    near = tie(0, 0) + nplus(13.0, 13.0, 1.0, 1.0)
    assert finding(draw(tmp_path / "far.gds", far), "LU.b").count == 1
    assert finding(draw(tmp_path / "near.gds", near), "LU.b").count == 0


def test_latchup_ignores_n_plus_in_a_well_and_p_plus(tmp_path):
    shapes = tie(0, 0) + nplus(60, 0) + [(rules.NWELL, 58, -2, 64, 3)]
    shapes += [(rules.ACTIV, 80, 0, 82, 1), (rules.PSD, 79.8, -0.2, 82.2, 1.2)]
    assert finding(draw(tmp_path / "well.gds", shapes), "LU.b").count == 0


def test_latchup_without_any_tie(tmp_path):
    assert finding(draw(tmp_path / "bare.gds", nplus(0, 0)), "LU.b").count == 1


def test_latchup_tie_in_a_well_does_not_count(tmp_path):
    shapes = tie(0, 0) + [(rules.NWELL, -1, -1, 2, 2)] + nplus(5, 0)
    assert finding(draw(tmp_path / "welltie.gds", shapes), "LU.b").count == 1


def test_latchup_long_area_judged_in_parts(tmp_path):
    # one N+ strip from 5 um to 40 um: its far part is out of reach though its near end is close
    shapes = tie(0, 0) + nplus(5, 0, 35.0, 1.0)
    assert finding(draw(tmp_path / "strip.gds", shapes), "LU.b").count == 1


# ------------------------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------------------------
def pair(layer, width, space, run, other_width=0.2):
    """A line of the given width and a thin neighbour with a parallel run of run um."""
    pair_ = rules.METALS[layer]
    return [(pair_, 0, 0, 20.0, width), (pair_, 0, width + space, run, width + space + other_width)]


@pytest.mark.parametrize("layer, rule, width, space, run, count", [
    ("Metal1", "M1.e", 0.31, 0.21, 2.0, 1),
    ("Metal1", "M1.e", 0.31, 0.23, 2.0, 0),
    ("Metal1", "M1.e", 0.30, 0.20, 2.0, 0),      # not wider than 0.3 um
    ("Metal1", "M1.e", 0.31, 0.21, 0.9, 0),      # run of 1 um or less
    ("Metal1", "M1.e", 0.31, 0.21, 1.1, 1),
    ("Metal3", "Metal3.e", 0.40, 0.23, 2.0, 1),
    ("Metal3", "Metal3.e", 0.40, 0.25, 2.0, 0),
    ("Metal5", "Metal5.e", 0.39, 0.22, 2.0, 0),  # not wider than 0.39 um
    ("Metal2", "Metal2.f", 10.5, 0.55, 12.0, 1),
    ("Metal2", "Metal2.f", 10.5, 0.65, 12.0, 0),
    ("Metal2", "Metal2.f", 10.5, 0.55, 9.0, 0),
    ("Metal1", "M1.f", 10.5, 0.55, 12.0, 1),
])
def test_wide_metal_spacing(tmp_path, layer, rule, width, space, run, count):
    path = draw(tmp_path / "metal.gds", pair(layer, width, space, run))
    assert finding(path, rule).count == count


@pytest.mark.parametrize("width, space, run, count", [
    (5.5, 4.5, 60.0, 1), (5.5, 5.5, 60.0, 0), (5.0, 4.5, 60.0, 0), (5.5, 4.5, 40.0, 0)])
def test_top_metal_spacing(tmp_path, width, space, run, count):
    shapes = [(rules.METALS["TopMetal2"], 0, 0, 80.0, width),
              (rules.METALS["TopMetal2"], 0, width + space, run, width + space + 3.0)]
    assert finding(draw(tmp_path / "top.gds", shapes), "TM2.bR").count == count


def test_spacing_in_a_notch_of_one_shape(tmp_path):
    # a wide line and a thin arm of the same polygon, 0.2 um apart over 3 um
    metal = rules.METALS["Metal1"]
    shapes = [(metal, 0, 0, 10.0, 0.5), (metal, 0, 0, 0.3, 1.0), (metal, 0, 0.7, 3.0, 0.9)]
    assert finding(draw(tmp_path / "notch.gds", shapes), "M1.e").count == 1


def test_other_layers_are_not_mixed(tmp_path):
    shapes = [(rules.METALS["Metal1"], 0, 0, 20.0, 0.5), (rules.METALS["Metal2"], 0, 0.6, 20.0, 0.8)]
    findings = rules.check(draw(tmp_path / "mixed.gds", shapes))
    assert all(item.count == 0 for item in findings if item.rule != "LU.b")


# ------------------------------------------------------------------------------------------------
# Inputs that cannot be judged
# ------------------------------------------------------------------------------------------------
def test_missing_gds_fails(tmp_path):
    with pytest.raises(rules.LayoutError):
        rules.check(str(tmp_path / "absent.gds"))


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a layout")
    with pytest.raises(rules.LayoutError):
        rules.check(str(path))


def test_two_top_cells_fail(tmp_path):
    layout = db.Layout()
    layout.create_cell("one")
    layout.create_cell("two")
    path = str(tmp_path / "two.gds")
    layout.write(path)
    with pytest.raises(rules.LayoutError, match="top cells"):
        rules.check(path)


def test_command_exit_codes(tmp_path):
    clean = draw(tmp_path / "clean.gds", tie(0, 0) + nplus(3, 0))
    dirty = draw(tmp_path / "dirty.gds", tie(0, 0) + nplus(30, 0))
    run = lambda *paths: subprocess.run([sys.executable, "-m", "waitra.rules", *paths],
                                        capture_output=True, text=True)
    done = run(clean)
    assert done.returncode == 0 and done.stdout.strip().endswith("rules: pass")
    done = run(dirty)
    assert done.returncode == 1 and "LU.b       1 violations" in done.stdout
    done = run(clean, str(tmp_path / "absent.gds"))
    assert done.returncode == 1 and "no GDS" in done.stderr
