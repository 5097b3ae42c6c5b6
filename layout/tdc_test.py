# Self-test driver layout

import os
import sys

import pya

# Take the shared helpers from beside this script
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing  # noqa: E402
from rows import Tracks, row_helpers  # noqa: E402

drawing = Drawing("tdc_test")
ly, top = drawing.layout, drawing.top
rect, square, label = drawing.rect, drawing.square, drawing.label
place = drawing.place_at
Mos, row_oxide = row_helpers(drawing)

stubs = []


def draw_stubs():
    """Extend each port's Metal2 stub to its cell edge and label it there."""
    box = top.dbbox()
    for net, x, y, edge in stubs:
        edge_y = box.bottom if edge == "bottom" else box.top
        rect("Metal2", x - 0.12, y, x + 0.12, edge_y)
        label("Metal2", x, edge_y + (0.3 if edge == "bottom" else -0.3), net)


# Floor plan: one row of devices on the tie row along the bottom (logic edge), the vddf
# PMOS on the left, the NMOS in the middle and the VDDL PMOS on the right, all facing up
# into one routing channel. XMP_PW lies flipped across the whole width in a vddf band
# over the channel, under its own well tie along the top (channel edge).
N_ROW = 1.9
PW_ROW = 7.4
BAND_TIE = 8.6
TOP = BAND_TIE + 1.3
LEFT = -0.7
X_P = 7.6
X_N = 18.4
X_I = 21.8
X_V = 27.0
VDDF_WELL = (LEFT, X_P + 5.9)
VDDL_WELL = (X_V - 0.65, X_V + 4.5)
VSS_DROP = X_N + 3.0
VDDF_JOIN = 4.6

# Tracks: the pair's nets end before the inverters' begin, so they share heights
LEVELS = [("pa", "tn"), ("pb", "pi"), ("tp", "testp"), ("testn",)]
TRACK_Y = {net: 6.9 + 0.6 * k for k, nets in enumerate(LEVELS) for net in nets}
tracks = Tracks(drawing, TRACK_Y)
up, draw_tracks = tracks.up, tracks.draw

# vddf PMOS: bus driver XMP_TP, then the loads XMP_PA XMP_PB mirrored about X_P
mp_tp = Mos("pmosHV", 2, 0.4, 0.0, N_ROW)
mp_pa = Mos("pmosHV", 0.3, 4, X_P - 5.18, N_ROW)
mp_pb = Mos("pmosHV", 0.3, 4, X_P + 0.5, N_ROW, mirror=True)

# NMOS: bus driver XMN_TP beside the pair XMN_PA XMN_PB mirrored about X_N, then the inverters
mn_tp = Mos("nmosHV", 2, 0.45, X_N - 4.13, N_ROW)
mn_pa = Mos("nmosHV", 4, 0.45, X_N - 1.63, N_ROW)
mn_pb = Mos("nmosHV", 4, 0.45, X_N + 0.5, N_ROW, mirror=True)
mn_pi = Mos("nmosHV", 0.6, 0.45, X_I, N_ROW)
mn_tn = Mos("nmosHV", 1, 0.45, X_I + 2.7, N_ROW)

# VDDL PMOS of the inverters: XMP_PI XMP_TN
mp_pi = Mos("pmosHV", 1, 0.4, X_V, N_ROW)
mp_tn = Mos("pmosHV", 1, 0.4, X_V + 2.7, N_ROW)

# Weak pull-up XMP_PW on pa, flipped so that its gate faces the channel
pw = Mos("pmosHV", 0.3, 40, 0.0, PW_ROW, flip=True)
row_devices = [mp_tp, mp_pa, mp_pb, mn_tp, mn_pa, mn_pb, mn_pi, mn_tn, mp_pi, mp_tn]
row_oxide(row_devices + [pw], 0.62, 0.62, 0.62)

# Tie row: vddf and VDDL well ties on either side of the substrate tie
place("ntap1", {"w": "%gu" % round(VDDF_WELL[1] - 0.3, 3), "l": "1u"}, pya.DTrans(-0.2, 0.0))
place("ptap1", {"w": "%gu" % round(VDDL_WELL[0] - VDDF_WELL[1] - 0.95, 3), "l": "1u"},
      pya.DTrans(VDDF_WELL[1] + 0.5, 0.0))
place("ntap1", {"w": "%gu" % round(VDDL_WELL[1] - VDDL_WELL[0] - 0.9, 3), "l": "1u"},
      pya.DTrans(VDDL_WELL[0] + 0.45, 0.0))
for device in row_devices:
    device.to_rail(1 if device in (mp_pb, mn_pb) else 0, 0.97)

# Wells: the vddf well runs up into the band, the VDDL well keeps 3 um below it
band_right = pw.activ.right + 0.7
rect("NWell", VDDF_WELL[0], -0.3, VDDF_WELL[1], TOP)
rect("NWell", VDDF_WELL[0], PW_ROW - 0.7, band_right, TOP)
rect("NWell", VDDL_WELL[0], -0.3, VDDL_WELL[1], N_ROW + 1.7)

# Band tie over XMP_PW, joined to the vddf tie below on Metal2
place("ntap1", {"w": "%gu" % round(pw.activ.width() + 0.4, 3), "l": "1u"}, pya.DTrans(-0.2, BAND_TIE))
pw.to_rail(1, BAND_TIE + 0.03)
for y in [0.5, BAND_TIE + 0.5]:
    square("Via1", VDDF_JOIN, y, 0.19)
rect("Metal2", VDDF_JOIN - 0.12, 0.355, VDDF_JOIN + 0.12, BAND_TIE + 0.645)

# XMP_PW gate down to the substrate tie on Metal2, between the pair and the inverters
pw.gate("right")
gate_y = pw.activ.bottom - 0.4
for y in [0.5, gate_y]:
    square("Via1", VSS_DROP, y, 0.19)
rect("Metal2", VSS_DROP - 0.12, 0.355, VSS_DROP + 0.12, gate_y + 0.145)

# Input inverters, with testn and testp down to the logic edge and tn up to the channel edge
for net, output, mn, mp in [("testn", "tn", mn_tn, mp_tn), ("testp", "pi", mn_pi, mp_pi)]:
    up(output, *mn.pin(1))
    gate_x, gate_y = mn.gate()
    up(net, gate_x, gate_y)
    stubs.append((net, gate_x, gate_y, "bottom"))
    drain_x, drain_y = mp.pin(1)
    up(output, drain_x, drain_y)
    up(net, *mp.gate())
    if output == "tn":
        stubs.append((output, drain_x, drain_y, "top"))

# Shifter pair: everything is mirrored about its centre but the two tracks where pa and pb
# cross, one pitch apart
up("pa", *mn_pa.pin(1))
up("pb", *mn_pb.pin(0))
up("testp", *mn_pa.gate("left"))
up("pi", *mn_pb.gate("right"))
up("pa", *mp_pa.pin(1))
up("pb", *mp_pb.pin(0))
up("pb", *mp_pa.gate("left"))
up("pa", *mp_pb.gate("right"))
up("pa", *pw.pin(0))

# Bus driver on vddf, with tp up to the channel edge
up("pa", *mn_tp.gate("left"))
up("tp", *mn_tp.pin(1))
up("pa", *mp_tp.gate("right"))
drain_x, drain_y = mp_tp.pin(1)
up("tp", drain_x, drain_y)
stubs.append(("tp", drain_x, drain_y, "top"))
draw_tracks()
draw_stubs()

# Rail and inner net labels
label("Metal1", (VDDF_WELL[1] + VDDL_WELL[0]) / 2, 0.5, "vss")
label("Metal1", sum(VDDL_WELL) / 2, 0.5, "vddl")
label("Metal1", pw.activ.center().x, BAND_TIE + 0.5, "vddf")
for net in ["pi", "pa", "pb"]:
    label("Metal3", min(tracks[net]) + 0.05, TRACK_Y[net], net)

# Move the origin to the lower-left corner of the cell
box = top.dbbox()
top.transform(pya.DTrans(-box.left, -box.bottom))

ly.write(out)
box = top.dbbox()
print("wrote %s: %.2f x %.2f um, %.1f um2" % (out, box.width(), box.height(), box.width() * box.height()))
