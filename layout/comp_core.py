import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db

import comp_dt
import prech
from devices import Block

try:
    import trim_array
except ImportError:
    trim_array = None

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


def draw(layout, with_trim=True):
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

    trim_pins = {}
    bottom = bias_box.bottom
    if trim_array is not None and with_trim:
        trim_sheet, trim_pins = trim_array.draw(layout)
        trim_box = trim_sheet.cell.dbbox()
        trim_x = -(trim_box.left + trim_box.right) / 2
        trim_y = bias_box.bottom - 3.0 - trim_box.top
        top.sheet.place(trim_sheet, trim_x, trim_y)
        trim_pins = {net: moved(places, trim_x, trim_y) for net, places in trim_pins.items()}
        bottom = trim_y + trim_box.bottom

    # side columns on Metal4: signal columns next to the blocks, power outside them
    inner = bias_box.right + 0.8
    left_nets = ["PCHY", "CLK", "IBIAS", "SA", "KA", "VCA"]
    right_nets = ["PCHX", "SB", "KB", "VCB"]
    columns = {}
    for k, net in enumerate(left_nets):
        columns[net] = -(inner + k * COLUMN)
    for k, net in enumerate(right_nets):
        columns[net] = inner + k * COLUMN
    power_x = inner + len(left_nets) * COLUMN + 0.6
    power = {"VSS": power_x + POWER / 2, "VDD": power_x + POWER + 0.8 + POWER / 2}
    boundary = power["VDD"] + POWER / 2 + 0.5
    low = bottom - 1.0
    high = dt_y + dt_box.top + 0.5

    pins = {}
    spans = {}

    def land(net, place):
        """A block pin reaches its column on Metal3."""
        x = columns[net]
        y = centre_y(place)
        top.rect("Metal3", min(x, edge_x(place)) - 0.1, y - 0.1, max(x, edge_x(place)) + 0.1, y + 0.1, net)
        top.via("Metal3", "Metal4", x, y, net)
        spans.setdefault(net, []).append(y)

    for net in ("PCHX", "PCHY"):
        land(net, bias_pins[net][0])
        land(net, dt_pins[net][0])
    for net in ("CLK", "IBIAS"):
        land(net, bias_pins[net][0])
        place = dt_pins[net][0]
        y = centre_y(place)
        top.rect("Metal3", -boundary, y - 0.1, edge_x(place) + 0.1, y + 0.1, net)
        top.via("Metal3", "Metal4", columns[net], y, net)
        spans[net].append(y)
        pins[net] = [("Metal3", -boundary, y - 0.1, -boundary + 0.6, y + 0.1)]
    for net in ("SA", "KA", "VCA", "SB", "KB", "VCB"):
        land(net, bias_pins[net][0])
        if net in trim_pins:
            land(net, trim_pins[net][0])
        else:
            spans[net].append(low + 0.5)
            pins[net] = [("Metal4", columns[net] - 0.1, low + 0.1, columns[net] + 0.1, low + 0.9)]
    for net, ys in spans.items():
        x = columns[net]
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

    # power: every Metal1 rail runs out to the columns on both sides
    for net in ("VSS", "VDD"):
        for side in (-1, 1):
            x = side * power[net]
            top.rect("Metal4", x - POWER / 2, low, x + POWER / 2, high, net)
        rails = bias_pins[net] + dt_pins[net] + trim_pins.get(net, [])
        for layer, x1, y1, x2, y2 in rails:
            if layer != "Metal1":
                continue
            for side in (-1, 1):
                x = side * power[net]
                edge = x1 if side < 0 else x2
                top.rect("Metal1", min(edge, x) - 0.3, y1, max(edge, x) + 0.3, y2, net)
                for dy in (-0.35, 0.35):
                    top.stack("Metal1", "Metal4", x, (y1 + y2) / 2 + dy, net)
        pins[net] = [("Metal4", -power[net] - POWER / 2, low, -power[net] + POWER / 2, low + 1.0)]

    for net in ("T0", "T1", "T2", "T3", "T4", "T5", "CAL"):
        if net in trim_pins:
            pins[net] = trim_pins[net][:1]

    for net, places in pins.items():
        layer, x1, y1, x2, y2 = places[0]
        top.sheet.pin(layer, net, x1, y1, x2, y2)
    return top, pins


if __name__ == "__main__":
    layout = db.Layout()
    with_trim = "--no-trim" not in sys.argv
    args = [a for a in sys.argv[1:] if not a.startswith("--")]
    top, pins = draw(layout, with_trim)
    for problem in top.check():
        print(problem)
    top.sheet.write(args[0] if args else "build/gds/comp_core.gds")
