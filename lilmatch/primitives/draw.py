"""Drawing helpers for primitives in klayout.db."""

from pathlib import Path

import klayout.db as db

from lilmatch import kit as kitfacts

DBU = 0.001


def box(x1, y1, x2, y2):
    """A klayout box in database units from corners in um, in any order."""
    return db.Box(round(min(x1, x2) / DBU), round(min(y1, y2) / DBU),
                  round(max(x1, x2) / DBU), round(max(y1, y2) / DBU))


class Canvas:
    """One top cell under construction, with the kit's layers by name."""

    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*value) for key, value in kitfacts.LAYERS.items()}
        self.subcells = {}

    def layer(self, name):
        if name not in self.layers:
            self.layers[name] = self.layout.layer(*kitfacts.LAYERS[name])
        return self.layers[name]

    def rect(self, layer, x1, y1, x2, y2, cell=None):
        (cell or self.top).shapes(self.layer(layer)).insert(box(x1, y1, x2, y2))

    def square(self, layer, x, y, size, cell=None):
        half = size / 2
        self.rect(layer, x - half, y - half, x + half, y + half, cell)

    def via1(self, x, y):
        self.square("via1", x, y, kitfacts.RULES["via1.size"])

    def via2(self, x, y):
        self.square("via2", x, y, kitfacts.RULES["via2.size"])

    def via3(self, x, y):
        self.square("via3", x, y, kitfacts.RULES["via3.size"])

    def label(self, net, x, y, layer="met1"):
        """A text on LAYER's label purpose and a small pin box under it."""
        text = db.Text(net, db.Trans(round(x / DBU), round(y / DBU)))
        self.top.shapes(self.layer(f"{layer}_label")).insert(text)
        self.square(f"{layer}_pin", x, y, 0.1)

    def read_cell(self, path, name=None):
        """Copy the top cell of a GDS file in as a subcell, once per name; return it."""
        name = name or Path(path).stem
        if name not in self.subcells:
            source = db.Layout()
            source.read(str(path))
            target = self.layout.create_cell(name)
            target.copy_tree(source.top_cell())
            self.subcells[name] = target
        return self.subcells[name]

    def place(self, cell, x, y, mirror_x=False):
        """Insert CELL with its origin at (x, y) um; mirror_x flips it about the x axis."""
        trans = db.Trans(db.Trans.M0 if mirror_x else db.Trans.R0, round(x / DBU), round(y / DBU))
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))

    def extent(self):
        bbox = self.top.dbbox()
        return (bbox.left, bbox.bottom, bbox.right, bbox.top)

    def write(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
