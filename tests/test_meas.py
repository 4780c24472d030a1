"""Known-answer tests of the measurements in tools/meas.py, tools/adc_bench.py and tools/comp_bench.py,
and of the converter's step schedule in tools/ngstep.py."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import adc_bench  # noqa: E402
import comp_bench  # noqa: E402
import meas  # noqa: E402
import ngstep  # noqa: E402

CASES = ROOT / "tests" / "cases"


# --- trim ---

def test_trim_offsets_sign_and_order():
    codes = list(range(63, -1, -1))
    vth = [0.030 - 0.060 * code / 63 for code in codes]  # threshold falls as the code rises
    off = meas.trim_offsets(codes, vth)
    assert off[0] == pytest.approx(-30.0)
    assert off[63] == pytest.approx(30.0)
    assert np.all(np.diff(off) > 0)


@pytest.mark.parametrize("codes", [list(range(63)), list(range(63)) + [62], [float("nan")] + list(range(1, 64))])
def test_trim_offsets_rejects_missing_or_garbled_codes(codes):
    with pytest.raises(ValueError):
        meas.trim_offsets(codes, [0.0] * len(codes))


def test_trim_offsets_rejects_nan_threshold():
    vth = [0.0] * 64
    vth[5] = float("nan")
    with pytest.raises(ValueError):
        meas.trim_offsets(list(range(64)), vth)


def test_trim_figures_linear_law():
    off = np.linspace(-30.0, 30.0, 64)
    fig = meas.trim_figures(off)
    assert fig["reach_neg_mv"] == pytest.approx(30.0)
    assert fig["reach_pos_mv"] == pytest.approx(30.0)
    assert fig["step_max_mv"] == pytest.approx(60.0 / 63)
    assert fig["monotonic"] == 1
    assert fig["zero_code"] in (31, 32)


@pytest.mark.parametrize("low,high", [(-20.0, 40.0), (-40.0, 20.0)])
def test_trim_figures_unequal_sides_both_orders(low, high):
    fig = meas.trim_figures(np.linspace(low, high, 64))
    assert fig["reach_neg_mv"] == pytest.approx(-low)
    assert fig["reach_pos_mv"] == pytest.approx(high)


def test_trim_figures_largest_step_and_non_monotonic():
    off = np.linspace(-30.0, 30.0, 64)
    off[40] += 2.0  # a step of about 2.95 mV up, then one down
    fig = meas.trim_figures(off)
    assert fig["step_max_mv"] == pytest.approx(2.0 + 60.0 / 63)
    assert fig["monotonic"] == 0
    assert fig["step_min_mv"] < 0


def test_half_step_in_steps_of_the_local_step():
    off = np.arange(64) * 1.2 - 32.4
    half = meas.half_step(off, off[27] - 0.6, 27)
    assert half["shift_mv"] == pytest.approx(-0.6)
    assert half["steps"] == pytest.approx(-0.5)


def test_half_step_sign_follows_the_shift():
    off = np.arange(64) * 1.2 - 32.4
    assert meas.half_step(off, off[27] + 0.3, 27)["steps"] == pytest.approx(0.25)


@pytest.mark.parametrize("code,shifted", [(0, 1.0), (63, 1.0), (27, float("nan"))])
def test_half_step_rejects_edge_code_or_garbled_value(code, shifted):
    with pytest.raises(ValueError):
        meas.half_step(np.arange(64) * 1.0, shifted, code)


def test_half_step_rejects_falling_law():
    with pytest.raises(ValueError):
        meas.half_step(-np.arange(64) * 1.0, 0.0, 27)


def test_trim_figures_one_sided_reach_is_zero_not_negative():
    fig = meas.trim_figures(np.linspace(5.0, 40.0, 64))
    assert fig["reach_neg_mv"] == 0.0


def test_trim_figures_rejects_short_table():
    with pytest.raises(ValueError):
        meas.trim_figures(np.zeros(63))


def test_trim_gain_known_slope():
    skew = np.linspace(-150.0, 150.0, 64)
    fig = meas.trim_gain(skew, 0.1 * skew + 2.0, 2.5)
    assert fig["s_mv_per_ps"] == pytest.approx(0.1)
    assert fig["s_t0_mv"] == pytest.approx(250.0)


def test_trim_gain_rejects_flat_skew_and_bad_t0():
    with pytest.raises(ValueError):
        meas.trim_gain(np.zeros(64), np.zeros(64), 2.0)
    with pytest.raises(ValueError):
        meas.trim_gain(np.arange(64.0), np.arange(64.0), -1.0)


# --- comparator ---

@pytest.mark.parametrize("order", [1, -1])
def test_decision_times_worst_in_both_orders(order):
    clk = [10.0, 40.0][::order]
    dec = [13.0, 47.5][::order]  # 3.0 and 7.5 ns
    result = meas.decision_times(clk, dec, [(1, 1), (0, 0)])
    assert result["worst_ns"] == pytest.approx(7.5)
    assert sorted(result["times_ns"]) == pytest.approx([3.0, 7.5])


def test_decision_times_fails_when_decisions_do_not_differ():
    with pytest.raises(ValueError):
        meas.decision_times([10.0, 40.0], [13.0, 43.0], [(1, 1), (0, 1)])


def test_decision_times_fails_on_swapped_edges():
    with pytest.raises(ValueError):
        meas.decision_times([13.0], [10.0], [(1, 1)])


def test_tail_lead_takes_earliest_release_and_worst_case():
    lead = meas.tail_lead([1.0, 1.0], [3.0, 2.0], [2.5, 4.0])
    assert lead == pytest.approx(1.0)
    assert meas.tail_lead([1.0, 1.0], [2.0, 3.0], [4.0, 2.5]) == pytest.approx(1.0)


def test_tracker_bracket_check():
    deltas = comp_bench.first_deltas()
    values = {"k_a": 0.0, "k_z": 0.020}
    assert comp_bench.tracked(values, "k", deltas) == pytest.approx(0.020)
    values = {"k_a": 0.0, "k_z": sum(deltas)}  # every step one way: the threshold is beyond reach
    with pytest.raises(SystemExit):
        comp_bench.tracked(values, "k", deltas)


def test_schedule_pwl_times_increase():
    schedule = comp_bench.Schedule()
    schedule.add(comp_bench.first_deltas(), 0, 0.75, reset=True)
    schedule.add(comp_bench.next_deltas(), 1, 0.75)
    for text in (schedule.pwl(lambda c: c[0], windowed=True), schedule.pwl(lambda c: 1.2 * (c[1] & 1)), schedule.reset_pwl()):
        times = [float(word[:-1]) for word in text.split()[0::2]]
        assert all(b > a for a, b in zip(times, times[1:]))
    # the code source steps to 1 inside the low half before the first cycle of code 1
    text = schedule.pwl(lambda c: c[1])
    pairs = list(zip(text.split()[0::2], text.split()[1::2]))
    first_one = next(float(t[:-1]) for t, v in pairs if float(v) == 1.0)
    start = comp_bench.FIRST_NS + len(comp_bench.first_deltas()) * comp_bench.T_NS
    assert start - comp_bench.T_NS < first_one < start


# --- settling after a cold start ---

def wake_record(tau_us, start_mv=5.0):
    times = 0.4 + 0.3125 * np.arange(1, 25)
    offset = 20.0 + start_mv * np.exp(-times / tau_us)
    vc = 0.78 * (1 - np.exp(-times / 0.9))
    vbs = 0.45 * (1 - np.exp(-times / 0.7))
    return times, offset, vc, vbs


def test_wake_settling_known_answer():
    times, offset, vc, vbs = wake_record(0.8)
    result = meas.wake_settling(times, offset, vc, vbs, 0.195)
    # 5 mV exp(-t / 0.8 us) falls under 0.195 mV at 2.59 us; the next search ends at 2.9 us
    assert result["settle_us"] == pytest.approx(2.9)
    assert result["vc_settle_us"] == pytest.approx(4.15)
    assert result["vbs_settle_us"] == pytest.approx(3.525)
    # twice the time constant gives a clearly later time, not the same one
    assert meas.wake_settling(*wake_record(1.6), 0.195)["settle_us"] > 4.5


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settle_time_takes_the_last_excursion_of_either_sign(sign):
    times = np.arange(1.0, 11.0)
    values = np.zeros(10)
    values[2] = sign * 1.0
    values[5] = -sign * 0.5
    assert meas.settle_time(times, values, 0.1) == pytest.approx(7.0)
    values[5] = 0.0
    assert meas.settle_time(times, values, 0.1) == pytest.approx(4.0)


def test_settle_time_counts_an_unbracketed_search_as_outside():
    times = np.arange(1.0, 11.0)
    values = np.zeros(10)
    values[6] = float("nan")
    assert meas.settle_time(times, values, 0.1) == pytest.approx(8.0)


@pytest.mark.parametrize("values", [[0.0] * 9 + [float("nan")], [0.0] * 8 + [1.0, 0.0], [0.0] * 3])
def test_settle_time_fails_on_a_record_that_has_not_settled(values):
    with pytest.raises(ValueError):
        meas.settle_time(np.arange(1.0, 1.0 + len(values)), values, 0.1)


def test_wake_settling_rejects_garbled_inputs():
    times, offset, vc, vbs = wake_record(0.8)
    with pytest.raises(ValueError):
        meas.wake_settling(times, offset, vc[:-1], vbs, 0.195)
    with pytest.raises(ValueError):
        meas.wake_settling(times[::-1], offset, vc, vbs, 0.195)
    with pytest.raises(ValueError):
        meas.wake_settling(times, offset, -vc, vbs, 0.195)
    with pytest.raises(ValueError):
        meas.wake_settling(times, offset, vc, vbs, 0.0)


def test_inner_net_follows_the_netlist(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("X2 xib_n4 xib_vbs kb VSS sg13_lv_nmos w=2.4u l=5u\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert comp_bench.inner_net("xib", "vbs") == "xdut.xib_vbs"
    netlist.write_text("XMD VBS VBS VSS VSS sg13_lv_nmos w=3.15u l=5u ng=21\n")
    assert comp_bench.inner_net("xib", "vbs") == "xdut.xib.vbs"


# --- converter ---

def levels_for(code, vdd=1.2):
    return [vdd if code >> bit & 1 else 0.0 for bit in range(10)]


@pytest.mark.parametrize("code", [0, 1, 511, 512, 972, 1023])
def test_code_from_levels_round_trip(code):
    assert meas.code_from_levels(levels_for(code), 1.2) == code


def test_code_from_levels_bit_order():
    # bit 0 alone is code 1, not 512: a reversed bus would give 512
    assert meas.code_from_levels([1.2] + [0.0] * 9, 1.2) == 1


def test_code_from_levels_rejects_mid_rail_and_missing():
    with pytest.raises(ValueError):
        meas.code_from_levels([0.6] + [0.0] * 9, 1.2)
    with pytest.raises(ValueError):
        meas.code_from_levels([0.0] * 9, 1.2)


def test_ideal_code():
    assert meas.ideal_code(0.0) == 511.5
    assert meas.ideal_code(0.9) == pytest.approx(511.5 + 460.8)
    assert meas.ideal_code(-0.9) == pytest.approx(511.5 - 460.8)


def test_adc_figures_known_answer():
    fig = meas.adc_figures(520, [512, 975, 48], [0.0, 0.9, -0.9], 720.0, 720.0 + 54.3 * 31.25, 31.25)
    assert fig["os_pre_mv"] == pytest.approx(8.5 * 1.953125)
    assert fig["seed_big"] == 1
    assert fig["os_cal_lsb"] == pytest.approx(0.5)
    assert fig["code_err_lsb"] == pytest.approx(max(abs(975 - 972.3), abs(48 - 50.7)))
    assert fig["cal_cycles"] == 55


@pytest.mark.parametrize("pre,big", [(519, 0), (504, 0), (520, 1), (503, 1)])
def test_adc_seed_big_threshold_both_signs(pre, big):
    fig = meas.adc_figures(pre, [512, 972, 51], [0.0, 0.9, -0.9], 0.0, 100.0, 31.25)
    assert fig["seed_big"] == big


def test_adc_figures_rejects_bad_inputs():
    with pytest.raises(ValueError):
        meas.adc_figures(512, [512, 972], [0.9, 0.0], 0.0, 100.0, 31.25)
    with pytest.raises(ValueError):
        meas.adc_figures(512, [512], [0.0], 100.0, 50.0, 31.25)
    with pytest.raises(ValueError):
        meas.adc_figures(1024, [512], [0.0], 0.0, 50.0, 31.25)


def case_values(name, text=None):
    return adc_bench.read_values(text if text is not None else (CASES / name).read_text())


def case_figures(pre=None, main=None):
    return adc_bench.figures(case_values("adc_pre.log", pre), case_values("adc.log", main), 1.2)


def test_adc_bench_case():
    figures = case_figures()
    assert figures["code_pre"] == 521
    assert (figures["code_0v"], figures["code_p09"], figures["code_n09"]) == (512, 970, 53)
    assert figures["cal_cycles"] == 55
    assert figures["code_err_lsb"] == pytest.approx(2.3, abs=1e-6)
    # 1.2 V x 40 uA + 1.0 V x 10 uA + 5 uA x 0.4 V
    assert figures["power_uw"] == pytest.approx(48.0 + 10.0 + 2.0)
    assert figures["logic_power_uw"] == pytest.approx(12.0)


GARBLED = [
    ("main", "b3_1 ", "bx_1 "),  # a DOUT bit missing
    ("main", "i_vdd  = -4.0e-05", "i_vdd  = garbage"),  # a number garbled
    ("main", "tready = 2.361875e-06", ""),  # READY never rose
    ("pre", "b9_1 ", "b9_x "),  # a bit of the conversion before calibration missing
    # a conversion that ended a cycle late: the sequence has moved, so the figures would be misread
    ("main", "tdv_2 = 3.3926e-06", "tdv_2 = 3.4239e-06"),
    ("pre", "tdv_1 = 1.26763e-06", "tdv_1 = 1.29888e-06"),
]


@pytest.mark.parametrize("which,old,new", GARBLED)
def test_adc_bench_fails_on_garbled_or_missing_lines(which, old, new):
    text = (CASES / ("adc.log" if which == "main" else "adc_pre.log")).read_text()
    assert old in text
    with pytest.raises(SystemExit):
        case_figures(**{which: text.replace(old, new)})


def test_adc_bench_runs_must_not_be_swapped():
    # the pre-calibration log has one conversion where the calibrated run has three
    with pytest.raises(SystemExit):
        adc_bench.figures(case_values("adc.log"), case_values("adc_pre.log"), 1.2)


def test_adc_bench_fails_without_environment(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "adc_bench.py")], env=env, capture_output=True, text=True)
    assert done.returncode != 0


def test_adc_bench_fails_when_ngspice_fails(tmp_path):
    # no models and no cells: ngspice stops on the first device, and the bench must exit non-zero
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2",
               SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "adc_bench.py")], env=env, capture_output=True, text=True)
    assert done.returncode != 0
    assert "ngspice failed" in done.stderr


# --- step schedule ---

def test_step_schedule_of_the_converter_decks():
    s = ngstep.Schedule(0.1e-9, 0.5e-9, 31.25e-9, 1.0e-9, 18.125e-9)
    assert s.limit(0.0) == pytest.approx(0.5e-9)
    assert s.limit(1.0e-9) == pytest.approx(0.1e-9)
    assert s.limit(18.0e-9 + 31.25e-9 * 100) == pytest.approx(0.1e-9)
    assert s.limit(20.0e-9) == pytest.approx(0.5e-9)
    # a step from the low half ends where the next window opens, and is never cut below the fine step
    assert s.limit(32.0e-9) == pytest.approx(0.25e-9)
    assert s.limit(32.2e-9) == pytest.approx(0.1e-9)


def test_ngstep_fails_on_a_bad_schedule(tmp_path):
    deck = tmp_path / "x.sp"
    deck.write_text("* x\n.end\n")
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "ngstep.py"), str(deck), "0.5", "0.1", "31.25", "1", "18"],
                          capture_output=True, text=True)
    assert done.returncode != 0


def test_ngstep_follows_the_schedule_from_a_cold_start(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text("* rc from a cold start\nv1 a 0 pwl(0 0 5n 1)\nr1 a b 1k\nc1 b 0 1p\n"
                    ".tran 0.05n 40n 0 0.5n uic\n.control\nset num_threads=1\nrun\n.endc\n.end\n")
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "ngstep.py"), str(deck), "0.05", "0.5", "10", "-0.5", "5"],
                          capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
