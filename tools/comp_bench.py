"""The comparator benches of arnica-sar: threshold tracking on comp_core in ngspice."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import meas  # noqa: E402
import ngrun  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "comp_fixture.inc"
WAKE_FIXTURE = ROOT / "benches" / "wake_fixture.inc"
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
T_NS = 31.25
FIRST_NS = 2.0
WINDOW_NS = (17.5, 18.5)  # tracker update, in the low half
TMAX_NS = 0.05  # at 0.1 ns the threshold moved by 0.6 mV against 20 ps, at 50 ps by 0.03 mV
COARSE_NS = 0.5
FINE_NS = (-0.5, 12.0)  # window of TMAX_NS about each CLK rise
CHUNKS = 1  # fresh runs started side by side disagreed by 0.3-0.5 mV at their first code
SETTLE = 14  # cycles until the bias reaches its clocked state
SWEEP_CODES = (0, 9, 18, 27, 36, 45, 54, 63)
RAMP_NS = 50.0
WAKE_SEARCHES = 18
LSB_MV = 1000.0 * 2.0 / 1024


def first_deltas(start=0.032, steps=11, settle=SETTLE):
    """Settling from the operating point, then a wide search."""
    return [0.0] * settle + [start / 2 ** n for n in range(steps)]


def comp_deltas():
    """A comp case: settling, the wide search, then a fine pass from 2 mV."""
    return first_deltas() + [0.002 / 2 ** n for n in range(6)]


def next_deltas(start=0.002, steps=6, settle=2):
    """After a code change: settling, then a fine pass from the last threshold down to 62 uV."""
    return [0.0] * settle + [start / 2 ** n for n in range(steps)]


class Schedule:
    """Tracker delta, code, common mode, input step and CAL of every cycle."""

    def __init__(self):
        self.cycles = []
        self.resets = []

    def add(self, deltas, code, vcm, step=0.0, reset=False, cal=0):
        """Cycles of one segment; reset zeroes the tracker in the window before its first cycle."""
        first = len(self.cycles)
        self.cycles += [(delta, code, vcm, step, cal) for delta in deltas]
        if reset:
            self.resets.append(first)
        return first, len(self.cycles) - 1

    def pwl(self, pick, scale=1.0, windowed=False):
        """PWL text of one quantity; values change inside each cycle's update window."""
        points, last = [], None
        for n, cycle in enumerate(self.cycles):
            value = pick(cycle) * scale
            start = FIRST_NS + n * T_NS + (WINDOW_NS[0] if windowed else -T_NS + WINDOW_NS[1] + 0.5)
            if windowed:
                points += [(start - 0.01, 0.0), (start, value), (start + 1.0, value), (start + 1.01, 0.0)]
            elif value != last:
                points += [(max(start, 0.0) - 0.2 if points else 0.0, last if points else value), (max(start, 0.0), value)]
            last = value
        if not windowed:
            points.append((self.stop_ns(), last))
        clean = []
        for time, value in points:
            if clean and time <= clean[-1][0]:
                time = clean[-1][0] + 0.001
            clean.append((time, value))
        return " ".join(f"{time:.4f}n {value:.9g}" for time, value in clean)

    def reset_pwl(self):
        """1 in the update window of the cycle before each reset segment (0 V at the start anyway)."""
        points = [(0.0, 0.0)]
        for first in self.resets:
            if first:
                start = FIRST_NS + (first - 1) * T_NS + WINDOW_NS[0]
                points += [(start - 0.01, 0.0), (start, 1.0), (start + 1.0, 1.0), (start + 1.01, 0.0)]
        points.append((self.stop_ns(), 0.0))
        return " ".join(f"{time:.4f}n {value:g}" for time, value in points)

    def stop_ns(self):
        return FIRST_NS + len(self.cycles) * T_NS

    def rise_time(self, n):
        return FIRST_NS + n * T_NS


def sources(schedule, vdd):
    bit = lambda b: (lambda cycle: vdd * (cycle[1] >> b & 1))
    lines = [f"vt{b} t{b} 0 pwl({schedule.pwl(bit(b))})" for b in range(6)]
    lines += [
        f"vcm cm 0 pwl({schedule.pwl(lambda cycle: cycle[2])})",
        f"vstp stp 0 pwl({schedule.pwl(lambda cycle: cycle[3])})",
        f"vcal cal 0 pwl({schedule.pwl(lambda cycle: vdd * cycle[4])})",
        f"venv env 0 pwl({schedule.pwl(lambda cycle: cycle[0], windowed=True)})",
        f"vrst rst 0 pwl({schedule.reset_pwl()})",
        "* threshold tracker: 1 nF integrates -delta (DEC = 1) or +delta (DEC = 0) in each 1 ns window;",
        "* in a reset window it discharges to 0 V with a 0.1 ns time constant",
        f"btrk 0 trk i = -v(env) * (v(dec) > {vdd / 2} ? 1 : -1) - 10 * v(rst) * v(trk)",
        "ctrk trk 0 1n",
        "rtrk trk 0 1e15",
        "bp inpa 0 v = v(cm) + (v(trk) + v(stp)) / 2",
        "bn inna 0 v = v(cm) - (v(trk) + v(stp)) / 2",
    ]
    return lines


def deck(schedule, measures, vdd, title, fixture=FIXTURE, cold=False):
    """cold starts every node at 0 V (uic), for a supply that rises from zero."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    return "\n".join([
        f"* arnica-sar {title} bench: comp_core in periodic operation (written by tools/comp_bench.py)",
        f".include {header}", f".include {netlist}", f".include {STDCELLS}", f".include {fixture}",
        *sources(schedule, vdd),
        ".option reltol=1e-3",
        f".tran {TMAX_NS}n {schedule.stop_ns():.3f}n 0 {COARSE_NS}n" + (" uic" if cold else ""),
        *measures, ".control", "set num_threads=1", "run", ".endc", ".end", ""])


def run(name, text, stepped=True):
    """A transient follows the clock's step schedule, other analyses run plain."""
    return finish(name, start(name, text, stepped=stepped))


def start(name, text, niceness=0, stepped=True):
    if not stepped:
        return ngrun.start(os.environ["SIGNOFF_DIR"], f"{name}_run", text, niceness=niceness)
    schedule = [f"{value:g}" for value in (TMAX_NS, COARSE_NS, T_NS, FIRST_NS + FINE_NS[0], FIRST_NS + FINE_NS[1])]
    return ngrun.start(os.environ["SIGNOFF_DIR"], f"{name}_run", text, niceness=niceness,
                       runner=(sys.executable, str(ROOT / "tools" / "ngstep.py")), arguments=schedule)


def finish(name, process):
    return ngrun.finish(os.environ["SIGNOFF_DIR"], f"{name}_run", process, name)


def tracked(values, name, deltas):
    """The tracker's final value; an error where every step went one way (not bracketed)."""
    start, end = values[f"{name}_a"], values[f"{name}_z"]
    if abs(end - start) > 0.999 * sum(deltas):
        raise SystemExit(f"{name}: the threshold lies outside the tracker's reach ({start:.4g} -> {end:.4g} V)")
    return end


def window_end(n):
    return FIRST_NS + n * T_NS + WINDOW_NS[1] + 0.5


def trim_deck(vdd):
    """Codes 0 to 63 in one run, and code 27 again with CAL set. The carries of three bits or
    more, H and the code after it settle for four cycles and start their fine pass from 4 mV,
    because at ss_cold the first decisions after the carry to 32 still saw the code before."""
    schedule, segments = Schedule(), []
    for code in range(64):
        if code == 0:
            deltas = first_deltas()
        elif code % 8 == 0 or code == 28:
            deltas = next_deltas(start=0.004, steps=7, settle=4)
        else:
            deltas = next_deltas()
        segments.append((f"k{code}", deltas, schedule.add(deltas, code, 0.75)))
        if code == 27:
            deltas = next_deltas(start=0.004, steps=7, settle=4)
            segments.append(("h27", deltas, schedule.add(deltas, 27, 0.75, cal=1)))
    half, lines = vdd / 2, []
    for tag, deltas, (first, last) in segments:
        lines += [f".meas tran {tag}_a find v(trk) at={window_end(first - 1) if first else 0.1:.4f}n",
                  f".meas tran {tag}_z find v(trk) at={window_end(last):.4f}n",
                  f".meas tran {tag}_rb trig v(clk) val={half} rise={last + 1} targ v(xdut.pchx) val={half} rise={last + 1}",
                  f".meas tran {tag}_ra trig v(clk) val={half} rise={last + 1} targ v(xdut.pchy) val={half} rise={last + 1}"]
    return segments, deck(schedule, lines, vdd, "trim")


def trim_bench(vdd):
    segments, text = trim_deck(vdd)
    values = finish("trim", start("trim", text))
    vth = {tag: tracked(values, tag, deltas) for tag, deltas, _ in segments}
    offsets = meas.trim_offsets(list(range(64)), [vth[f"k{code}"] for code in range(64)])
    figures = meas.trim_figures(offsets)
    rel_b = np.array([values[f"k{code}_rb"] for code in range(64)]) * 1e9
    rel_a = np.array([values[f"k{code}_ra"] for code in range(64)]) * 1e9
    skew_ps = (rel_a - rel_b) * 1000.0
    gain = meas.trim_gain(skew_ps, offsets, rel_b[0])
    with (Path(os.environ["SIGNOFF_DIR"]) / "trim_table.csv").open("w") as out:
        out.write("code,offset_mv,release_a_ns,release_b_ns,skew_ps\n")
        for code in range(64):
            out.write(f"{code},{offsets[code]:.4f},{rel_a[code]:.4f},{rel_b[code]:.4f},{skew_ps[code]:.2f}\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"t0_ns = {rel_b[0]:.6g}")
    print(f"release_a_ns = {rel_a.mean():.6g}")
    for name, value in gain.items():
        print(f"{name} = {value:.6g}")
    print(f"offset_neutral_mv = {offsets[27]:.6g}")
    half = meas.half_step(offsets, -1000.0 * vth["h27"], 27)
    print(f"cal_shift_mv = {half['shift_mv']:.6g}")
    print(f"cal_shift_steps = {half['steps']:.6g}")


def step_cases(schedule, settings):
    """Tracking, then three cycles at the tracked threshold - 5 mV, + 1 mV and - 1 mV, for each
    (tag, code, vcm) in turn."""
    cases = []
    for tag, code, vcm in settings:
        deltas = comp_deltas()
        track = schedule.add(deltas, code, vcm, reset=True)
        steps = schedule.add([0.0, 0.0, 0.0], code, vcm)
        for offset, step in enumerate((-0.005, 0.001, -0.001)):
            n = steps[0] + offset
            schedule.cycles[n] = (0.0, code, vcm, step, 0)
        cases.append((tag, deltas, track, steps))
    return cases


def step_measures(schedule, cases, half):
    lines = []
    for tag, deltas, (first, last), (sa, sc) in cases:
        sb = sa + 1
        lines += [f".meas tran {tag}_a find v(trk) at={window_end(first - 1) if first else 0.1:.4f}n",
                  f".meas tran {tag}_z find v(trk) at={window_end(last):.4f}n"]
        for n, label in ((sa, "1"), (sb, "2"), (sc, "3")):
            lines.append(f".meas tran {tag}_d{label} find v(dec) at={schedule.rise_time(n) + 14.5:.4f}n")
        for n, label in ((sb, "2"), (sc, "3")):
            lines += [f".meas tran {tag}_c{label} when v(clk)={half} rise={n + 1}",
                      f".meas tran {tag}_t{label} when v(xdut.tail)={half} rise={n + 1}",
                      f".meas tran {tag}_x{label} when v(xdut.pchx)={half} rise={n + 1}",
                      f".meas tran {tag}_y{label} when v(xdut.pchy)={half} rise={n + 1}"]
        lines += [f".meas tran {tag}_er when v(dec)={half} rise=1 td={schedule.rise_time(sb):.4f}n",
                  f".meas tran {tag}_ef when v(dec)={half} fall=1 td={schedule.rise_time(sc):.4f}n"]
    return lines


def step_results(values, cases, half, label, who="comp"):
    """Prints each case's threshold under its label; returns the decision times of every case,
    positive step first, and the tail's lead."""
    clk, edge, levels, tail, rel_x, rel_y = [], [], [], [], [], []
    for tag, deltas, _, _ in cases:
        print(f"threshold_{label(tag)}_mv = {tracked(values, tag, deltas) * 1000:.5g}")
        seen = [int(values[f"{tag}_d{n}"] > half) for n in (1, 2, 3)]
        if seen[0] != 0:
            raise SystemExit(f"{who}: {tag}: 5 mV below the threshold gave DEC = 1")
        clk += [values[f"{tag}_c2"] * 1e9, values[f"{tag}_c3"] * 1e9]
        edge += [values[f"{tag}_er"] * 1e9, values[f"{tag}_ef"] * 1e9]
        levels += [(1, seen[1]), (0, seen[2])]
        tail += [values[f"{tag}_t2"] * 1e9, values[f"{tag}_t3"] * 1e9]
        rel_x += [values[f"{tag}_x2"] * 1e9, values[f"{tag}_x3"] * 1e9]
        rel_y += [values[f"{tag}_y2"] * 1e9, values[f"{tag}_y3"] * 1e9]
    return meas.decision_times(clk, edge, levels), meas.tail_lead(tail, rel_x, rel_y)


def comp_bench(vdd):
    schedule = Schedule()
    settings = [(f"c{code}_cm{round(vcm * 100)}", code, vcm) for vcm in (0.70, 0.80) for code in (0, 63)]
    cases = step_cases(schedule, settings)
    half = vdd / 2
    values = run("comp", deck(schedule, step_measures(schedule, cases, half), vdd, "comp"))
    result, lead = step_results(values, cases, half, label=lambda tag: tag)
    names = [f"{tag}_{sign}" for tag, _, _, _ in cases for sign in ("pos", "neg")]
    for name, value in zip(names, result["times_ns"]):
        print(f"tdec_{name}_ns = {value:.5g}")
    print(f"tdec_ns = {result['worst_ns']:.6g}")
    print(f"tail_lead_ns = {lead:.6g}")


def sweep_bench(vdd):
    """Decision time at eight trim codes, CM 0.75 V, in one run."""
    schedule = Schedule()
    cases = step_cases(schedule, [(f"k{code}", code, 0.75) for code in SWEEP_CODES])
    half = vdd / 2
    values = run("sweep", deck(schedule, step_measures(schedule, cases, half), vdd, "sweep"))
    result, lead = step_results(values, cases, half, label=lambda tag: tag[1:], who="sweep")
    times = result["times_ns"]
    with (Path(os.environ["SIGNOFF_DIR"]) / "tdec_sweep.csv").open("w") as out:
        out.write("code,threshold_mv,tdec_pos_ns,tdec_neg_ns,tdec_ns\n")
        for index, (tag, deltas, _, _) in enumerate(cases):
            pos, neg = times[2 * index], times[2 * index + 1]
            threshold = tracked(values, tag, deltas) * 1000
            out.write(f"{tag[1:]},{threshold:.4f},{pos:.4f},{neg:.4f},{max(pos, neg):.4f}\n")
    for index, code in enumerate(SWEEP_CODES):
        print(f"tdec_{code}_ns = {max(times[2 * index], times[2 * index + 1]):.5g}")
    print(f"tdec_ns = {result['worst_ns']:.6g}")
    print(f"tail_lead_ns = {lead:.6g}")


def offset_bench(vdd):
    """Offset at the neutral code and CM 0.75 V, for the seed scan."""
    schedule = Schedule()
    deltas = first_deltas()
    first, last = schedule.add(deltas, 27, 0.75)
    lines = [f".meas tran n_a find v(trk) at=0.1n", f".meas tran n_z find v(trk) at={window_end(last):.4f}n"]
    values = run("offset", deck(schedule, lines, vdd, "offset"))
    print(f"offset_mv = {-1000.0 * tracked(values, 'n', deltas):.5g}")


def inner_net(instance, net):
    """An inner net of comp_core: flattened with an underscore in the extraction, dotted in the
    schematic."""
    flat = f"{instance}_{net}"
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text(errors="replace")
    return f"xdut.{flat}" if f" {flat} " in text else f"xdut.{instance}.{net}"


def wake_deck(vdd):
    """Code 0 from a cold start: the bias comes up for eight cycles, then wide searches of 14
    cycles each, every one from zero, so that each finds a threshold that may lie a hundred mV
    away and none inherits a tracker that ran off while the bias was down. Each search ends in an
    idle cycle, in whose update window the next one's reset falls."""
    schedule, searches = Schedule(), []
    schedule.add([0.0] * 8, 0, 0.75)
    for n in range(WAKE_SEARCHES):
        deltas = [0.128 / 2 ** k for k in range(14)]
        first, last = schedule.add(deltas + [0.0], 0, 0.75, reset=True)
        searches.append((f"w{n}", deltas, (first, last - 1)))
    vbs, lines = inner_net("xib", "vbs"), []
    for tag, deltas, (first, last) in searches:
        lines += [f".meas tran {tag}_a find v(trk) at={window_end(first - 1):.4f}n",
                  f".meas tran {tag}_z find v(trk) at={window_end(last):.4f}n",
                  f".meas tran {tag}_vc find v(xdut.vc) at={window_end(last):.4f}n",
                  f".meas tran {tag}_vbs find v({vbs}) at={window_end(last):.4f}n"]
    return searches, deck(schedule, lines, vdd, "wake", fixture=WAKE_FIXTURE, cold=True)


def wake_bench(vdd):
    searches, text = wake_deck(vdd)
    values = finish("wake", start("wake", text))
    times, thresholds, vc, vbs = [], [], [], []
    for tag, deltas, (first, last) in searches:
        start_v, end_v = values[f"{tag}_a"], values[f"{tag}_z"]
        bracketed = abs(end_v - start_v) <= 0.999 * sum(deltas)
        times.append((window_end(last) - RAMP_NS) / 1000.0)
        thresholds.append(-1000.0 * end_v if bracketed else float("nan"))
        vc.append(values[f"{tag}_vc"])
        vbs.append(values[f"{tag}_vbs"])
    result = meas.wake_settling(times, thresholds, vc, vbs, 0.1 * LSB_MV)
    with (Path(os.environ["SIGNOFF_DIR"]) / "wake_track.csv").open("w") as out:
        out.write("t_us,offset_mv,vc_v,vbs_v\n")
        for row in zip(times, thresholds, vc, vbs):
            out.write(",".join(f"{value:.6g}" for value in row) + "\n")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


def main(argv):
    benches = {"trim": trim_bench, "comp": comp_bench, "offset": offset_bench, "sweep": sweep_bench,
               "wake": wake_bench}
    if len(argv) != 2 or argv[1] not in benches:
        raise SystemExit("usage: comp_bench.py trim|comp|offset|sweep|wake")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            raise SystemExit(f"comp_bench.py: {name} is not set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    benches[argv[1]](vdd)


if __name__ == "__main__":
    main(sys.argv)
