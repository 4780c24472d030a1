import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "merge_fingers"
sys.path.insert(0, str(ROOT / "tools"))

import merge_fingers  # noqa: E402


def run(source, tmp_path):
    merged = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "merge_fingers.py"), str(source), str(merged)],
                            capture_output=True, text=True)
    return result, merged


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        if line.startswith("X"):
            words = line.split()
            found[words[0]] = (words[1:5], dict(w.split("=", 1) for w in words[6:]))
    return found


def test_fingers_merge_and_others_stay(tmp_path):
    result, merged = run(CASES / "fingers.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "merged_devices = 4" in result.stdout
    assert "extracted_fingers = 7" in result.stdout
    found = devices(merged)
    assert set(found) == {"X0", "X4", "X5", "X6"}
    nets, params = found["X0"]
    assert nets == ["S", "G", "D", "VSS"]
    assert params["w"] == "0.6u" and params["ng"] == "4" and params["l"] == "5u"
    assert merge_fingers.value(params["ad"]) == pytest.approx(312e-15)
    assert merge_fingers.value(params["as"]) == pytest.approx(222e-15)
    assert merge_fingers.value(params["pd"]) == pytest.approx(4.16e-6)
    assert found["X4"][0][1] == "H"
    assert found["X5"][1]["w"] == "0.3u" and found["X6"][1]["l"] == "1u"
    assert "Cw0 D G 2.812e-16" in merged.read_text()


def test_swapped_source_side_keeps_its_junction(tmp_path):
    source = tmp_path / "pair.spice"
    source.write_text(".subckt p D S G B\n"
                      "X0 D G S B sg13_lv_pmos ad=1p as=3p pd=1u ps=3u w=1u l=0.13u\n"
                      "X1 S G D B sg13_lv_pmos ad=5p as=7p pd=5u ps=7u w=1u l=0.13u\n.ends p\n")
    result, merged = run(source, tmp_path)
    assert result.returncode == 0, result.stderr
    params = devices(merged)["X0"][1]
    assert merge_fingers.value(params["ad"]) == pytest.approx(8e-12)
    assert merge_fingers.value(params["as"]) == pytest.approx(8e-12)
    assert merge_fingers.value(params["pd"]) == pytest.approx(8e-6)
    source.write_text(source.read_text().replace("ad=5p as=7p", "ad=7p as=5p"))
    result, merged = run(source, tmp_path)
    params = devices(merged)["X0"][1]
    assert merge_fingers.value(params["ad"]) == pytest.approx(6e-12)
    assert merge_fingers.value(params["as"]) == pytest.approx(10e-12)


@pytest.mark.parametrize("name", ["garbled.spice", "no_subckt.spice", "missing.spice"])
def test_bad_input_fails(name, tmp_path):
    result, merged = run(CASES / name, tmp_path)
    assert result.returncode == 2
    assert "error" in result.stderr
    assert not merged.exists()
