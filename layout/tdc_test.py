# Self-test driver layout

import os
import sys

import pya

# Take the shared helpers from beside this script
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing  # noqa: E402
from rows import row_helpers  # noqa: E402

drawing = Drawing("tdc_test")
ly, top = drawing.layout, drawing.top
rect, square, label = drawing.rect, drawing.square, drawing.label
place = drawing.place_at
Mos, row_oxide = row_helpers(drawing)

stubs = []


def join(low, high):
    """Run Metal2 straight up from one Via1 point to another, at the x of the first."""
    x = low[0]
    for _, y in [low, high]:
        square("Via1", x, y, 0.19)
        rect("Metal1", x - 0.11, y - 0.145, x + 0.11, y + 0.145)
    rect("Metal2", x - 0.12, low[1] - 0.145, x + 0.12, high[1] + 0.145)


def draw_stubs():
    """Extend each port's Metal2 stub to its cell edge and label it there."""
    box = top.dbbox()
    for net, x, y, edge in stubs:
        edge_y = box.bottom if edge == "bottom" else box.top
        rect("Metal2", x - 0.12, y, x + 0.12, edge_y)
        label("Metal2", x, edge_y + (0.3 if edge == "bottom" else -0.3), net)


# Floor plan: one column for each inverter, its NMOS on the substrate tie along the bottom
# (logic edge) under its flipped PMOS on the VDDL well tie along the top (channel edge),
# gates facing each other. The columns stand at the spacing of the macro's TESTP and TESTN
# pins, which the gates of the two input inverters feed straight down.
N_ROW = 1.9
P_ROW = 5.3
WELL_TIE = 8.2
LEFT = -1.1
RIGHT = 7.2
PITCH = 2.7
VDDL_DROP = 2.2

# Place the columns: bus driver XMN_TP XMP_TP, input inverters XMN_PI XMP_PI and XMN_TN XMP_TN
SIZES = [(2, 2), (0.6, 1), (1, 1)]
nmos = [Mos("nmosHV", w, 0.45, k * PITCH, N_ROW) for k, (w, _) in enumerate(SIZES)]
pmos = [Mos("pmosHV", w, 0.4, k * PITCH, P_ROW, flip=True) for k, (_, w) in enumerate(SIZES)]
columns = list(zip(nmos, pmos))
row_oxide(nmos + pmos, 0.62, 0.62, 0.62)

# Draw the substrate tie along the bottom, the VDDL well and its tie along the top
place("ptap1", {"w": "%gu" % round(RIGHT - LEFT, 3), "l": "1u"}, pya.DTrans(LEFT, 0.0))
well = (pmos[0].activ.left - 0.7, pmos[-1].activ.right + 0.7)
place("ntap1", {"w": "%gu" % round(well[1] - well[0] - 0.9, 3), "l": "1u"},
      pya.DTrans(well[0] + 0.45, WELL_TIE))
rect("NWell", well[0], P_ROW - 0.7, well[1], WELL_TIE + 1.3)

# Tie the sources (right strips) to the rails
for mn, mp in columns:
    mn.to_rail(1, 0.97)
    mp.to_rail(1, WELL_TIE + 0.03)

# Join the drains (left strips) and the gates up each column. The PMOS gate is 0.05 um
# shorter than the NMOS gate, and its head still covers the via at the NMOS's x.
drains, gates = [], []
for mn, mp in columns:
    drains.append((mn.pin(0), mp.pin(0)))
    gates.append((mn.gate(), mp.gate()))
    join(*drains[-1])
    join(*gates[-1])

# Run pi across from the drains of the input inverter to the gates of the bus driver
(gate_x, gate_low), (_, gate_high) = gates[0]
pi_x = drains[1][0][0]
pi_y = (gate_low + gate_high) / 2
rect("Metal2", gate_x - 0.12, pi_y - 0.12, pi_x + 0.12, pi_y + 0.12)

# Take testp and testn down to the logic edge, tp and tn up to the channel edge
for net, k in [("testp", 1), ("testn", 2)]:
    stubs.append((net, *gates[k][0], "bottom"))
for net, k in [("tp", 0), ("tn", 2)]:
    stubs.append((net, *drains[k][1], "top"))
draw_stubs()

# Label the rails and pi. vddl sits between the tp and testp stubs, where the macro's
# VDDL drop stays clear of their drops.
label("Metal1", LEFT + 0.5, 0.5, "vss")
label("Metal1", VDDL_DROP, WELL_TIE + 0.5, "vddl")
label("Metal2", (gate_x + pi_x) / 2, pi_y, "pi")

# Move the origin to the lower-left corner of the cell
box = top.dbbox()
top.transform(pya.DTrans(-box.left, -box.bottom))

ly.write(out)
box = top.dbbox()
print("wrote %s: %.2f x %.2f um, %.1f um2" % (out, box.width(), box.height(), box.width() * box.height()))
