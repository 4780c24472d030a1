import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db  # noqa: E402
from devices import Block  # noqa: E402
from prims import Sheet, um  # noqa: E402

TIED = {"0": "VDD", "1": "VDD", "2": "VSS", "3": "VDD", "4": "VDD", "5": "VSS"}
BASE_UNITS = 210
DIODE_UNITS = 21

PITCH = 1.45
SLOTS = 37
ROWS = 8
PAIR = 14.06

# heights in a cell, from the lower edge of the node's pad toward the unit finger
VDD_LINE = (0.46, 0.68)
VBS_LINE = (0.87, 1.13)
K_LINE = (5.485, 5.695)
D_LINE = (-1.395, -1.185)
N_STRAP = (0.05, 0.25)
K_EDGE = 5.74
FIRST_TRACK = 1.5
TRACK = 0.42
TRACKS = 7

# the switch beyond the pad of K, in heights from the pad's outer edge
SWITCH_N = 0.21
VSS_LINE = (0.67, 0.83)
WELL_EDGE = 0.82
SWITCH_P = 1.13
SELECT = (0.905, 1.655)
NTAP = (1.69, 2.21)
VC_LINE = (1.85, 2.05)
BAND = 3.9
OUTER = 3.2

# the middle band holds a substrate strip between the pad of K of row 3 and its switches, which
# keeps every N+ area of the array within reach of a tie
TIE_ROW = 3
TIE = 0.56

# spines beside the axis, then the first slot
SPINES = {"D": 0.5, "K": 1.1, "VDD": 1.7, "VBS": 2.3, "VSS": 2.9, "VC": 3.5}
FIRST_SLOT = 4.4
ROW_END = FIRST_SLOT + SLOTS * PITCH
WELL_X = (FIRST_SLOT - 0.2, ROW_END + 0.25)
TIE_END = ROW_END - 0.7

# rows 0 and 1 hold the six small legs and the 32 units of N5, outermost leg first
SMALL_ROWS = {0: ["4", "3", "2", "1", "0", "H"], 1: ["5"]}

# code inverters in a row of their own beyond the array's lowest band, the capacitors above them
INVERTER_ORDER = ["H", "0", "1", "2", "3", "4", "5"]
INVERTER_X = WELL_X[1] + 0.8
INVERTER_N = 0.77
INVERTER_P = 1.77
INVERTER_GATE = 1.42
INVERTER_WELL = (1.38, 3.16)
INVERTER_NTAP = 2.4
CODE_LINE = 3.6
EDGE = 73.5

# capacitors beside the array: a finger of XMDC and one of XMCC stand upright, gate bars inward
COLUMN_X = 62.0
COLUMN_BOTTOM = 4.2
COLUMN_WIDTH = 10

# the cap row below the array: XMCC in a finger of 10 um, beside it XMDC
CAP_TOP = -0.3
CAP_X = FIRST_SLOT
SIDE_X = CAP_X + 42.2


def units_of(leg):
    if leg == "B":
        return BASE_UNITS
    return 1 if leg == "H" else 2 ** int(leg)


def row_plan():
    """Legs by row and slot, None for a dummy. Rows 0 and 1 share their pads of D, as do rows 2
    and 3 and so on, so the dummies of a pair of rows line up."""
    rows = []
    for r in range(ROWS):
        slots = [None] * SLOTS
        if r in SMALL_ROWS:
            cursor = SLOTS - 1
            for leg in SMALL_ROWS[r]:
                for _ in range(units_of(leg)):
                    cursor -= 1
                    slots[cursor] = leg
        else:
            for j in range(1, SLOTS - 1):
                slots[j] = "B"
        rows.append(slots)
    return rows


def count_units(rows):
    found = {}
    for slots in rows:
        for leg in slots:
            if leg is not None:
                found[leg] = found.get(leg, 0) + 1
    return found


def track_of(row, leg):
    return 0 if leg == "B" else SMALL_ROWS[row].index(leg) + 1


def leg_on_track(row, k):
    legs = SMALL_ROWS.get(row, [])
    return legs[k - 1] if 1 <= k <= len(legs) else None


def shift_of(row):
    return TIE if row == TIE_ROW else 0.0


def pair_bottom(pair):
    y = OUTER
    for below in range(pair):
        y += PAIR + BAND + (TIE if 2 * below + 1 == TIE_ROW else 0.0)
    return y


HEIGHT = pair_bottom(ROWS // 2 - 1) + PAIR + OUTER


class Frame:
    """A slot's coordinates: x from its node pad, t from the pad's lower edge toward the unit
    finger, mirrored in y for the lower row of a pair."""

    def __init__(self, x, base, sign):
        self.x, self.base, self.sign = x, base, sign

    def y(self, t):
        return self.base + self.sign * t

    def box(self, x1, t1, x2, t2):
        y1, y2 = sorted((self.y(t1), self.y(t2)))
        return self.x + x1, y1, self.x + x2, y2

    def trans(self, rot, dx, dt):
        local = db.Trans(rot, False, um(dx), um(dt))
        return db.Trans(0, self.sign < 0, um(self.x), um(self.base)) * local


def frame(row, slot):
    node = pair_bottom(row // 2) + 8.32
    x = FIRST_SLOT + slot * PITCH
    return Frame(x, node, 1) if row % 2 else Frame(x, node - 2.58, -1)


def beyond(row, u):
    """The y of a height u beyond the pad of K of a row, past the row's substrate strip if any."""
    return frame(row, 0).y(K_EDGE + shift_of(row) + u)


class Path:
    """One trim_idac drawn with its axis at x = 0 and its code inverters at the outer end."""

    def __init__(self, layout, name, tied):
        self.b = Block(name, layout)
        self.s = self.b.sheet
        self.tied = tied
        self.masters = {}
        self.pins = {}

    def rect(self, layer, x1, y1, x2, y2, net=None):
        self.b.rect(layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2), net)

    def device(self, kind, trans, **params):
        key = (kind, tuple(sorted((k, str(v)) for k, v in params.items())))
        if key not in self.masters:
            self.masters[key] = self.s.layout.create_cell(kind, "SG13_dev", params)
        cell = self.masters[key]
        self.s.cell.insert(db.CellInstArray(cell.cell_index(), trans))
        return cell

    def at(self, kind, x, y, **params):
        return self.device(kind, db.Trans(0, False, um(x), um(y)), **params)

    def geometry(self, cell):
        def boxes(layer):
            region = db.Region(cell.begin_shapes_rec(self.s.layer(layer))).merged()
            return sorted((b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000)
                          for b in (p.bbox() for p in region.each()))
        return boxes("Metal1"), boxes("GatPoly")

    def via(self, cut, lower, upper, x, y, net, wide, tall):
        self.rect(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.rect(lower, x - wide[0], y - wide[1], x + wide[0], y + wide[1], net)
        self.rect(upper, x - tall[0], y - tall[1], x + tall[0], y + tall[1], net)

    def via1(self, x, y, net, wide=(0.145, 0.105), tall=(0.145, 0.1)):
        self.via("Via1", "Metal1", "Metal2", x, y, net, wide, tall)

    def via2(self, x, y, net, wide=(0.145, 0.1), tall=(0.145, 0.1)):
        self.via("Via2", "Metal2", "Metal3", x, y, net, wide, tall)

    def via3(self, x, y, net, wide=(0.145, 0.1), tall=(0.145, 0.1)):
        self.via("Via3", "Metal3", "Metal4", x, y, net, wide, tall)

    def stack(self, x, y, net, low="Metal1", high="Metal3"):
        order = ["Metal1", "Metal2", "Metal3", "Metal4"]
        cuts = {"Metal1": self.via1, "Metal2": self.via2, "Metal3": self.via3}
        for layer in order[order.index(low):order.index(high)]:
            cuts[layer](x, y, net, wide=(0.2, 0.2), tall=(0.2, 0.2))

    def poly_contact(self, x, y, net):
        self.rect("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.rect("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.rect("Metal1", x - 0.15, y - 0.155, x + 0.15, y + 0.155, net)

    # unit cell

    def cell(self, f, nets, track, shift, shield=-0.505):
        """Unit finger L up to K, cascode S down to D, reset R beside the node's pad, and beyond
        the pad of K the cascode gate's switch, XGD below the well and XGP in it. R, XGD and XGP
        share one poly line, tapped at the leg's track. The node and the cascode gate each have
        their own strap; a dummy has every terminal on VSS."""
        dummy = nets["N"] == "VSS"
        n, g, tb = nets["N"], nets["G"], nets["TB"]
        base = K_EDGE + shift
        low, high = base + SWITCH_N, base + SWITCH_P
        self.device("nmos", f.trans(1, 0.3, 0.0), w="0.15u", l="5u", ng=1)
        self.device("nmos", f.trans(1, 0.3, -1.44), w="0.15u", l="1u", ng=1)
        self.device("nmos", f.trans(0, 0.34, 0.0), w="0.15u", l="0.13u", ng=1)
        self.device("nmos", f.trans(0, 0.34, low), w="0.15u", l="0.13u", ng=1)
        self.device("pmos", f.trans(0, 0.34, high), w="0.15u", l="0.13u", ng=1)
        self.rect("Activ", *f.box(0.3, 0.0, 0.34, 0.3))

        # node pad and strap
        self.rect("Metal1", *f.box(0.2, 0.02, 0.49, 0.28), n)
        self.rect("Via1", *f.box(0.25, 0.055, 0.44, 0.245))
        self.rect("Metal2", *f.box(-0.04, N_STRAP[0], PITCH - 0.26, N_STRAP[1]), n)

        # gate line of R, XGD and XGP, tapped at the track
        t = FIRST_TRACK + TRACK * track
        self.rect("GatPoly", *f.box(0.71, 0.3, 0.84, high + 0.405))
        self.poly_contact(f.x + 0.775, f.y(t), tb)
        self.via1(f.x + 0.775, f.y(t), tb)

        # cascode gate contact beside its finger, up on Metal3 to the switch; the vias sit near
        # the node's pad, away from those of the row across the pads of D
        self.rect("GatPoly", *f.box(0.3, -0.85, 0.705, -0.55))
        self.rect("Cont", *f.box(0.475, -0.78, 0.635, -0.62))
        self.rect("Metal1", *f.box(0.405, -0.855, 0.705, -0.215), g)
        self.via1(f.x + 0.555, f.y(-0.36), g)
        self.rect("Metal2", *f.box(0.405, -0.7, 0.705, -0.215), g)
        self.rect("Via2", *f.box(0.46, -0.455, 0.65, -0.265))
        self.rect("Metal3", *f.box(0.455, -0.505, 0.655, high + 0.25), g)

        # switch drains to the cascode gate and its strap
        for t in (low, high):
            self.rect("Metal1", *f.box(0.375, t + 0.02, 0.735, t + 0.28), g)
            self.via1(f.x + 0.555, f.y(t + 0.15), g)
        self.rect("Metal2", *f.box(0.405, low + 0.005, 0.705, high + 0.295), g)
        self.rect("Via2", *f.box(0.46, high + 0.055, 0.65, high + 0.245))
        self.rect("Metal3", *f.box(-0.04, high + 0.05, PITCH - 0.26, high + 0.25), g)

        # Magic couples a line only to the nearest one beside it, and coupling between cells of
        # one leg is lost, so a VSS shield stands between each two cascode gate lines
        self.rect("Metal3", *f.box(1.18, shield, 1.38, base + 0.97), "VSS")
        self.via2(f.x + 1.28, f.y(FIRST_TRACK), "VSS")

        # unit finger gate tab
        tab = 3.0 if dummy else 1.0
        self.rect("GatPoly", *f.box(-0.405, tab - 0.15, 0.0, tab + 0.15))
        self.rect("Cont", *f.box(-0.335, tab - 0.08, -0.175, tab + 0.08))
        self.rect("Metal1", *f.box(-0.405, tab - 0.13, -0.105, tab + 0.13), "VSS" if dummy else "VBS")

        if dummy:
            # one comb ties the pads of the column to the VSS line beyond the pad of K
            self.rect("Metal1", *f.box(0.02, -1.44, 0.28, base + VSS_LINE[1]), "VSS")
            self.rect("Metal1", *f.box(0.02, low + 0.02, 0.735, base + VSS_LINE[1]), "VSS")
            self.rect("Metal1", *f.box(0.375, low + 0.02, 0.735, high + 0.28), "VSS")
            self.rect("Metal1", *f.box(0.98, low + 0.02, 1.14, high + 0.28), "VSS")
            self.rect("Metal1", *f.box(0.49, 0.07, 1.14, 0.23), "VSS")
            self.rect("Metal1", *f.box(0.02, -0.855, 0.705, -0.215), "VSS")
            self.rect("Metal1", *f.box(-0.405, tab - 0.13, 0.28, tab + 0.13), "VSS")
            return

        self.rect("Metal1", *f.box(0.98, 0.02, 1.14, VDD_LINE[1]), "VDD")
        self.rect("Metal1", *f.box(0.98, low + 0.02, 1.14, base + VSS_LINE[0] + 0.05), "VSS")
        self.rect("Metal1", *f.box(0.935, high + 0.02, 1.235, high + 0.33), "VC")
        self.via1(f.x + 1.085, f.y(high + 0.15), "VC")
        self.rect("Metal2", *f.box(0.985, base + 0.2, 1.185, base + VC_LINE[1]), "VC")

    # rows

    def draw_rows(self):
        self.plan = row_plan()
        self.tracks = {}
        self.spans = []
        for r, slots in enumerate(self.plan):
            shift = shift_of(r)
            real = [j for j, leg in enumerate(slots) if leg is not None]
            for j, leg in enumerate(slots):
                f = frame(r, j)
                if leg is None:
                    self.cell(f, {"N": "VSS", "G": "VSS", "TB": "VSS"}, 0, shift)
                    continue
                nets = {"N": f"N{leg}", "G": f"G{leg}", "TB": "VSS" if leg == "B" else f"T{leg}B"}
                # the first base cell's shield starts above the vias that join NB
                first_base = leg == "B" and slots.index("B") == j
                self.cell(f, nets, track_of(r, leg), shift, 0.55 if first_base else -0.505)
                if j + 1 < SLOTS and slots[j + 1] == leg:
                    high = K_EDGE + shift + SWITCH_P
                    self.rect("Metal2", *f.box(PITCH - 0.3, N_STRAP[0], PITCH, N_STRAP[1]), nets["N"])
                    self.rect("Metal3", *f.box(PITCH - 0.3, high + 0.05, PITCH, high + 0.25), nets["G"])

            # lines along the row and their hops to the spines
            f0, f1 = frame(r, real[0]), frame(r, real[-1])
            for net, (t1, t2), start, end, hop in (
                    ("D", D_LINE, 0.02, 0.28, 0.9),
                    ("K", K_LINE, 0.02, 0.28, 0.15),
                    ("VDD", VDD_LINE, -0.95, 1.25, -0.7),
                    ("VBS", VBS_LINE, -0.405, -0.105, -0.255)):
                _, y1, _, y2 = f0.box(0, t1, 0, t2)
                y = (y1 + y2) / 2
                if net == "D":
                    y1, y2 = y - 0.08, y + 0.08
                self.rect("Metal1", f0.x + start, y1, f1.x + end, y2, net)
                self.via1(f0.x + hop, y, net)
                self.rect("Metal2", SPINES[net] - 0.145, y - 0.1, f0.x + hop + 0.145, y + 0.1, net)
                if net == "D":
                    self.via2(SPINES[net], y, net, tall=(0.19, 0.19))
                    self.via3(SPINES[net], y, net, wide=(0.19, 0.19), tall=(0.19, 0.19))
                    self.rect("Via4", SPINES[net] - 0.095, y - 0.095, SPINES[net] + 0.095, y + 0.095)
                    self.spans.append(y)
                else:
                    self.via2(SPINES[net], y, net)

            # the switches' VSS line
            y = frame(r, 0).y(K_EDGE + shift + sum(VSS_LINE) / 2)
            self.rect("Metal1", SPINES["VSS"] - 0.2, y - 0.08, ROW_END - 0.1, y + 0.08, "VSS")
            self.stack(SPINES["VSS"], y, "VSS")

            # every row carries seven tracks over its unit fingers, those of no leg on VSS, so
            # that every cell's cascode gate crosses the same lines
            for k in range(TRACKS):
                y = f0.y(FIRST_TRACK + TRACK * k)
                leg = leg_on_track(r, k)
                end = ROW_END - 0.15
                if leg is not None:
                    x = frame(r, slots.index(leg)).x
                    self.tracks[leg] = (x + 0.1, y)
                    end = x - 0.11
                self.rect("Metal2", SPINES["VSS"] - 0.145, y - 0.1, end, y + 0.1, "VSS")
                self.via2(SPINES["VSS"], y, "VSS")

    def join_base(self):
        """The base rows' node straps meet on Metal5 at their first cell, their gate straps on
        Metal4, both clear of every track."""
        nodes, gates = [], []
        for r, slots in enumerate(self.plan):
            if r in SMALL_ROWS:
                continue
            f = frame(r, slots.index("B"))
            x, y = f.x + 1.15, f.y(sum(N_STRAP) / 2)
            self.via2(x, y, "NB", tall=(0.19, 0.19))
            self.via3(x, y, "NB", wide=(0.19, 0.19), tall=(0.19, 0.19))
            self.rect("Via4", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            nodes.append(y)
            gx, gy = f.x + 0.555, f.y(K_EDGE + shift_of(r) + SWITCH_P + 0.15)
            self.via3(gx, gy, "GB")
            gates.append(gy)
        self.rect("Metal5", x - 0.1, min(nodes) - 0.145, x + 0.1, max(nodes) + 0.145, "NB")
        self.rect("Metal4", gx - 0.1, min(gates) - 0.1, gx + 0.1, max(gates) + 0.1, "GB")

    # bands

    def draw_bands(self):
        """The bands between the pairs of rows: the well of both rows' XGP with its tie between
        them, the line of VC over the tie, and substrate strips at the array's edges and beside
        row 3."""
        self.vc_lines = []
        for b in range(ROWS // 2 + 1):
            rows = [r for r in (2 * b - 1, 2 * b) if 0 <= r < ROWS]
            r = rows[0]

            # selection over each row of XGP
            for row in rows:
                y1, y2 = sorted((beyond(row, SELECT[0]), beyond(row, SELECT[1])))
                self.rect("pSD", FIRST_SLOT + 0.16, y1, ROW_END - 0.06, y2)

            # the well and its tie
            if len(rows) == 2:
                ends = (beyond(rows[0], WELL_EDGE), beyond(rows[1], WELL_EDGE))
            else:
                ends = (beyond(r, WELL_EDGE), beyond(r, NTAP[1] + 0.24))
            self.rect("NWell", WELL_X[0], min(ends), WELL_X[1], max(ends))
            y1, y2 = sorted((beyond(r, NTAP[0]), beyond(r, NTAP[1])))
            self.ntap(FIRST_SLOT + 0.2, y1, TIE_END)
            self.rect("Metal1", SPINES["VDD"] - 0.2, y1 + 0.02, FIRST_SLOT + 0.6, y2 - 0.02, "VDD")
            self.stack(SPINES["VDD"], (y1 + y2) / 2, "VDD")

            # VC over the tie on Metal2 and on Metal3, where it also keeps the cascode gate
            # straps of the band's two rows apart
            y = beyond(r, sum(VC_LINE) / 2)
            self.rect("Metal2", SPINES["VC"] - 0.145, y - 0.1, ROW_END - 0.1, y + 0.1, "VC")
            self.rect("Metal3", SPINES["VC"], y - 0.1, ROW_END - 0.1, y + 0.1, "VC")
            self.via2(SPINES["VC"], y, "VC")
            self.vc_lines.append(y)

            # substrate strips at the edges, and beside row 3 one between each two gate lines
            if len(rows) == 1:
                y1, y2 = sorted((beyond(r, NTAP[1] + 0.48), beyond(r, NTAP[1] + 0.78)))
                right = EDGE - 0.3 if y1 < 1.0 else ROW_END + 0.1
                self.s.pcell("ptap1", 0.3, y1, w=f"{right - 0.3:.2f}u", l="0.3u")
                self.rect("Metal1", 0.3, y1 + 0.02, right, y2 - 0.02, "VSS")
                self.stack(SPINES["VSS"], (y1 + y2) / 2, "VSS")
            if TIE_ROW in rows:
                f = frame(TIE_ROW, 0)
                y1, y2 = sorted((f.y(K_EDGE + 0.21), f.y(K_EDGE + 0.51)))
                for j in range(-1, SLOTS):
                    self.s.pcell("ptap1", f.x + j * PITCH + 0.91, y1, w="1.18u", l="0.3u")
                self.rect("pSD", f.x - 0.57, y1 - 0.03, ROW_END + 0.67, y2 + 0.03)
                self.rect("Metal1", SPINES["VSS"] - 0.2, y1 + 0.02, ROW_END + 0.47, y2 - 0.02, "VSS")
                self.stack(SPINES["VSS"], (y1 + y2) / 2, "VSS")

    def ntap(self, x1, y, x2):
        """A well tie from x1 to x2 with its Metal1 over the whole of the kit's."""
        self.s.pcell("ntap1", x1, y, w=f"{x2 - x1:.2f}u", l=f"{NTAP[1] - NTAP[0]:.2f}u")
        self.rect("Metal1", x1 + 0.1, y + 0.02, x2 - 0.1, y + NTAP[1] - NTAP[0] - 0.02, "VDD")

    # code inverters

    def inverter(self, x, leg):
        """XI_kN above the lowest strip, XI_kP in its well, one poly gate with its contact
        between them on the right; the output rises on Metal3 to the leg's track, the code
        comes in on Metal4 from the edge or is tied at the gate."""
        tb = f"T{leg}B"
        code = "H" if leg == "H" else f"T{leg}"
        tie = self.tied.get(leg) if self.tied else ("VSS" if leg == "H" else None)
        self.at("nmos", x + 0.34, INVERTER_N, w="0.15u", l="0.13u", ng=1)
        self.at("pmos", x + 0.37, INVERTER_P, w="0.3u", l="0.13u", ng=1)
        self.rect("GatPoly", x + 0.71, INVERTER_N + 0.3, x + 0.84, INVERTER_P)
        self.rect("GatPoly", x + 0.71, INVERTER_GATE - 0.15, x + 0.9, INVERTER_GATE + 0.15)
        self.poly_contact(x + 1.05, INVERTER_GATE, tie or code)

        # sources down to the strip and up to the tie, drains joined
        self.rect("Metal1", x + 0.98, 0.4, x + 1.14, INVERTER_N + 0.28, "VSS")
        self.rect("Metal1", x + 0.95, INVERTER_P + 0.02, x + 1.11, INVERTER_NTAP + 0.1, "VDD")
        self.rect("Metal1", x + 0.41, INVERTER_N + 0.02, x + 0.6, INVERTER_P + 0.28, tb)
        self.rect("Metal1", x + 0.36, INVERTER_GATE - 0.15, x + 0.65, INVERTER_GATE + 0.15, tb)
        self.via1(x + 0.505, INVERTER_GATE, tb, tall=(0.145, 0.25))
        self.via2(x + 0.505, INVERTER_GATE, tb)
        track_x, track_y = self.tracks[leg]
        self.rect("Metal2", track_x, track_y - 0.1, x + 0.65, track_y + 0.1, tb)
        self.via2(x + 0.505, track_y, tb)
        self.rect("Metal3", x + 0.405, INVERTER_GATE - 0.1, x + 0.605, track_y + 0.1, tb)

        if tie == "VSS":
            self.rect("Metal1", x + 0.98, INVERTER_N + 0.28, x + 1.14, INVERTER_GATE, "VSS")
            return
        if tie == "VDD":
            self.rect("Metal1", x + 0.95, INVERTER_GATE, x + 1.11, INVERTER_P + 0.02, "VDD")
            return
        y = CODE_LINE + 0.42 * INVERTER_ORDER.index(leg)
        self.via1(x + 1.05, INVERTER_GATE, code, tall=(0.145, 0.25))
        self.via2(x + 1.05, INVERTER_GATE, code)
        self.rect("Metal3", x + 0.95, INVERTER_GATE - 0.1, x + 1.15, y + 0.1, code)
        self.via3(x + 1.05, y, code)
        self.rect("Metal4", x + 0.905, y - 0.1, EDGE, y + 0.1, code)
        pin = "CAL" if leg == "H" else code
        self.pins[pin] = ("Metal4", EDGE - 0.6, y - 0.1, EDGE, y + 0.1)

    def draw_inverters(self):
        xs = [INVERTER_X + j * PITCH for j in range(len(INVERTER_ORDER))]
        for x, leg in zip(xs, INVERTER_ORDER):
            self.inverter(x, leg)
        right = xs[-1] + PITCH
        self.rect("NWell", INVERTER_X + 0.06, INVERTER_WELL[0], right, INVERTER_WELL[1])
        self.rect("pSD", INVERTER_X + 0.19, INVERTER_P - 0.3, right - 0.08, INVERTER_P + 0.6)
        self.ntap(INVERTER_X + 0.3, INVERTER_NTAP, right - 0.24)

        # the inverters' tie from the lowest band's, round the end of its well
        y1, y2 = sorted((beyond(0, NTAP[0]), beyond(0, NTAP[1])))
        x = WELL_X[1] + 0.02
        self.rect("Metal1", TIE_END - 0.3, y1 + 0.02, x + 0.3, y2 - 0.02, "VDD")
        self.rect("Metal1", x, y1 + 0.02, x + 0.3, INVERTER_NTAP + 0.5, "VDD")
        self.rect("Metal1", x, INVERTER_NTAP + 0.02, INVERTER_X + 0.6, INVERTER_NTAP + 0.5, "VDD")

    # capacitors beside the array

    def upright(self, x, y, l, gate):
        """A finger of a MOS capacitor standing on its lower substrate strip, its gate bar on
        the inner side; returns its top."""
        w = COLUMN_WIDTH
        self.device("nmos", db.Trans(1, False, um(x + w), um(y)), w=f"{w}u", l=f"{l}u", ng=1)
        top = y + l + 0.68
        self.rect("GatPoly", x - 0.6, y + 0.34, x - 0.17, top - 0.34)
        for k in range(int((l - 0.4) / 0.5)):
            cy = y + 0.64 + k * 0.5
            self.rect("Cont", x - 0.47, cy - 0.08, x - 0.31, cy + 0.08)
        self.rect("Metal1", x - 0.52, y + 0.5, x - 0.26, top - 0.5, gate)
        self.rect("Metal1", x, y - 0.49, x + w, y + 0.23, "VSS")
        self.rect("Metal1", x, top - 0.23, x + w, top + 0.49, "VSS")
        for y1 in (y - 0.51, top + 0.21):
            self.s.pcell("ptap1", x - 0.1, y1, w=f"{w + 0.2:.2f}u", l="0.3u")
            self.rect("Metal1", x - 0.1, y1 + 0.02, x + w + 0.63, y1 + 0.28, "VSS")
            self.rect("pSD", x - 0.13, y1 - 0.03, x + w + 0.66, y1 + 0.33)
        return top

    def draw_column(self):
        """XMDC then XMCC upright beside the array, a substrate strip down their outer side to
        the array's lowest strip. XMDC takes VBS from row 1, XMCC takes VC from the two middle
        bands."""
        x = COLUMN_X + 0.6
        middle = self.upright(x, COLUMN_BOTTOM, 20, "VBS")
        top = self.upright(x, middle + 0.72, 40, "VC")
        side = x + COLUMN_WIDTH + 0.33
        self.s.pcell("ptap1", side, 0.72, w="0.3u", l=f"{top + 0.51 - 0.72:.2f}u")
        self.rect("Metal1", side + 0.05, 0.23, side + 0.25, top + 0.49, "VSS")
        self.rect("pSD", side - 0.03, 0.18, side + 0.33, 0.75)

        bar = COLUMN_X + 0.21
        f = frame(1, self.plan[1].index("5"))
        y = f.y(sum(VBS_LINE) / 2)
        last = frame(1, max(j for j, leg in enumerate(self.plan[1]) if leg is not None))
        self.via1(last.x - 0.255, y, "VBS")
        self.rect("Metal2", last.x - 0.4, y - 0.1, bar + 0.145, y + 0.1, "VBS")
        self.via1(bar, y, "VBS", wide=(0.13, 0.145))
        for y in self.vc_lines[2:4]:
            self.rect("Metal2", ROW_END - 0.2, y - 0.1, bar + 0.145, y + 0.1, "VC")
            self.via1(bar, y, "VC", wide=(0.13, 0.145))

    # bias devices

    def cap(self, x, y, w, l, gate):
        """A MOS capacitor with its gate bar below on Metal1 and its pads joined above."""
        cell = self.at("nmos", x, y, w=f"{w}u", l=f"{l}u", ng=1)
        metal, poly = self.geometry(cell)
        px1, _, px2, _ = poly[0]
        self.rect("GatPoly", x + px1, y - 0.6, x + px2, y - 0.17)
        count = int((px2 - px1 - 0.4) / 0.5)
        for k in range(count):
            cx = x + px1 + 0.3 + k * 0.5
            self.rect("Cont", cx - 0.08, y - 0.47, cx + 0.08, y - 0.31)
        self.rect("Metal1", x + px1, y - 0.52, x + px2, y - 0.26, gate)
        for x1, y1, x2, y2 in metal:
            self.rect("Metal1", x + x1, y + y1, x + x2, y + w + 0.6, "VSS")
        self.rect("Metal1", x + metal[0][0], y + w + 0.3, x + metal[-1][2], y + w + 0.6, "VSS")
        return x + px1, x + px2

    def draw_bias(self):
        """A row below the array: a finger of 10 um of XMCC, one of XMDC beside it."""
        right = SIDE_X + 21.5
        a = CAP_TOP - 11.25

        # strip above the row joined to the pads' bars
        self.s.pcell("ptap1", 2.6, a + 10.75, w=f"{right - 2.6:.2f}u", l="0.5u")
        self.rect("Metal1", 2.6, a + 10.87, right, a + 11.13, "VSS")
        self.rect("Metal1", CAP_X, a + 10.3, CAP_X + 40.68, a + 11.0, "VSS")
        self.rect("Metal1", SIDE_X, a + 10.3, SIDE_X + 20.68, a + 11.0, "VSS")
        self.stack(SPINES["VSS"], a + 11.0, "VSS")

        # XMCC, gate to the VC spine
        left, _ = self.cap(CAP_X, a, 10, 40, "VC")
        self.rect("Metal1", SPINES["VC"] - 0.2, a - 0.52, left, a - 0.26, "VC")
        self.stack(SPINES["VC"], a - 0.39, "VC")

        # XMDC, its gate up the gap between the capacitors to Metal2 and over to VBS
        left, _ = self.cap(SIDE_X, a, 10, 20, "VBS")
        self.rect("Metal1", SIDE_X - 0.84, a - 0.52, left, a - 0.26, "VBS")
        self.rect("Metal1", SIDE_X - 0.84, a - 0.52, SIDE_X - 0.6, a + 5.1, "VBS")
        self.via1(SIDE_X - 0.72, a + 5.0, "VBS", wide=(0.12, 0.145), tall=(0.145, 0.1))
        self.rect("Metal2", SPINES["VBS"] - 0.145, a + 4.9, SIDE_X - 0.575, a + 5.1, "VBS")
        self.via2(SPINES["VBS"], a + 5.0, "VBS")
        self.bottom = a - 0.8

    def draw_side(self):
        """Beside the comparator: XMD and XMC, then the other half of XMCC turned upright, with
        x from the inner edge and y from the lower edge."""
        right = 22.8

        # strip under XMD
        self.s.pcell("ptap1", 0.3, 0.3, w=f"{right - 0.3:.2f}u", l="0.5u")
        self.rect("Metal1", 0.3, 0.42, right, 0.68, "VSS")
        self.stack(1.6, 0.55, "VSS")

        # XMD, 21 unit fingers from VBS down to VSS, gates tied up to their drains
        y0 = 1.5
        for k in range(DIODE_UNITS):
            x = 0.6 + 1.05 * k
            self.device("nmos", db.Trans(1, False, um(x + 0.3), um(y0)), w="0.15u", l="5u", ng=1)
            self.rect("GatPoly", x + 0.3, y0 + 2.75, x + 0.705, y0 + 3.05)
            self.rect("Cont", x + 0.475, y0 + 2.82, x + 0.635, y0 + 2.98)
            self.rect("Metal1", x + 0.475, y0 + 2.75, x + 0.635, y0 + 5.6, "VBS")
        x_end = 0.6 + 1.05 * (DIODE_UNITS - 1)
        self.rect("Metal1", 0.1, y0 + 5.485, x_end + 0.635, y0 + 5.695, "VBS")
        self.rect("Metal1", 0.6, y0 + 0.045, right - 0.14, y0 + 0.255, "VSS")
        self.rect("Metal1", right - 0.4, 0.42, right - 0.14, y0 + 0.255, "VSS")

        # XMC, a diode from VC to VBS: odd strips join the gate bar below, even ones a bar above
        a, x0 = 9.0, 1.0
        cell = self.at("nmos", x0, a, w="25.2u", l="1u", ng=6)
        metal, poly = self.geometry(cell)
        self.rect("GatPoly", x0 + poly[0][0], a - 0.6, x0 + poly[-1][2], a - 0.17)
        for x1, _, x2, _ in poly:
            for k in range(int((x2 - x1 - 0.2) / 0.34)):
                cx = x0 + x1 + 0.18 + k * 0.34
                self.rect("Cont", cx - 0.08, a - 0.47, cx + 0.08, a - 0.31)
        self.rect("Metal1", 0.6, a - 0.52, x0 + metal[-1][2], a - 0.26, "VC")
        for i, (x1, y1, x2, y2) in enumerate(metal):
            if i % 2:
                self.rect("Metal1", x0 + x1, a - 0.3, x0 + x2, a + y2, "VC")
            else:
                self.rect("Metal1", x0 + x1, a + y1 + 0.6, x0 + x2, a + 4.8, "VBS")
        self.rect("Metal1", 0.1, a + 4.5, x0 + metal[-1][2], a + 4.8, "VBS")

        # VBS rises on Metal4 at the inner edge
        for y in (y0 + 5.59, a + 4.65):
            self.stack(0.3, y, "VBS", high="Metal4")
        self.rect("Metal4", 0.2, 0.0, 0.4, a + 4.85, "VBS")

        # XMCC upright between two strips, its gate bar at the right
        b, x1, w = 15.5, 1.25, 20
        self.device("nmos", db.Trans(1, False, um(x1 + w), um(b)), w=f"{w}u", l="40u", ng=1)
        top = b + 40.68
        for x in (0.3, x1 + w + 1.05):
            self.s.pcell("ptap1", x, b - 0.5, w="0.5u", l=f"{top - b + 1.0:.2f}u")
            self.rect("Metal1", x + 0.12, b - 0.5, x + 0.38, top + 0.5, "VSS")
        for y in (b + 0.07, top - 0.23):
            self.rect("Metal1", 0.42, y, x1 + w + 1.43, y + 0.16, "VSS")
        self.rect("GatPoly", x1 + w + 0.17, b + 0.34, x1 + w + 0.6, top - 0.34)
        for k in range(int((top - b - 1.4) / 0.5)):
            cy = b + 0.9 + k * 0.5
            self.rect("Cont", x1 + w + 0.31, cy - 0.08, x1 + w + 0.47, cy + 0.08)
        self.rect("Metal1", x1 + w + 0.26, b + 0.7, x1 + w + 0.52, top - 0.7, "VC")

        # its pads and strips down to the landing of VSS on Metal3
        self.stack(1.6, b + 0.15, "VSS")
        self.rect("Metal3", 1.5, 0.55, 1.7, b + 0.15, "VSS")

        # VC of both on Metal2 down the inner side to the landing
        ym = (b + top) / 2
        self.via1(x1 + w + 0.39, ym, "VC", wide=(0.13, 0.145), tall=(0.145, 0.1))
        self.rect("Metal2", 0.8, ym - 0.1, x1 + w + 0.535, ym + 0.1, "VC")
        self.rect("Metal2", 0.8, a - 0.39, 1.0, ym + 0.1, "VC")
        self.stack(0.9, a - 0.39, "VC")
        self.pins["VC"] = ("Metal3", 0.7, a - 0.59, 1.1, a - 0.19)
        self.pins["VSS"] = ("Metal3", 1.4, 0.35, 1.8, 0.75)
        self.pins["VBS"] = ("Metal4", 0.2, 0.0, 0.4, 0.4)
        return self

    def draw_spines(self):
        top = HEIGHT + 0.4
        for net, x in SPINES.items():
            if net == "D":
                self.rect("Metal5", x - 0.1, min(self.spans) - 0.145, x + 0.1, top, net)
                self.pins["S"] = ("Metal5", x - 0.1, top - 0.4, x + 0.1, top)
                continue
            low = {"K": OUTER - 0.2, "VDD": 0.8}.get(net, self.bottom + 0.3)
            self.rect("Metal3", x - 0.1, low, x + 0.1, top, net)
            self.pins[net] = ("Metal3", x - 0.1, top - 0.4, x + 0.1, top)

    def draw(self):
        self.draw_rows()
        self.join_base()
        self.draw_bands()
        self.draw_inverters()
        self.draw_column()
        self.draw_bias()
        self.draw_spines()
        return self


def draw(layout):
    """Both DACs about x = 0: path B as drawn on the right, path A mirrored on the left. The pins
    are named as comp_core names them."""
    sheet = Sheet("trim_array", layout)
    pins = {}
    shift = 0.6
    paths = {"A": Path(layout, "trim_path_a", TIED).draw(), "B": Path(layout, "trim_path_b", None).draw()}
    names = {"A": {"S": "SA", "K": "KA", "VC": "VCA", "VBS": "VBSA"},
             "B": {"S": "SB", "K": "KB", "VC": "VCB", "VBS": "VBSB"}}
    for side, path in paths.items():
        mirror = side == "A"
        sheet.place(path.s, -shift if mirror else shift, 0, rot=2 if mirror else 0, mirror=mirror)
        for net, (layer, x1, y1, x2, y2) in path.pins.items():
            if mirror:
                x1, x2 = -shift - x2, -shift - x1
            else:
                x1, x2 = x1 + shift, x2 + shift
            name = names[side].get(net, net)
            pins.setdefault(name, []).append((layer, x1, y1, x2, y2))
    # the two paths' cascode bias joined on Metal4 below the array
    y = paths["B"].bottom + 0.5
    for side in (-1, 1):
        x = side * (SPINES["VC"] + shift)
        sheet.rect("Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        sheet.rect("Metal3", x - 0.1, y - 0.145, x + 0.1, y + 0.145)
    sheet.rect("Metal4", -(SPINES["VC"] + shift) - 0.145, y - 0.1, SPINES["VC"] + shift + 0.145, y + 0.1)

    sheet.paths = paths
    sheet.sides = {side: Path(layout, f"trim_side_{side.lower()}", None).draw_side() for side in "AB"}
    return sheet, pins


if __name__ == "__main__":
    layout = db.Layout()
    sheet, pins = draw(layout)
    for path in sheet.paths.values():
        for problem in path.b.check():
            print(problem)
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    sheet.write(os.path.join(root, "build", "gds", "trim_array.gds"))
    box = sheet.cell.dbbox()
    print(f"trim_array {box.width():.2f} x {box.height():.2f} um")
    for net, places in sorted(pins.items()):
        print(f"  {net:4} " + "  ".join(f"{layer} ({x1:.2f}, {y1:.2f})-({x2:.2f}, {y2:.2f})" for layer, x1, y1, x2, y2 in places))
