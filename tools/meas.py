"""Measurements of arnica-sar on the numbers that the benches print.

Every function raises ValueError on a missing, garbled or unphysical input and never returns a
default in place of a figure.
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


def band_rms(freq_hz, density, f_low, f_high):
    """RMS of a one-sided noise density (unit/sqrt(Hz)) over f_low..f_high, which the sweep must cover.

    The power density is integrated in log frequency (trapezoids of S f over ln f), with the band
    edges interpolated as power laws, so that both white and 1/f spectra come out within 0.1 % at
    20 points a decade.
    """
    freq = _finite("freq_hz", freq_hz)
    amplitude = _finite("density", density, freq.size)
    if freq.size < 2 or np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ValueError("freq_hz: expected at least 2 rising positive frequencies")
    if np.any(amplitude < 0):
        raise ValueError("density: a noise density cannot be negative")
    if not 0 < f_low < f_high:
        raise ValueError("band: expected 0 < f_low < f_high")
    if f_low < freq[0] * (1 - 1e-9) or f_high > freq[-1] * (1 + 1e-9):
        raise ValueError(f"band {f_low:.4g}..{f_high:.4g} Hz is not covered by the sweep {freq[0]:.4g}..{freq[-1]:.4g} Hz")
    log_f = np.log(freq)
    log_p = np.log(np.maximum(amplitude, 1e-300) ** 2 * freq)
    edges = np.log([f_low, f_high])
    inside = (log_f > edges[0]) & (log_f < edges[1])
    grid = np.concatenate([[edges[0]], log_f[inside], [edges[1]]])
    power = np.exp(np.interp(grid, log_f, log_p))
    return float(math.sqrt(np.trapezoid(power, grid)))


def thermal_ratio(density_v, resistance_ohm, temp_c):
    """A resistor's noise density (V/sqrt(Hz)) over that of 4kTR: 1 for a resistor that makes its noise."""
    if not (math.isfinite(density_v) and density_v >= 0):
        raise ValueError("density_v: expected a finite density")
    if not (math.isfinite(resistance_ohm) and resistance_ohm > 0):
        raise ValueError("resistance_ohm: expected a positive resistance")
    if not (math.isfinite(temp_c) and temp_c > -273.15):
        raise ValueError("temp_c: expected a temperature")
    return density_v ** 2 / (4 * 1.380649e-23 * (temp_c + 273.15) * resistance_ohm)


def noise_figures(comp_mv, skew_ps, s_mv_per_ps):
    """Preamp noise, release jitter through the trim gain, and their root-sum-square (mV rms)."""
    for name, value in (("comp_mv", comp_mv), ("skew_ps", skew_ps), ("s_mv_per_ps", s_mv_per_ps)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name}: expected a positive finite number")
    jitter = skew_ps * s_mv_per_ps
    return {"comp_mv": comp_mv, "jitter_mv": jitter, "total_mv": math.hypot(comp_mv, jitter)}


def flat_gain(freq_hz, output_density, input_density, f_low, f_high):
    """The gain of a noise analysis, output over input-referred density, as its median over a band
    where it must be flat within 5 %."""
    freq = _finite("freq_hz", freq_hz)
    output = _finite("output_density", output_density, freq.size)
    referred = _finite("input_density", input_density, freq.size)
    band = (freq >= f_low) & (freq <= f_high)
    if band.sum() < 3 or np.any(referred[band] <= 0):
        raise ValueError(f"no usable points between {f_low:.3g} and {f_high:.3g} Hz")
    gain = output[band] / referred[band]
    middle = float(np.median(gain))
    if not middle > 0 or np.ptp(gain) > 0.05 * middle:
        raise ValueError(f"the gain is not flat between {f_low:.3g} and {f_high:.3g} Hz")
    return middle


def integration_time(release_ns, fired_ns, rise_ns, half_period_ns):
    """Later release to the latch's decision, both in one clock's high half (ns)."""
    for name, value in (("release_ns", release_ns), ("fired_ns", fired_ns), ("rise_ns", rise_ns)):
        if not math.isfinite(value):
            raise ValueError(f"{name}: expected a finite time")
    if not rise_ns < release_ns < fired_ns < rise_ns + half_period_ns:
        raise ValueError(f"release {release_ns:.4g} ns and latch {fired_ns:.4g} ns are not in order "
                         f"within the clock's high half from {rise_ns:.4g} ns")
    return fired_ns - release_ns


def integration_from_trim(drain_a, gm_s, s_mv_per_ps):
    """T_int (ns) that the trim gain implies: s = (I_D / gm) / T_int, and V over mV/ps is ns."""
    for name, value in (("drain_a", drain_a), ("gm_s", gm_s), ("s_mv_per_ps", s_mv_per_ps)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name}: expected a positive finite number")
    return drain_a / gm_s / s_mv_per_ps


def settle_time(times_us, values, tolerance, final_count=3):
    """The first time from which every later value lies within tolerance of the last one.

    A value that is not finite (a search that did not bracket its threshold) counts as outside.
    The last final_count values must be finite and within tolerance, or the record has not settled.
    """
    times = _finite("times_us", times_us)
    values = np.asarray(values, dtype=float)
    if values.shape != times.shape or times.size <= final_count:
        raise ValueError(f"expected more than {final_count} values, one a time")
    if np.any(np.diff(times) <= 0):
        raise ValueError("times_us: expected rising times")
    if not (math.isfinite(tolerance) and tolerance > 0):
        raise ValueError("tolerance: expected a positive number")
    final = values[-1]
    inside = np.isfinite(values) & (np.abs(values - final) <= tolerance)
    if not np.all(inside[-final_count:]):
        raise ValueError(f"the record has not settled within {tolerance:.3g} by its end")
    outside = np.flatnonzero(~inside)
    return float(times[0] if outside.size == 0 else times[outside[-1] + 1])


def wake_settling(times_us, offset_mv, vc_v, vbs_v, tolerance_mv):
    """Settling after a cold start: the offset within tolerance_mv of its final value, and VC and
    VBS within 1 % of theirs, each as the time from which it stays there."""
    vc = _finite("vc_v", vc_v, len(times_us))
    vbs = _finite("vbs_v", vbs_v, len(times_us))
    if vc[-1] <= 0 or vbs[-1] <= 0:
        raise ValueError("vc_v, vbs_v: expected positive final values")
    return {
        "settle_us": settle_time(times_us, offset_mv, tolerance_mv),
        "vc_settle_us": settle_time(times_us, vc, 0.01 * vc[-1]),
        "vbs_settle_us": settle_time(times_us, vbs, 0.01 * vbs[-1]),
        "offset_final_mv": float(offset_mv[-1]),
    }
