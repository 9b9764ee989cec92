import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "layout" / "rule_check.py"

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL1, TOPMETAL2 = (8, 0), (134, 0)
METALN = [(10, 0), (30, 0), (50, 0), (67, 0)]


def tie(x, y):
    """A 1 um substrate tie with its lower left corner at (x, y)."""
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2)),
            (CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58))]


def nplus(x, y, width=1.0, height=1.0):
    return [(ACTIV, (x, y, x + width, y + height))]


def write(tmp_path, shapes, top="ea"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = tmp_path / f"{top}.gds"
    layout.write(str(path))
    return path


def run(path, top="ea"):
    done = subprocess.run([sys.executable, str(SCRIPT), str(path), top], capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


def check(tmp_path, shapes):
    return run(write(tmp_path, shapes))


# LU.B

PAD = [(METAL1, (-5, -5, -4.8, -4.8))]  # some Metal1, so the spacing rule has a layer


def test_lub_nplus_at_19um_passes(tmp_path):
    # The tie spans x = -1..0; the far side of the N+ area is at x = 19.
    code, figures, _ = check(tmp_path, tie(-1, 0) + nplus(18, 0) + PAD)
    assert code == 0
    assert figures["lub_violations"] == 0
    assert figures["lub_worst_um"] == pytest.approx(19.0, abs=0.002)


def test_lub_nplus_at_21um_fails(tmp_path):
    code, figures, stderr = check(tmp_path, tie(-1, 0) + nplus(20, 0) + PAD)
    assert code == 1
    assert figures["lub_violations"] == 1
    assert figures["lub_worst_um"] == pytest.approx(21.0, abs=0.002)
    assert "LU.b" in stderr


def test_lub_distance_is_euclidean(tmp_path):
    # Tie corner at the origin; N+ corners at (14, 14) and (15, 15): 19.80 and 21.21 um.
    code, figures, _ = check(tmp_path, tie(-1, -1) + nplus(13, 13) + PAD)
    assert (code, figures["lub_violations"]) == (0, 0)
    assert figures["lub_worst_um"] == pytest.approx(14 * 2 ** 0.5, abs=0.003)
    code, figures, _ = check(tmp_path, tie(-1, -1) + nplus(14, 14) + PAD)
    assert (code, figures["lub_violations"]) == (1, 1)
    assert figures["lub_worst_um"] == pytest.approx(15 * 2 ** 0.5, abs=0.003)


def test_lub_counts_every_part_of_an_area(tmp_path):
    # Starts 5 um from the tie but ends 21 um from it.
    code, figures, _ = check(tmp_path, tie(-1, 0) + nplus(5, 0, width=16) + PAD)
    assert (code, figures["lub_violations"]) == (1, 1)
    assert figures["lub_worst_um"] == pytest.approx(21.0, abs=0.002)


def test_lub_nplus_in_nwell_far_from_tie_passes(tmp_path):
    # The N+ in the NWell at 50 um is a well tap, not N+ in the substrate; the worst is the one at 12 um.
    shapes = tie(-1, 0) + nplus(11, 0) + nplus(49, 0) + [(NWELL, (45, -4, 54, 5))] + PAD
    code, figures, _ = check(tmp_path, shapes)
    assert (code, figures["lub_violations"]) == (0, 0)
    assert figures["lub_worst_um"] == pytest.approx(12.0, abs=0.002)


@pytest.mark.parametrize("order", ["near_first", "far_first"])
def test_lub_worst_in_both_orders(tmp_path, order):
    near, far = nplus(11, 0), nplus(-20, 0)  # far sides at 12 um right and 19 um left of the tie
    shapes = tie(-1, 0) + (near + far if order == "near_first" else far + near) + PAD
    code, figures, _ = check(tmp_path, shapes)
    assert (code, figures["lub_violations"]) == (0, 0)
    assert figures["lub_worst_um"] == pytest.approx(19.0, abs=0.002)


@pytest.mark.parametrize("order", ["pass_first", "fail_first"])
def test_lub_one_far_area_among_near_ones_fails(tmp_path, order):
    near, far = nplus(10, 0), nplus(-23, 0)  # 11 um and 22 um
    code, figures, _ = check(tmp_path, tie(-1, 0) + (near + far if order == "pass_first" else far + near) + PAD)
    assert (code, figures["lub_violations"]) == (1, 1)
    assert figures["lub_worst_um"] == pytest.approx(22.0, abs=0.002)


def test_lub_with_no_nplus_in_the_substrate_passes(tmp_path):
    code, figures, _ = check(tmp_path, tie(-1, 0) + nplus(40, 0) + [(NWELL, (38, -2, 43, 3))] + PAD)
    assert (code, figures["lub_violations"], figures["lub_worst_um"]) == (0, 0, 0)


def test_lub_no_tie_fails(tmp_path):
    code, figures, stderr = check(tmp_path, nplus(0, 0) + PAD)
    assert code == 2 and not figures
    assert "no substrate tie" in stderr


def test_lub_pplus_without_contact_is_no_tie(tmp_path):
    shapes = [shape for shape in tie(-1, 0) if shape[0] != CONT] + nplus(5, 0) + PAD
    code, figures, stderr = check(tmp_path, shapes)
    assert code == 2 and "no substrate tie" in stderr


def test_lub_pplus_in_nwell_is_no_tie(tmp_path):
    shapes = tie(-1, 0) + [(NWELL, (-3, -2, 2, 3))] + nplus(5, 0) + PAD
    code, figures, stderr = check(tmp_path, shapes)
    assert code == 2 and "no substrate tie" in stderr


def test_lub_no_activ_fails(tmp_path):
    code, figures, stderr = check(tmp_path, PAD)
    assert code == 2 and "no Activ" in stderr


# WIDE-METAL SPACING

TIE = tie(-50, -50)  # Activ without N+, so LU.b has nothing to flag


def pair(layer, width, space, run, other_width=0.2, length=5.0):
    """A line of the given width along x, and a second line above it at the space over the run."""
    return [(layer, (0, 0, length, width)),
            (layer, (0, width + space, run, width + space + other_width))] + TIE


FAMILIES = [(METAL1, 0.22)] + [(layer, 0.24) for layer in METALN]


@pytest.mark.parametrize("layer,limit", FAMILIES)
@pytest.mark.parametrize("offset,code", [(-0.01, 1), (0.01, 0)])
def test_wide_space_at_the_limit(tmp_path, layer, limit, offset, code):
    result, figures, _ = check(tmp_path, pair(layer, 0.5, limit + offset, 5.0))
    assert result == code
    assert figures["wide_space_violations"] == code


@pytest.mark.parametrize("layer,limit", FAMILIES)
@pytest.mark.parametrize("run,code", [(0.9, 0), (1.1, 1)])
def test_wide_space_needs_a_run_above_1um(tmp_path, layer, limit, run, code):
    result, figures, _ = check(tmp_path, pair(layer, 0.5, limit - 0.01, run))
    assert (result, figures["wide_space_violations"]) == (code, code)


@pytest.mark.parametrize("layer,width,code", [(METAL1, 0.30, 0), (METAL1, 0.31, 1),
                                              (METALN[0], 0.39, 0), (METALN[0], 0.40, 1)])
def test_wide_space_needs_a_wide_line(tmp_path, layer, width, code):
    # Both lines of the width given, 0.21 um apart: only a line wider than the threshold brings the rule.
    result, figures, _ = check(tmp_path, pair(layer, width, 0.21, 5.0, other_width=width))
    assert (result, figures["wide_space_violations"]) == (code, code)


@pytest.mark.parametrize("layer", [METAL1] + METALN)
@pytest.mark.parametrize("space,code", [(0.59, 1), (0.61, 0)])
def test_wide_space_of_wide_and_long_lines(tmp_path, layer, space, code):
    result, figures, _ = check(tmp_path, pair(layer, 10.5, space, 12.0, other_width=10.5, length=12.0))
    assert (result, figures["wide_space_violations"]) == (code, code)


@pytest.mark.parametrize("width,run", [(10.0, 12.0), (10.5, 9.5)])
def test_wide_space_of_wide_lines_below_10um_width_or_run(tmp_path, width, run):
    result, figures, _ = check(tmp_path, pair(METAL1, width, 0.59, run, other_width=width, length=12.0))
    assert (result, figures["wide_space_violations"]) == (0, 0)


@pytest.mark.parametrize("width,space,run,code", [(6.0, 4.9, 60.0, 1), (6.0, 5.1, 60.0, 0),
                                                  (6.0, 4.9, 45.0, 0), (5.0, 4.9, 60.0, 0)])
def test_wide_space_on_topmetal2(tmp_path, width, space, run, code):
    result, figures, _ = check(tmp_path, pair(TOPMETAL2, width, space, run, other_width=3.0, length=60.0))
    assert (result, figures["wide_space_violations"]) == (code, code)


def test_wide_space_counts_each_gap_once(tmp_path):
    # Two wide Metal2 lines too close (seen from both sides), and a third line too close to the second.
    shapes = [(METALN[0], (0, 0, 5, 0.5)), (METALN[0], (0, 0.7, 5, 1.2)), (METALN[0], (0, 1.43, 5, 1.63))] + TIE
    result, figures, stderr = check(tmp_path, shapes)
    assert (result, figures["wide_space_violations"]) == (1, 2)
    assert "space 0.200 um" in stderr and "space 0.230 um" in stderr


def test_wide_space_no_metal_fails(tmp_path):
    code, figures, stderr = check(tmp_path, TIE)
    assert code == 2 and "no shape on Metal1" in stderr


# BAD INPUT

def test_missing_file_fails(tmp_path):
    code, figures, stderr = run(tmp_path / "absent.gds")
    assert code == 2 and not figures and "no GDS" in stderr


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    code, figures, _ = run(path)
    assert code == 2 and not figures


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("ea 1 2 3\nnot a layout\n")
    code, figures, stderr = run(path)
    assert code == 2 and not figures and "not a GDS" in stderr


def test_truncated_gds_fails(tmp_path):
    path = write(tmp_path, tie(-1, 0) + nplus(5, 0) + PAD)
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    code, figures, stderr = run(path)
    assert code == 2 and not figures and "cannot read" in stderr


def test_missing_top_cell_fails(tmp_path):
    path = write(tmp_path, tie(-1, 0) + nplus(5, 0) + PAD, top="other")
    code, figures, stderr = run(path, top="ea")
    assert code == 2 and not figures and "no cell ea" in stderr
