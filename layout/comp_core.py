import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db

import comp_dt
import prech
from devices import Block

import trim_array

PORTS = ["VDD", "VSS", "IBIAS", "CLK", "INP", "INN", "T0", "T1", "T2", "T3", "T4", "T5", "CAL", "DEC"]
COLUMN = 0.6
POWER = 1.0


def moved(places, dx, dy, mirror=False):
    out = []
    for layer, x1, y1, x2, y2 in places:
        if mirror:
            x1, x2 = -x2, -x1
        out.append((layer, x1 + dx, y1 + dy, x2 + dx, y2 + dy))
    return out


def centre_y(place):
    return (place[2] + place[4]) / 2


def edge_x(place):
    return place[1] if place[1] < 0 else place[3]


def draw(layout):
    top = Block("comp_core", layout)

    bias_sheet, bias_pins = prech.draw(layout)
    dt_sheet, dt_pins = comp_dt.draw(layout)
    bias_box = bias_sheet.cell.dbbox()
    dt_box = dt_sheet.cell.dbbox()

    # comparator above the bias and precharge paths, mirrored so that its X side (PCHX, INP)
    # faces path B on the right
    top.sheet.place(bias_sheet, 0, 0)
    dt_y = bias_box.top + 1.5 - dt_box.bottom
    top.sheet.place(dt_sheet, 0, dt_y, rot=2, mirror=True)
    dt_pins = {net: moved(places, 0, dt_y, mirror=True) for net, places in dt_pins.items()}

    # side columns on Metal4: signal columns next to the blocks, power outside them
    inner = bias_box.right + 0.8
    left_nets = ["PCHY", "CLK", "IBIAS", "KA", "VCA"]
    right_nets = ["PCHX", "KB", "VCB"]
    left = {net: -(inner + k * COLUMN) for k, net in enumerate(left_nets)}
    right = {net: inner + k * COLUMN for k, net in enumerate(right_nets)}
    power_x = inner + len(left_nets) * COLUMN + 0.6
    power = {"VSS": power_x + POWER / 2, "VDD": power_x + POWER + 0.8 + POWER / 2}
    boundary = power["VDD"] + POWER / 2 + 0.5
    high = dt_y + dt_box.top + 0.5

    # trim array below, its spines at the axis, 5.4 um under the bias block's bottom rail, so
    # that RX lies over the Metal3 lines that leave its top
    trim_sheet, trim_pins = trim_array.draw(layout)
    trim_box = trim_sheet.cell.dbbox()
    trim_y = min(place[2] for place in bias_pins["VSS"]) - 5.4 - trim_box.top
    top.sheet.place(trim_sheet, 0, trim_y)
    trim_pins = {net: moved(places, 0, trim_y) for net, places in trim_pins.items()}
    low = trim_y + trim_box.top + 0.5

    pins = {}
    spans = {}

    def column(net, x, y):
        spans.setdefault((net, x), []).append(y)

    def land(net, place, x):
        """A block pin on its edge reaches the column at x on Metal3."""
        y = centre_y(place)
        top.rect("Metal3", min(x, edge_x(place)) - 0.1, y - 0.1, max(x, edge_x(place)) + 0.1, y + 0.1, net)
        top.via("Metal3", "Metal4", x, y, net)
        column(net, x, y)

    land("PCHY", bias_pins["PCHY"][0], left["PCHY"])
    land("PCHY", dt_pins["PCHY"][0], left["PCHY"])
    land("PCHX", bias_pins["PCHX"][0], right["PCHX"])
    land("PCHX", dt_pins["PCHX"][0], right["PCHX"])
    for net in ("CLK", "IBIAS"):
        land(net, bias_pins[net][0], left[net])
        place = dt_pins[net][0]
        y = centre_y(place)
        top.rect("Metal3", -boundary, y - 0.1, edge_x(place) + 0.1, y + 0.1, net)
        top.via("Metal3", "Metal4", left[net], y, net)
        column(net, left[net], y)
        pins[net] = [("Metal3", -boundary, y - 0.1, -boundary + 0.6, y + 0.1)]
    for net in ("KA", "VCA"):
        land(net, bias_pins[net][0], left[net])
    for net in ("KB", "VCB"):
        land(net, bias_pins[net][0], right[net])

    # each starved node rises from its spine on Metal5 straight to its drain stub in the
    # precharge path
    for net in ("SA", "SB"):
        layer, x1, y1, x2, y2 = trim_pins[net][0]
        x = (x1 + x2) / 2
        target = bias_pins[net][0]
        tx, ty = (target[1] + target[3]) / 2, centre_y(target)
        top.rect("Metal5", x - 0.1, y2 - 0.35, x + 0.1, ty + 0.1, net)
        top.rect("Metal5", min(x, tx) - 0.1, ty - 0.1, max(x, tx) + 0.1, ty + 0.1, net)
        top.via("Metal3", "Metal5", tx, ty, net)

    # the devices beside the comparator, path A's mirrored on the left
    side_x, side_y = power["VDD"] + POWER / 2 + 0.25, -1.5
    side_pins = {}
    for name, sign in (("A", -1), ("B", 1)):
        path = trim_sheet.sides[name]
        top.sheet.place(path.s, sign * side_x, side_y, rot=2 if sign < 0 else 0, mirror=sign < 0)
        for net, (layer, x1, y1, x2, y2) in path.pins.items():
            xs = sorted((sign * (side_x + x1), sign * (side_x + x2)))
            side_pins[(name, net)] = (xs[0], y1 + side_y, xs[1], y2 + side_y)

    # the other spines end on Metal3 lines above the array, the outermost on the lowest, out to
    # their columns; the bias of the unit fingers goes on to the devices beside the comparator
    for name, side, nets in (("A", -1, ("VCA", "VSS", "VBSA", "VDD", "KA")),
                             ("B", 1, ("VCB", "VSS", "VBSB", "VDD", "KB"))):
        for k, net in enumerate(nets):
            y = trim_y + trim_box.top + 0.5 + 0.6 * k
            place = next(p for p in trim_pins[net] if (p[1] + p[3]) * side > 0)
            x = (place[1] + place[3]) / 2
            top.rect("Metal3", x - 0.1, place[2], x + 0.1, y + 0.1, net)
            if net.startswith("VBS"):
                x1, y1, x2, y2 = side_pins[(name, "VBS")]
                target = (x1 + x2) / 2
                top.rect("Metal3", min(x, target) - 0.145, y - 0.1, max(x, target) + 0.145, y + 0.1, net)
                top.sheet.rect("Via3", target - 0.095, y - 0.095, target + 0.095, y + 0.095)
                top.rect("Metal4", target - 0.1, y - 0.145, target + 0.1, y2, net)
                continue
            target = side * power[net] if net in power else (left[net] if side < 0 else right[net])
            top.rect("Metal3", min(x, target) - 0.1, y - 0.1, max(x, target) + 0.1, y + 0.1, net)
            top.via("Metal3", "Metal4", target, y, net)
            if net not in power:
                column(net, target, y)
            low = min(low, y - 0.5)

        # VC and VSS reach the side devices on Metal3 from their columns
        for net, column_x in (("VC", left["VCA"] if side < 0 else right["VCB"]), ("VSS", side * power["VSS"])):
            x1, y1, x2, y2 = side_pins[(name, net)]
            y = (y1 + y2) / 2
            label = ("VCA" if side < 0 else "VCB") if net == "VC" else net
            top.rect("Metal3", min(column_x, x1) - 0.1, y - 0.1, max(column_x, x2), y + 0.1, label)
            top.via("Metal3", "Metal4", column_x, y, label)
            if net == "VC":
                column(label, column_x, y)
    # RX's supply end out to the VDD column on Metal2
    layer, x1, y1, x2, y2 = bias_pins["RX_VDD"][0]
    x = power["VDD"]
    top.rect("Metal2", x1, y1, x + 0.2, y2, "VDD")
    top.stack("Metal2", "Metal4", x, (y1 + y2) / 2, "VDD")

    for net in ("T0", "T1", "T2", "T3", "T4", "T5", "CAL"):
        pins[net] = trim_pins[net]
    for (net, x), ys in spans.items():
        top.rect("Metal4", x - 0.1, min(ys) - 0.1, x + 0.1, max(ys) + 0.1, net)

    # inputs and the decision go straight out on Metal3
    for net in ("INN", "INP", "DEC"):
        place = dt_pins[net][0]
        y = centre_y(place)
        x = edge_x(place)
        end = -boundary if x < 0 else boundary
        top.rect("Metal3", min(x, end) - 0.1, y - 0.1, max(x, end) + 0.1, y + 0.1, net)
        pins[net] = [("Metal3", min(end, end + (0.6 if end < 0 else -0.6)), y - 0.1,
                      max(end, end + (0.6 if end < 0 else -0.6)), y + 0.1)]

    # power: every Metal1 rail of the blocks runs out to the columns on both sides
    for net in ("VSS", "VDD"):
        for side in (-1, 1):
            x = side * power[net]
            top.rect("Metal4", x - POWER / 2, low, x + POWER / 2, high, net)
        for layer, x1, y1, x2, y2 in bias_pins[net] + dt_pins[net]:
            for side in (-1, 1):
                x = side * power[net]
                edge = x1 if side < 0 else x2
                top.rect("Metal1", min(edge, x) - 0.3, y1, max(edge, x) + 0.3, y2, net)
                for dy in (-0.35, 0.35):
                    top.stack("Metal1", "Metal4", x, (y1 + y2) / 2 + dy, net)
        pins[net] = [("Metal4", -power[net] - POWER / 2, low, -power[net] + POWER / 2, low + 1.0)]

    for net, places in pins.items():
        layer, x1, y1, x2, y2 = places[0]
        top.sheet.pin(layer, net, x1, y1, x2, y2)
    return top, pins


if __name__ == "__main__":
    layout = db.Layout()
    top, pins = draw(layout)
    for problem in top.check():
        print(problem)
    top.sheet.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/comp_core.gds")
