#!/usr/bin/env python3
"""Capacitance budgets of the trim DAC's leg nodes and starved nodes in the extracted comp_core."""
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db
import numpy as np

from merge_fingers import MOS_MODELS, NetlistError, join_continuations, parse_device, value

# ngspice at tt, w = l = 3.5 um, D S B at 0 V: gate charge of a 10 ns fall from 1.2 V to 0.5 V, per 0.7 V and um2
GATE_FF_PER_UM2 = 12.27

LEGS = ("n0", "n1", "n2", "n3", "n4", "n5", "nh", "nb")
GATES = ("g0", "g1", "g2", "g3", "g4", "g5", "gh", "gb")
UNITS = {"n0": 1, "n1": 2, "n2": 4, "n3": 8, "n4": 16, "n5": 32, "nh": 1, "nb": 210}
UNITS.update({gate: UNITS["n" + gate[1]] for gate in GATES})
PATHS = {"a": ("xia", "sa"), "b": ("xib", "sb")}
GROUND = "VSS"
STARVED_CAP = "XCS"

# budgets
UNIT_FF = 1.5
EXCESS_FF = 0.5
SPREAD_FF = 0.25
LEG_MATCH_FF = 7.0
STARVED_MATCH_FF = 2.0
CORE_AREA_UM2 = 46940 / 2

PLACES = {"ff": 3, "um2": 2}


class BudgetError(Exception):
    pass


def number(text, line):
    try:
        result = value(text)
    except NetlistError:
        raise BudgetError(f"unreadable number {text!r} in: {line}") from None
    if not math.isfinite(result):
        raise BudgetError(f"number {text!r} is not finite in: {line}")
    return result


def read_netlist(path):
    if not Path(path).is_file():
        raise BudgetError(f"{path}: missing")
    wiring, devices = {}, []
    capacitors = 0
    with open(path) as handle:
        lines = join_continuations(handle.readlines())
    for line in lines:
        words = line.split()
        if not words or words[0][0] in "*.+":
            continue
        kind = words[0][0].upper()
        if kind == "C":
            if len(words) != 4:
                raise BudgetError(f"unreadable capacitor line: {line}")
            farads = number(words[3], line)
            for net in {words[1], words[2]}:
                wiring[net] = wiring.get(net, 0.0) + farads * 1e15
            capacitors += 1
        elif kind in "XM":
            device = read_device(line)
            if device is not None:
                devices.append(device)
        elif kind != "R" or len(words) < 4:
            raise BudgetError(f"unreadable line: {line}")
    if capacitors == 0:
        raise BudgetError(f"{path}: no capacitor")
    return wiring, devices


def read_device(line):
    words = line.split()
    plain = [i for i, word in enumerate(words) if "=" not in word]
    if len(plain) < 3 or plain != list(range(len(plain))):
        raise BudgetError(f"unreadable device line: {line}")
    model = words[plain[-1]]
    if model not in MOS_MODELS:
        return None
    if len(plain) != 6:
        raise BudgetError(f"MOS device without four nets: {line}")
    return parse_device(line)


def gate_area_um2(device, line):
    return number(device["params"]["w"], line) * number(device["params"]["l"], line) * 1e12


def starved_cap_area(devices, node):
    found = [d for d in devices
             if d["g"] == node and d["model"] == "sg13_lv_nmos" and d["d"] == d["s"] == d["b"] == GROUND]
    if not found:
        raise BudgetError(f"no sg13_lv_nmos with its gate on {node} and the rest on {GROUND} in the extraction")
    return sum(gate_area_um2(d, d["name"]) for d in found)


def schematic_cap_area(path):
    if not Path(path).is_file():
        raise BudgetError(f"{path}: missing")
    with open(path) as handle:
        lines = join_continuations(handle.readlines())
    found = [line for line in lines if line.split()[:1] and line.split()[0].upper() == STARVED_CAP]
    if len(found) != 1:
        raise BudgetError(f"{path}: {len(found)} {STARVED_CAP} lines, expected 1")
    device = parse_device(found[0])
    if device is None or device["model"] != "sg13_lv_nmos":
        raise BudgetError(f"{path}: {STARVED_CAP} is not an sg13_lv_nmos: {found[0]}")
    return gate_area_um2(device, found[0])


def core_area(path, top):
    if not Path(path).is_file():
        raise BudgetError(f"{path}: missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise BudgetError(f"{path}: unreadable GDS ({error})") from None
    cell = layout.cell(top)
    if cell is None:
        raise BudgetError(f"{path}: no cell {top}")
    box = cell.dbbox()
    if box.empty():
        raise BudgetError(f"{path}: cell {top} is empty")
    return box.width() * box.height()


def node(wiring, name):
    if name not in wiring:
        raise BudgetError(f"node {name} has no capacitor in the extraction")
    return wiring[name]


def figures(wiring, devices, schematic_um2, area_um2, sized_um2=None):
    shown, budgets = [], []

    def show(name, result, unit):
        shown.append((f"{name}_{unit}", f"{round(result, PLACES[unit]) + 0.0:.{PLACES[unit]}f}"))

    def budget(name, result, limit, unit, magnitude=False):
        show(name, result, unit)
        within = (abs(result) if magnitude else result) <= limit
        budgets.append((*shown[-1], f"{limit:g}", "met" if within else "missed"))

    legs = {path: {leg: node(wiring, f"{prefix}_{leg}") for leg in LEGS} for path, (prefix, _) in PATHS.items()}
    starved = {path: node(wiring, net) for path, (_, net) in PATHS.items()}

    # per path
    for path, caps in legs.items():
        share = caps["nb"] / UNITS["nb"]
        per_unit = np.array([caps[leg] / UNITS[leg] for leg in LEGS])
        for leg in LEGS:
            show(f"{path}_{leg}_wiring", caps[leg], "ff")
        for leg, unit_ff in zip(LEGS, per_unit):
            budget(f"{path}_{leg}_per_unit", unit_ff, UNIT_FF, "ff")
        for leg in LEGS[:-1]:
            budget(f"{path}_{leg}_excess", caps[leg] - UNITS[leg] * share, EXCESS_FF, "ff", magnitude=True)
        budget(f"{path}_spread", per_unit.max() - per_unit.min(), SPREAD_FF, "ff")

    # cascode gates, in proportion like the leg nodes
    for path, (prefix, _) in PATHS.items():
        caps = {gate: node(wiring, f"{prefix}_{gate}") for gate in GATES}
        share = caps["gb"] / UNITS["gb"]
        per_unit = np.array([caps[gate] / UNITS[gate] for gate in GATES])
        for gate, unit_ff in zip(GATES, per_unit):
            show(f"{path}_{gate}_per_unit", unit_ff, "ff")
        for gate in GATES[:-1]:
            budget(f"{path}_{gate}_excess", caps[gate] - UNITS[gate] * share, EXCESS_FF, "ff", magnitude=True)
        budget(f"{path}_gate_spread", per_unit.max() - per_unit.min(), SPREAD_FF, "ff")

    # path a against b
    for leg in ("nb",) + LEGS[:-1]:
        budget(f"{leg}_a_minus_b", legs["a"][leg] - legs["b"][leg], LEG_MATCH_FF, "ff", magnitude=True)
    budget("d_a_minus_b", starved["a"] - starved["b"], STARVED_MATCH_FF, "ff", magnitude=True)

    # starved node against the charge it was sized for
    schematic_ff = GATE_FF_PER_UM2 * (sized_um2 or schematic_um2)
    show("s_schematic_xcs", GATE_FF_PER_UM2 * schematic_um2, "ff")
    show("s_sized", schematic_ff, "ff")
    for path, (_, net) in PATHS.items():
        drawn_um2 = starved_cap_area(devices, net)
        drawn_ff = starved[path] + GATE_FF_PER_UM2 * drawn_um2
        show(f"{path}_s_wiring", starved[path], "ff")
        show(f"{path}_xcs_gate", GATE_FF_PER_UM2 * drawn_um2, "ff")
        show(f"{path}_s_drawn", drawn_ff, "ff")
        show(f"{path}_s_drawn_minus_sized", drawn_ff - schematic_ff, "ff")
        show(f"{path}_xcs_area", drawn_um2, "um2")
        show(f"{path}_xcs_area_change", (schematic_ff - drawn_ff) / GATE_FF_PER_UM2, "um2")

    budget("core_area", area_um2, CORE_AREA_UM2, "um2")
    return shown, budgets


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="merged extraction of comp_core")
    parser.add_argument("gds")
    parser.add_argument("--schematic", default="cells/prech_drv.spice", help="netlist that holds XCS")
    parser.add_argument("--sized-um2", type=float, help="gate area of XCS that the starved node was sized for "
                        "without wiring (default: the schematic's)")
    parser.add_argument("--top", default="comp_core")
    args = parser.parse_args(argv)
    try:
        wiring, devices = read_netlist(args.netlist)
        shown, budgets = figures(wiring, devices, schematic_cap_area(args.schematic), core_area(args.gds, args.top),
                                 args.sized_um2)
    except (OSError, NetlistError, BudgetError, ValueError) as error:
        print(f"trim_budget: error: {error}", file=sys.stderr)
        return 2

    for name, text in shown:
        print(f"{name} = {text}")
    for line in budgets:
        print("budget", *line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
