import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from devices import Block, Row, link, rail, route_channel, two_pass, write_alone

RAIL = 1.4
PITCH = 0.5
RX_END_X = 41.5


def paths_n(row):
    # the two starved-node capacitors side by side in the middle
    row.pair(2.95, 2.95, 1, ("VSS", "SA", "VSS"), ("VSS", "SB", "VSS"), inner=0.7)
    row.pair(2, 0.13, 1, ("PCHY", "SA", "VSS"), ("PCHX", "SB", "VSS"))
    row.pair(10, 0.13, 5, ("KA", "CLK", "VSS"), ("KB", "CLK", "VSS"))
    x = row.cursor
    for w, l, ng, nets in ((1, 2, 1, ("VBE", "VBE", "VSS")), (10, 2, 5, ("PS", "VBE", "VSS")),
                           (0.5, 0.13, 1, ("PREB", "CLK", "PS")), (1.9, 1.9, 1, ("VSS", "PREB", "VSS")),
                           (0.3, 0.13, 1, ("PR2", "PREB", "VSS")), (0.8, 0.13, 1, ("PR3", "PR2", "VSS")),
                           (3, 0.13, 2, ("PRE", "PR3", "VSS"))):
        mos = row.single(x, w, l, ng, nets)
        x = mos.x1 + row.gap


def paths_p(row):
    row.pair(16, 0.13, 8, ("SA", "PRE", "VDD"), ("SB", "PRE", "VDD"), inner=0.7)
    row.pair(0.5, 0.13, 1, ("PCHY", "SA", "VDD"), ("PCHX", "SB", "VDD"))
    x = -row.cursor
    for w, l, ng, nets in ((4, 4, 2, ("VBE", "VBP", "VDD")), (4, 1, 4, ("VBQ", "VBQ", "VDD"))):
        mos = row.single(x - ng * (l + 0.38) - 0.3, w, l, ng, nets)
        x = mos.x0 - row.gap
    x = row.cursor
    for w, l, ng, nets in ((0.5, 0.13, 1, ("PREB", "CLK", "VDD")), (0.5, 0.13, 1, ("PR2", "PREB", "VDD")),
                           (1.5, 0.13, 1, ("PR3", "PR2", "VDD")), (6, 0.13, 2, ("PRE", "PR3", "VDD")),
                           (4, 1, 4, ("VGA", "VBQ", "VDD"))):
        mos = row.single(x, w, l, ng, nets)
        x = mos.x1 + row.gap


def bias_n1(row):
    row.pair(4, 1, 4, ("VGA", "VGA", "VSS"), ("VGA", "VGA", "VSS"), inner=0.7)
    for _ in range(2):
        row.pair(8, 1, 8, ("VBP", "VGA", "GS"), ("VBP", "VGA", "GS"), space=1.8)


def bias_n2(row):
    row.cursor = 0.7
    for _ in range(2):
        row.pair(8, 1, 8, ("VBP", "VGA", "GS"), ("VBP", "VGA", "GS"), space=1.8)
    row.pair(2, 1, 2, ("IBIAS", "IBIAS", "VSS"), ("VBQ", "IBIAS", "VSS"))


def bias_p1(row):
    length = 4 * 4.38 + 0.3
    row.single(-length / 2, 8, 4, 4, ("VBP", "VBP", "VDD"))
    row.pair(8, 4, 4, ("VCA", "VBP", "VDD"), ("VCB", "VBP", "VDD"), inner=length / 2 + 1.4)


def bias_p2(row):
    length = 4 * 4.38 + 0.3
    row.single(-length / 2, 8, 4, 4, ("VBP", "VBP", "VDD"))
    row.pair(8, 4, 4, ("VCA", "VBP", "VDD"), ("VCB", "VBP", "VDD"), inner=length / 2 + 1.4)


def depth(row):
    return abs(row.outer() - row.edge)


def build(layout, plan):
    block = Block("prech", layout)
    counts, depths = plan
    measured = {}
    pitch = PITCH

    def rows_about(y_rail, lower_fill, upper_fill, kind_low, kind_up, key, count):
        """A lower row standing on the rail at y_rail, a channel of count tracks, and an upper
        row hanging from the next rail; returns the rows, the channel's first track and that rail."""
        lower = Row(block, kind_low, y_rail, up=True)
        lower_fill(lower)
        first = lower.outer() + 0.6
        top_rail = first + (count - 1) * pitch + 0.6 + depths.get(key, 4.0)
        upper = Row(block, kind_up, top_rail, up=False)
        upper_fill(upper)
        measured[key] = depth(upper)
        return lower, upper, first, top_rail

    rails = [("VSS", 0.0)]
    nb1, nb2, ch1, y = rows_about(RAIL, bias_n1, bias_n2, "nmos", "nmos", "nb2", counts[0])
    rails.append(("VSS", y))
    npath, ppath, ch2, y = rows_about(y + RAIL, paths_n, paths_p, "nmos", "pmos", "ppath", counts[1])
    rails.append(("VDD", y))
    pb1, pb2, ch3, y = rows_about(y + RAIL, bias_p1, bias_p2, "pmos", "pmos", "pb2", counts[2])
    rails.append(("VDD", y))
    def reach(rows, margin=0.6):
        return max(max(-m.x0, m.x1) for row in rows for m in row.devices) + margin

    half = reach((nb1, nb2, npath, ppath, pb1, pb2)) + 0.6
    stubs_reach = reach((nb2, ppath), 0.9)
    half = max(half, stubs_reach + 2.9)
    for net, y1 in rails:
        rail(block, net, -half, half, y1, y1 + RAIL)
    well_bottom = min(m.y0 for m in ppath.devices) - 0.31
    block.rect("NWell", -half - 0.3, well_bottom, half + 0.3, rails[-1][1] + RAIL + 0.3)

    # starving resistor below the bottom rail, its GS end at the right
    res_y = -1.6
    block.sheet.pcell("rppd", 10.0, res_y, 1, False, w="0.5u", l="9u")
    gs_x, vss_x = 10.0 + 0.28, 10.0 - 9.28
    block.rect("Metal1", gs_x - 0.2, res_y - 0.2, gs_x + 0.2, res_y + 0.7, "GS")
    block.stack("Metal1", "Metal4", gs_x, res_y + 0.25, "GS")
    block.rect("Metal1", vss_x - 0.15, res_y, vss_x + 0.15, 0.2, "VSS")

    # RX in four lengths in the gap over the trim array's Metal3 lines, both ends at the right:
    # the upper one joins GS on Metal2, the lower one leaves for the VDD column
    rx_x, rx_y = RX_END_X - 0.29, -4.99
    block.sheet.pcell("rppd", rx_x, rx_y, 1, False, w="0.5u", l="74.5u", b=3)
    rx_gs, rx_vdd = rx_y + 2.29, rx_y + 0.25
    block.via("Metal1", "Metal2", RX_END_X, rx_gs, "GS")
    block.rect("Metal2", gs_x - 0.1, rx_gs - 0.1, RX_END_X + 0.15, rx_gs + 0.1, "GS")
    block.rect("Metal2", gs_x - 0.1, rx_gs - 0.1, gs_x + 0.1, res_y + 0.45, "GS")
    block.via("Metal1", "Metal2", RX_END_X, rx_vdd, "VDD")

    left_link = -stubs_reach - 1.2
    groups1 = [("VGA",), ("VBP",), ("GS",), ("IBIAS",), ("VBQ",)]
    extra1 = {"VGA": [left_link + 0.6], "VBP": [left_link + 1.2], "VBQ": [left_link], "GS": [gs_x],
              "IBIAS": [-half]}
    tracks1 = route_channel(block, nb1, nb2, ch1, groups1, extra1, pitch)
    groups2 = [("SA", "SB"), ("KA", "KB"), ("PCHY", "PCHX"), ("PRE",), ("CLK",), ("PREB",), ("PS",),
               ("PR2",), ("PR3",), ("VBE",), ("VBQ",), ("VGA",), ("VBP",)]
    extra2 = {"KA": [-half], "KB": [half], "PCHY": [-half],
              "PCHX": [half], "CLK": [-half], "VBQ": [left_link], "VGA": [left_link + 0.6],
              "VBP": [left_link + 1.2]}
    tracks2 = route_channel(block, npath, ppath, ch2, groups2, extra2, pitch)
    groups3 = [("VCA", "VCB"), ("VBP",)]
    extra3 = {"VCA": [-half], "VCB": [half], "VBP": [left_link + 1.2]}
    tracks3 = route_channel(block, pb1, pb2, ch3, groups3, extra3, pitch)
    for net, x in (("VGA", left_link + 0.6), ("VBQ", left_link)):
        link(block, net, x, tracks1[net], tracks2[net])
    link(block, "VBP", left_link + 1.2, tracks1["VBP"], tracks3["VBP"])
    block.via("Metal3", "Metal4", left_link + 1.2, tracks2["VBP"], "VBP")
    block.via("Metal3", "Metal4", gs_x, tracks1["GS"], "GS")
    block.rect("Metal4", gs_x - 0.1, res_y + 0.15, gs_x + 0.1, tracks1["GS"] + 0.1, "GS")

    used = [1 + round((max(t.values()) - c) / pitch) for t, c in ((tracks1, ch1), (tracks2, ch2), (tracks3, ch3))]

    # the rails joined at both ends on Metal4, so that the cell checks alone
    for net in ("VSS", "VDD"):
        ys = [y1 + RAIL / 2 for n, y1 in rails if n == net]
        for x in (-half + 0.6, half - 0.6):
            for y in ys:
                block.stack("Metal1", "Metal4", x, y, net)
            block.rect("Metal4", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2, net)

    pins = {net: [("Metal1", -half, y1, half, y1 + RAIL) for n, y1 in rails if n == net] for net in ("VDD", "VSS")}
    pins["RX_VDD"] = [("Metal2", RX_END_X - 0.15, rx_vdd - 0.1, half, rx_vdd + 0.1)]
    block.rect("Metal2", RX_END_X - 0.15, rx_vdd - 0.1, half, rx_vdd + 0.1, "VDD")
    # the starved nodes are taken from above at their innermost drain stub, on Metal4 already
    for net in ("SA", "SB"):
        x = min((a.x for a in ppath.accesses()[net]), key=abs)
        y = tracks2[net]
        pins[net] = [("Metal3", x - 0.3, y - 0.1, x + 0.3, y + 0.1)]
    for tracks, names in ((tracks1, ("IBIAS",)), (tracks2, ("KA", "KB", "PCHY", "PCHX", "CLK")),
                          (tracks3, ("VCA", "VCB"))):
        for net in names:
            x = -half if net in ("IBIAS", "CLK", "SA", "KA", "PCHY", "VCA") else half
            y = tracks[net]
            pins[net] = [("Metal3", min(x, x + (0.6 if x < 0 else -0.6)), y - 0.1,
                          max(x, x + (0.6 if x < 0 else -0.6)), y + 0.1)]
    return block, pins, (used, measured)


def draw(layout):
    return two_pass(build, ((12, 14, 8), {}), layout)


if __name__ == "__main__":
    write_alone(draw, sys.argv[1] if len(sys.argv) > 1 else "build/gds/prech.gds")
