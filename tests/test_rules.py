import math
import subprocess
import sys
from pathlib import Path

import pytest

# no skip: without the klayout module these tests must fail
import klayout.db as db

import rules

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "rules.py"
LAYERS = {"Activ": (1, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), **rules.METAL}


def draw(path, shapes, tops=("top",)):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = [layout.create_cell(name) for name in tops]
    for layer, (x1, y1, x2, y2) in shapes:
        index = layout.layer(*LAYERS[layer])
        cells[0].shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run(path):
    return subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)


def result(path, name):
    return {result.rule: result for result in rules.measure(str(path))}[name]


def tie(x1, y1, x2, y2):
    middle_x, middle_y = (x1 + x2) / 2, (y1 + y2) / 2
    return [("Activ", (x1, y1, x2, y2)), ("pSD", (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)),
            ("Cont", (middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08))]


# latch-up ties

def test_latchup_within_20_um_passes(tmp_path):
    path = draw(tmp_path / "near.gds", tie(0, 0, 1, 1) + [("Activ", (15, 0, 16, 1))])
    found = result(path, "LU.b")
    assert found.worst_um == pytest.approx(15.0, abs=0.01)
    assert found.violations == 0
    done = run(path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "LU.b: worst 15.00" in done.stdout


def test_latchup_beyond_20_um_fails(tmp_path):
    path = draw(tmp_path / "far.gds", tie(0, 0, 1, 1) + [("Activ", (21, 0, 22, 1))])
    found = result(path, "LU.b")
    assert found.worst_um == pytest.approx(21.0, abs=0.01)
    assert found.violations == 1
    assert run(path).returncode == 1


def test_latchup_measures_the_far_corner(tmp_path):
    # the far corner of the n+ area lies 12 um right of and 16 um above the tie, 20 um away
    path = draw(tmp_path / "corner.gds", tie(0, 0, 1, 1) + [("Activ", (5, 5, 13, 17))])
    assert result(path, "LU.b").worst_um == pytest.approx(20.0, abs=0.01)


@pytest.mark.parametrize("far_side", [-1, 1])
def test_latchup_picks_the_farther_area_in_either_order(tmp_path, far_side):
    far = (17, 0, 18, 1) if far_side > 0 else (-17, 0, -16, 1)
    near = (-13, 0, -12, 1) if far_side > 0 else (12, 0, 13, 1)
    path = draw(tmp_path / "two.gds", tie(0, 0, 1, 1) + [("Activ", near), ("Activ", far)])
    assert result(path, "LU.b").worst_um == pytest.approx(17.0, abs=0.01)


def test_latchup_ignores_n_active_in_a_well_and_needs_a_contacted_tie(tmp_path):
    in_well = draw(tmp_path / "well.gds", tie(0, 0, 1, 1) + [("Activ", (40, 0, 41, 1)), ("NWell", (39, -1, 42, 2))])
    assert result(in_well, "LU.b").violations == 0
    no_contact = [shape for shape in tie(0, 0, 1, 1) if shape[0] != "Cont"] + [("Activ", (5, 0, 6, 1))]
    found = result(draw(tmp_path / "nocont.gds", no_contact), "LU.b")
    assert math.isinf(found.worst_um) and found.violations == 1


# space beside wide metal

def pair(layer, wide_width, gap, run, neighbour_width=0.2, wide_length=None):
    length = max(run, wide_length or run)
    return [(layer, (0, 0, wide_width, length)),
            (layer, (wide_width + gap, 0, wide_width + gap + neighbour_width, run))]


def test_metal1_wide_space_passes(tmp_path):
    found = result(draw(tmp_path / "m1.gds", pair("Metal1", 1.0, 0.23, 5)), "M1.e")
    assert found.worst_um == pytest.approx(0.23, abs=1e-6)
    assert found.violations == 0


def test_metal1_wide_space_fails(tmp_path):
    path = draw(tmp_path / "m1.gds", pair("Metal1", 1.0, 0.21, 5))
    found = result(path, "M1.e")
    assert found.worst_um == pytest.approx(0.21, abs=1e-6)
    assert found.violations >= 1
    assert run(path).returncode == 1


def test_metal1_rule_needs_a_wide_line_and_a_long_run(tmp_path):
    short_run = draw(tmp_path / "short.gds", pair("Metal1", 1.0, 0.2, 0.9, wide_length=5))
    assert result(short_run, "M1.e").violations == 0
    narrow = draw(tmp_path / "narrow.gds", pair("Metal1", 0.3, 0.2, 5))
    assert result(narrow, "M1.e").violations == 0
    assert result(narrow, "M1.e").worst_um is None


@pytest.mark.parametrize("mirror", [False, True])
def test_metal1_picks_the_closer_neighbour_in_either_order(tmp_path, mirror):
    left, right = (0.25, 0.23) if not mirror else (0.23, 0.25)
    shapes = [("Metal1", (0, 0, 1, 5)),
              ("Metal1", (-left - 0.2, 0, -left, 5)),
              ("Metal1", (1 + right, 0, 1 + right + 0.2, 5))]
    found = result(draw(tmp_path / "three.gds", shapes), "M1.e")
    assert found.worst_um == pytest.approx(0.23, abs=1e-6)
    assert found.violations == 0


@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
def test_upper_metal_wide_space(tmp_path, layer):
    good = result(draw(tmp_path / "good.gds", pair(layer, 0.5, 0.25, 5)), "Mn.e")
    assert good.worst_um == pytest.approx(0.25, abs=1e-6) and good.violations == 0
    bad = result(draw(tmp_path / "bad.gds", pair(layer, 0.5, 0.22, 5)), "Mn.e")
    assert bad.worst_um == pytest.approx(0.22, abs=1e-6) and bad.violations >= 1


def test_upper_metal_uses_its_own_width(tmp_path):
    # 0.35 um is wide on Metal1 and not on Metal2
    path = draw(tmp_path / "m2.gds", pair("Metal2", 0.35, 0.22, 5))
    assert result(path, "Mn.e").violations == 0
    assert result(draw(tmp_path / "m1.gds", pair("Metal1", 0.35, 0.21, 5)), "M1.e").violations >= 1


def test_ten_micron_case(tmp_path):
    bad = result(draw(tmp_path / "bad.gds", pair("Metal3", 12, 0.5, 15, neighbour_width=0.5)), "M1.f Mn.f")
    assert bad.worst_um == pytest.approx(0.5, abs=1e-6) and bad.violations >= 1
    good = result(draw(tmp_path / "good.gds", pair("Metal3", 12, 0.65, 15, neighbour_width=0.5)), "M1.f Mn.f")
    assert good.worst_um == pytest.approx(0.65, abs=1e-6) and good.violations == 0
    short = draw(tmp_path / "short.gds", pair("Metal3", 12, 0.5, 8, neighbour_width=0.5, wide_length=20))
    assert result(short, "M1.f Mn.f").violations == 0
    assert result(short, "Mn.e").violations == 0
    assert run(short).returncode == 0


def test_top_metal2_wide_space(tmp_path):
    bad = draw(tmp_path / "bad.gds", pair("TopMetal2", 6, 4.5, 60, neighbour_width=2))
    assert result(bad, "TM2.bR").worst_um == pytest.approx(4.5, abs=1e-6)
    assert result(bad, "TM2.bR").violations >= 1
    assert run(bad).returncode == 1
    good = draw(tmp_path / "good.gds", pair("TopMetal2", 6, 5.2, 60, neighbour_width=2))
    assert result(good, "TM2.bR").violations == 0
    assert run(good).returncode == 0
    short = draw(tmp_path / "short.gds", pair("TopMetal2", 6, 4.5, 45, neighbour_width=2, wide_length=60))
    assert result(short, "TM2.bR").violations == 0


# inputs that must fail

def test_missing_layout_fails(tmp_path):
    done = run(tmp_path / "absent.gds")
    assert done.returncode != 0
    assert "not a readable layout" in done.stderr


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"this is not a stream" * 4)
    assert run(path).returncode != 0
    text = tmp_path / "text.gds"
    text.write_text("LU.b: worst 1 um\n")
    assert run(text).returncode != 0


def test_two_top_cells_fail(tmp_path):
    path = draw(tmp_path / "two.gds", tie(0, 0, 1, 1), tops=("one", "two"))
    done = run(path)
    assert done.returncode != 0
    assert "2 top cells" in done.stderr
