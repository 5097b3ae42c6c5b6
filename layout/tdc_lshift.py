# Clear shifter layout

import os
import sys

import pya

# Take the shared helpers from beside this script
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing  # noqa: E402
from rows import Tracks, row_helpers  # noqa: E402

drawing = Drawing("tdc_lshift")
ly, top = drawing.layout, drawing.top
rect, square, label, stack = drawing.rect, drawing.square, drawing.label, drawing.stack
place, boxes = drawing.place_at, drawing.boxes_at
Mos, row_oxide = row_helpers(drawing)

# Floor plan: NMOS row on the bottom tie, flipped PMOS row under the well ties,
# one routing channel between them, XMP_LIM and XMP_AW stacked above the vddf tie
N_ROW = 1.9
P_ROW = 13.4
WELL_TIE = 15.4
LIM_ROW = 17.3
AW_ROW = LIM_ROW + 0.6
TOP_TIE = 19.2
A_DROP = -2.9
LEFT = -30.5
RIGHT = 34.6
ORDER = ["clr", "clrb", "pok", "por", "vddf", "rst", "db", "d", "ab", "a"]
TRACK_Y = {net: 6.9 + 0.6 * k for k, net in enumerate(ORDER)}
tracks = Tracks(drawing, TRACK_Y)
up, draw_tracks = tracks.up, tracks.draw

# Substrate ties along the bottom and the top
place("ptap1", {"w": "%gu" % round(RIGHT - LEFT + 0.3, 3), "l": "1u"}, pya.DTrans(LEFT - 0.3, 0))
place("ptap1", {"w": "%gu" % round(RIGHT + 8.0, 3), "l": "1u"}, pya.DTrans(-8.0, TOP_TIE))

# NMOS row on VDDL signals: XMN_CLRB XMN_K XMN_KL XMN_POR
mn_clrb = Mos("nmosHV", 0.6, 0.45, LEFT, N_ROW)
mn_k = Mos("nmosHV", 0.5, 0.45, LEFT + 2.7, N_ROW)
mn_kl = Mos("nmosHV", 0.3, 4, LEFT + 5.4, N_ROW)
mn_por = Mos("nmosHV", 0.3, 10, LEFT + 11.6, N_ROW)

# NMOS row on vddf: XMN_D, the mirrored pair XMN_A and XMN_AB about x = 0, XMN_DB XMN_FB XMN_RST
mn_d = Mos("nmosHV", 1, 0.45, -4.13, N_ROW)
mn_a = Mos("nmosHV", 4, 0.45, -1.63, N_ROW)
mn_ab = Mos("nmosHV", 4, 0.45, 0.5, N_ROW, mirror=True)
mn_db = Mos("nmosHV", 0.3, 10, 3.3, N_ROW)
mn_fb = Mos("nmosHV", 0.3, 2, 15.5, N_ROW)
mn_rst = Mos("nmosHV", 2, 0.45, 19.7, N_ROW)
nmos = [mn_clrb, mn_k, mn_kl, mn_por, mn_d, mn_a, mn_ab, mn_db, mn_fb, mn_rst]
row_oxide(nmos, 0.27, 0.52, 0.62)
for device in nmos:
    device.to_rail(0 if device is not mn_ab else 1, 0.97)

# PMOS row in the VDDL well: XMP_CLRB XMP_K XMP_KH XMP_POR
mp_clrb = Mos("pmosHV", 1, 0.4, LEFT, P_ROW, flip=True)
mp_k = Mos("pmosHV", 1, 0.4, LEFT + 2.7, P_ROW, flip=True)
mp_kh = Mos("pmosHV", 0.3, 10, LEFT + 5.4, P_ROW, flip=True)
mp_por = Mos("pmosHV", 1, 0.4, LEFT + 17.6, P_ROW, flip=True)

# PMOS row in the vddf well: XMP_D, the mirrored pair XMP_A and XMP_AB, XMP_DB XMP_RST
mp_d = Mos("pmosHV", 0.3, 0.4, -7.68, P_ROW, flip=True)
mp_a = Mos("pmosHV", 0.3, 4, -5.18, P_ROW, flip=True)
mp_ab = Mos("pmosHV", 0.3, 4, 0.5, P_ROW, flip=True, mirror=True)
mp_db = Mos("pmosHV", 1, 0.4, 6.7, P_ROW, flip=True)
mp_rst = Mos("pmosHV", 1, 0.4, 9.3, P_ROW, flip=True)
pmos = [mp_clrb, mp_k, mp_kh, mp_por, mp_d, mp_a, mp_ab, mp_db, mp_rst]
row_oxide(pmos, 0.62, 0.62, 0.62)

# Wells and their ties, 2 um of p-well between the VDDL and vddf wells
place("ntap1", {"w": "19.3u", "l": "1u"}, pya.DTrans(LEFT - 0.3, WELL_TIE))
rect("NWell", LEFT - 0.7, P_ROW - 0.8, LEFT + 19.5, WELL_TIE + 1.3)
place("ntap1", {"w": "42.1u", "l": "1u"}, pya.DTrans(-8.8, WELL_TIE))
rect("NWell", -9.1, P_ROW - 0.8, RIGHT - 0.9, AW_ROW + 0.95)
for device in [mp_clrb, mp_k, mp_kh, mp_por, mp_a, mp_db, mp_rst]:
    device.to_rail(0, WELL_TIE + 0.03)
mp_ab.to_rail(1, WELL_TIE + 0.03)

# XMP_LIM above the vddf tie, drain (left) over the source of XMP_D, and the flipped XMP_AW
# over it. Both gates are on vss, so their end caps overlap into one poly, with one contact
# above XMP_AW up to the top tie.
lim = Mos("pmosHV", 0.3, 40, -7.68, LIM_ROW)
aw = Mos("pmosHV", 0.3, 40, -7.68, AW_ROW, flip=True)
row_oxide([lim, aw], 0.62, 0.62, 0.62)
lim.to_rail(1, WELL_TIE + 0.97)
head_y = aw.activ.top + 0.35
rect("GatPoly", 10.0, aw.poly.top - 0.05, 10.5, head_y + 0.15)
square("Cont", 10.25, head_y, 0.16)
rect("Metal1", 10.0, head_y - 0.13, 10.5, TOP_TIE + 0.5)

# Join the sources of XMP_AW and XMP_LIM (right strips) on Metal1
source = lim.strips[1]
rect("Metal1", source.left, source.top - 0.05, source.right, aw.strips[1].bottom + 0.05)

# Node m: source of XMP_D straight up to the drain of XMP_LIM on Metal2
m_x, m_low = mp_d.pin(0)
_, m_high = lim.pin(0)
for y in [m_low, m_high]:
    square("Via1", m_x, y, 0.19)
    rect("Metal1", m_x - 0.11, y - 0.145, m_x + 0.11, y + 0.145)
rect("Metal2", m_x - 0.12, m_low - 0.145, m_x + 0.12, m_high + 0.145)

# Clear inverter XMP_CLRB XMN_CLRB
up("clrb", *mn_clrb.pin(1))
up("clr", *mn_clrb.gate())
up("clrb", *mp_clrb.pin(1))
up("clr", *mp_clrb.gate())

# Power-on hold latch
up("pok", *mn_k.pin(1))
up("por", *mn_k.gate())
up("pok", *mp_k.pin(1))
up("por", *mp_k.gate())
up("por", *mn_kl.pin(1))
up("pok", *mn_kl.gate())
up("por", *mp_kh.pin(1))
up("pok", *mp_kh.gate())
up("por", *mn_por.pin(1))
up("vddf", *mn_por.gate())
up("por", *mp_por.pin(1))
up("vddf", *mp_por.gate())

# vddf from its well tie down to the channel
up("vddf", -8.6, WELL_TIE + 0.5)

# Cross-coupled pair: drains straight up to the PMOS drains, gates from the outer sides.
# Everything is mirrored about x = 0 but the two tracks where a and ab cross, one pitch apart.
up("a", *mn_a.pin(1))
up("a", *mp_a.pin(1))
up("ab", *mn_ab.pin(0))
up("ab", *mp_ab.pin(0))
up("clr", *mn_a.gate("left"))
up("clrb", *mn_ab.gate("right"))
up("ab", *mp_a.gate("left"))
up("a", *mp_ab.gate("right"))

# XMP_AW drain over to a on Metal2 above node m, then down to the a track clear of the pair
aw_x, aw_y = aw.pin(0)
square("Via1", aw_x, aw_y, 0.19)
rect("Metal1", aw_x - 0.11, aw_y - 0.145, aw_x + 0.11, aw_y + 0.145)
rect("Metal2", aw_x - 0.145, aw_y - 0.12, A_DROP + 0.12, aw_y + 0.12)
rect("Metal2", A_DROP - 0.12, TRACK_Y["a"] - 0.145, A_DROP + 0.12, aw_y + 0.12)
square("Via2", A_DROP, TRACK_Y["a"], 0.19)
tracks["a"].append(A_DROP)

# Glitch filter switch XMP_D XMN_D
up("a", *mn_d.gate("left"))
up("d", *mn_d.pin(1))
up("a", *mp_d.gate("left"))
up("d", *mp_d.pin(1))

# rst driver
up("db", *mn_db.pin(1))
up("d", *mn_db.gate())
up("db", *mp_db.pin(1))
up("d", *mp_db.gate())
up("db", *mn_fb.pin(1))
up("rst", *mn_fb.gate())
up("rst", *mn_rst.pin(1))
up("db", *mn_rst.gate())
up("rst", *mp_rst.pin(1))
up("db", *mp_rst.gate())

# XC_D d vss, top plate on d through a stack beside the plate
cap_x, cap_y = 23.2, TRACK_Y["d"] - 2.5
d_x = cap_x - 1.4
tracks["d"].append(d_x)
stack(d_x, TRACK_Y["d"], "Metal3", "TopMetal1")
rect("TopMetal1", d_x - 0.82, TRACK_Y["d"] - 0.82, cap_x + 1.0, TRACK_Y["d"] + 0.82)
place("cmim", {"w": "5u", "l": "5u"}, pya.DTrans(cap_x, cap_y))
stack(cap_x - 0.2, 0.5, "Metal1", "Metal5")
rect("Metal5", cap_x - 0.51, 0.19, cap_x + 0.2, cap_y)
draw_tracks()

# Bottom and top ties joined on Metal2 along the right edge
for y in [0.5, TOP_TIE + 0.5]:
    square("Via1", RIGHT - 0.4, y, 0.19)
rect("Metal2", RIGHT - 0.52, 0.355, RIGHT - 0.28, TOP_TIE + 0.645)

# Port and net labels
label("Metal1", 0.0, 0.5, "vss")
label("Metal1", LEFT + 1.0, WELL_TIE + 0.5, "vddl")
label("Metal1", 0.0, WELL_TIE + 0.5, "vddf")
for net in ["clr", "rst", "por", "clrb", "pok", "a", "ab", "d", "db"]:
    label("Metal3", min(tracks[net]) + 0.05, TRACK_Y[net], net)
label("Metal2", m_x, (m_low + m_high) / 2, "m")

# Move the origin to the lower-left corner of the cell
top.transform(pya.DTrans(-top.dbbox().left, 0))

ly.write(out)
print("wrote %s: %s" % (out, top.dbbox()))
