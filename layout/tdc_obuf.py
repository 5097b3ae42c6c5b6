# Code buffer layout

import os
import sys

import pya

# Take the shared helpers from beside this script
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing, snap  # noqa: E402

drawing = Drawing("tdc_obuf")
ly, top = drawing.layout, drawing.top
rect, label, place, boxes = drawing.rect, drawing.label, drawing.place, drawing.boxes


class Mos:
    """One single-finger PCell transistor; strip 0 is the source, strip 1 the drain."""

    def __init__(self, kind, w, l, x, y):
        cell = place(kind, {"w": "%gu" % w, "l": "%gu" % l, "ng": "1"}, x, y)
        self.strips = boxes(cell, "Metal1", snap(x), snap(y))
        self.gate = boxes(cell, "GatPoly", snap(x), snap(y))[0]
        self.activ = boxes(cell, "Activ", snap(x), snap(y))[0]
        if len(self.strips) != 2:
            raise RuntimeError("unexpected %s geometry" % kind)


def inverter(x, w_n, l_n, w_p, l_p, pad_y):
    """Stack an NMOS under a PMOS with one poly gate; return the pair."""
    nmos = Mos("nmosHV", w_n, l_n, x, N_ROW)
    pmos = Mos("pmosHV", w_p, l_p, x, P_ROW)

    # Join the gates with poly and contact it in the gap
    left = nmos.gate.left
    right = min(nmos.gate.right, pmos.gate.right)
    rect("GatPoly", left, nmos.gate.top, right, pmos.gate.bottom)
    centre = (left + right) / 2
    rect("Cont", centre - 0.08, pad_y - 0.08, centre + 0.08, pad_y + 0.08)

    # Sources to the rails, drains joined by one Metal1 line
    rect("Metal1", nmos.strips[0].left, VSS_TOP - 0.05, nmos.strips[0].right, nmos.strips[0].top)
    rect("Metal1", pmos.strips[0].left, pmos.strips[0].bottom, pmos.strips[0].right, VDDL_BOTTOM + 0.05)
    drain_left = min(nmos.strips[1].left, pmos.strips[1].left)
    drain_right = max(nmos.strips[1].right, pmos.strips[1].right)
    rect("Metal1", drain_left, nmos.strips[1].bottom, drain_right, pmos.strips[1].top)
    return nmos, pmos, centre, (drain_left + drain_right) / 2


# Floor plan
WIDTH = 5.0
N_ROW = 1.9
P_ROW = 4.1
PAD_Y = 2.95
VSS_TOP = 0.97
VDDL_ROW = 6.3
VDDL_BOTTOM = VDDL_ROW + 0.03

# Rails: substrate tie below, well tie above
place("ptap1", {"w": "%gu" % WIDTH, "l": "1u"}, 0, 0)
place("ntap1", {"w": "%gu" % WIDTH, "l": "1u"}, 0, VDDL_ROW)
rect("NWell", -0.24, 3.4, WIDTH + 0.24, VDDL_ROW + 1.24)

# Input stage XMP_N and XMN_N, output stage XMP_Y and XMN_Y
mn_n, mp_n, gate_n, drain_n = inverter(1.0, 0.3, 0.45, 0.6, 0.4, PAD_Y)
mn_y, mp_y, gate_y, drain_y = inverter(2.8, 0.6, 0.45, 1.2, 0.4, PAD_Y)
rect("ThickGateOx", 0.6, N_ROW - 0.52, mn_y.activ.right + 0.4, mp_y.activ.top + 0.62)

# Input pad, and n from the first drain to the second gate
rect("Metal1", 0.3, PAD_Y - 0.13, gate_n + 0.13, PAD_Y + 0.13)
rect("Metal1", drain_n - 0.1, PAD_Y - 0.13, gate_y + 0.13, PAD_Y + 0.13)

# Port and net labels
label("Metal1", 2.5, 0.5, "vss")
label("Metal1", 2.5, VDDL_ROW + 0.5, "vddl")
label("Metal1", 0.4, PAD_Y, "a")
label("Metal1", drain_y, N_ROW + 0.3, "y")
label("Metal1", (drain_n + gate_y) / 2, PAD_Y, "n")

ly.write(out)
print("wrote %s: %s" % (out, top.dbbox()))
