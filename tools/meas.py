"""Measurements of arnica-sar: pure functions on numbers that the benches print.

Each function takes plain arrays, checks them, and raises ValueError on a missing, garbled or
unphysical input; nothing here returns a default in place of a figure.
"""

import math

import numpy as np

LSB_V = 2.0 / 1024  # 2 V differential full scale, 10 bits


def _finite(name, values, size=None):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name}: expected a non-empty list of numbers")
    if size is not None and array.size != size:
        raise ValueError(f"{name}: expected {size} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: holds a value that is not a finite number")
    return array


def trim_offsets(codes, vth_v):
    """Offset of the comparator (mV) at each trim code from its input threshold (V).

    DEC = 1 where INP - INN > vth, so the comparator behaves as if it had an input offset of
    -vth: offset(code) = -1000 * vth(code). The 64 codes must all be there, each once.
    """
    codes = _finite("codes", codes, 64).astype(int)
    if sorted(codes.tolist()) != list(range(64)):
        raise ValueError("codes: expected each of the codes 0..63 once")
    vth = _finite("vth", vth_v, 64)
    order = np.argsort(codes)
    return -1000.0 * vth[order]


def trim_figures(offset_mv):
    """Reach on both sides, the largest step, monotonicity and the code nearest zero offset.

    offset_mv[code] for codes 0..63 as trim_offsets gives it. reach_neg is the magnitude of the
    most negative offset (0 if none is negative), reach_pos the most positive (0 if none).
    """
    off = _finite("offset_mv", offset_mv, 64)
    steps = np.diff(off)
    return {
        "reach_neg_mv": float(max(0.0, -off.min())),
        "reach_pos_mv": float(max(0.0, off.max())),
        "step_max_mv": float(np.abs(steps).max()),
        "step_min_mv": float(steps.min()),
        "monotonic": int(bool(np.all(steps > 0))),
        "zero_code": int(np.argmin(np.abs(off))),
    }


def trim_gain(skew_ps, offset_mv, t0_ns):
    """s (mV/ps), the slope of offset against release skew (t_A - t_B), and s x t0 (mV).

    A least-squares line through (skew, offset); t0 is path B's release delay at code 0.
    """
    skew = _finite("skew_ps", skew_ps)
    off = _finite("offset_mv", offset_mv, skew.size)
    if skew.size < 3 or np.ptp(skew) <= 0:
        raise ValueError("skew_ps: needs at least 3 distinct skews to fit a slope")
    if not (math.isfinite(t0_ns) and t0_ns > 0):
        raise ValueError("t0_ns: expected a positive release delay")
    slope, _ = np.polyfit(skew, off, 1)
    return {"s_mv_per_ps": float(slope), "s_t0_mv": float(slope * t0_ns * 1000.0)}


def half_step(offset_mv, shifted_mv, code):
    """The calibration's shift: offset at CODE with CAL set, less the offset at CODE, in mV and in
    steps of the local step (the mean of the two steps beside CODE)."""
    off = _finite("offset_mv", offset_mv, 64)
    shifted = _finite("shifted_mv", [shifted_mv], 1)[0]
    if not 1 <= code <= 62:
        raise ValueError("code: needs a neighbour on each side")
    step = (off[code + 1] - off[code - 1]) / 2.0
    if step <= 0:
        raise ValueError("offset_mv: not rising about the code")
    shift = float(shifted - off[code])
    return {"shift_mv": shift, "steps": shift / step}


def decision_times(clk_rise_ns, dec_edge_ns, levels_after):
    """Decision times (ns) of the 1 mV cases and the worst of them.

    clk_rise_ns[i]: the CLK edge of case i; dec_edge_ns[i]: the DEC edge that follows it;
    levels_after[i]: (expected, seen) decision after the edge. A case whose decision is not the
    expected one, or whose DEC edge precedes its CLK edge, fails: the comparator did not resolve
    1 mV about its threshold.
    """
    clk = _finite("clk_rise_ns", clk_rise_ns)
    dec = _finite("dec_edge_ns", dec_edge_ns, clk.size)
    if len(levels_after) != clk.size:
        raise ValueError("levels_after: one (expected, seen) pair a case")
    for index, (expected, seen) in enumerate(levels_after):
        if int(expected) != int(seen):
            raise ValueError(f"case {index}: decision {seen}, expected {expected}: 1 mV about the threshold was not resolved")
    times = dec - clk
    if np.any(times <= 0):
        raise ValueError("a DEC edge comes before its CLK edge")
    return {"times_ns": times.tolist(), "worst_ns": float(times.max())}


def tail_lead(t_tail_ns, t_release_x_ns, t_release_y_ns):
    """Lead of the tail before the earliest of the two releases (ns), worst over the cases."""
    tail = _finite("t_tail_ns", t_tail_ns)
    x = _finite("t_release_x_ns", t_release_x_ns, tail.size)
    y = _finite("t_release_y_ns", t_release_y_ns, tail.size)
    return float((np.minimum(x, y) - tail).min())


def code_from_levels(levels_v, vdd):
    """DOUT code from the ten output levels, levels_v[k] for bit k; a level between the rails fails."""
    levels = _finite("levels_v", levels_v, 10)
    if not vdd > 0:
        raise ValueError("vdd: expected a positive supply")
    code = 0
    for bit, level in enumerate(levels):
        if 0.2 * vdd < level < 0.8 * vdd:
            raise ValueError(f"DOUT{bit} at {level:.3f} V is neither 0 nor 1")
        code |= int(level >= 0.8 * vdd) << bit
    return code


def ideal_code(vin_v):
    """Code for a differential input: 511.5 + vin / LSB (the code 512 starts just above 0 V)."""
    return 511.5 + vin_v / LSB_V


def adc_figures(code_pre, codes, inputs_v, t_release_ns, t_ready_ns, period_ns):
    """The converter's figures from its codes and the READY timing.

    code_pre: the 0 V conversion at the neutral code before calibration; codes: the calibrated
    conversions of inputs_v (the first must be 0 V). cal_cycles counts the falling clock edges
    from the reset release up to READY: ceil((t_ready - t_release) / period).
    """
    codes = [int(code) for code in codes]
    inputs = _finite("inputs_v", inputs_v, len(codes))
    if inputs[0] != 0.0:
        raise ValueError("inputs_v: the first calibrated conversion must be of 0 V")
    for code in [code_pre, *codes]:
        if not 0 <= int(code) <= 1023:
            raise ValueError(f"code {code} outside 0..1023")
    if not t_ready_ns > t_release_ns or not period_ns > 0:
        raise ValueError("READY must follow the reset release")
    os_pre_mv = (int(code_pre) - 511.5) * LSB_V * 1000.0
    errors = [abs(code - ideal_code(vin)) for code, vin in zip(codes, inputs)]
    return {
        "os_pre_mv": os_pre_mv,
        "seed_big": int(abs(os_pre_mv) >= 15.0),
        "os_cal_lsb": abs(codes[0] - 511.5),
        "code_err_lsb": max(errors),
        "cal_cycles": int(math.ceil((t_ready_ns - t_release_ns) / period_ns)),
    }
