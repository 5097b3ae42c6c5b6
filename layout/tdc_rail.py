# Filtered rail layout

import pya

ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("tdc_rail")

LAYERS = {
    "Metal1": (8, 0), "Metal2": (10, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def rect(name, x1, y1, x2, y2):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(ly.layer(*LAYERS[name])).insert(box)


def square(name, x, y, size):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(name, x, y, text):
    number, _ = LAYERS[name]
    top.shapes(ly.layer(number, 25)).insert(pya.DText(text, pya.DTrans(snap(x), snap(y))))


def place(pcell, params, x, y):
    cell = ly.create_cell(pcell, "SG13_dev", params)
    if cell is None:
        raise RuntimeError("PCell %s did not load" % pcell)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))
    return cell


def stack(x, y, low, high):
    """Draw a via stack from metal low up to metal high, centred at x, y."""
    first, last = METALS.index(low), METALS.index(high)
    for level in range(first, last + 1):
        name = METALS[level]
        size = {"Metal5": 0.62 if last == 5 else 0.4, "TopMetal1": 1.64}.get(name, 0.4)
        square(name, x, y, size)
        if level < last:
            square(VIAS[level], x, y, 0.42 if level == 4 else 0.19)


# Floor plan
CAP_X, CAP_Y = 5.0, 2.2
RES_X, RES_Y = 1.0, 3.2
WIDTH = CAP_X + 26.4

# Substrate tie along the bottom, which also ties the resistor body to vss
place("ptap1", {"w": "%gu" % WIDTH, "l": "1u"}, 0, 0)

# XC_F vddf vss, top plate on TopMetal1
place("cmim", {"w": "25.8u", "l": "25.8u"}, CAP_X, CAP_Y)

# Bottom plate down to the tie
stack(CAP_X - 1.0, 0.5, "Metal1", "Metal5")
rect("Metal5", CAP_X - 1.31, 0.19, CAP_X - 0.3, CAP_Y)

# XR_F, two stripes with both ends at the bottom
place("rhigh", {"w": "0.5u", "l": "18.16u", "b": "1", "ps": "0.18u"}, RES_X, RES_Y)
end_y = RES_Y - 0.28

# Left end to the vdd pad
rect("Metal1", 0.3, end_y - 0.13, RES_X + 0.48, end_y + 0.13)

# Right end up to the top plate
vddf_x = CAP_X - 2.0
rect("Metal1", RES_X + 0.7, end_y - 0.13, vddf_x + 0.2, end_y + 0.13)
stack(vddf_x, end_y, "Metal1", "TopMetal1")
# Run the lead 1.7 um past the plate's lower edge, because the plate's TopMetal1 is inset
# and a shorter join across its corner is narrower than TM1.a allows
rect("TopMetal1", vddf_x - 0.82, end_y - 0.82, CAP_X + 0.3, CAP_Y + 0.3 + 1.7)

# Port labels
label("Metal1", WIDTH / 2, 0.5, "vss")
label("Metal1", 0.4, end_y, "vdd")
label("TopMetal1", CAP_X + 13.0, CAP_Y + 13.0, "vddf")

ly.write(out)
print("wrote %s: %s" % (out, top.dbbox()))
