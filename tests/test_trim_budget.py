import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trim_budget"
sys.path.insert(0, str(ROOT / "tools"))

import trim_budget  # noqa: E402

GATE = trim_budget.GATE_FF_PER_UM2


def core(tmp_path, width=100, height=200):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("comp_core")
    top.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, width, height))
    # a larger cell beside it, so that the core is found by name
    layout.create_cell("other").shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 500, 500))
    path = tmp_path / "core.gds"
    layout.write(str(path))
    return path


def run(tmp_path, changes=(), gds=None):
    text = (CASES / "legs.spice").read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    netlist = tmp_path / "legs.spice"
    netlist.write_text(text)
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "trim_budget.py"), str(netlist),
                             str(gds or core(tmp_path)), "--schematic", str(CASES / "prech_drv.spice")],
                            capture_output=True, text=True, timeout=60)
    figures, missed = {}, set()
    for line in result.stdout.splitlines():
        words = line.split()
        if words[0] == "budget":
            assert words[4] in ("met", "missed")
            if words[4] == "missed":
                missed.add(words[1])
        else:
            figures[words[0]] = float(words[2])
    return result, figures, missed


def test_known_answer(tmp_path):
    result, figures, missed = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert missed == set()
    expected = {
        "a_n1_wiring_ff": 2.9, "a_n2_wiring_ff": 5.4, "a_nb_wiring_ff": 294.0, "b_nh_wiring_ff": 1.41,
        "a_n5_per_unit_ff": 1.4, "a_nh_per_unit_ff": 1.3, "b_n3_per_unit_ff": 1.45,
        "a_n2_excess_ff": -0.2, "a_nh_excess_ff": -0.1, "b_n3_excess_ff": 0.32,
        "a_spread_ff": 0.15, "b_spread_ff": 0.04,
        "nb_a_minus_b_ff": -2.1, "n3_a_minus_b_ff": -0.4, "d_a_minus_b_ff": -1.0,
        "a_s_wiring_ff": 20.5, "b_s_wiring_ff": 21.5, "s_schematic_xcs_ff": 10 * GATE, "s_sized_ff": 10 * GATE,
        "a_s_drawn_ff": 20.5 + 9 * GATE, "b_s_drawn_ff": 21.5 + 8 * GATE,
        "a_xcs_area_um2": 9, "b_xcs_area_um2": 8,
        "a_xcs_area_change_um2": 1 - 20.5 / GATE, "b_xcs_area_change_um2": 2 - 21.5 / GATE,
        "core_area_um2": 20000,
        "a_g3_per_unit_ff": 2.6, "b_gb_per_unit_ff": 2.6, "a_g0_excess_ff": 0.0, "b_gate_spread_ff": 0.0,
    }
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.006), name
    assert 10 < GATE < 15


@pytest.mark.parametrize("changes, expected", [
    ([("Cw14 xib_n0 VSS 1.41e-15", "Cw14 xib_n0 VSS 1.56e-15")], {"b_n0_per_unit_ff"}),
    ([("Cw4 xia_n5 VSS 3.88e-14", "Cw4 xia_n5 VSS 3.94e-14")], {"a_n5_excess_ff"}),
    ([("Cw4 xia_n5 VSS 3.88e-14", "Cw4 xia_n5 VSS 3.82e-14")], {"a_n5_excess_ff"}),
    ([("Cw11 xia_nh VSS 1.3e-15", "Cw11 xia_nh VSS 1.15e-15")], {"a_spread_ff"}),
    ([("Cw14 xib_n0 VSS 1.41e-15", "Cw14 xib_n0 VSS 1.15e-15")], {"b_spread_ff"}),
    ([("Cw1 xia_nb VSS 2.84e-13", "Cw1 xia_nb VSS 2.94e-13")], {"nb_a_minus_b_ff", "a_n4_excess_ff", "a_n5_excess_ff"}),
    ([("Cw13 xib_nb VSS 2.961e-13", "Cw13 xib_nb VSS 3.015e-13")], {"nb_a_minus_b_ff", "b_n5_excess_ff"}),
    ([("Cw12 sa VSS 1.6e-14", "Cw12 sa VSS 1.95e-14")], {"d_a_minus_b_ff"}),
    ([("Cw22 sb VSS 2.1e-14", "Cw22 sb VSS 2.35e-14")], {"d_a_minus_b_ff"}),
    ([("Cw100 xia_g0 VSS 2.6e-15", "Cw100 xia_g0 VSS 2.9e-15")], {"a_gate_spread_ff"}),
    ([("Cw113 xib_g5 VSS 83.2e-15", "Cw113 xib_g5 VSS 83.8e-15")], {"b_g5_excess_ff"}),
    ([("Cw113 xib_g5 VSS 83.2e-15", "Cw113 xib_g5 VSS 82.6e-15")], {"b_g5_excess_ff"}),
], ids=["per_unit", "excess_up", "excess_down", "spread_a", "spread_b", "leg_a_over_b", "leg_b_over_a",
        "d_a_over_b", "d_b_over_a", "gate_spread", "gate_excess_up", "gate_excess_down"])
def test_each_budget_crossed(changes, expected, tmp_path):
    result, _, missed = run(tmp_path, changes)
    assert result.returncode == 0, result.stderr
    assert missed == expected


def test_sized_area_replaces_the_schematic(tmp_path):
    text = (CASES / "legs.spice").read_text()
    netlist = tmp_path / "legs.spice"
    netlist.write_text(text)
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "trim_budget.py"), str(netlist), str(core(tmp_path)),
                             "--schematic", str(CASES / "prech_drv.spice"), "--sized-um2", "12"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["s_schematic_xcs_ff"]) == pytest.approx(10 * GATE, abs=0.006)
    assert float(figures["s_sized_ff"]) == pytest.approx(12 * GATE, abs=0.006)
    assert float(figures["a_s_drawn_minus_sized_ff"]) == pytest.approx(20.5 - 3 * GATE, abs=0.006)
    assert float(figures["b_xcs_area_change_um2"]) == pytest.approx(4 - 21.5 / GATE, abs=0.006)


def test_core_area_crossed(tmp_path):
    result, figures, missed = run(tmp_path, gds=core(tmp_path, 160, 150))
    assert result.returncode == 0, result.stderr
    assert figures["core_area_um2"] == pytest.approx(24000)
    assert missed == {"core_area_um2"}


@pytest.mark.parametrize("changes", [
    [("Cw6 xia_n3 VDD 1.12e-14\n", "")],
    [("Cw104 xia_g4 VSS 41.6e-15\n", "")],
    [("Cw17 xib_n3 VSS 1.16e-14", "Cw17 xib_n3 VSS")],
    [("Cw20 xib_nh VSS 1.41f", "Cw20 xib_nh VSS 1.41x")],
    [("X2 VSS sb VSS", "X2 VSS sb sb")],
    [("X1 VSS sa VSS VSS sg13_lv_nmos w=3u", "X1 VSS sa VSS VSS sg13_lv_nmos w=3u ng")],
], ids=["missing_node", "missing_gate", "garbled_capacitor", "bad_number", "missing_xcs", "garbled_device"])
def test_bad_netlist_fails(changes, tmp_path):
    result, _, _ = run(tmp_path, changes)
    assert result.returncode == 2
    assert "error" in result.stderr
    assert result.stdout == ""


def test_no_capacitor_or_file_fails(tmp_path):
    bare = [(line, "") for line in (CASES / "legs.spice").read_text().splitlines(keepends=True)
            if line.startswith("Cw")]
    assert run(tmp_path, bare)[0].returncode == 2
    assert run(tmp_path, gds=tmp_path / "absent.gds")[0].returncode == 2
