import os
import subprocess
import sys

import klayout.db as db
import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "layout", "check_rules.py")

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


# DRAWING HELPERS
def draw(folder, name, boxes, top="top", extra_top=None):
    """Write boxes, given as (layer, x1, y1, x2, y2) in um, in the order given."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, x1, y1, x2, y2 in boxes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    if extra_top:
        layout.create_cell(extra_top).shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    path = os.path.join(folder, name + ".gds")
    layout.write(path)
    return path


def tie(x, y):
    """Contacted 2 um square substrate tie with its corner at (x, y)."""
    return [(ACTIV, x, y, x + 2, y + 2), (PSD, x - 0.2, y - 0.2, x + 2.2, y + 2.2),
            (CONT, x + 0.92, y + 0.92, x + 1.08, y + 1.08)]


def n_strip(x, y, length=1.0):
    return [(ACTIV, x, y, x + length, y + 2)]


def wide_pair(layer, x, gap, width=0.5, run=2.0):
    """Two lines side by side, gap apart over the given run."""
    return [(layer, x, 0, x + width, run), (layer, x + width + gap, 0, x + 2 * width + gap, run)]


def run(path, *options):
    result = subprocess.run([sys.executable, SCRIPT, path, *options],
                            capture_output=True, text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = value if value in ("none", "inf") else float(value)
    return result, figures


# LU.B
def test_lu_b_strip_30_um_from_only_tie(tmp_path):
    path = draw(tmp_path, "lu_far", tie(0, 0) + n_strip(32, 0))
    result, figures = run(path, "--only", "lu_b")
    assert result.returncode == 1
    assert figures["lu_b_max_distance_um"] == pytest.approx(31.0, abs=0.01)
    assert figures["lu_b_violations"] == 1
    assert "N+ area (32.000, 0.000) to (33.000, 2.000) um reaches 31.000 um" in result.stdout
    assert "FAIL" in result.stdout.splitlines()[-1]


def test_lu_b_strip_within_reach(tmp_path):
    path = draw(tmp_path, "lu_near", tie(0, 0) + n_strip(18, 0))
    result, figures = run(path, "--only", "lu_b")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["lu_b_max_distance_um"] == pytest.approx(17.0, abs=0.01)
    assert figures["lu_b_violations"] == 0
    assert result.stdout.splitlines()[-1].startswith("verdict: PASS")


def test_lu_b_diagonal_distance_is_euclidean(tmp_path):
    # far corner of the area is 11 um right of and 11 um above the tie corner
    path = draw(tmp_path, "lu_diagonal", tie(0, 0) + [(ACTIV, 12, 12, 13, 13)])
    result, figures = run(path, "--only", "lu_b")
    assert figures["lu_b_max_distance_um"] == pytest.approx(11 * 2 ** 0.5, abs=0.01)
    assert result.returncode == 0


@pytest.mark.parametrize("order", ["near_first", "far_first"])
def test_lu_b_reports_worst_strip_in_either_order(tmp_path, order):
    near, far = n_strip(12, 0), n_strip(32, 0)
    strips = near + far if order == "near_first" else far + near
    path = draw(tmp_path, "lu_" + order, tie(0, 0) + strips)
    result, figures = run(path, "--only", "lu_b")
    assert result.returncode == 1
    assert figures["lu_b_max_distance_um"] == pytest.approx(31.0, abs=0.01)
    assert figures["lu_b_violations"] == 1


def test_lu_b_ignores_tie_without_contact(tmp_path):
    bare = [(ACTIV, 20, 0, 22, 2), (PSD, 19.8, -0.2, 22.2, 2.2)]
    path = draw(tmp_path, "lu_bare", tie(0, 0) + bare + n_strip(32, 0))
    result, figures = run(path, "--only", "lu_b")
    assert result.returncode == 1
    assert figures["lu_b_ties"] == 1
    assert figures["lu_b_max_distance_um"] == pytest.approx(31.0, abs=0.01)


def test_lu_b_ignores_n_plus_inside_nwell(tmp_path):
    well = [(NWELL, 30, -2, 36, 4)]
    path = draw(tmp_path, "lu_nwell", tie(0, 0) + n_strip(32, 0) + well + n_strip(10, 0))
    result, figures = run(path, "--only", "lu_b")
    assert result.returncode == 0
    assert figures["lu_b_max_distance_um"] == pytest.approx(9.0, abs=0.01)


def test_lu_b_without_any_tie_fails(tmp_path):
    path = draw(tmp_path, "lu_no_tie", n_strip(0, 0))
    result, figures = run(path, "--only", "lu_b")
    assert result.returncode == 1
    assert figures["lu_b_max_distance_um"] == "inf"
    assert figures["lu_b_violations"] == 1


# WIDE-METAL SPACING
def test_metal1_wide_lines_too_close(tmp_path):
    path = draw(tmp_path, "m1_close", wide_pair(METAL1, 0, 0.2))
    result, figures = run(path, "--only", "metal")
    assert result.returncode == 1
    assert figures["metal1_e_min_space_um"] == pytest.approx(0.2, abs=1e-4)
    assert figures["metal1_e_violations"] == 1
    assert figures["metal1_e_rule_um"] == pytest.approx(0.22)
    assert "M1.e violation on metal1 at (0.600, 1.000) um" in result.stdout


def test_metal1_wide_line_beside_narrow_line(tmp_path):
    boxes = [(METAL1, 0, 0, 0.5, 2), (METAL1, 0.7, 0, 0.95, 2)]
    path = draw(tmp_path, "m1_mixed", boxes)
    result, figures = run(path, "--only", "metal")
    assert result.returncode == 1
    assert figures["metal1_e_min_space_um"] == pytest.approx(0.2, abs=1e-4)
    assert figures["metal1_e_violations"] == 1


def test_metal1_wide_lines_clean(tmp_path):
    path = draw(tmp_path, "m1_clean", wide_pair(METAL1, 0, 0.23))
    result, figures = run(path, "--only", "metal")
    assert result.returncode == 0, result.stdout
    assert figures["metal1_e_min_space_um"] == pytest.approx(0.23, abs=1e-4)
    assert figures["metal1_e_violations"] == 0


def test_metal1_lines_not_wider_than_limit_are_exempt(tmp_path):
    path = draw(tmp_path, "m1_narrow", wide_pair(METAL1, 0, 0.2, width=0.3))
    result, figures = run(path, "--only", "metal")
    assert result.returncode == 0
    assert figures["metal1_e_min_space_um"] == "none"


def test_metal1_run_of_exactly_1_um_is_exempt(tmp_path):
    path = draw(tmp_path, "m1_short", wide_pair(METAL1, 0, 0.2, run=1.0))
    result, figures = run(path, "--only", "metal")
    assert result.returncode == 0
    assert figures["metal1_e_violations"] == 0


@pytest.mark.parametrize("order", ["small_first", "large_first"])
def test_metal1_reports_smaller_space_in_either_order(tmp_path, order):
    small, large = wide_pair(METAL1, 0, 0.21), wide_pair(METAL1, 10, 0.26)
    boxes = small + large if order == "small_first" else large + small
    path = draw(tmp_path, "m1_" + order, boxes)
    result, figures = run(path, "--only", "metal")
    assert result.returncode == 1
    assert figures["metal1_e_min_space_um"] == pytest.approx(0.21, abs=1e-4)
    assert figures["metal1_e_violations"] == 1


def test_metal1_very_wide_lines_need_0_6_um(tmp_path):
    path = draw(tmp_path, "m1_very_wide", wide_pair(METAL1, 0, 0.5, width=12, run=12))
    result, figures = run(path, "--only", "metal")
    assert result.returncode == 1
    assert figures["metal1_e_violations"] == 0
    assert figures["metal1_f_min_space_um"] == pytest.approx(0.5, abs=1e-4)
    assert figures["metal1_f_violations"] == 1


def test_metal1_very_wide_lines_clean(tmp_path):
    path = draw(tmp_path, "m1_very_wide_clean", wide_pair(METAL1, 0, 0.65, width=12, run=12))
    result, figures = run(path, "--only", "metal")
    assert result.returncode == 0
    assert figures["metal1_f_min_space_um"] == pytest.approx(0.65, abs=1e-4)


def test_metal3_uses_its_own_rule(tmp_path):
    # 0.23 um passes on Metal1 but not on Metal3
    path = draw(tmp_path, "m3_close", wide_pair(METAL3, 0, 0.23))
    result, figures = run(path, "--only", "metal")
    assert result.returncode == 1
    assert figures["metal3_e_min_space_um"] == pytest.approx(0.23, abs=1e-4)
    assert figures["metal3_e_rule_um"] == pytest.approx(0.24)
    assert figures["metal3_e_violations"] == 1
    assert figures["metal1_e_min_space_um"] == "none"


def test_metal3_clean(tmp_path):
    path = draw(tmp_path, "m3_clean", wide_pair(METAL3, 0, 0.25))
    result, figures = run(path, "--only", "metal")
    assert result.returncode == 0
    assert figures["metal3_e_violations"] == 0


def test_topmetal2_wide_lines_too_close(tmp_path):
    path = draw(tmp_path, "tm2_close", wide_pair(TOPMETAL2, 0, 4.0, width=6, run=60))
    result, figures = run(path, "--only", "metal")
    assert result.returncode == 1
    assert figures["topmetal2_br_min_space_um"] == pytest.approx(4.0, abs=1e-4)
    assert figures["topmetal2_br_violations"] == 1


def test_topmetal2_clean(tmp_path):
    path = draw(tmp_path, "tm2_clean", wide_pair(TOPMETAL2, 0, 5.5, width=6, run=60))
    result, figures = run(path, "--only", "metal")
    assert result.returncode == 0
    assert figures["topmetal2_br_min_space_um"] == pytest.approx(5.5, abs=1e-4)


def test_topmetal2_inside_inductor_is_exempt(tmp_path):
    boxes = wide_pair(TOPMETAL2, 0, 4.0, width=6, run=60) + [(IND, -5, -5, 25, 65)]
    path = draw(tmp_path, "tm2_ind", boxes)
    result, figures = run(path, "--only", "metal")
    assert result.returncode == 0
    assert figures["topmetal2_br_violations"] == 0


# BOTH RULES
def test_clean_layout_passes_both_rules(tmp_path):
    path = draw(tmp_path, "both", tie(0, 0) + n_strip(5, 0) + wide_pair(METAL1, 0, 0.3))
    result, figures = run(path)
    assert result.returncode == 0
    assert "lu_b_max_distance_um" in figures and "metal1_e_min_space_um" in figures


# BAD INPUT
def test_missing_gds_fails(tmp_path):
    result, figures = run(str(tmp_path / "absent.gds"))
    assert result.returncode == 2 and not figures
    assert "no such GDS file" in result.stderr


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    result, figures = run(str(path))
    assert result.returncode == 2 and not figures
    assert "cannot read" in result.stderr


def test_missing_top_cell_fails(tmp_path):
    path = draw(tmp_path, "named", tie(0, 0) + n_strip(5, 0))
    result, _ = run(path, "--top", "fd_absent")
    assert result.returncode == 2
    assert "fd_absent" in result.stderr


def test_several_top_cells_need_a_choice(tmp_path):
    path = draw(tmp_path, "two_tops", tie(0, 0) + n_strip(5, 0), extra_top="other")
    result, _ = run(path)
    assert result.returncode == 2
    result, _ = run(path, "--top", "top", "--only", "lu_b")
    assert result.returncode == 0


def test_layout_without_n_plus_fails(tmp_path):
    path = draw(tmp_path, "metal_only", wide_pair(METAL1, 0, 0.3))
    result, figures = run(path)
    assert result.returncode == 2 and not figures
    assert "no N+" in result.stderr


def test_layout_without_metal_fails(tmp_path):
    path = draw(tmp_path, "devices_only", tie(0, 0) + n_strip(5, 0))
    result, figures = run(path, "--only", "metal")
    assert result.returncode == 2 and not figures
    assert "no Metal1" in result.stderr
