import math
import re
import subprocess
import sys

import klayout.db as db
import pytest

from support import ROOT

SCRIPT = ROOT / "layout" / "rules.py"

LAYERS = {"Activ": (1, 0), "nSD.block": (7, 21), "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0),
          "IND": (27, 0), "Metal3": (30, 0), "NWell": (31, 0), "PWell.block": (46, 21), "TopMetal2": (134, 0)}

LINE = re.compile(r"^(\w+) worst_um = (\S+) violations = (\d+)")


def tie(x0, y0, x1, y1):
    """A pSD-PWell tie: active with pSD 0.3 um around it."""
    return [("Activ", (x0, y0, x1, y1)), ("pSD", (x0 - 0.3, y0 - 0.3, x1 + 0.3, y1 + 0.3))]


def nplus(x0, y0, x1, y1):
    return [("Activ", (x0, y0, x1, y1))]


# an N+ area beside its tie and a lone minimum Metal1 square, far from every case
SUBSTRATE_BASE = tie(-200, -200, -198, -198) + nplus(-197, -200, -196, -198)
METAL_BASE = [("Metal1", (-200, -190, -199.84, -189.84))]


def write_gds(path, shapes, top="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in shapes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run_rules(path, *args):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *args],
                            capture_output=True, text=True, cwd=ROOT)
    figures, violations = {}, []
    for line in result.stdout.splitlines():
        match = LINE.match(line)
        if match:
            worst = None if match.group(2) == "none" else float(match.group(2))
            figures[match.group(1)] = (worst, int(match.group(3)))
        elif "violation at" in line:
            violations.append(line.strip())
    return result.returncode, figures, violations, result.stdout + result.stderr


def measure(tmp_path, shapes, substrate=True, metal=True):
    shapes = list(shapes) + (SUBSTRATE_BASE if substrate else []) + (METAL_BASE if metal else [])
    return run_rules(write_gds(tmp_path / "case.gds", shapes), "--top", "top")


def located(violation):
    x, y = re.search(r"at x = (\S+) y = (\S+) um", violation).groups()
    return float(x), float(y)


# LU.b

@pytest.mark.parametrize("far_edge, code, count", [(19.9, 0, 0), (20.1, 1, 1)])
def test_tie_just_inside_and_outside(tmp_path, far_edge, code, count):
    # N+ 0.5 um wide whose far edge lies far_edge from the tie
    shapes = tie(-2, 0, 0, 2) + nplus(far_edge - 0.5, 0, far_edge, 2)
    result, figures, violations, _ = measure(tmp_path, shapes, substrate=False)
    assert result == code
    assert figures["lu_b"] == (pytest.approx(far_edge, abs=0.002), count)


def test_far_part_of_a_strip(tmp_path):
    # the strip starts 5 um from the tie and ends 25 um from it
    shapes = tie(-2, 0, 0, 2) + nplus(5, 0, 25, 2)
    result, figures, violations, _ = measure(tmp_path, shapes, substrate=False)
    assert result == 1
    assert figures["lu_b"] == (pytest.approx(25.0, abs=0.002), 1)
    assert "bounding box (20.000, 0.000) to (25.000, 2.000) um" in violations[0]
    assert located(violations[0])[0] == pytest.approx(25.0, abs=0.01)


@pytest.mark.parametrize("far_below", [True, False])
def test_worst_of_two_areas_in_either_order(tmp_path, far_below):
    # one area 12 um from its tie, one 21 um; the far one below or above
    near, far = (100, 0) if far_below else (0, 100)
    shapes = (tie(-2, near, 0, near + 2) + nplus(11, near, 12, near + 2)
              + tie(-2, far, 0, far + 2) + nplus(20, far, 21, far + 2))
    result, figures, violations, _ = measure(tmp_path, shapes, substrate=False)
    assert result == 1
    assert figures["lu_b"] == (pytest.approx(21.0, abs=0.002), 1)
    assert located(violations[0])[1] == pytest.approx(far + 1, abs=1.01)


@pytest.mark.parametrize("left_far", [True, False])
def test_strip_between_two_ties_either_way(tmp_path, left_far):
    # a 50 um strip with a tie at each end, 1 um and 8 um away: the middle is 20.5 um from both
    left_gap, right_gap = (8, 1) if left_far else (1, 8)
    shapes = (tie(-2 - left_gap, 0, -left_gap, 2) + nplus(0, 0, 32, 2)
              + tie(32 + right_gap, 0, 34 + right_gap, 2))
    result, figures, violations, _ = measure(tmp_path, shapes, substrate=False)
    # the farthest point is where both ties are equally far: (32 + 9) / 2 = 20.5 um
    assert result == 1
    assert figures["lu_b"] == (pytest.approx(20.5, abs=0.002), 1)
    middle = (32 + right_gap - left_gap) / 2
    assert located(violations[0])[0] == pytest.approx(middle, abs=0.6)


@pytest.mark.parametrize("offset, worst, count", [(11.8, 20.0, 0), (12.0, 20.28, 1)])
def test_distance_is_euclidean(tmp_path, offset, worst, count):
    # a 0.2 um square off the tie's corner, (offset, offset + 4) away: 12, 16 makes 20 um exactly
    shapes = tie(-2, -2, 0, 0) + nplus(offset, offset + 4, offset + 0.2, offset + 4.2)
    result, figures, _, _ = measure(tmp_path, shapes, substrate=False)
    assert result == count
    assert figures["lu_b"] == (pytest.approx(worst, abs=0.003), count)


def test_inside_a_tie_ring(tmp_path):
    # the centre of a 50 um ring is 24 um from it, while every N+ edge is 1 um from it
    ring = tie(0, 0, 50, 1) + tie(0, 49, 50, 50) + tie(0, 1, 1, 49) + tie(49, 1, 50, 49)
    shapes = ring + nplus(2, 2, 48, 48)
    result, figures, violations, _ = measure(tmp_path, shapes, substrate=False)
    assert result == 1
    assert figures["lu_b"] == (pytest.approx(24.0, abs=0.003), 1)


def test_nwell_and_blocks_leave_the_area_out(tmp_path):
    # N+ in NWell, active under nSD.block and N+ under PWell.block do not count
    shapes = (tie(-2, 0, 0, 2) + nplus(30, 0, 32, 2) + [("NWell", (29, -1, 33, 3))]
              + nplus(30, 10, 32, 12) + [("nSD.block", (29.5, 9.5, 32.5, 12.5))]
              + nplus(30, 20, 32, 22) + [("PWell.block", (29, 19, 33, 23))]
              + nplus(5, 0, 6, 2))
    result, figures, _, _ = measure(tmp_path, shapes, substrate=False)
    assert result == 0
    assert figures["lu_b"] == (pytest.approx(6.0, abs=0.002), 0)


def test_p_active_in_nwell_is_no_tie(tmp_path):
    # P+ in NWell 3 um from the N+, the nearest tie 30 um away
    shapes = (tie(-2, 0, 0, 2) + nplus(28, 0, 30, 2) + [("Activ", (33, 0, 35, 2)), ("pSD", (32.7, -0.3, 35.3, 2.3)),
                                                      ("NWell", (32, -1, 36, 3))])
    result, figures, _, _ = measure(tmp_path, shapes, substrate=False)
    assert result == 1
    assert figures["lu_b"] == (pytest.approx(30.0, abs=0.002), 1)


def test_no_tie_at_all(tmp_path):
    result, figures, violations, _ = measure(tmp_path, nplus(0, 0, 2, 2) + nplus(10, 0, 12, 2), substrate=False)
    assert result == 1
    assert figures["lu_b"] == (math.inf, 2)
    assert all("no substrate tie" in line for line in violations)


# wide-line spacing

def two_lines(layer, first_width, second_width, gap, length, run=None):
    """Two vertical lines side by side; the second one is run long, centred on the first."""
    run = length if run is None else run
    start = (length - run) / 2
    return [(layer, (0, 0, first_width, length)),
            (layer, (first_width + gap, start, first_width + gap + second_width, start + run))]


@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("gap, count", [(0.21, 1), (0.23, 0)])
def test_metal1_wide_line(tmp_path, wide_first, gap, count):
    widths = (0.5, 0.2) if wide_first else (0.2, 0.5)
    result, figures, violations, _ = measure(tmp_path, two_lines("Metal1", *widths, gap, 5))
    assert result == count
    assert figures["m1_e"] == (pytest.approx(gap, abs=1e-6), count)
    assert figures["m1_f"][1] == 0


@pytest.mark.parametrize("width, worst", [(0.3, None), (0.31, 0.2)])
def test_metal1_width_must_exceed(tmp_path, width, worst):
    result, figures, _, _ = measure(tmp_path, two_lines("Metal1", width, 0.2, 0.2, 5))
    if worst is None:
        assert result == 0
        assert figures["m1_e"] == (None, 0)
    else:
        assert result == 1
        assert figures["m1_e"] == (pytest.approx(worst, abs=1e-6), 1)


@pytest.mark.parametrize("run, count", [(0.99, 0), (1.0, 0), (1.01, 1)])
@pytest.mark.parametrize("wide_first", [True, False])
def test_metal1_run_threshold(tmp_path, run, count, wide_first):
    # a short narrow line beside a long wide one, on either side
    if wide_first:
        shapes = two_lines("Metal1", 0.5, 0.2, 0.2, 5, run)
    else:
        shapes = [("Metal1", (0, 2, 0.2, 2 + run)), ("Metal1", (0.4, 0, 0.9, 5))]
    result, figures, violations, _ = measure(tmp_path, shapes)
    assert result == count
    assert figures["m1_e"] == ((pytest.approx(0.2, abs=1e-6), 1) if count else (None, 0))
    if count:
        assert "over a 1.010 um run" in violations[0]


def test_run_counts_only_where_the_line_is_wide(tmp_path):
    # a 0.2 um line with a 0.5 um wide stretch 0.9 um long beside a long line
    shapes = [("Metal1", (0, 0, 0.2, 5)), ("Metal1", (-0.3, 2, 0.2, 2.9)), ("Metal1", (0.4, 0, 0.6, 5))]
    result, figures, _, _ = measure(tmp_path, shapes)
    assert result == 0
    assert figures["m1_e"] == (None, 0)


@pytest.mark.parametrize("far_first", [True, False])
def test_metal1_worst_of_two_pairs(tmp_path, far_first):
    # pairs at 0.25 and 0.21 um, the tight one at y = 0 or at y = 20
    tight, loose = (20, 0) if far_first else (0, 20)
    shapes = [("Metal1", (0, tight, 0.5, tight + 5)), ("Metal1", (0.71, tight, 0.91, tight + 5)),
              ("Metal1", (0, loose, 0.5, loose + 5)), ("Metal1", (0.75, loose, 0.95, loose + 5))]
    result, figures, violations, _ = measure(tmp_path, shapes)
    assert result == 1
    assert figures["m1_e"] == (pytest.approx(0.21, abs=1e-6), 1)
    assert located(violations[0])[1] == pytest.approx(tight + 2.5, abs=0.01)


@pytest.mark.parametrize("joined, count", [(True, 0), (False, 1)])
def test_notch_of_one_shape_is_left_out(tmp_path, joined, count):
    # wide arms 0.2 um apart over 3 um, joined into a U or standing apart
    shapes = [("Metal1", (0, 0.5, 0.5, 3.5)), ("Metal1", (0.7, 0.5, 1.2, 3.5))]
    shapes += [("Metal1", (0, 0, 1.2, 0.5))] if joined else [("Metal1", (0, 0, 0.5, 0.5))]
    result, figures, _, _ = measure(tmp_path, shapes)
    assert result == count
    assert figures["m1_e"] == ((pytest.approx(0.2, abs=1e-6), 1) if count else (None, 0))


@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("gap, count", [(0.23, 1), (0.25, 0)])
def test_metal3_wide_line(tmp_path, wide_first, gap, count):
    widths = (0.4, 0.2) if wide_first else (0.2, 0.4)
    result, figures, _, _ = measure(tmp_path, two_lines("Metal3", *widths, gap, 5))
    assert result == count
    assert figures["m3_e"] == (pytest.approx(gap, abs=1e-6), count)
    assert figures["m1_e"] == (None, 0)
    assert figures["m2_e"] == (None, 0)


def test_metal3_width_must_exceed(tmp_path):
    # 0.39 um is the limit on Metal2 to Metal5, though it is wide on Metal1
    result, figures, _, _ = measure(tmp_path, two_lines("Metal3", 0.39, 0.2, 0.23, 5))
    assert result == 0
    assert figures["m3_e"] == (None, 0)


@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("gap, count", [(0.59, 1), (0.61, 0)])
def test_ten_micron_rule(tmp_path, wide_first, gap, count):
    widths = (10.5, 0.3) if wide_first else (0.3, 10.5)
    result, figures, _, _ = measure(tmp_path, two_lines("Metal2", *widths, gap, 12))
    assert result == count
    assert figures["m2_f"] == (pytest.approx(gap, abs=1e-6), count)
    # farther than the 0.48 um search of Mn.e
    assert figures["m2_e"] == (None, 0)


@pytest.mark.parametrize("width, run, count", [(10.5, 12, 1), (9.9, 12, 0), (10.5, 9.9, 0), (10.5, 10.1, 1)])
def test_ten_micron_thresholds(tmp_path, width, run, count):
    result, figures, _, _ = measure(tmp_path, two_lines("Metal1", width, 0.3, 0.5, 12, run))
    assert result == count
    assert figures["m1_f"][1] == count
    assert figures["m1_e"] == (None, 0)


@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("gap, count", [(4.9, 1), (5.1, 0)])
def test_topmetal2_wide_line(tmp_path, wide_first, gap, count):
    widths = (5.5, 2.5) if wide_first else (2.5, 5.5)
    result, figures, _, _ = measure(tmp_path, two_lines("TopMetal2", *widths, gap, 60))
    assert result == count
    assert figures["tm2_br"] == (pytest.approx(gap, abs=1e-6), count)


@pytest.mark.parametrize("run, count", [(49, 0), (51, 1)])
def test_topmetal2_run_threshold(tmp_path, run, count):
    result, figures, _, _ = measure(tmp_path, two_lines("TopMetal2", 5.5, 2.5, 4.9, 60, run))
    assert result == count
    assert figures["tm2_br"][1] == count


def test_topmetal2_inside_an_inductor_is_left_out(tmp_path):
    shapes = two_lines("TopMetal2", 5.5, 2.5, 4.9, 60) + [("IND", (-1, -1, 14, 61))]
    result, figures, _, _ = measure(tmp_path, shapes)
    assert result == 0
    assert figures["tm2_br"] == (None, 0)


# inputs that cannot be measured

def test_clean_layout_passes(tmp_path):
    result, figures, violations, output = measure(tmp_path, [])
    assert result == 0
    assert len(figures) == 12
    assert violations == []
    assert "rules: PASS" in output


def test_missing_file(tmp_path):
    result, figures, _, output = run_rules(tmp_path / "none.gds", "--top", "top")
    assert result == 2
    assert figures == {}
    assert "no such file" in output


@pytest.mark.parametrize("content", [b"", b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4, b"not a layout\n"])
def test_garbled_file(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    result, figures, _, output = run_rules(path, "--top", "top")
    assert result == 2
    assert figures == {}
    assert "rules:" in output


def test_truncated_file(tmp_path):
    path = write_gds(tmp_path / "whole.gds", SUBSTRATE_BASE + METAL_BASE)
    data = path.read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(data[:len(data) // 2])
    result, figures, _, output = run_rules(cut, "--top", "top")
    assert result == 2
    assert figures == {}
    assert "unreadable GDS" in output


def test_missing_top_cell(tmp_path):
    path = write_gds(tmp_path / "case.gds", SUBSTRATE_BASE + METAL_BASE, top="other")
    result, figures, _, output = run_rules(path, "--top", "ota")
    assert result == 2
    assert figures == {}
    assert "no cell named ota" in output


@pytest.mark.parametrize("substrate, metal, message", [
    (False, True, "no N+ active area"),
    (True, False, "no metal"),
])
def test_nothing_to_measure(tmp_path, substrate, metal, message):
    result, figures, _, output = measure(tmp_path, [], substrate=substrate, metal=metal)
    assert result == 2
    assert figures == {}
    assert message in output
