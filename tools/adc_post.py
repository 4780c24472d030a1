"""Figures of the adc bench (benches/adc.sp) from the measures in its run.log.

Run by signoff after each run of the deck, in the project's root, with SIGNOFF_DIR and SIGNOFF_VDD
set. Reads the DOUT levels at each DVALID fall, the READY edge and the supply currents; checks that
the conversions came where the bench's sequence puts them; prints the adc figures.
"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import meas  # noqa: E402

PERIOD_NS = 31.25
RELEASE_NS = 720.0  # second reset release in benches/adc.sp
INPUTS_V = [0.0, 0.9, -0.9]  # the calibrated conversions, in order
# Where DVALID falls: the 20th falling edge after the start (pre-calibration conversion), then
# 55 edges of calibration after the release and 16 a conversion (see rtl/arnica_ctrl.sv).
EXPECTED_NS = [17.625 + 31.25 * n for n in (20, 94, 110, 126)]
VREF_V = 1.0
IBIAS_A = 5e-6


def read_values(text):
    values = {}
    for name, value in re.findall(r"(?m)^(\w+)\s+=\s+(\S+)", text):
        try:
            values[name.lower()] = float(value)
        except ValueError:
            raise SystemExit(f"adc_post: {name} = {value} is not a number")
    return values


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    log = folder / "run.log"
    if not log.exists():
        raise SystemExit(f"adc_post: {log} is missing")
    values = read_values(log.read_text(errors="replace"))
    need = [f"b{k}_{n}" for n in range(1, 5) for k in range(10)] + [f"tdv_{n}" for n in range(1, 5)]
    need += ["tready", "i_vdd", "i_vref", "v_ibias", "i_vddl"]
    if missing := [name for name in need if name not in values]:
        raise SystemExit(f"adc_post: run.log lacks {missing[:5]}")
    for n, expected in enumerate(EXPECTED_NS, 1):
        if abs(values[f"tdv_{n}"] * 1e9 - expected) > 3.0:
            raise SystemExit(f"adc_post: conversion {n} ended at {values[f'tdv_{n}'] * 1e9:.1f} ns, expected {expected:.1f} ns")
    codes = [meas.code_from_levels([values[f"b{k}_{n}"] for k in range(10)], vdd) for n in range(1, 5)]
    figures = meas.adc_figures(codes[0], codes[1:], INPUTS_V, RELEASE_NS, values["tready"] * 1e9, PERIOD_NS)
    # bench sources deliver -i(v): VDD and VREF currents flow out of the sources' + terminals
    power_uw = (-values["i_vdd"] * vdd - values["i_vref"] * VREF_V + IBIAS_A * values["v_ibias"]) * 1e6
    logic_uw = -values["i_vddl"] * vdd * 1e6
    for name, code in zip(("code_pre", "code_0v", "code_p09", "code_n09"), codes):
        print(f"{name} = {code}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"power_uw = {power_uw:.6g}")
    print(f"logic_power_uw = {logic_uw:.6g}")


if __name__ == "__main__":
    main()
