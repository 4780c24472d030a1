"""Rows, cells and pins of the trim array layout (layout/trim_array.py)."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import klayout.db as db  # noqa: E402
import trim_array  # noqa: E402

PORTS = ["SA", "SB", "KA", "KB", "VCA", "VCB", "VBSA", "VBSB", "VDD", "VSS", "T0", "T1", "T2", "T3", "T4", "T5",
         "CAL"]


def schematic_units():
    """Unit fingers of each leg in cells/trim_idac.spice, from the unit finger L of 0.15/5 um."""
    units = {}
    names = {"XMB": "B", "XLH": "H"}
    for line in (ROOT / "cells" / "trim_idac.spice").read_text().splitlines():
        match = re.match(r"(XL[0-5H]|XMB)\s.*\bw=([\d.]+)u\s+l=5u", line)
        if match:
            name, width = match.groups()
            units[names.get(name, name[2:])] = round(float(width) / 0.15)
    return units


@pytest.fixture(scope="module")
def drawn():
    layout = db.Layout()
    sheet, pins = trim_array.draw(layout)
    return layout, sheet, pins


def test_plan_holds_the_units_of_the_schematic():
    assert trim_array.count_units(trim_array.row_plan()) == schematic_units()


def test_every_row_ends_in_a_dummy_and_pairs_line_up():
    rows = trim_array.row_plan()
    assert len(rows) % 2 == 0
    for slots in rows:
        assert len(slots) == trim_array.SLOTS
        assert slots[0] is None and slots[-1] is None
    for lower, upper in zip(rows[0::2], rows[1::2]):
        assert [leg is None for leg in lower] == [leg is None for leg in upper]


def test_each_leg_is_one_run_of_cells():
    for slots in trim_array.row_plan():
        for leg in set(slots) - {None, "B"}:
            places = [j for j, found in enumerate(slots) if found == leg]
            assert places == list(range(places[0], places[0] + len(places)))


def unit_fingers(cell):
    found = 0
    for inst in cell.each_inst():
        params = inst.cell.pcell_parameters_by_name()
        if inst.cell.name.startswith("nmos") and params.get("l") == "5u" and params.get("w") == "0.15u":
            found += 1
    return found


def test_every_unit_finger_is_drawn(drawn):
    """The unit fingers of 0.15/5 um of both paths and their dummies, and those of XMD beside."""
    _, sheet, _ = drawn
    dummies = sum(leg is None for slots in trim_array.row_plan() for leg in slots)
    for path in sheet.paths.values():
        assert unit_fingers(path.s.cell) == sum(schematic_units().values()) + dummies
    for side in sheet.sides.values():
        assert unit_fingers(side.s.cell) == trim_array.DIODE_UNITS


def straps(path, layer, prefix):
    """Segments of one cell's width on the nets of a prefix, by net."""
    width = round((trim_array.PITCH - 0.22) * 1000)
    found = {}
    for net, box in path.b.nets[layer]:
        if net.startswith(prefix) and box.width() == width and box.height() == 200:
            found[net] = found.get(net, 0) + 1
    return found


LEGS = ["0", "1", "2", "3", "4", "5", "H", "B"]


def test_each_leg_node_has_one_strap_a_unit(drawn):
    """The strap segments drawn on each leg's node: 2^k for leg k, one for H, 210 for the base."""
    _, sheet, _ = drawn
    for path in sheet.paths.values():
        assert straps(path, "Metal2", "N") == {f"N{leg}": trim_array.units_of(leg) for leg in LEGS}


def test_each_cascode_gate_has_one_strap_a_unit(drawn):
    """Each leg's cascode gate carries a strap segment in each of its cells and nothing more."""
    _, sheet, _ = drawn
    for path in sheet.paths.values():
        assert straps(path, "Metal3", "G") == {f"G{leg}": trim_array.units_of(leg) for leg in LEGS}


def switches(cell, kind, width):
    found = 0
    for inst in cell.each_inst():
        params = inst.cell.pcell_parameters_by_name()
        if inst.cell.name.startswith(kind) and params.get("l") == "0.13u" and params.get("w") == width:
            found += 1
    return found


def test_every_cell_holds_its_switch(drawn):
    """R and XGD in every slot, dummies included, and XGP in every slot; the code inverters
    add one NMOS of 0.15 um and one PMOS of 0.3 um a leg."""
    _, sheet, _ = drawn
    slots = trim_array.ROWS * trim_array.SLOTS
    legs = len(trim_array.INVERTER_ORDER)
    for path in sheet.paths.values():
        assert switches(path.s.cell, "nmos", "0.15u") == 2 * slots + legs
        assert switches(path.s.cell, "pmos", "0.15u") == slots
        assert switches(path.s.cell, "pmos", "0.3u") == legs


def test_every_leg_has_its_track_in_its_row():
    layout = db.Layout()
    path = trim_array.Path(layout, "probe", None)
    path.draw_rows()
    assert sorted(path.tracks) == sorted(trim_array.INVERTER_ORDER)
    for row, legs in trim_array.SMALL_ROWS.items():
        first = trim_array.frame(row, 0)
        for k, leg in enumerate(legs, start=1):
            assert path.tracks[leg][1] == pytest.approx(first.y(trim_array.FIRST_TRACK + trim_array.TRACK * k))


def test_no_two_nets_meet_on_metal(drawn):
    _, sheet, _ = drawn
    for path in sheet.paths.values():
        assert path.b.check() == []


def test_paths_mirror_and_pins_sit_on_their_edges(drawn):
    _, sheet, pins = drawn
    assert set(pins) == set(PORTS)
    box = sheet.cell.dbbox()
    assert box.left == pytest.approx(-box.right, abs=1e-3)
    for net in ("T0", "T1", "T2", "T3", "T4", "T5"):
        layer, x1, y1, x2, y2 = pins[net][0]
        assert x2 == pytest.approx(box.right, abs=0.01)
    assert pins["CAL"][0][1] == pytest.approx(box.left, abs=0.01)
    for a, b in (("SA", "SB"), ("KA", "KB"), ("VCA", "VCB")):
        assert pins[a][0][1] == pytest.approx(-pins[b][0][3], abs=1e-3)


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
        shapes.append({(top.name, str(layout.get_info(li))): db.Region(top.begin_shapes_rec(li))
                       for top in layout.top_cells() for li in layout.layer_indexes()})
    assert shapes[0].keys() == shapes[1].keys()
    for name, region in shapes[0].items():
        assert (region ^ shapes[1][name]).is_empty(), name
