import math
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
IND = (27, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)

# an N+ area 1 um from its tie, so that every case holds Activ and meets LU.b
BASE = [(ACTIV, (0, 0, 1, 1)), (ACTIV, (2, 0, 3, 1)), (PSD, (2, 0, 3, 1))]


def build(boxes, child=None, offset=(0, 0)):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, box in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    if child:
        cell = layout.create_cell("child")
        for layer, box in child:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(*offset))))
    return layout, top


def measure(boxes, **placement):
    return rules.measure(*build(boxes, **placement))


def write(tmp_path, boxes):
    layout, _ = build(boxes)
    path = tmp_path / "case.gds"
    layout.write(str(path))
    return path


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, timeout=60)


def beside(layer, width, space, run_length, neighbour=0.2, length=None):
    # a line of the given width along x, and a neighbour above it over the run
    length = length or run_length + 4
    top = 10 + width + space
    return [(layer, (0, 10, length, 10 + width)),
            (layer, (2, top, 2 + run_length, top + neighbour))]


def count(results, name):
    return len(results[name].violations)


def place(text):
    x, y = re.search(r" at \(([-\d.]+), ([-\d.]+)\) um", text).groups()
    return float(x), float(y)


# LU.b

def test_lu_b_known_distance():
    results = measure([(ACTIV, (0, 0, 1, 1)), (ACTIV, (13, 0, 14, 1)), (PSD, (13, 0, 14, 1))])
    assert results["LU.b"].value == pytest.approx(13.0, abs=2e-3)
    assert count(results, "LU.b") == 0


@pytest.mark.parametrize("start,fails", [(21, True), (19, False)])
def test_lu_b_planted(start, fails):
    results = measure([(ACTIV, (0, 0, 1, 1)), (ACTIV, (start, 0, start + 1, 1)),
                       (PSD, (start, 0, start + 1, 1))])
    assert results["LU.b"].value == pytest.approx(start, abs=2e-3)
    assert count(results, "LU.b") == int(fails)
    if fails:
        assert "at (0.000, " in results["LU.b"].violations[0]


@pytest.mark.parametrize("corner,expected", [(14, 14 * math.sqrt(2)), (15, 15 * math.sqrt(2))])
def test_lu_b_is_euclidean(corner, expected):
    # a square reach would pass both; only the second is beyond 20 um
    tie = (corner, corner, corner + 1, corner + 1)
    results = measure([(ACTIV, (0, 0, 1, 1)), (ACTIV, tie), (PSD, tie)])
    assert results["LU.b"].value == pytest.approx(expected, abs=2e-3)
    assert count(results, "LU.b") == int(expected > 20)


@pytest.mark.parametrize("length,expected", [(44, 22.0), (38, 19.0)])
def test_lu_b_any_portion_of_an_area(length, expected):
    # ties abut both ends, so the farthest point is the middle of the strip
    results = measure([(ACTIV, (0, 0, length, 1)),
                       (ACTIV, (-1, 0, 0, 1)), (PSD, (-1, 0, 0, 1)),
                       (ACTIV, (length, 0, length + 1, 1)), (PSD, (length, 0, length + 1, 1))])
    assert results["LU.b"].value == pytest.approx(expected, abs=2e-3)
    assert count(results, "LU.b") == int(expected > 20)
    if expected > 20:
        x, y = place(results["LU.b"].violations[0])
        assert x == pytest.approx(length / 2, abs=2e-3)
        assert 0 <= y <= 1


@pytest.mark.parametrize("order", [1, -1])
def test_lu_b_nearest_tie(order):
    ties = [(ACTIV, (19.5, 0, 20.5, 1)), (PSD, (19.5, 0, 20.5, 1)),
            (ACTIV, (-31, 0, -30, 1)), (PSD, (-31, 0, -30, 1))]
    results = measure([(ACTIV, (0, 0, 1, 1))] + ties[::order])
    assert results["LU.b"].value == pytest.approx(19.5, abs=2e-3)
    assert count(results, "LU.b") == 0


@pytest.mark.parametrize("order", [1, -1])
def test_lu_b_worst_area(order):
    near = [(ACTIV, (0, 0, 1, 1)), (ACTIV, (19, 0, 20, 1)), (PSD, (19, 0, 20, 1))]
    far = [(ACTIV, (0, 100, 1, 101)), (ACTIV, (21, 100, 22, 101)), (PSD, (21, 100, 22, 101))]
    results = measure((near + far) if order > 0 else (far + near))
    assert results["LU.b"].value == pytest.approx(21.0, abs=2e-3)
    assert count(results, "LU.b") == 1
    assert "at (0.000, 10" in results["LU.b"].violations[0]


@pytest.mark.parametrize("in_well,expected", [(True, 25.0), (False, 5.0)])
def test_lu_b_tie_in_nwell_does_not_count(in_well, expected):
    boxes = [(ACTIV, (0, 0, 1, 1)),
             (ACTIV, (5, 0, 6, 1)), (PSD, (5, 0, 6, 1)),
             (ACTIV, (25, 0, 26, 1)), (PSD, (25, 0, 26, 1))]
    if in_well:
        boxes.append((NWELL, (4, -1, 7, 2)))
    results = measure(boxes)
    assert results["LU.b"].value == pytest.approx(expected, abs=2e-3)
    assert count(results, "LU.b") == int(expected > 20)


def test_lu_b_nothing_to_judge():
    results = measure([(ACTIV, (0, 0, 1, 1)), (NWELL, (-1, -1, 2, 2)), (ACTIV, (40, 0, 41, 1)),
                       (PSD, (40, 0, 41, 1))])
    assert results["LU.b"].value is None
    assert "nothing to judge" in results["LU.b"].note
    assert not any(result.violations for result in results.values())


def test_lu_b_without_any_tie():
    results = measure([(ACTIV, (0, 0, 1, 1))])
    assert results["LU.b"].value == math.inf
    assert count(results, "LU.b") == 1


# wide-metal spacing

@pytest.mark.parametrize("space,run_length,expected", [(0.21, 2, 1), (0.23, 2, 0), (0.21, 0.5, 0),
                                                       (0.21, 0.95, 0), (0.21, 1.05, 1)])
def test_metal1_wide_space(space, run_length, expected):
    results = measure(BASE + beside(METAL1, 0.4, space, run_length))
    assert count(results, "M1.e") == expected
    assert count(results, "M1.f") == 0
    if expected:
        assert f"space {space:.3f} um" in results["M1.e"].violations[0]
        assert f"run of {run_length:.3f} um" in results["M1.e"].violations[0]


@pytest.mark.parametrize("width,expected", [(0.3, 0), (0.31, 1)])
def test_metal1_wider_than(width, expected):
    assert count(measure(BASE + beside(METAL1, width, 0.21, 2)), "M1.e") == expected


def test_narrow_lines_do_not_trip_the_wide_rule():
    results = measure(BASE + [(METAL1, (0, 10, 5, 10.2)), (METAL1, (0, 10.4, 5, 10.6))])
    assert not any(result.violations for result in results.values())


def test_pieces_of_one_wire_are_merged():
    # two abutting 0.2 um strips make a 0.4 um line; two 0.8 um pieces make a 1.6 um run
    across = [(METAL1, (0, 10, 5, 10.2)), (METAL1, (0, 10.2, 5, 10.4)), (METAL1, (1, 10.61, 3, 10.81))]
    along = [(METAL1, (0, 20, 0.8, 20.4)), (METAL1, (0.8, 20, 1.6, 20.4)), (METAL1, (0, 20.61, 1.6, 20.81))]
    results = measure(BASE + across + along)
    assert count(results, "M1.e") == 2


def test_run_counts_only_along_the_wide_part():
    # a narrow wire with a wide stub, beside a long narrow neighbour
    def stub(length):
        return [(METAL1, (0, 10, 10, 10.2)), (METAL1, (4, 10, 4 + length, 11)), (METAL1, (0, 9.59, 10, 9.79))]
    assert count(measure(BASE + stub(0.8)), "M1.e") == 0
    assert count(measure(BASE + stub(1.2)), "M1.e") == 1


def test_notch_of_a_wide_line():
    u_shape = [(METAL1, (0, 10, 5, 11)), (METAL1, (0, 11, 0.2, 11.41)), (METAL1, (0, 11.21, 5, 11.41))]
    assert count(measure(BASE + u_shape), "M1.e") == 1


def test_two_wide_lines_side_by_side():
    results = measure(BASE + [(METAL2, (0, 10, 5, 10.5)), (METAL2, (3, 10.73, 8, 11.23))])
    assert count(results, "M2.e") == 1
    assert "run of 2.000 um" in results["M2.e"].violations[0]


@pytest.mark.parametrize("width,expected", [(0.39, 0), (0.4, 1)])
def test_metal2_wider_than(width, expected):
    results = measure(BASE + beside(METAL2, width, 0.23, 2))
    assert count(results, "M2.e") == expected
    assert count(results, "M1.e") == 0


@pytest.mark.parametrize("width,space,run_length,expected", [(11, 0.5, 12, 1), (11, 0.61, 12, 0),
                                                             (10, 0.5, 12, 0), (11, 0.5, 10, 0),
                                                             (11, 0.5, 10.5, 1)])
def test_metal3_wide_space(width, space, run_length, expected):
    results = measure(BASE + beside(METAL3, width, space, run_length, neighbour=0.3))
    assert count(results, "M3.f") == expected
    assert count(results, "M3.e") == 0


@pytest.mark.parametrize("space,run_length,exempt,expected", [(4.9, 60, False, 1), (5.0, 60, False, 0),
                                                              (4.9, 40, False, 0), (4.9, 60, True, 0)])
def test_topmetal2_wide_space(space, run_length, exempt, expected):
    boxes = BASE + beside(TOPMETAL2, 6, space, run_length, neighbour=2)
    if exempt:
        boxes.append((IND, (-1, 9, 70, 16.1)))
    assert count(measure(boxes), "TM2.bR") == expected


def test_violation_in_a_child_cell():
    results = measure(BASE, child=beside(METAL1, 0.4, 0.21, 2), offset=(100, 50))
    assert count(results, "M1.e") == 1
    assert "at (103.000, 60.505) um" in results["M1.e"].violations[0]


# command line

CLEAN = BASE + beside(METAL1, 0.4, 0.22, 5) + beside(METAL2, 0.5, 0.24, 5, neighbour=0.5) + [
    (METAL1, (20, 10, 25, 11)), (METAL1, (22.4, 7, 22.6, 10)), (METAL1, (25, 10.4, 29, 10.6)),
    (METAL3, (0, 30, 15, 41)), (METAL3, (0, 41.6, 15, 42)),
] + beside(TOPMETAL2, 6, 5, 60, neighbour=2)


def test_clean_layout_passes(tmp_path):
    result = run(write(tmp_path, CLEAN), "top")
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert "LU.b = 2.000" in lines
    for rule in rules.SPACING_RULES:
        assert f"{rule.name} = 0" in lines


def test_violation_fails(tmp_path):
    result = run(write(tmp_path, CLEAN + [(METAL1, (40, 10, 45, 10.4)), (METAL1, (41, 10.61, 43, 10.81))]), "top")
    assert result.returncode == 1
    assert "M1.e = 1" in result.stdout.splitlines()
    assert "M1.e violation: space 0.210 um" in result.stdout
    assert "at (42.000, 10.505) um" in result.stdout


def test_nothing_to_judge_passes(tmp_path):
    result = run(write(tmp_path, [(ACTIV, (0, 0, 1, 1)), (NWELL, (-1, -1, 2, 2))]), "top")
    assert result.returncode == 0
    assert "LU.b: no N+ Activ outside NWell, nothing to judge" in result.stdout


def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.gds", "top")
    assert result.returncode == 2
    assert "no such file" in result.stderr


def test_missing_top_cell(tmp_path):
    result = run(write(tmp_path, CLEAN), "comp_core")
    assert result.returncode == 2
    assert "no cell named comp_core" in result.stderr


@pytest.mark.parametrize("content", [b"not a layout\n", b"\x00\x06\x00\x02\x00\x03\x00\x1c\x01\x02\x00"])
def test_garbled_file(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    result = run(path, "top")
    assert result.returncode == 2
    assert "unreadable" in result.stderr


def test_truncated_file(tmp_path):
    path = write(tmp_path, CLEAN)
    path.write_bytes(path.read_bytes()[:200])
    assert run(path, "top").returncode == 2


def test_layout_without_activ(tmp_path):
    result = run(write(tmp_path, [(METAL1, (0, 0, 5, 1))]), "top")
    assert result.returncode == 2
    assert "no Activ" in result.stderr
