"""Unit plans and pins of the trim array layout (layout/trim_array.py)."""

import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import klayout.db as db  # noqa: E402
import trim_array  # noqa: E402

PORT_ORDER = ["KA", "VCA", "KB", "VCB", "T0", "T1", "T2", "T3", "T4", "T5", "CAL"]


def schematic_units():
    """Units of 0.15 um of each leg in cells/trim_idac.spice, by channel length."""
    units = {"5u": {}, "1u": {}}
    names = {"XMB": "B", "XSB": "B", "XMD": "D", "XLH": "H", "XSH": "H"}
    for line in (ROOT / "cells" / "trim_idac.spice").read_text().splitlines():
        match = re.match(r"(X[LS][0-5H]|XMB|XSB|XMD)\s.*\bw=([\d.]+)u\s+l=(\d+u)", line)
        if match:
            name, width, length = match.groups()
            leg = names.get(name, name[2:])
            units[length][leg] = round(float(width) / 0.15)
    return units


def centroids(grid, pitch_x, pitch_y):
    sums = defaultdict(lambda: [0.0, 0.0, 0])
    for (r, c), spec in grid.items():
        if spec is not None:
            entry = sums[spec]
            entry[0] += c * pitch_x
            entry[1] += r * pitch_y
            entry[2] += 1
    return {spec: (x / n, y / n) for spec, (x, y, n) in sums.items()}


def test_units_match_the_schematic():
    units = schematic_units()
    assert units["5u"] == {"0": 1, "1": 2, "2": 4, "3": 8, "4": 16, "5": 32, "H": 1, "B": 210, "D": 21}
    assert units["5u"] == trim_array.expected_units(cascodes=False)
    assert units["1u"] == trim_array.expected_units(cascodes=True)


def test_plans_hold_every_unit_of_both_dacs():
    trim_array.verify(trim_array.leg_grid(trim_array.leg_array_plan()), cascodes=False)
    assert trim_array.block_units(trim_array.cascode_rows()) == trim_array.expected_units(cascodes=True)


def test_cascode_rows_alternate_source_and_drain():
    for _, strips in trim_array.cascode_rows():
        kinds = ["D" if s == "D" else "S" for s in strips]
        assert all(a != b for a, b in zip(kinds, kinds[1:]))


def test_a_garbled_cascode_row_fails(monkeypatch):
    rows = trim_array.cascode_rows()
    shift, strips = rows[1]
    rows[1] = (shift, [s if s != "3" else "4" for s in strips])
    monkeypatch.setattr(trim_array, "cascode_rows", lambda: rows)
    with pytest.raises(ValueError):
        trim_array.CascodeBlock(db.Layout())


@pytest.mark.parametrize("change", ["drop", "swap", "extra"])
def test_a_garbled_plan_fails(change):
    grid = trim_array.leg_grid(trim_array.leg_array_plan())
    spot = next(key for key, spec in grid.items() if spec == ("B", "5"))
    if change == "drop":
        grid[spot] = None
    elif change == "swap":
        grid[spot] = ("A", "5")
    else:
        grid[spot] = ("B", "6")
    with pytest.raises(ValueError):
        trim_array.verify(grid, cascodes=False)


def test_both_dacs_share_the_centroid_of_every_leg():
    arrays = [(trim_array.leg_grid(trim_array.leg_array_plan()), trim_array.LegArray)]
    for grid, kind in arrays:
        found = centroids(grid, kind.PITCH, kind.ROW)
        columns = 1 + max(c for _, c in grid)
        centre_x = (columns - 1) / 2 * kind.PITCH
        centre_y = (max(r for r, _ in grid) / 2) * kind.ROW
        for leg in ["1", "2", "3", "4", "5", "B"]:
            (xa, ya), (xb, yb) = found[("A", leg)], found[("B", leg)]
            assert xa == pytest.approx(xb, abs=0.1)
            assert xa == pytest.approx(centre_x, abs=0.1)
            if leg in ("3", "4", "5", "B"):
                assert ya == pytest.approx(centre_y, abs=0.3)
                assert yb == pytest.approx(centre_y, abs=0.3)


def test_pins_sit_in_order_on_the_lower_edge():
    sheet, pins = trim_array.draw(db.Layout())
    assert set(pins) == set(PORT_ORDER) | {"VDD", "VSS", "SA", "SB"}
    box = sheet.cell.dbbox()
    spines = [pins[net][0] for net in ("SA", "SB")]
    for layer, x1, y1, x2, y2 in spines:
        assert layer == "Metal4"
        assert y2 == pytest.approx(box.top, abs=1e-3)
    assert spines[0][1] < spines[1][1]
    firsts = {net: places[0] for net, places in pins.items() if net not in ("SA", "SB")}
    for net, (layer, x1, y1, x2, y2) in firsts.items():
        assert layer == "Metal2"
        assert y1 == pytest.approx(0.0, abs=1e-3)
    xs = [firsts[net][1] for net in PORT_ORDER]
    assert xs == sorted(xs)
    box = sheet.cell.bbox()
    assert box.left == 0 and box.bottom == 0


def test_the_drawing_does_not_follow_the_string_hash(tmp_path):
    shapes, layouts = [], []
    for seed in ("1", "2"):
        out = tmp_path / f"trim_{seed}.gds"
        env = dict(os.environ, PYTHONHASHSEED=seed)
        code = ("import sys; sys.path.insert(0, 'layout'); import klayout.db as db, trim_array; "
                f"sheet, _ = trim_array.draw(db.Layout()); sheet.write({str(out)!r})")
        subprocess.run([sys.executable, "-c", code], cwd=ROOT, env=env, check=True)
        layout = db.Layout()
        layout.read(str(out))
        layouts.append(layout)
        top = layout.top_cell()
        shapes.append({str(layout.get_info(li)): db.Region(top.begin_shapes_rec(li)) for li in layout.layer_indexes()})
    assert shapes[0].keys() == shapes[1].keys()
    for name, region in shapes[0].items():
        assert (region ^ shapes[1][name]).is_empty(), name
