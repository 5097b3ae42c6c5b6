# Filtered rail layout

import os
import sys

import pya

# Take the shared helpers from beside this script
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing, snap  # noqa: E402

drawing = Drawing("tdc_rail")
ly, top = drawing.layout, drawing.top
rect, square, label, place, stack = (drawing.rect, drawing.square, drawing.label, drawing.place,
                                     drawing.stack)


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
