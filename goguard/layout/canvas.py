from pathlib import Path

import klayout.db as db

from goguard.tech import LAYERS

DBU = 0.001


class LayoutError(RuntimeError):
    pass


def read_cell(path, name):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: layout not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable layout ({error})") from None
    cell = layout.cell(name)
    if cell is None:
        raise LayoutError(f"{path}: no cell named {name}")
    return layout, cell


def nm(value):
    return int(round(value / DBU))


class Canvas:
    def __init__(self, name, layout=None):
        self.layout = layout or db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.name = name

    def layer(self, name):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype)

    def box(self, layer, x0, y0, x1, y1):
        shape = db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1)))
        self.cell.shapes(self.layer(layer)).insert(shape)
        return shape

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layer(layer)).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def pin(self, net, x0, y0, x1, y1, metal="Metal1"):
        self.box(metal, x0, y0, x1, y1)
        self.box(f"{metal}.pin", x0, y0, x1, y1)
        self.label(f"{metal}.text", net, (x0 + x1) / 2, (y0 + y1) / 2)

    def region(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.layer(layer))).merged()

    def merge(self):
        for name in LAYERS:
            if name.endswith(".text"):
                continue
            index = self.layer(name)
            merged = db.Region(self.cell.shapes(index)).merged()
            self.cell.shapes(index).clear()
            self.cell.shapes(index).insert(merged)

    def write(self, path):
        self.merge()
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        self.layout.write(str(path), options)
