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
    path_a = ["KA", "VCA"]
    path_b = ["KB", "VCB"]
    left_nets = ["PCHY", "CLK", "IBIAS"] + path_a + path_b
    right_nets = ["PCHX"] + path_b
    left = {net: -(inner + k * COLUMN) for k, net in enumerate(left_nets)}
    right = {net: inner + k * COLUMN for k, net in enumerate(right_nets)}
    power_x = inner + len(left_nets) * COLUMN + 0.6
    power = {"VSS": power_x + POWER / 2, "VDD": power_x + POWER + 0.8 + POWER / 2}
    boundary = power["VDD"] + POWER / 2 + 0.5
    high = dt_y + dt_box.top + 0.5

    # trim array below, its cascode blocks centred under the precharge paths, its other pins on
    # its lower edge
    trim_sheet, trim_pins = trim_array.draw(layout)
    trim_box = trim_sheet.cell.dbbox()
    trim_x = -(trim_pins["SA"][0][1] + trim_pins["SB"][0][3]) / 2
    trim_y = bias_box.bottom - 4.4 - trim_box.top
    top.sheet.place(trim_sheet, trim_x, trim_y)
    trim_pins = {net: moved(places, trim_x, trim_y) for net, places in trim_pins.items()}
    gap = {net: bias_box.bottom - 0.6 - 0.6 * k for k, net in enumerate(path_b)}
    channel_nets = ["VSS", "VDD"] + path_a + path_b
    channel = {net: trim_y + trim_box.bottom - 0.8 - 0.6 * k for k, net in enumerate(channel_nets)}
    low = min(channel.values()) - 1.6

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

    def cross(net, y, x1, x2):
        """Metal3 at y between two columns."""
        top.rect("Metal3", min(x1, x2) - 0.1, y - 0.1, max(x1, x2) + 0.1, y + 0.1, net)
        for x in (x1, x2):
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
    for net in path_a:
        land(net, bias_pins[net][0], left[net])
    for net in path_b:
        land(net, bias_pins[net][0], right[net])

    # path B comes over to the left in the gap above the trim array
    for net in path_b:
        cross(net, gap[net], right[net], left[net])

    # each starved node rises from its cascode block's spine on Metal5 straight to its drain
    # stub in the precharge path, clear of the columns and channels
    for net in ("SA", "SB"):
        layer, x1, y1, x2, y2 = trim_pins[net][0]
        x = (x1 + x2) / 2
        target = bias_pins[net][0]
        tx, ty = (target[1] + target[3]) / 2, centre_y(target)
        top.via("Metal4", "Metal5", x, y2 - 0.3, net)
        top.rect("Metal5", x - 0.1, y2 - 0.45, x + 0.1, ty + 0.1, net)
        top.rect("Metal5", min(x, tx) - 0.1, ty - 0.1, max(x, tx) + 0.1, ty + 0.1, net)
        top.via("Metal3", "Metal4", tx, ty, net)
        top.via("Metal4", "Metal5", tx, ty, net)

    # the trim array's pins go down on Metal2 to a channel below it
    for net, y in channel.items():
        layer, x1, y1, x2, y2 = trim_pins[net][0]
        x = (x1 + x2) / 2
        top.rect("Metal2", x - 0.1, y - 0.1, x + 0.1, y1 + 0.4, net)
        top.via("Metal2", "Metal3", x, y, net)
        target = -power[net] if net in power else left[net]
        top.rect("Metal3", target - 0.1, y - 0.1, x + 0.1, y + 0.1, net)
        top.via("Metal3", "Metal4", target, y, net)
        if net not in power:
            column(net, target, y)
    for net in ("T0", "T1", "T2", "T3", "T4", "T5", "CAL"):
        layer, x1, y1, x2, y2 = trim_pins[net][0]
        x = (x1 + x2) / 2
        top.rect("Metal2", x - 0.1, low, x + 0.1, y1 + 0.4, net)
        pins[net] = [("Metal2", x - 0.1, low, x + 0.1, low + 0.8)]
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

    # power: every Metal1 rail of the blocks runs out to the columns on both sides; the columns
    # on the right stop above the trim array
    for net in ("VSS", "VDD"):
        for side in (-1, 1):
            x = side * power[net]
            bottom = low if side < 0 else bias_box.bottom - 0.5
            top.rect("Metal4", x - POWER / 2, bottom, x + POWER / 2, high, net)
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
