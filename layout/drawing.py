# Drawing helpers of the leaf layouts

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    """One top cell drawn in um on the kit's grid, with the kit's PCells placed into it."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def rect(self, name, x1, y1, x2, y2):
        box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layout.layer(*LAYERS[name])).insert(box)

    def square(self, name, x, y, size):
        self.rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, name, x, y, text):
        number, _ = LAYERS[name]
        self.top.shapes(self.layout.layer(number, 25)).insert(pya.DText(text, pya.DTrans(snap(x), snap(y))))

    def place_at(self, pcell, params, trans):
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        if cell is None:
            raise RuntimeError("PCell %s did not load" % pcell)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return cell

    def place(self, pcell, params, x, y):
        return self.place_at(pcell, params, pya.DTrans(snap(x), snap(y)))

    def boxes_at(self, cell, name, trans):
        """Return the merged shapes of a layer in a placed cell, as boxes in the top cell."""
        region = pya.Region(cell.begin_shapes_rec(self.layout.layer(*LAYERS[name]))).merged()
        found = [trans * pg.bbox().to_dtype(self.layout.dbu) for pg in region.each()]
        return sorted(found, key=lambda b: (b.left, b.bottom))

    def boxes(self, cell, name, dx, dy):
        return self.boxes_at(cell, name, pya.DTrans(dx, dy))

    def stack(self, x, y, low, high):
        """Draw a via stack from metal low up to metal high, centred at x, y."""
        first, last = METALS.index(low), METALS.index(high)
        for level in range(first, last + 1):
            name = METALS[level]
            size = {"Metal5": 0.62 if last == 5 else 0.4, "TopMetal1": 1.64}.get(name, 0.4)
            self.square(name, x, y, size)
            if level < last:
                self.square(VIAS[level], x, y, 0.42 if level == 4 else 0.19)
