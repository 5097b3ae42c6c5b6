# Self-test driver layout

import os
import sys

import pya

# Take the shared helpers from beside this script
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing, snap  # noqa: E402
from rows import Tracks, row_helpers  # noqa: E402

drawing = Drawing("tdc_test")
ly, top = drawing.layout, drawing.top
rect, square, label = drawing.rect, drawing.square, drawing.label
place, boxes = drawing.place_at, drawing.boxes_at
Mos, row_oxide = row_helpers(drawing)

stubs = []


def draw_stubs():
    """Extend each port's Metal2 stub to its cell edge and label it there."""
    box = top.dbbox()
    for net, x, y, edge in stubs:
        edge_y = box.bottom if edge == "bottom" else box.top
        rect("Metal2", x - 0.12, y, x + 0.12, edge_y)
        label("Metal2", x, edge_y + (0.3 if edge == "bottom" else -0.3), net)


# Floor plan: VSS tie along the bottom (logic edge), NMOS row on it, one routing
# channel, flipped PMOS row under the VDDL and vddf well ties along the top (channel edge).
# The n shifter is centred on X_N, the p shifter on X_P, each mirrored about its centre.
N_ROW = 1.9
P_ROW = 11.6
WELL_TIE = 14.6
TOP = WELL_TIE + 1.3
LEFT = -0.7
X_N = 12.5
X_P = X_N + 14.1
RIGHT = X_P + 8.0
VDDL_WELL = (LEFT, 4.6)
VDDF_WELL = (X_N - 5.88, RIGHT)

# Tracks of the n and p halves share heights, since their spans do not overlap
ORDER = ["testn", "testp", "ni", "pi", "tn", "na", "nb"]
TRACK_Y = {net: 6.9 + 0.6 * k for k, net in enumerate(ORDER)}
TRACK_Y.update(pa=TRACK_Y["na"], pb=TRACK_Y["nb"], tp=TRACK_Y["tn"])
tracks = Tracks(drawing, TRACK_Y)
up, draw_tracks = tracks.up, tracks.draw

# Substrate tie along the bottom
place("ptap1", {"w": "%gu" % round(RIGHT - LEFT, 3), "l": "1u"}, pya.DTrans(LEFT, 0))

# Input inverters on VDDL: XMN_NI XMP_NI, XMN_PI XMP_PI
mn_ni = Mos("nmosHV", 0.6, 0.45, 0.0, N_ROW)
mp_ni = Mos("pmosHV", 1, 0.4, 0.0, P_ROW, flip=True)
mn_pi = Mos("nmosHV", 0.6, 0.45, 2.7, N_ROW)
mp_pi = Mos("pmosHV", 1, 0.4, 2.7, P_ROW, flip=True)

# Shifter pairs mirrored about their centres, with the driver NMOS beside the outer pull-down
mn_na = Mos("nmosHV", 4, 0.45, X_N - 1.63, N_ROW)
mn_nb = Mos("nmosHV", 4, 0.45, X_N + 0.5, N_ROW, mirror=True)
mn_tn = Mos("nmosHV", 2, 0.45, X_N - 4.13, N_ROW)
mn_pa = Mos("nmosHV", 4, 0.45, X_P - 1.63, N_ROW)
mn_pb = Mos("nmosHV", 4, 0.45, X_P + 0.5, N_ROW, mirror=True)
mn_tp = Mos("nmosHV", 2, 0.45, X_P - 4.13, N_ROW)
nmos = [mn_ni, mn_pi, mn_na, mn_nb, mn_tn, mn_pa, mn_pb, mn_tp]
row_oxide(nmos, 0.27, 0.52, 0.62)
for device in nmos:
    device.to_rail(1 if device in (mn_nb, mn_pb) else 0, 0.97)

# Long loads mirrored the same way, driver PMOS right of each pair
mp_na = Mos("pmosHV", 0.3, 4, X_N - 5.18, P_ROW, flip=True)
mp_nb = Mos("pmosHV", 0.3, 4, X_N + 0.5, P_ROW, flip=True, mirror=True)
mp_tn = Mos("pmosHV", 2, 0.4, X_N + 6.2, P_ROW, flip=True)
mp_pa = Mos("pmosHV", 0.3, 4, X_P - 5.18, P_ROW, flip=True)
mp_pb = Mos("pmosHV", 0.3, 4, X_P + 0.5, P_ROW, flip=True, mirror=True)
mp_tp = Mos("pmosHV", 2, 0.4, X_P + 6.2, P_ROW, flip=True)
pmos = [mp_ni, mp_pi, mp_na, mp_nb, mp_tn, mp_pa, mp_pb, mp_tp]
row_oxide(pmos, 0.62, 0.62, 0.62)

# Wells and their ties, 2 um of p-well between the VDDL and vddf wells
for left, right in [VDDL_WELL, VDDF_WELL]:
    place("ntap1", {"w": "%gu" % round(right - left - 0.8, 3), "l": "1u"},
          pya.DTrans(snap(left + 0.4), WELL_TIE))
    rect("NWell", left, P_ROW - 0.8, right, TOP)
for device in pmos:
    device.to_rail(1 if device in (mp_nb, mp_pb) else 0, WELL_TIE + 0.03)

# Input inverters, with testn and testp down to the logic edge
for net, inverted, mn, mp in [("testn", "ni", mn_ni, mp_ni), ("testp", "pi", mn_pi, mp_pi)]:
    up(inverted, *mn.pin(1))
    gate_x, gate_y = mn.gate()
    up(net, gate_x, gate_y)
    stubs.append((net, gate_x, gate_y, "bottom"))
    up(inverted, *mp.pin(1))
    up(net, *mp.gate())

# Shifters and bus drivers, with tn and tp up to the channel edge. Everything in a pair is
# mirrored about its centre but the two tracks where a and b cross, one pitch apart.
for side in ["n", "p"]:
    mn_a, mn_b, mn_t = {"n": (mn_na, mn_nb, mn_tn), "p": (mn_pa, mn_pb, mn_tp)}[side]
    mp_a, mp_b, mp_t = {"n": (mp_na, mp_nb, mp_tn), "p": (mp_pa, mp_pb, mp_tp)}[side]
    a, b, inverted, bus = side + "a", side + "b", side + "i", "t" + side
    up(a, *mn_a.pin(1))
    up(a, *mp_a.pin(1))
    up(b, *mn_b.pin(0))
    up(b, *mp_b.pin(0))
    up("test" + side, *mn_a.gate("left"))
    up(inverted, *mn_b.gate("right"))
    up(b, *mp_a.gate("left"))
    up(a, *mp_b.gate("right"))

    up(a, *mn_t.gate("left"))
    up(bus, *mn_t.pin(1))
    up(a, *mp_t.gate("right"))
    drain_x, drain_y = mp_t.pin(1)
    up(bus, drain_x, drain_y)
    stubs.append((bus, drain_x, drain_y, "top"))
draw_tracks()
draw_stubs()

# Rail and inner net labels
label("Metal1", (LEFT + RIGHT) / 2, 0.5, "vss")
label("Metal1", sum(VDDL_WELL) / 2, WELL_TIE + 0.5, "vddl")
label("Metal1", sum(VDDF_WELL) / 2, WELL_TIE + 0.5, "vddf")
for net in ["ni", "pi", "na", "nb", "pa", "pb"]:
    label("Metal3", min(tracks[net]) + 0.05, TRACK_Y[net], net)

# Move the origin to the lower-left corner of the cell
box = top.dbbox()
top.transform(pya.DTrans(-box.left, -box.bottom))

ly.write(out)
box = top.dbbox()
print("wrote %s: %.2f x %.2f um, %.1f um2" % (out, box.width(), box.height(), box.width() * box.height()))
