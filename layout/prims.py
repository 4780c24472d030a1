import os
import sys

_pdk = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [_pdk, os.path.join(_pdk, "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev PCell library

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "Metal1.pin": (8, 2), "Metal1.text": (8, 25), "pSD": (14, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25), "Via2": (29, 0),
    "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25), "Via3": (49, 0),
    "Metal4": (50, 0), "Metal4.pin": (50, 2), "Metal4.text": (50, 25), "Via4": (66, 0),
    "Metal5": (67, 0), "NWell": (31, 0), "MIM": (36, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "Vmim": (129, 0),
}


def um(value):
    return int(round(value * 1000))


class Sheet:
    """One layout cell drawn in um; PCells of SG13_dev placed one at a time."""

    def __init__(self, name, layout=None):
        self.layout = layout or db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self._pcells = {}

    def layer(self, name):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype)

    def pcell(self, kind, x=0.0, y=0.0, rot=0, mirror=False, **params):
        key = (kind, tuple(sorted((k, str(v)) for k, v in params.items())))
        if key not in self._pcells:
            self._pcells[key] = self.layout.create_cell(kind, "SG13_dev", params)
        master = self._pcells[key]
        trans = db.Trans(rot, mirror, um(x), um(y))
        self.cell.insert(db.CellInstArray(master.cell_index(), trans))
        return master.bbox().transformed(trans)

    def place(self, sheet, x=0.0, y=0.0, rot=0, mirror=False):
        trans = db.Trans(rot, mirror, um(x), um(y))
        self.cell.insert(db.CellInstArray(sheet.cell.cell_index(), trans))
        return sheet.cell.bbox().transformed(trans)

    def rect(self, layer, x1, y1, x2, y2):
        box = db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
        self.cell.shapes(self.layer(layer)).insert(box)
        return box

    def wire(self, layer, points, width):
        path = db.Path([db.Point(um(x), um(y)) for x, y in points], um(width), um(width / 2), um(width / 2))
        self.cell.shapes(self.layer(layer)).insert(path)

    def via(self, bottom, top, x, y, columns=1, rows=1):
        return self.pcell("via_stack", x, y, b_layer=bottom, t_layer=top, vn_columns=columns,
                          vn_rows=rows)

    def pin(self, layer, name, x1, y1, x2, y2):
        self.rect(layer, x1, y1, x2, y2)
        self.rect(layer + ".pin", x1, y1, x2, y2)
        text = db.Text(name, db.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2)))
        self.cell.shapes(self.layer(layer + ".pin")).insert(text)

    def shapes_on(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.layer(layer)))

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)
