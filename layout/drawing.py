# Layers and drawing helpers shared by the layout scripts
import klayout.db as db

M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
VIA = {M1: (19, 0), M2: (29, 0), M3: (49, 0), M4: (66, 0), M5: (125, 0)}
METALS = [M1, M2, M3, M4, M5, TM1]


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    """One top cell in the kit's technology, with the kit's PCells placed one at a time."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.cells = {}

    def rect(self, spec, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layout.layer(*spec)).insert(box)

    def label(self, spec, text, x, y):
        self.top.shapes(self.layout.layer(spec[0], 25)).insert(db.DText(text, x, y))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cells[key]

    def place(self, cell, x, y, rotation=0, mirror=False):
        trans = db.DCplxTrans(1, rotation, mirror, x, y)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return trans

    def via_array(self, lower, x1, y1, x2, y2):
        # Via1 to Via4 are 0.19 um, TopVia1 0.42 um with 0.42 um of TopMetal1 around it
        size, space, margin = (0.42, 0.42, 0.45) if lower == M5 else (0.19, 0.29, 0.07)
        x1, x2 = min(x1, x2) + margin, max(x1, x2) - margin
        y1, y2 = min(y1, y2) + margin, max(y1, y2) - margin
        columns = max(1, int((x2 - x1 - size) // (size + space)) + 1)
        rows = max(1, int((y2 - y1 - size) // (size + space)) + 1)
        x0 = snap((x1 + x2) / 2 - (columns * size + (columns - 1) * space) / 2)
        y0 = snap((y1 + y2) / 2 - (rows * size + (rows - 1) * space) / 2)
        for i in range(columns):
            for j in range(rows):
                x = x0 + i * (size + space)
                y = y0 + j * (size + space)
                self.rect(VIA[lower], x, y, x + size, y + size)
