"""Tests of the converter's logic, rtl/arnica_ctrl.sv.

1. Icarus: tests/cases/tb_arnica_ctrl.sv, a self-checking bench with a behavioural comparator
   (known offset and trim gain) and ideal binary-weighted arrays; it must report no failed check
   and no unknown output, and it must catch planted slips in copies of the logic.
2. Lint (Verilator -Wall) and synthesis (yosys read_slang + synth).
3. ngspice: tests/cases/ctrl_smoke.sp runs benches/arnica_ctrl.inc (d_cosim with
   build/cosim/arnica_cosim.so, built by tools/build_cosim.sh) with a clock and a scripted DEC;
   READY, TRIM_OUT and three codes must come out as scripted. A missing .so fails.
"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "arnica_ctrl.sv"
WRAPPER = ROOT / "rtl" / "arnica_cosim.sv"
TB = ROOT / "tests" / "cases" / "tb_arnica_ctrl.sv"
SMOKE_DECK = ROOT / "tests" / "cases" / "ctrl_smoke.sp"
INC = ROOT / "benches" / "arnica_ctrl.inc"
SO = ROOT / "build" / "cosim" / "arnica_cosim.so"

READY_EDGES = 55          # falling edges from RST_N rising to READY (documented in the RTL)
TCLK = 31.25e-9

# --------------------------------------------------------------------------- Icarus bench


def parse_figures(text):
    """'name = number' lines of the bench; raises if the run did not finish cleanly."""
    if "TB_DONE" not in text:
        raise RuntimeError("bench did not finish (no TB_DONE):\n" + text[-2000:])
    figs = {}
    for m in re.finditer(r"^(\w+) = (\S+)\s*$", text, re.M):
        try:
            figs[m.group(1)] = int(m.group(2))
        except ValueError as e:
            raise RuntimeError(f"garbled figure line: {m.group(0)!r}") from e
    for name in ("checks", "failures", "reset_x", "ready_cycles"):
        if name not in figs:
            raise RuntimeError(f"bench printed no {name}")
    return figs


def run_icarus(rtl, workdir):
    """Compile and run the bench around `rtl`; return its figures."""
    rtl = Path(rtl)
    if not rtl.is_file():
        raise RuntimeError(f"missing RTL: {rtl}")
    vvp = Path(workdir) / "tb.vvp"
    comp = subprocess.run(
        ["iverilog", "-g2012", "-o", str(vvp), str(rtl), str(TB)],
        capture_output=True, text=True)
    if comp.returncode != 0:
        raise RuntimeError("iverilog failed:\n" + comp.stdout + comp.stderr)
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True,
                         cwd=workdir)
    if run.returncode != 0:
        raise RuntimeError("vvp failed:\n" + run.stdout + run.stderr)
    return parse_figures(run.stdout)


def test_icarus_bench_passes(tmp_path):
    figs = run_icarus(RTL, tmp_path)
    assert figs["failures"] == 0
    assert figs["reset_x"] == 0
    assert figs["checks"] > 10000        # the bench really checked the timeline
    assert figs["ready_cycles"] == READY_EDGES
    assert figs["ready_cycles"] <= 64


# Planted slips (copies only): each must be caught by the bench.
MUTATIONS = {
    "tie_clears_bit": ("(ones_now >= 4'd5)", "(ones_now >= 4'd4)"),
    "wrong_plate_side": ("bpa_p[dbit_j - 4'd1] <= 1'b0;", "bpa_n[dbit_j - 4'd1] <= 1'b0;"),
    "one_flop_synchroniser": ("else        rst_sync <= {rst_sync[0], 1'b1};",
                              "else        rst_sync <= 2'b11;"),
    "dvalid_not_cleared": ("      dvalid <= 1'b0;\n      case", "      case"),
    "d0_dropped": ("dout   <= {code[9:1], dec};", "dout   <= {code[9:1], 1'b0};"),
    "trim_ovr_not_live": ("          if (trim_ovr) begin\n            trim     <= trim_in;",
                          "          if (1'b0) begin\n            trim     <= trim_in;"),
}


@pytest.mark.parametrize("name", sorted(MUTATIONS))
def test_icarus_bench_catches_slip(tmp_path, name):
    old, new = MUTATIONS[name]
    src = RTL.read_text()
    assert src.count(old) == 1, f"slip {name}: text not found once in the RTL"
    bad = tmp_path / "arnica_ctrl.sv"
    bad.write_text(src.replace(old, new))
    try:
        figs = run_icarus(bad, tmp_path)
    except RuntimeError:
        return                               # did not finish: caught
    assert figs["failures"] > 0


def test_icarus_bench_catches_unreset_output(tmp_path):
    src = RTL.read_text()
    old = "      dvalid   <= 1'b0;\n      ready    <= 1'b0;"
    assert src.count(old) == 1
    bad = tmp_path / "arnica_ctrl.sv"
    bad.write_text(src.replace(old, "      ready    <= 1'b0;"))
    figs = run_icarus(bad, tmp_path)
    assert figs["reset_x"] > 0


def test_icarus_missing_rtl_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_icarus(tmp_path / "no_such_file.sv", tmp_path)


def test_icarus_garbled_rtl_fails(tmp_path):
    bad = tmp_path / "arnica_ctrl.sv"
    bad.write_text(RTL.read_text().replace("endmodule", "endmodul"))
    with pytest.raises(RuntimeError):
        run_icarus(bad, tmp_path)


def test_parse_figures_rejects_garbled_output():
    with pytest.raises(RuntimeError):
        parse_figures("checks = 10\nfailures = 0\n")                  # no TB_DONE
    with pytest.raises(RuntimeError):
        parse_figures("checks = 10\nfailures = x\nreset_x = 0\nready_cycles = 55\nTB_DONE\n")
    with pytest.raises(RuntimeError):
        parse_figures("checks = 10\nfailures = 0\nready_cycles = 55\nTB_DONE\n")  # no reset_x
    figs = parse_figures("checks = 10\nfailures = 3\nreset_x = 1\nready_cycles = 55\nTB_DONE\n")
    assert figs["failures"] == 3 and figs["reset_x"] == 1


# --------------------------------------------------------------------------- lint, synthesis


def test_verilator_lint():
    r = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "arnica_cosim",
                        str(RTL), str(WRAPPER)], capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "%Warning" not in r.stdout + r.stderr


def test_yosys_synthesis(tmp_path):
    r = subprocess.run(["yosys", "-p", f"read_slang {RTL}; synth -top arnica_ctrl; stat"],
                       capture_output=True, text=True, cwd=tmp_path)
    assert r.returncode == 0, r.stdout[-3000:] + r.stderr
    assert "Latch" not in r.stdout and "$_DLATCH" not in r.stdout
    # Every flop on the falling edge (NN: negative clock, active-low reset).
    flops = re.findall(r"^\s+(\d+)\s+\$_(?:DFF|DFFE|SDFF|ALDFF)\w*_\s*$", r.stdout, re.M)
    assert flops, "no flops in the synthesised logic"
    assert not re.search(r"\$_DFFE?_P", r.stdout), "a flop on the rising edge"


# --------------------------------------------------------------------------- ngspice co-simulation

ERROR_WORDS = re.compile(
    r"error|warning|cannot|failed|fatal|not found|unable|abort|mismatch|singular|too small",
    re.I)


def run_smoke(workdir, root_for_so=ROOT, tstop=None):
    """Run the smoke deck in `workdir`; returns the path of its data. Raises on any error."""
    workdir = Path(workdir)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise RuntimeError(f"missing {spiceinit}")
    shutil.copy(spiceinit, workdir / ".spiceinit")
    inc = INC.read_text()
    if "$ROOT/build/cosim/arnica_cosim.so" not in inc:
        raise RuntimeError("arnica_ctrl.inc does not name $ROOT/build/cosim/arnica_cosim.so")
    (workdir / "arnica_ctrl.inc").write_text(inc.replace("$ROOT", str(root_for_so)))
    deck = SMOKE_DECK.read_text()
    if tstop is not None:
        deck, n = re.subn(r"^tran (\S+) (\S+)", rf"tran \1 {tstop}", deck, flags=re.M)
        if n != 1:
            raise RuntimeError("no tran line in the smoke deck")
    (workdir / "ctrl_smoke.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2")
    r = subprocess.run(["ngspice", "-b", "ctrl_smoke.sp"], capture_output=True, text=True,
                       cwd=workdir, env=env)
    log = r.stdout + r.stderr
    (workdir / "ngspice.log").write_text(log)
    if r.returncode != 0:
        raise RuntimeError(f"ngspice exited {r.returncode}:\n{log[-3000:]}")
    bad = [ln for ln in log.splitlines() if ERROR_WORDS.search(ln)]
    if bad:
        raise RuntimeError("ngspice reported:\n" + "\n".join(bad[:20]))
    dat = workdir / "ctrl_smoke.dat"
    if not dat.is_file():
        raise RuntimeError("ngspice wrote no ctrl_smoke.dat")
    return dat


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path}: too short")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise ValueError(f"{path}: no header")
    rows = []
    for ln in lines[1:]:
        vals = ln.split()
        if len(vals) != len(names):
            raise ValueError(f"{path}: row with {len(vals)} values, header has {len(names)}")
        rows.append([float(v) for v in vals])
    data = np.array(rows)
    if not np.all(np.diff(data[:, 0]) > 0):
        raise ValueError(f"{path}: time not increasing")
    return {n: data[:, i] for i, n in enumerate(names)}


def crossings(t, v, level, rising):
    """Times where v crosses level (linear interpolation)."""
    above = v > level
    idx = np.where((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def analyse_smoke(sig, vdd=1.2):
    """READY timing, trim codes and the codes at each DVALID from the smoke run's signals."""
    need = ["time", "v(clk)", "v(rst_n)", "v(ready)", "v(dvalid)", "v(cals)", "v(shrt)"]
    need += [f"v(dout{i})" for i in range(10)] + [f"v(to{i})" for i in range(6)]
    need += [f"v(t{i})" for i in range(6)]
    missing = [n for n in need if n not in sig]
    if missing:
        raise ValueError(f"missing signals: {missing}")
    t, th = sig["time"], vdd / 2

    def bits(prefix, n, when):
        return sum(int(np.interp(when, t, sig[f"v({prefix}{i})"]) > th) << i for i in range(n))

    fall = crossings(t, sig["v(clk)"], th, rising=False)
    rst_up = crossings(t, sig["v(rst_n)"], th, rising=True)
    rdy_up = crossings(t, sig["v(ready)"], th, rising=True)
    if len(rst_up) != 1 or len(rdy_up) != 1:
        raise ValueError(f"RST_N rose {len(rst_up)} times, READY {len(rdy_up)} times")
    if len(crossings(t, sig["v(ready)"], th, rising=False)):
        raise ValueError("READY fell")
    ready_edges = int(np.sum((fall > rst_up[0]) & (fall < rdy_up[0])))
    ready_delay = rdy_up[0] - fall[fall < rdy_up[0]][-1]
    dv_up = crossings(t, sig["v(dvalid)"], th, rising=True)
    dv_dn = crossings(t, sig["v(dvalid)"], th, rising=False)
    codes = [bits("dout", 10, x + TCLK / 2) for x in dv_up]
    widths = [d - u for u, d in zip(dv_up, dv_dn)]

    def high_time(name):
        up = crossings(t, sig[name], th, rising=True)
        dn = crossings(t, sig[name], th, rising=False)
        if len(up) != 1 or len(dn) != 1:
            raise ValueError(f"{name}: {len(up)} rising and {len(dn)} falling edges")
        return dn[0] - up[0]

    return {
        "ready_edges": ready_edges,
        "ready_delay": ready_delay,
        "trim_out": bits("to", 6, t[-1]),
        "trim": bits("t", 6, t[-1]),
        "codes": codes,
        "dvalid_widths": widths,
        "dvalid_first_after_ready": (dv_up[0] - rdy_up[0]) if len(dv_up) else None,
        "cals_high": high_time("v(cals)"),
        "shrt_high": high_time("v(shrt)"),
    }


def test_cosim_smoke(tmp_path):
    assert SO.is_file(), f"{SO} missing: run tools/build_cosim.sh first"
    for src in (RTL, WRAPPER):
        assert SO.stat().st_mtime >= src.stat().st_mtime, f"{SO} older than {src}: rebuild"
    res = analyse_smoke(read_wrdata(run_smoke(tmp_path)))
    assert res["ready_edges"] == READY_EDGES
    assert 0 < res["ready_delay"] < 1e-9
    # Scripted DEC: majority per trim bit 5 -> 0, tie -> 1, 3 -> 1, 8 -> 0, 0 -> 1, 6 -> 0.
    assert res["trim_out"] == 0b011010
    assert res["trim"] == 0b011010
    # Three conversions; every DOUT bit toggles between the first two and back.
    assert res["codes"] == [718, 305, 718]
    assert len(res["dvalid_widths"]) == 2          # the third DVALID is high at the end
    for w in res["dvalid_widths"]:
        assert abs(w - TCLK) < 0.05 * TCLK
    assert abs(res["dvalid_first_after_ready"] - 16 * TCLK) < 0.02 * TCLK
    assert abs(res["cals_high"] - 3 * TCLK) < 0.02 * TCLK
    assert abs(res["shrt_high"] - 52 * TCLK) < 0.02 * TCLK


def test_cosim_missing_so_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_smoke(tmp_path, root_for_so=tmp_path / "no_project", tstop="0.1u")


def test_read_wrdata_rejects_garbled(tmp_path):
    f = tmp_path / "bad.dat"
    f.write_text("time v(clk)\n0 0\n1e-9 1.2 7\n2e-9 0\n")
    with pytest.raises(ValueError):
        read_wrdata(f)
    f.write_text("")
    with pytest.raises(ValueError):
        read_wrdata(f)
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "none.dat")


def synthetic(ready_after_edges, n_edges=80, dt=0.05e-9):
    """Signals with a known answer: READY rises 0.2 ns after falling edge number
    `ready_after_edges` counted from RST_N rising (which happens in a high half)."""
    t = np.arange(0, (n_edges + 2) * TCLK, dt)
    clk = np.where((t % TCLK) < TCLK / 2, 1.2, 0.0)          # falling edges at (n + 1/2) T
    t_rst = 1.3 * TCLK                                          # high half, after falling edge 0
    t_rdy = (ready_after_edges + 0.5) * TCLK + 0.2e-9
    sig = {"time": t, "v(clk)": clk,
           "v(rst_n)": np.where(t > t_rst, 1.2, 0.0),
           "v(ready)": np.where(t > t_rdy, 1.2, 0.0),
           "v(dvalid)": np.where((t > t_rdy + 16 * TCLK) & (t < t_rdy + 17 * TCLK), 1.2, 0.0),
           "v(cals)": np.where((t > 5 * TCLK) & (t < 8 * TCLK), 1.2, 0.0),
           "v(shrt)": np.where((t > 5 * TCLK) & (t < 9 * TCLK), 1.2, 0.0)}
    code, trim = 0b1000000001, 0b100110
    for i in range(10):
        sig[f"v(dout{i})"] = np.full_like(t, 1.2 * ((code >> i) & 1))
    for i in range(6):
        sig[f"v(to{i})"] = np.full_like(t, 1.2 * ((trim >> i) & 1))
        sig[f"v(t{i})"] = np.full_like(t, 1.2 * ((trim >> (5 - i)) & 1))   # reversed on purpose
    return sig


@pytest.mark.parametrize("n", [40, 55])
def test_analyse_smoke_known_answer(n):
    res = analyse_smoke(synthetic(n))
    assert res["ready_edges"] == n                    # rising edges would give n - 1
    assert abs(res["ready_delay"] - 0.2e-9) < 0.1e-9
    assert res["codes"] == [0b1000000001]             # MSB and LSB in place
    assert res["trim_out"] == 0b100110
    assert res["trim"] == 0b011001                    # the reversed vector reads reversed
    assert abs(res["cals_high"] - 3 * TCLK) < 0.01 * TCLK
    assert abs(res["shrt_high"] - 4 * TCLK) < 0.01 * TCLK


def test_analyse_smoke_rejects_missing_signal():
    sig = synthetic(55)
    del sig["v(ready)"]
    with pytest.raises(ValueError):
        analyse_smoke(sig)
    sig = synthetic(55)
    sig["v(ready)"] = np.zeros_like(sig["time"])      # READY never rises
    with pytest.raises(ValueError):
        analyse_smoke(sig)
