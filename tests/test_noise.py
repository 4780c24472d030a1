"""Known-answer tests of the noise bench's measurements (tools/meas.py, tools/noise_bench.py)."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES_NOISE = ROOT / "tests" / "cases" / "noise"
sys.path.insert(0, str(ROOT / "tools"))
import meas  # noqa: E402
import noise_bench  # noqa: E402

FREQ = np.logspace(5, 9, 4 * 40 + 1)


# --- band integration ---

def test_band_rms_white():
    rms = meas.band_rms(FREQ, np.full(FREQ.size, 3e-9), 1e5, 5e8)
    assert rms == pytest.approx(3e-9 * math.sqrt(5e8 - 1e5), rel=2e-3)


def test_band_rms_flicker():
    density = np.sqrt(1e-10 / FREQ)
    rms = meas.band_rms(FREQ, density, 2e5, 3e8)
    assert rms == pytest.approx(math.sqrt(1e-10 * math.log(3e8 / 2e5)), rel=2e-3)


def test_band_rms_edges_between_points():
    freq = np.logspace(5, 9, 4 * 20 + 1)
    rms = meas.band_rms(freq, np.full(freq.size, 1.0), 1.5e5, 2.2e8)
    assert rms == pytest.approx(math.sqrt(2.2e8 - 1.5e5), rel=2e-3)


@pytest.mark.parametrize("freq,density,band", [
    (FREQ, np.ones(FREQ.size), (1e5, 2e9)),             # band beyond the sweep
    (FREQ, np.ones(FREQ.size), (1e4, 1e8)),
    (FREQ, np.r_[np.ones(FREQ.size - 1), np.nan], (1e5, 1e8)),
    (FREQ[::-1], np.ones(FREQ.size), (1e5, 1e8)),
    (FREQ, -np.ones(FREQ.size), (1e5, 1e8)),
    (FREQ, np.ones(FREQ.size - 1), (1e5, 1e8)),
    ([], [], (1e5, 1e8)),
])
def test_band_rms_rejects_missing_or_garbled(freq, density, band):
    with pytest.raises(ValueError):
        meas.band_rms(freq, density, *band)


# --- checks and figures ---

def test_thermal_ratio_of_a_resistor():
    resistance, temp = 10e3, 125.0
    density = math.sqrt(4 * 1.380649e-23 * (temp + 273.15) * resistance)
    assert meas.thermal_ratio(density, resistance, temp) == pytest.approx(1.0)
    assert meas.thermal_ratio(density / math.sqrt(2), resistance, temp) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        meas.thermal_ratio(float("nan"), resistance, temp)


def test_flat_gain_and_integration_from_trim():
    output = np.full(FREQ.size, 2e-12)
    referred = output / 180e-6
    gm = meas.flat_gain(FREQ, output, referred, 1e6, 1e8)
    assert gm == pytest.approx(180e-6)
    assert meas.integration_from_trim(9e-6, gm, 0.1) == pytest.approx(0.5)  # 50 mV / (0.1 mV/ps)
    sloped = referred * np.where(FREQ > 3e7, 1.2, 1.0)
    with pytest.raises(ValueError):
        meas.flat_gain(FREQ, output, sloped, 1e6, 1e8)
    with pytest.raises(ValueError):
        meas.integration_from_trim(9e-6, float("nan"), 0.1)


def test_integration_time():
    assert meas.integration_time(4.0, 4.9, 2.0, 15.6) == pytest.approx(0.9)
    with pytest.raises(ValueError):
        meas.integration_time(4.9, 4.0, 2.0, 15.6)
    with pytest.raises(ValueError):
        meas.integration_time(4.0, 40.0, 2.0, 15.6)  # the latch of a later cycle


def test_noise_figures():
    figures = meas.noise_figures(0.3, 2.0, 0.2)
    assert figures["jitter_mv"] == pytest.approx(0.4)
    assert figures["total_mv"] == pytest.approx(0.5)
    for bad in ((0.3, float("nan"), 0.2), (0.0, 2.0, 0.2), (0.3, 2.0, -0.1)):
        with pytest.raises(ValueError):
            meas.noise_figures(*bad)


# --- the bench's readers ---

def write_spectrum(folder, name, rows):
    text = " frequency onoise_spectrum inoise_spectrum\n" + "".join(f" {f:e} {o:e} {i:e}\n" for f, o, i in rows)
    (folder / f"{name}.txt").write_text(text)


def test_spectrum_columns(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_spectrum(tmp_path, "skew", [(1e5, 2.0, 5.0), (1e6, 1.0, 4.0)])
    freq, density = noise_bench.spectrum("skew", "inoise")
    assert freq.tolist() == [1e5, 1e6]
    assert density.tolist() == [5.0, 4.0]


def test_spectrum_missing_or_garbled(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        noise_bench.spectrum("skew", "onoise")
    (tmp_path / "skew.txt").write_text(" frequency onoise_spectrum inoise_spectrum\n 1e5 abc 1\n")
    with pytest.raises(SystemExit):
        noise_bench.spectrum("skew", "onoise")


def test_contributors_whole_devices_only(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "skew_devices.txt").write_text("\n".join([
        "inoise_total = 9.0",
        "onoise_total = 5.0",
        "onoise_total_n.xdut.xmpa.nsg13_lv_pmos = 3.0",
        "onoise_total_n.xdut.xmpa.nsg13_lv_pmos_idid = 2.9",
        "onoise_total_n.xdut.xrg.nr1 = 4.0",
        "onoise_total_n.xdut.xrg.nr1_body 1/f noise = 1.0",
        "onoise_total_n.xrchk.nr1 = 7.0",
    ]))
    total, ranked, whole = noise_bench.contributors("skew")
    assert total == 5.0
    assert whole == pytest.approx(25.0)
    assert ranked == [("n.xdut.xrg.nr1", 4.0), ("n.xdut.xmpa.nsg13_lv_pmos", 3.0)]
    (tmp_path / "skew_devices.txt").write_text("onoise_total_n.xdut.xrg.nr1 = 4.0\n")
    with pytest.raises(SystemExit):
        noise_bench.contributors("skew")


def test_inner_nets_follow_the_netlist(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES_NOISE / "schematic.spice"))
    assert noise_bench.inner("xdt.outp") == "xdut.xdt.outp"
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES_NOISE / "extracted.spice"))
    assert noise_bench.inner("xdt.outp") == "xdut.xdt_outp"
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES_NOISE / "missing.spice"))
    with pytest.raises(FileNotFoundError):
        noise_bench.inner("xdt.x")


def test_timing_known_answer(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES_NOISE / "schematic.spice"))
    segments, schedule, _ = noise_bench.transient_deck(1.2)
    values = {}
    for code, deltas, (first, last) in segments:
        rise = schedule.rise_time(last) * 1e-9
        skew = (code - 27) * 10e-12  # path B 10 ps earlier a code
        if deltas:
            values[f"k{code}_a"] = 0.0
            values[f"k{code}_z"] = -0.0015 * (code - 27)  # offset 1.5 mV a code: s = 0.15 mV/ps
        values |= {f"c{code}": rise, f"p{code}": rise + 2.5e-9,
                   f"x{code}": rise + 5.0e-9 - skew, f"y{code}": rise + 5.0e-9, f"s{code}": skew,
                   f"op{code}": rise + 6.0e-9, f"on{code}": rise + 9.0e-9}
    times = noise_bench.timing(values, segments, schedule)
    gain = meas.trim_gain(times["skews_ps"], times["offsets_mv"], times["t_starve_b_ns"])
    assert gain["s_mv_per_ps"] == pytest.approx(0.15)
    assert times["t_starve_a_ns"] == pytest.approx(2.5)
    assert times["t_starve_b_ns"] == pytest.approx(2.5 + 0.27)
    assert times["t_latch_ns"] == pytest.approx(1.0)
    del values["on27"]
    with pytest.raises(SystemExit):
        noise_bench.timing(values, segments, schedule)


def test_bench_fails_without_environment(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "noise_bench.py")], cwd=tmp_path,
                            env={"PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert result.returncode != 0
    assert "is not set" in result.stderr
