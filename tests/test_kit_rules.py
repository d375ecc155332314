# ============================================================================
# test_kit_rules.py  tie distance and wide-metal spacing measurements
# ============================================================================
import io
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import kit_rules  # noqa: E402

ACTIV, CONT, PSD = (1, 0), (6, 0), (14, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "TopMetal2": (134, 0)}


# ----------------------------------------------------------------------------
# layouts written for each case
# ----------------------------------------------------------------------------
def write(path, boxes):
    """boxes: [((layer, datatype), x1, y1, x2, y2)] in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, *corners in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*corners))
    layout.write(str(path))
    return path


def tie(x, y):
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2), (CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def n_plus(x1, x2):
    return [(ACTIV, x1, 0, x2, 1)]


def pair(metal, width, space, run, other_width=0.2):
    """A wide line and a narrow neighbour beside it over the run."""
    return [(METAL[metal], 0, 0, run, width), (METAL[metal], 0, width + space, run, width + space + other_width)]


def report(path):
    out = io.StringIO()
    violations = kit_rules.check(path, out=out)
    return violations, out.getvalue()


def line_of(text, rule):
    return next(line for line in text.splitlines() if line.startswith(rule + " "))


def farthest(text):
    return float(line_of(text, "LU.b").split("from a tie ")[1].split()[0])


def run_script(*args):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "kit_rules.py"), *map(str, args)], capture_output=True, text=True)


# ----------------------------------------------------------------------------
# a clean layout
# ----------------------------------------------------------------------------
def test_clean_layout_passes(tmp_path):
    boxes = tie(0, 0) + n_plus(1.5, 20.5)
    boxes += [(METAL["Metal1"], 0, 10, 5, 10.5), (METAL["Metal1"], 0, 10.73, 5, 10.93)]
    boxes += [(METAL["Metal2"], 0, 20, 5, 20.5), (METAL["Metal2"], 0, 20.75, 5, 20.95)]
    boxes += [(METAL["Metal3"], 0, 30, 12, 42), (METAL["Metal3"], 0, 42.61, 12, 42.81)]
    boxes += [(METAL["TopMetal2"], 0, 60, 60, 66), (METAL["TopMetal2"], 0, 71.1, 60, 73)]
    path = write(tmp_path / "clean.gds", boxes)
    violations, text = report(path)
    assert violations == 0, text
    assert farthest(text) == pytest.approx(19.5, abs=0.05)
    assert "least space 0.230 um" in line_of(text, "M1.e")
    assert "least space 0.250 um" in line_of(text, "M2.e")
    assert "least space 0.610 um" in line_of(text, "M3.f")
    assert "least space 5.100 um" in line_of(text, "TM2.c")
    assert run_script(path).returncode == 0


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------
def test_n_plus_out_of_reach_fails(tmp_path):
    path = write(tmp_path / "far.gds", tie(0, 0) + n_plus(1.5, 30))
    violations, text = report(path)
    assert violations == 1
    assert "FAIL" in line_of(text, "LU.b")
    assert farthest(text) == pytest.approx(29.0, abs=0.05)
    assert run_script(path).returncode == 1


def test_uncontacted_tie_is_no_tie(tmp_path):
    boxes = [box for box in tie(0, 0) if box[0] != CONT] + n_plus(1.5, 5)
    violations, text = report(write(tmp_path / "bare.gds", boxes))
    assert violations == 1
    assert "substrate ties 0" in line_of(text, "LU.b")


def test_nearest_tie_counts_in_either_order(tmp_path):
    for name, ties in (("near_first", tie(0, 0) + tie(60, 0)), ("far_first", tie(60, 0) + tie(0, 0))):
        violations, text = report(write(tmp_path / f"{name}.gds", ties + n_plus(1.5, 12)))
        assert violations == 0
        assert farthest(text) == pytest.approx(11.0, abs=0.05)


# ----------------------------------------------------------------------------
# wide-metal spacing
# ----------------------------------------------------------------------------
def test_metal1_wide_line_too_close_fails(tmp_path):
    violations, text = report(write(tmp_path / "m1.gds", pair("Metal1", 0.5, 0.2, 2.0)))
    assert violations == 1
    assert "FAIL" in line_of(text, "M1.e")
    assert "least space 0.200 um" in line_of(text, "M1.e")


def test_metal1_short_run_and_narrow_line_pass(tmp_path):
    assert report(write(tmp_path / "short.gds", pair("Metal1", 0.5, 0.2, 0.9)))[0] == 0
    assert report(write(tmp_path / "narrow.gds", pair("Metal1", 0.3, 0.2, 2.0)))[0] == 0


def test_metal3_wide_line_too_close_fails(tmp_path):
    violations, text = report(write(tmp_path / "m3.gds", pair("Metal3", 0.5, 0.23, 2.0)))
    assert violations == 1
    assert "FAIL" in line_of(text, "M3.e")
    assert "pass" in line_of(text, "M1.e")


def test_metal4_wide_plate_needs_long_run_space(tmp_path):
    violations, text = report(write(tmp_path / "m4.gds", pair("Metal4", 12.0, 0.5, 12.0)))
    assert violations == 1
    assert "pass" in line_of(text, "M4.e")
    assert "FAIL" in line_of(text, "M4.f")


def test_top_metal2_fails_only_over_a_long_run(tmp_path):
    violations, text = report(write(tmp_path / "tm2.gds", pair("TopMetal2", 6.0, 4.5, 60.0, 2.0)))
    assert violations == 1
    assert "FAIL" in line_of(text, "TM2.c")
    assert report(write(tmp_path / "tm2_short.gds", pair("TopMetal2", 6.0, 4.5, 40.0, 2.0)))[0] == 0


def test_least_space_in_either_order(tmp_path):
    wide = [(METAL["Metal2"], 0, 0, 5, 0.5)]
    below = (METAL["Metal2"], 0, -0.5, 5, -0.3)
    above = (METAL["Metal2"], 0, 0.8, 5, 1.0)
    for name, boxes in (("below_first", wide + [below, above]), ("above_first", wide + [above, below])):
        violations, text = report(write(tmp_path / f"{name}.gds", boxes))
        assert violations == 0
        assert "least space 0.300 um" in line_of(text, "M2.e")


# ----------------------------------------------------------------------------
# unreadable input
# ----------------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "not a readable layout" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    assert run_script(path).returncode == 2
