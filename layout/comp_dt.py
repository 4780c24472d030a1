import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from devices import Block, Row, link, rail, route_channel, two_pass, write_alone

RAIL = 1.4
PITCH = 0.5
MIM_SIDE = 2.6


def mim(block, x, yc, top, bottom, lead):
    """A MIM of side MIM_SIDE, its top plate led on TopMetal1 toward lead (+1 right, -1 left)
    down to Metal4."""
    side = MIM_SIDE
    block.sheet.pcell("cmim", x, yc - side / 2, w=f"{side:g}u", l=f"{side:g}u")
    centre = x + side / 2

    def at(offset):
        return centre + lead * offset

    # the lead's pieces, placed from the plate's edge
    edge = side / 2
    block.rect("TopMetal1", at(1.0 - edge), yc - 0.82, at(edge + 2.9), yc + 0.82)
    block.rect("Metal5", at(edge + 1.0), yc - 0.82, at(edge + 2.9), yc + 0.82, top)
    block.rect("TopVia1", at(edge + 1.7) - 0.21, yc - 0.21, at(edge + 1.7) + 0.21, yc + 0.21)
    block.via("Metal4", "Metal5", at(edge + 2.45), yc, top)
    block.via("Metal4", "Metal5", at(-edge - 0.3), yc, bottom)
    return at(edge + 2.45), at(-edge - 0.3)


def build(layout, track_counts):
    block = Block("comp_dt", layout)
    pitch = PITCH
    count_a, count_b = track_counts

    # rows and rails, bottom up: VDD, P1, channel A, N1, VSS, N2, channel B, N3, VSS
    rail0 = (0.0, RAIL)
    p1 = Row(block, "pmos", rail0[1], up=True)
    p1.pair(2, 0.13, 1, ("LT", "TAILB", "VDD"), ("LT", "TAILB", "VDD"), inner=0.6)
    p1.pair(2, 0.13, 1, ("OUTP", "OUTN", "LT"), ("OUTN", "OUTP", "LT"))
    p1.pair(2, 0.13, 2, ("X", "PCHX", "VDD"), ("Y", "PCHY", "VDD"))
    p1.pair(0.6, 0.13, 1, ("S1", "OUTN", "VDD"), ("S2", "OUTP", "VDD"))
    p1.pair(0.6, 0.13, 1, ("Q", "QB", "S1"), ("QB", "Q", "S2"))
    p1.pair(0.6, 0.13, 1, ("QI", "Q", "VDD"), ("QD", "QB", "VDD"))
    edge = p1.cursor
    p1.single(-edge - 0.81, 1.2, 0.13, 1, ("DEC", "QI", "VDD"))
    p1.single(edge, 1, 0.13, 1, ("TAILB", "CLK", "VDD"))
    p1.single(edge + 0.81 + 1.2, 2, 0.13, 1, ("TAIL", "TAILB", "VDD"))

    channel_a = p1.outer() + 0.6
    n1_depth = 0.2 + 1.0 + 0.48
    rail1 = (channel_a + (count_a - 1) * pitch + 0.6 + n1_depth, 0)
    rail1 = (rail1[0], rail1[0] + RAIL)
    n1 = Row(block, "nmos", rail1[0], up=False)
    n1.pair(1, 0.13, 1, ("OUTP", "OUTN", "VSS"), ("OUTN", "OUTP", "VSS"), inner=0.6)
    n1.pair(1, 0.13, 1, ("OUTP", "X", "VSS"), ("OUTN", "Y", "VSS"))
    n1.pair(0.3, 0.13, 1, ("Q", "OUTN", "VSS"), ("QB", "OUTP", "VSS"))
    n1.pair(0.3, 0.13, 1, ("Q", "QB", "VSS"), ("QB", "Q", "VSS"))
    n1.pair(0.3, 0.13, 1, ("QI", "Q", "VSS"), ("QD", "QB", "VSS"))
    edge = n1.cursor
    n1.single(-edge - 0.81, 0.6, 0.13, 1, ("DEC", "QI", "VSS"))
    n1.single(edge, 0.5, 0.13, 1, ("TAILB", "CLK", "VSS"))
    n1.single(edge + 0.81 + 1.2, 1, 0.13, 1, ("TAIL", "TAILB", "VSS"))

    # input pair: a cross-coupled quad, XM1 (X) and XM2 (Y) each on one diagonal
    quad = 0.94
    n2 = Row(block, "nmos", rail1[1], up=True)
    n2.pair(2, 0.26, 1, ("X", "INP", "CS"), ("Y", "INN", "CS"), inner=0.45, source_at=quad + 0.45)
    n2.pair(2, 0.26, 1, ("VSS", "VSS", "VSS"), ("VSS", "VSS", "VSS"))
    n2.pair(2, 0.13, 1, ("CS", "TAIL", "TC"), ("CS", "TAIL", "TC"))

    channel_b = n2.outer() + 0.6
    n3_depth = 0.75 + 2.0 + 0.48
    rail2 = channel_b + (count_b - 1) * pitch + 0.6 + n3_depth
    rail2 = (rail2, rail2 + RAIL)
    n3 = Row(block, "nmos", rail2[0], up=False)
    n3.pair(2, 0.26, 1, ("Y", "INN", "CS"), ("X", "INP", "CS"), inner=0.45, source_at=quad + 0.45)
    n3.pair(2, 0.26, 1, ("VSS", "VSS", "VSS"), ("VSS", "VSS", "VSS"))
    n3.pair(4, 1, 4, ("TC", "IBIAS", "VSS"), ("TC", "IBIAS", "VSS"))

    def reach(rows, margin):
        return max(max(-m.x0, m.x1) for row in rows for m in row.devices) + margin

    latch_reach = reach((p1, n1), 0.6)
    quad_reach = reach((n2, n3), 0.5)
    half = max(latch_reach, quad_reach + 7.1) + 0.5

    # rails and the well of the PMOS row
    for net, (y1, y2) in (("VDD", rail0), ("VSS", rail1), ("VSS", rail2)):
        rail(block, net, -half, half, y1, y2)
    well_top = max(m.y0 + m.wf for m in p1.devices) + 0.31
    block.rect("NWell", -half - 0.3, rail0[0] - 0.3, half + 0.3, well_top)

    # integration capacitors beside the quad, top plates X and Y led outward
    cap_y = (rail1[1] + rail2[0]) / 2
    inner = quad_reach + 0.9
    x_lead, x_tie = mim(block, -inner - MIM_SIDE, cap_y, "X", "VSS", -1)
    y_lead, y_tie = mim(block, inner, cap_y, "Y", "VSS", +1)

    # channels
    tail_x = max(m.x1 for m in n1.devices) + 0.6
    groups_a = [("X", "Y"), ("OUTP", "OUTN"), ("LT",), ("PCHX", "PCHY"), ("S1", "S2"),
                ("Q", "QB"), ("QI", "QD"), ("DEC",), ("CLK",), ("TAILB",), ("TAIL",)]
    extra_a = {"X": [x_lead], "Y": [y_lead], "PCHX": [-half], "PCHY": [half], "DEC": [-half],
               "CLK": [half], "TAIL": [tail_x]}
    tracks_a = route_channel(block, p1, n1, channel_a, groups_a, extra_a, pitch)
    groups_b = [("X", "Y"), ("INP", "INN"), ("CS",), ("TC",), ("TAIL",), ("IBIAS",)]
    extra_b = {"X": [x_lead], "Y": [y_lead], "INP": [-half], "INN": [half],
               "TAIL": [tail_x], "IBIAS": [half]}
    tracks_b = route_channel(block, n2, n3, channel_b, groups_b, extra_b, pitch)
    used_a = 1 + round((max(tracks_a.values()) - channel_a) / pitch)
    used_b = 1 + round((max(tracks_b.values()) - channel_b) / pitch)

    link(block, "TAIL", tail_x, tracks_a["TAIL"], tracks_b["TAIL"])
    for net, x in (("X", x_lead), ("Y", y_lead)):
        ys = (tracks_a[net], tracks_b[net], cap_y)
        for y in ys[:2]:
            block.via("Metal3", "Metal4", x, y, net)
        block.rect("Metal4", x - 0.1, min(ys) - 0.1, x + 0.1, max(ys) + 0.1, net)
    for x in (x_tie, y_tie):
        block.rect("Metal4", x - 0.1, rail1[0] + 0.5, x + 0.1, rail2[1] - 0.5, "VSS")
        block.stack("Metal1", "Metal4", x, rail1[0] + 0.7, "VSS")
        block.stack("Metal1", "Metal4", x, rail2[1] - 0.7, "VSS")

    pins = {
        "VDD": [("Metal1", -half, rail0[0], half, rail0[1])],
        "VSS": [("Metal1", -half, rail1[0], half, rail1[1]), ("Metal1", -half, rail2[0], half, rail2[1])],
    }
    for net, y, x in (("PCHX", tracks_a["PCHX"], -half), ("PCHY", tracks_a["PCHY"], half),
                      ("DEC", tracks_a["DEC"], -half), ("CLK", tracks_a["CLK"], half),
                      ("INP", tracks_b["INP"], -half), ("INN", tracks_b["INN"], half),
                      ("IBIAS", tracks_b["IBIAS"], half)):
        pins[net] = [("Metal3", x - 0.145 if x < 0 else x - 0.3, y - 0.1, x + 0.3 if x < 0 else x + 0.145, y + 0.1)]
    return block, pins, (used_a, used_b)


def draw(layout):
    return two_pass(build, (14, 8), layout)


if __name__ == "__main__":
    write_alone(draw, sys.argv[1] if len(sys.argv) > 1 else "build/gds/comp_dt.gds")
