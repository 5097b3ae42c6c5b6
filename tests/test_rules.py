"""Tests of the layout rule script on small drawn cases."""

import math
import os
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from progress import report  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
RING = ROOT / "tests" / "cases" / "lu_ring.py"

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
IND = (27, 0)
METAL1 = (8, 0)
METAL3 = (30, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


def draw(path, boxes, cell="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, (left, bottom, right, upper) in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, upper))
    layout.write(str(path))
    return path


def tie(left, bottom, right, upper):
    return [(ACTIV, (left, bottom, right, upper)),
            (PSD, (left - 0.2, bottom - 0.2, right + 0.2, upper + 0.2))]


def run(path, *extra):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *extra],
                            capture_output=True, text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = value
    return result, figures


@pytest.fixture
def check(pytestconfig, tmp_path):
    def checked(name, boxes, expected, *extra):
        path = draw(tmp_path / f"{name}.gds", boxes)
        result, figures = run(path, *extra)
        summary = [line for line in result.stdout.splitlines() if line.startswith("summary")]
        report(pytestconfig, f"  {name}: exit {result.returncode} {' '.join(summary)}")
        assert result.returncode == expected, result.stdout + result.stderr
        return result.stdout, figures
    return checked


def number(text):
    return float(text.split()[0])


def abscissa(text):
    return float(text.strip("()").split(",")[0])


# LU.b

@pytest.mark.parametrize("corner, expected, exit_code", [
    (1.0 + 19.9 / math.sqrt(2), 19.9, 0),
    (1.0 + 20.1 / math.sqrt(2), 20.1, 1),
])
def test_latchup_diagonal(check, corner, expected, exit_code):
    corner = round(corner, 3)
    boxes = tie(0, 0, 1, 1) + [(ACTIV, (3, 3, corner, corner))]
    output, figures = check(f"lu_diagonal_{expected}", boxes, exit_code)
    assert number(figures["lu_b_worst_um"]) == pytest.approx((corner - 1) * math.sqrt(2), abs=0.002)
    assert number(figures["lu_b_worst_um"]) == pytest.approx(expected, abs=0.003)
    assert figures["lu_b_worst_at_um"] == f"({corner:.3f}, {corner:.3f})"
    assert ("LU.b violated" in output) == (exit_code == 1)


@pytest.mark.parametrize("far_end, exit_code", [(20.9, 0), (21.1, 1)])
def test_latchup_farthest_point_not_nearest_edge(check, far_end, exit_code):
    # The near end of the strip is 4 um from the tie, its far end about 20 um
    boxes = tie(0, 0, 1, 1) + [(ACTIV, (5, 0, far_end, 1))]
    _, figures = check(f"lu_strip_{far_end}", boxes, exit_code)
    assert number(figures["lu_b_worst_um"]) == pytest.approx(far_end - 1, abs=0.002)


@pytest.mark.parametrize("far_first", [False, True])
@pytest.mark.parametrize("far_left", [False, True])
def test_latchup_picks_worst_area(check, far_first, far_left):
    near = (ACTIV, (3, 0, 13, 1))
    far = (ACTIV, (-18, 0, -3, 1))
    if far_left is False:
        near = (ACTIV, (-12, 0, -2, 1))
        far = (ACTIV, (5, 0, 18, 1))
    areas = [far, near] if far_first else [near, far]
    boxes = tie(-1, 0, 1, 1) + areas
    _, figures = check(f"lu_two_areas_{far_first}_{far_left}", boxes, 0)
    assert number(figures["lu_b_worst_um"]) == pytest.approx(17.0, abs=0.002)
    assert figures["lu_b_nplus_areas"] == "2"
    assert abscissa(figures["lu_b_worst_at_um"]) == pytest.approx(-18.0 if far_left else 18.0, abs=0.002)


def test_latchup_reports_each_area_over_limit(check):
    boxes = tie(-1, 0, 1, 1) + [(ACTIV, (5, 0, 25, 1)), (ACTIV, (-30, 0, -5, 1)),
                                (ACTIV, (-10, 5, 10, 6))]
    output, figures = check("lu_two_over", boxes, 1)
    assert figures["lu_b_violations"] == "2"
    assert output.count("LU.b violated") == 2
    assert "at 24.000 um from a substrate tie" in output
    assert "at 29.000 um from a substrate tie" in output
    assert number(figures["lu_b_worst_um"]) == pytest.approx(29.0, abs=0.002)


def test_latchup_without_tie(check):
    output, figures = check("lu_no_tie", [(ACTIV, (0, 0, 2, 1))], 1)
    assert figures["lu_b_worst_um"].startswith("inf")
    assert "LU.b violated" in output


def test_latchup_ignores_pplus_in_nwell(check):
    # The P+ beside the N+ sits in an n-well, so only the far tie counts
    boxes = tie(0, 0, 1, 1) + [(ACTIV, (22, 0, 24, 1)), (NWELL, (25, -2, 30, 3))]
    boxes += [(ACTIV, (26, 0, 28, 1)), (PSD, (25.8, -0.2, 28.2, 1.2))]
    _, figures = check("lu_pplus_in_nwell", boxes, 1)
    assert figures["lu_b_tie_areas"] == "1"
    assert number(figures["lu_b_worst_um"]) == pytest.approx(23.0, abs=0.002)


def test_latchup_ignores_nplus_in_nwell_and_blocked(check):
    boxes = tie(0, 0, 1, 1) + [(ACTIV, (2, 0, 4, 1))]
    boxes += [(NWELL, (40, -2, 50, 3)), (ACTIV, (42, 0, 48, 1))]
    boxes += [(ACTIV, (60, 0, 62, 1)), (NSD_BLOCK, (59, -1, 63, 2))]
    _, figures = check("lu_nwell_and_block", boxes, 0)
    assert figures["lu_b_nplus_areas"] == "1"
    assert number(figures["lu_b_worst_um"]) == pytest.approx(3.0, abs=0.002)


@pytest.mark.parametrize("opening, worst, exit_code", [(42, 21.0, 1), (38, 19.0, 0)])
def test_latchup_on_kit_pcells(pytestconfig, tmp_path, opening, worst, exit_code):
    # The long nmosHV crosses the middle of the ring, so its worst point is half the opening
    path = tmp_path / f"lu_ring_{opening}.gds"
    # The kit's PCell library writes fixed names in the temporary folder: keep them private
    private = tmp_path / "tmp"
    private.mkdir()
    environment = dict(os.environ, TMPDIR=str(private),
                       KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
    report(pytestconfig, f"  drawing lu_ring with a {opening} um opening in klayout")
    drawn = subprocess.run(
        ["klayout", "-zz", "-r", str(RING), "-rd", f"opening_width={opening}",
         "-rd", f"out={path}"], env=environment, capture_output=True, text=True, timeout=300)
    assert drawn.returncode == 0 and path.is_file(), drawn.stdout + drawn.stderr

    result, figures = run(path)
    report(pytestconfig, f"  lu_ring_{opening}: exit {result.returncode} "
                         f"lu_b_worst_um = {figures.get('lu_b_worst_um')}")
    assert result.returncode == exit_code, result.stdout + result.stderr
    assert figures["lu_b_nplus_areas"] == "2"
    assert figures["lu_b_tie_areas"] == "1"
    assert number(figures["lu_b_worst_um"]) == pytest.approx(worst, abs=0.002)
    assert abscissa(figures["lu_b_worst_at_um"]) == pytest.approx(opening / 2, abs=0.002)
    assert figures["rules_failed"] == str(exit_code)


# Wide-metal spacing

# The second line is narrow, or wide like the first, so that the two face each other
@pytest.mark.parametrize("second, space, exit_code", [
    (0.2, 0.23, 0), (0.2, 0.21, 1), (0.4, 0.25, 0), (0.4, 0.21, 1)])
def test_metal1_wide_space(check, second, space, exit_code):
    boxes = [(METAL1, (0, 0, 0.4, 2)), (METAL1, (0.4 + space, 0, 0.4 + second + space, 2))]
    output, figures = check(f"m1_e_{second}_{space}", boxes, exit_code)
    assert figures["m1_e_wide_lines"] == ("2" if second > 0.39 else "1")
    assert figures["m1_e_violations"] == str(exit_code)
    assert number(figures["m1_e_smallest_space_um"]) == pytest.approx(space, abs=0.0005)
    if exit_code:
        assert "M1.e violated: Metal1 space 0.210 um" in output


@pytest.mark.parametrize("run, exit_code", [(1.0, 0), (1.1, 1)])
def test_metal1_parallel_run(check, run, exit_code):
    boxes = [(METAL1, (0, 0, 0.4, 3)), (METAL1, (0.6, 1, 0.8, 1 + run))]
    _, figures = check(f"m1_e_run_{run}", boxes, exit_code)
    assert figures["m1_e_violations"] == str(exit_code)


@pytest.mark.parametrize("width", [0.3, 0.2])
def test_metal1_narrow_line_is_exempt(check, width):
    boxes = [(METAL1, (0, 0, width, 5)), (METAL1, (width + 0.19, 0, 2 * width + 0.19, 5))]
    _, figures = check(f"m1_narrow_{width}", boxes, 0)
    assert figures["m1_e_wide_lines"] == "0"
    assert figures["m1_e_smallest_space_um"].startswith("none")


@pytest.mark.parametrize("wide_first", [False, True])
@pytest.mark.parametrize("close_left", [False, True])
def test_metal1_smallest_space_in_both_orders(check, wide_first, close_left):
    close = (METAL1, (-0.41, 0, -0.21, 2))
    far = (METAL1, (0.7, 0, 0.9, 2))
    if not close_left:
        close = (METAL1, (0.61, 0, 0.81, 2))
        far = (METAL1, (-0.5, 0, -0.3, 2))
    lines = [(METAL1, (0, 0, 0.4, 2)), close, far]
    boxes = lines if wide_first else lines[::-1]
    output, figures = check(f"m1_two_spaces_{wide_first}_{close_left}", boxes, 1)
    assert figures["m1_e_violations"] == "1"
    assert number(figures["m1_e_smallest_space_um"]) == pytest.approx(0.21, abs=0.0005)
    assert ("at (-0.105, 1.000)" in output) == close_left


@pytest.mark.parametrize("space, run, exit_code", [
    (0.65, 12, 0), (0.55, 12, 1), (0.55, 9, 0)])
def test_metal1_very_wide_space(check, space, run, exit_code):
    boxes = [(METAL1, (0, 0, 12, 12)), (METAL1, (12 + space, 0, 12.5 + space, run))]
    _, figures = check(f"m1_f_{space}_{run}", boxes, exit_code)
    assert figures["m1_f_wide_lines"] == "1"
    assert figures["m1_f_violations"] == str(exit_code)
    assert figures["m1_e_violations"] == "0"
    if run > 10:
        assert number(figures["m1_f_smallest_space_um"]) == pytest.approx(space, abs=0.0005)
    else:
        assert figures["m1_f_smallest_space_um"] == "none within 1.200 um"


@pytest.mark.parametrize("space, exit_code", [(0.27, 1), (0.65, 0)])
@pytest.mark.parametrize("lower_first", [False, True])
def test_metal5_two_wide_plates(check, space, exit_code, lower_first):
    # Two plates wider than 10 um, facing each other over a 20 um run: the separation
    # of the metal from its own wide part sees neither, as each plate's edge shields it
    plates = [(METAL5, (0, 0, 30, 20)), (METAL5, (5, 20 + space, 40, 40))]
    boxes = plates if lower_first else plates[::-1]
    output, figures = check(f"m5_f_plates_{space}_{lower_first}", boxes, exit_code)
    assert figures["m5_f_wide_lines"] == "2"
    assert figures["m5_f_violations"] == str(exit_code)
    assert number(figures["m5_f_smallest_space_um"]) == pytest.approx(space, abs=0.0005)
    if exit_code:
        assert output.count("M5.f violated") == 1
        assert f"space {space:.3f} um < 0.6 um" in output
        assert f"at (17.500, {20 + space / 2:.3f})" in output


@pytest.mark.parametrize("shift, space, exit_code", [(0.4, 0.283, 1), (1.0, 0.707, 0)])
def test_metal5_two_slanted_plates(pytestconfig, tmp_path, shift, space, exit_code):
    # Two parallelograms about 14 um wide, facing each other along 45-degree edges about
    # 28 um long; the space across them is the shift along x over the square root of 2
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for left in (0.0, 20.0 + shift):
        corners = [(left, 0), (left + 20, 0), (left + 40, 20), (left + 20, 20)]
        top.shapes(layout.layer(*METAL5)).insert(db.DPolygon([db.DPoint(*c) for c in corners]))
    path = tmp_path / f"m5_f_slanted_{shift}.gds"
    layout.write(str(path))
    result, figures = run(path)
    report(pytestconfig, f"  m5_f_slanted_{shift}: exit {result.returncode}")
    assert result.returncode == exit_code, result.stdout + result.stderr
    assert figures["m5_f_wide_lines"] == "2"
    assert figures["m5_f_violations"] == str(exit_code)
    assert number(figures["m5_f_smallest_space_um"]) == pytest.approx(space, abs=0.0015)


@pytest.mark.parametrize("notch, exit_code", [(0.4, 1), (0.7, 0)])
def test_metal5_notch_between_wide_arms(check, notch, exit_code):
    # One polygon: two 12 um arms joined at the bottom, the notch between them 15 um deep
    boxes = [(METAL5, (0, 0, 24 + notch, 5)), (METAL5, (0, 5, 12, 20)),
             (METAL5, (12 + notch, 5, 24 + notch, 20))]
    _, figures = check(f"m5_f_notch_{notch}", boxes, exit_code)
    assert figures["m5_f_violations"] == str(exit_code)


@pytest.mark.parametrize("start, exit_code", [(14, 0), (0, 1)])
def test_metal5_run_counts_only_along_the_wide_part(check, start, exit_code):
    # A 12 um plate with a 0.5 um tail along its top edge out to 30 um, and a line 0.4 um
    # above that edge: only the run beside the plate itself counts towards M5.f
    boxes = [(METAL5, (0, 0, 12, 12)), (METAL5, (12, 11.5, 30, 12)),
             (METAL5, (start, 12.4, 30, 12.9))]
    _, figures = check(f"m5_f_tail_{start}", boxes, exit_code)
    assert figures["m5_f_wide_lines"] == "1"
    assert figures["m5_f_violations"] == str(exit_code)
    assert figures["m5_e_violations"] == "0"


@pytest.mark.parametrize("width, space, exit_code", [
    (0.4, 0.25, 0), (0.4, 0.23, 1), (0.39, 0.23, 0)])
def test_metal3_wide_space(check, width, space, exit_code):
    boxes = [(METAL3, (0, 0, width, 2)), (METAL3, (width + space, 0, width + space + 0.2, 2))]
    output, figures = check(f"m3_e_{width}_{space}", boxes, exit_code)
    assert figures["m3_e_violations"] == str(exit_code)
    assert figures["m1_e_wide_lines"] == "0"
    if exit_code:
        assert "M3.e violated: Metal3" in output


@pytest.mark.parametrize("space, run, indicator, exit_code", [
    (5.5, 60, False, 0), (4.5, 60, False, 1), (4.5, 40, False, 0), (4.5, 60, True, 0)])
def test_topmetal2_wide_space(check, space, run, indicator, exit_code):
    boxes = [(TOPMETAL2, (0, 0, 6, 60)), (TOPMETAL2, (6 + space, 0, 8 + space, run))]
    if indicator:
        boxes.append((IND, (-1, -1, 9 + space, 61)))
    _, figures = check(f"tm2_{space}_{run}_{indicator}", boxes, exit_code)
    assert figures["tm2_br_violations"] == str(exit_code)


# Files that cannot be checked

def test_missing_file(tmp_path):
    result, _ = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "unchecked" in result.stdout


@pytest.mark.parametrize("content", [b"", b"not a layout\n", bytes(range(256)) * 8])
def test_garbled_file(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    result, _ = run(path)
    assert result.returncode == 2, result.stdout + result.stderr


def test_truncated_file(tmp_path):
    whole = draw(tmp_path / "whole.gds", tie(0, 0, 1, 1)).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    result, _ = run(path)
    assert result.returncode == 2, result.stdout + result.stderr


def test_cell_by_name(tmp_path):
    path = draw(tmp_path / "named.gds", tie(0, 0, 1, 1) + [(ACTIV, (3, 0, 25, 1))], "tdc_ch1")
    result, figures = run(path, "tdc_ch1")
    assert result.returncode == 1
    assert figures["cell"] == "tdc_ch1"
    result, _ = run(path, "nokit_cell")
    assert result.returncode == 2


def test_empty_cell(tmp_path):
    result, _ = run(draw(tmp_path / "empty.gds", []))
    assert result.returncode == 2
