import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "layout_rules.py"

ACTIV = (1, 0)
CONT = (6, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)


# LAYOUT HELPERS
def tie(x, y, size=1.0, select=PSD, contact=True):
    shapes = [(ACTIV, (x, y, x + size, y + size)),
              (select, (x - 0.1, y - 0.1, x + size + 0.1, y + size + 0.1)),
              (METAL1, (x + 0.2, y + 0.2, x + 0.6, y + 0.6))]
    if contact:
        shapes.append((CONT, (x + 0.3, y + 0.3, x + 0.46, y + 0.46)))
    return shapes


def nplus(x, y, width=1.0, height=1.0):
    return [(ACTIV, (x, y, x + width, y + height))]


# A contacted tie beside a small N+ area, far from every test shape
BASE = tie(-500, -500) + nplus(-497, -500)


def write_gds(path, shapes, base=True, top="TOP"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in (BASE if base else []) + shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(path, *options):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout, result.stderr


def counts(stdout):
    lu_b = re.search(r"^lu_b_violations = (\d+)$", stdout, re.M)
    wide = re.search(r"^wide_space_violations = (\d+)$", stdout, re.M)
    assert lu_b and wide, stdout
    return int(lu_b.group(1)), int(wide.group(1))


def cut_count(stdout):
    found = re.search(r"^cuts_outside_metal = (\d+)$", stdout, re.M)
    assert found, stdout
    return int(found.group(1))


def check(tmp_path, shapes, base=True):
    code, stdout, stderr = run(write_gds(tmp_path / "test.gds", shapes, base))
    lu_b, wide = counts(stdout)
    assert code == (1 if lu_b or wide or cut_count(stdout) else 0), stdout + stderr
    return lu_b, wide, stdout


def lines(layer, width, space, run_length, second_width=None, order=1):
    """Return a line and a shorter neighbour, whose length is the parallel run."""
    first = (layer, (0, -width, width, run_length + width))
    second_left = width + space
    second = (layer, (second_left, 0, second_left + (second_width or width), run_length))
    return [first, second][::order]


# LU.b
@pytest.mark.parametrize("distance, expected", [(15, 0), (19.9, 0), (20.1, 1), (25, 1)])
def test_lu_b_distance(tmp_path, distance, expected):
    lu_b, _, _ = check(tmp_path, tie(0, 0) + nplus(distance, 0), base=False)
    assert lu_b == expected


def test_lu_b_count_exact(tmp_path):
    shapes = tie(0, 0) + nplus(26, 0) + nplus(-26, 0) + nplus(16, 0) + nplus(0, 27)
    lu_b, wide, stdout = check(tmp_path, shapes, base=False)
    assert (lu_b, wide) == (3, 0)
    assert stdout.count("LU.b") == 3


def test_lu_b_is_euclidean(tmp_path):
    near = check(tmp_path, tie(0, 0) + nplus(14, 14), base=False)
    far = check(tmp_path, tie(0, 0) + nplus(19.9, 8.2), base=False)
    assert near[0] == 0
    assert far[0] == 1


def test_lu_b_every_part_of_area(tmp_path):
    lu_b, _, stdout = check(tmp_path, tie(0, 0) + nplus(6, 0, width=30), base=False)
    assert lu_b == 1
    assert "N+ area at (21.000, 0.500) um" in stdout


@pytest.mark.parametrize("tie_shapes, expected", [
    (tie(0, 0, contact=False), 1),
    (tie(0, 0, select=NSD), 2),
    (tie(0, 0) + [(NWELL, (-2, -2, 3, 3))], 1),
    (tie(0, 0) + [(PWELL_BLOCK, (-2, -2, 3, 3))], 1),
], ids=["no contact", "nsd select", "inside nwell", "pwell block"])
def test_lu_b_tie_not_counted(tmp_path, tie_shapes, expected):
    lu_b, _, _ = check(tmp_path, tie_shapes + nplus(5, 0), base=False)
    assert lu_b == expected


@pytest.mark.parametrize("cover", [NWELL, PSD, NSD_BLOCK, PWELL_BLOCK])
def test_lu_b_not_nplus_in_pwell(tmp_path, cover):
    lu_b, _, _ = check(tmp_path, tie(0, 0) + nplus(5, 0) + nplus(40, 0) + [(cover, (39, -1, 42, 2))],
                       base=False)
    assert lu_b == 0


def test_no_nplus_fails(tmp_path):
    code, stdout, stderr = run(write_gds(tmp_path / "test.gds", tie(0, 0), base=False))
    assert code == 2
    assert "no N+ Activ" in stderr


# WIDE-METAL SPACING
@pytest.mark.parametrize("layer, name, narrow, run_limit, space", [
    (METAL1, "M1.e", 0.30, 1.0, 0.22),
    (METAL2, "M2.e", 0.39, 1.0, 0.24),
    (METAL3, "M3.e", 0.39, 1.0, 0.24),
    (METAL4, "M4.e", 0.39, 1.0, 0.24),
    (METAL5, "M5.e", 0.39, 1.0, 0.24),
    (METAL1, "M1.f", 10.0, 10.0, 0.60),
    (METAL2, "M2.f", 10.0, 10.0, 0.60),
    (METAL5, "M5.f", 10.0, 10.0, 0.60),
    (TOPMETAL2, "TM2.bR", 5.0, 50.0, 5.0),
])
def test_wide_space_limits(tmp_path, layer, name, narrow, run_limit, space):
    width = narrow + 0.01
    run_length = 1.2 * run_limit
    under = check(tmp_path, lines(layer, width, space - 0.005, run_length, narrow))
    assert under[1] == 1
    assert f"{name}  space {space - 0.005:.3f} um below {space:g} um" in under[2]
    assert check(tmp_path, lines(layer, width, space, run_length, narrow))[1] == 0
    assert check(tmp_path, lines(layer, width, space + 0.005, run_length, narrow))[1] == 0
    assert check(tmp_path, lines(layer, narrow, space - 0.005, run_length))[1] == 0
    assert check(tmp_path, lines(layer, width, space - 0.005, run_limit, narrow))[1] == 0
    assert check(tmp_path, lines(layer, width, space - 0.005, run_limit + 0.01, narrow))[1] == 1


def test_metal1_figures_not_used_on_metal2(tmp_path):
    assert check(tmp_path, lines(METAL1, 0.40, 0.23, 2.0))[1] == 0
    assert check(tmp_path, lines(METAL2, 0.40, 0.23, 2.0))[1] == 1
    assert check(tmp_path, lines(METAL1, 0.35, 0.21, 2.0))[1] == 1
    assert check(tmp_path, lines(METAL2, 0.35, 0.21, 2.0))[1] == 0


def test_ten_micron_class_on_metal1(tmp_path):
    lu_b, wide, stdout = check(tmp_path, lines(METAL1, 10.5, 0.5, 12.0))
    assert wide == 1
    assert "M1.f" in stdout and "M1.e" not in stdout
    assert check(tmp_path, lines(METAL1, 10.5, 0.2, 12.0))[1] == 2


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("second_width", [0.16, 0.5])
def test_wide_space_either_order(tmp_path, order, second_width):
    lu_b, wide, stdout = check(tmp_path, lines(METAL1, 0.5, 0.2, 3.0, second_width, order))
    assert wide == 1
    assert "space 0.200 um below 0.22 um over a 3.000 um run" in stdout


def test_wide_space_count_exact(tmp_path):
    shapes = lines(METAL1, 0.5, 0.2, 3.0) + [(METAL1, (-0.2, 0, -0.04, 3.0)), (METAL2, (0, 10, 0.5, 13))]
    assert check(tmp_path, shapes)[1] == 2


def test_topmetal2_inductor_exempt(tmp_path):
    shapes = lines(TOPMETAL2, 6.0, 4.0, 60.0) + [(IND, (-1, -1, 17, 61))]
    assert check(tmp_path, shapes)[1] == 0


# CUTS INSIDE THEIR METALS
def via(cut, size, lower, upper, x=0.0, y=0.0, lower_at=None, upper_at=None, enclosure=0.5):
    """A cut at (x, y) with its pads centred on lower_at and upper_at (the cut's centre by default)."""
    shapes = [(cut, (x, y, x + size, y + size))]
    for layer, at in ((lower, lower_at), (upper, upper_at)):
        if layer is not None:
            cx, cy = at or (x + size / 2, y + size / 2)
            half = size / 2 + enclosure
            shapes.append((layer, (cx - half, cy - half, cx + half, cy + half)))
    return shapes


def test_cut_inside_passes(tmp_path):
    shapes = via(TOPVIA2, 0.9, TOPMETAL1, TOPMETAL2) + via(VIA1, 0.19, METAL1, METAL2, x=5, enclosure=0.05)
    _, _, stdout = check(tmp_path, shapes)
    assert cut_count(stdout) == 0


@pytest.mark.parametrize("shift, expected", [(0.5, 0), (0.6, 1), (1.4, 1), (3.0, 1)],
                         ids=["at the edge", "across the edge", "beside the edge", "far beside"])
def test_topvia2_across_topmetal1(tmp_path, shift, expected):
    shapes = via(TOPVIA2, 0.9, TOPMETAL1, TOPMETAL2, lower_at=(0.45 - shift, 0.45))
    _, _, stdout = check(tmp_path, shapes)
    assert cut_count(stdout) == expected
    assert stdout.count("TV2.c  TopVia2 cut at (0.450, 0.450) um") == expected
    assert "TV2.d" not in stdout


def test_cut_outside_both_metals_counts_twice(tmp_path):
    shapes = via(TOPVIA1, 0.42, METAL5, TOPMETAL1, upper_at=(5, 5), lower_at=(-5, -5))
    _, _, stdout = check(tmp_path, shapes)
    assert cut_count(stdout) == 2
    assert "TV1.c  TopVia1" in stdout and "TV1.d  TopVia1" in stdout
    assert "lies 0.176 um2 outside Metal5" in stdout


def test_cut_without_upper_metal(tmp_path):
    _, _, stdout = check(tmp_path, via(VIA1, 0.19, METAL1, None))
    assert cut_count(stdout) == 1 and "M2.c  Via1" in stdout


# INPUT
def test_stdcell_passes():
    stdcell = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
    code, stdout, _ = run(stdcell, "--top", "sg13g2_inv_1")
    assert code == 0 and counts(stdout) == (0, 0) and cut_count(stdout) == 0


def test_missing_file(tmp_path):
    code, _, stderr = run(tmp_path / "absent.gds")
    assert code == 2 and "no such file" in stderr


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    assert run(path)[0] == 2


def test_truncated_file(tmp_path):
    whole = write_gds(tmp_path / "whole.gds", lines(METAL1, 0.5, 0.2, 3.0)).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    assert run(path)[0] == 2


def test_top_cell(tmp_path):
    path = write_gds(tmp_path / "test.gds", lines(METAL1, 0.5, 0.2, 3.0), top="dac")
    assert run(path, "--top", "dac")[0] == 1
    code, _, stderr = run(path, "--top", "kolsar")
    assert code == 2 and "no cell named kolsar" in stderr


def test_no_metal1_fails(tmp_path):
    code, _, stderr = run(write_gds(tmp_path / "test.gds", nplus(0, 0), base=False))
    assert code == 2 and "Metal1" in stderr
