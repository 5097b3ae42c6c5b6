# Channel layout

import os
import sys

import pya

# Take the shared helpers from beside this script
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing, snap  # noqa: E402

# Divider plates of each channel: square MIM sides or (w, l), then where sizes force a
# change (cap_x: left edge of the divider area, cnt_x and cpt_x: left edges of XCNT and XCPT
# from cap_x, top: top edge of the xp row). Channel 1 keeps its lag resistors between its
# unequal plates. Its XCPB is 0.45 um wider than tall, for the area of a 35.65 um square, so
# that its Metal5 plate stands 0.715 um above XCNT's, over M5.f's 0.6 um beside a line wider
# than 10 um, and XCPT stands 0.84 um right of it. The nearly equal plates of channels 2 to 4
# fill the divider area, so their resistors sit beside the transistors.
DIVIDERS = {
    1: {"XCNT": 34.68, "XCNB": 11.43, "XCPT": 3.00, "XCPB": (36.1, 35.205),
        "cap_x": 28.5, "cnt_x": 16.6, "cpt_x": 38.74, "top": 72.4, "lags": "divider"},
    2: {"XCNT": 31.84, "XCNB": 17.89, "XCPT": 13.97, "XCPB": 33.55,
        "cap_x": 27.1, "cnt_x": 20.49, "cpt_x": 36.15, "top": 71.18, "lags": "beside"},
    3: {"XCNT": 28.98, "XCNB": 22.21, "XCPT": 19.72, "XCPB": 30.52,
        "cap_x": 27.1, "cnt_x": 24.81, "cpt_x": 33.12, "top": 71.18, "lags": "beside"},
    4: {"XCNT": 26.46, "XCNB": 25.16, "XCPT": 23.35, "XCPB": 27.85,
        "cap_x": 27.1, "cnt_x": 27.76, "cpt_x": 30.45, "top": 71.18, "lags": "beside"},
}
number = int(globals().get("channel", "1"))
divider = DIVIDERS[number]

drawing = Drawing("tdc_ch%d" % number)
ly, top = drawing.layout, drawing.top
rect, square, label, place, boxes, stack = (drawing.rect, drawing.square, drawing.label,
                                             drawing.place, drawing.boxes, drawing.stack)


# Tracks on Metal3, spines on Metal4
tracks = {}
spines = {}
ends = {}


def up(net, channel, x, y):
    """Run Metal2 from a Metal1 point at x, y to the net's track in a channel."""
    track_y = CHANNELS[channel][net]
    square("Via1", x, y, 0.19)
    rect("Metal1", x - 0.11, y - 0.145, x + 0.11, y + 0.145)
    rect("Metal2", x - 0.12, min(y, track_y) - 0.145, x + 0.12, max(y, track_y) + 0.145)
    square("Via2", x, track_y, 0.19)
    tracks.setdefault((channel, net), []).append(x)


def jump(x, y1, y2):
    """Join two Metal1 points above each other on Metal2."""
    for y in [y1, y2]:
        square("Via1", x, y, 0.19)
        rect("Metal1", x - 0.11, y - 0.145, x + 0.11, y + 0.145)
    rect("Metal2", x - 0.12, min(y1, y2) - 0.145, x + 0.12, max(y1, y2) + 0.145)


def spine_end(net, y):
    """Extend a spine to a via that is drawn apart from the tracks."""
    ends.setdefault(net, []).append(y)


def spine_tap(net, channel):
    tracks.setdefault((channel, net), []).append(SPINE_X[net])
    spines.setdefault(net, []).append(CHANNELS[channel][net])


def draw_tracks():
    for (channel, net), xs in tracks.items():
        y = CHANNELS[channel][net]
        rect("Metal3", min(xs) - 0.2, y - 0.12, max(xs) + 0.2, y + 0.12)
        if len(xs) < 2:
            raise RuntimeError("track %s in %s has one end only" % (net, channel))
    for net, ys in spines.items():
        x = SPINE_X[net]
        for y in ys:
            square("Via3", x, y, 0.19)
        reach = ys + ends.get(net, [])
        rect("Metal4", x - 0.12, min(reach) - 0.145, x + 0.12, max(reach) + 0.145)


class Mos:
    """One PCell transistor; strips alternate source (even) and drain (odd)."""

    def __init__(self, kind, w, l, ng, x, y):
        params = {"w": "%gu" % w, "l": "%gu" % l, "ng": str(ng)}
        self.l = l
        cell = place(kind, params, x, y)
        self.strips = boxes(cell, "Metal1", snap(x), snap(y))
        self.gates = boxes(cell, "GatPoly", snap(x), snap(y))
        self.activ = boxes(cell, "Activ", snap(x), snap(y))[0]
        self.top = self.activ.top
        if len(self.strips) != ng + 1 or len(self.gates) != ng:
            raise RuntimeError("unexpected %s geometry" % kind)

    def gate(self):
        """Join the fingers above the channel; return the Via1 point of the gate."""
        t = self.top
        left, right = self.gates[0].left, self.gates[-1].right
        rect("GatPoly", left, t + 0.1, right, t + 0.6)
        for finger in self.gates:
            centre = finger.center().x
            square("Cont", centre, t + 0.4, 0.16)
        if self.l >= 2:
            rect("Metal1", left, t + 0.27, right, t + 0.53)
            return (self.gates[0].center().x, t + 0.4)
        rect("Metal1", left, t + 0.27, self.activ.right + 0.65, t + 0.53)
        return (self.activ.right + 0.4, t + 0.4)

    def pin(self, index):
        """Return the Via1 point on a strip, padded for Metal1 area."""
        strip = self.strips[index]
        x = strip.center().x
        y = self.top - 0.15
        if self.activ.height() < 0.6:
            rect("Metal1", x - 0.11, self.activ.bottom - 0.35, x + 0.11, self.top)
        return (x, y)

    def to_rail(self, index, rail_top):
        strip = self.strips[index]
        rect("Metal1", strip.left, rail_top - 0.05, strip.right, strip.bottom + 0.05)


def tap_bar(kind, x1, y, x2):
    """Draw a horizontal tap one micron tall; return the top of its Metal1."""
    place(kind, {"w": "%gu" % round(x2 - x1, 3), "l": "1u"}, x1, y)
    return y + 0.89


def tap_column(kind, x, y1, y2):
    place(kind, {"w": "1u", "l": "%gu" % round(y2 - y1, 3)}, x, y1)


def row_oxide(devices, margin):
    left = min(d.activ.left for d in devices) - margin
    right = max(d.activ.right for d in devices) + margin
    bottom = min(d.activ.bottom for d in devices) - 0.62
    ceiling = max(d.top for d in devices) + 0.62
    rect("ThickGateOx", left, bottom, right, ceiling)


def chain(specs, kind, x, y):
    """Place devices left to right with room for each gate via."""
    devices = []
    for w, l, ng in specs:
        device = Mos(kind, w, l, ng, x, y)
        devices.append(device)
        x = device.activ.right + 1.4
    return devices


# Floor plan
CAP_X = divider["cap_x"]
RING_RIGHT = 26.6
SPINE_X = {"vss": 2.4, "vddf": 3.0, "nout": 3.75, "gdn": 4.35, "qa": 4.95,
           "q": 5.55, "np": 6.15, "bm": 6.75, "tp": 7.35}
CHANNELS = {
    "n1": {"nout": 7.2, "gdn": 7.8, "qa": 8.4, "bm": 9.0},
    "n2": {"q": 14.0, "qa": 14.6, "rst": 15.2, "por": 15.8, "tn": 18.2, "vddl": 18.8, "tp": 19.4},
    "n3": {"bmh": 21.3, "bm": 21.9, "vddf": 22.5},
    "p1": {"nout": 29.7, "vss": 30.3},
    "p2": {"gdn": 35.2, "nout": 35.8, "q": 36.4, "qa": 37.0},
    "b1": {"np": 42.6, "bm": 43.2, "vss": 43.8},
    "v1": {"pm": 69.2, "np": 69.8, "vss": 70.4, "tp": 71.0},
}

# Substrate ring and rows of ties
vss_n1 = tap_bar("ptap1", 0, 0, RING_RIGHT)
vss_n2 = tap_bar("ptap1", 1.4, 9.8, RING_RIGHT - 1.4)
vss_n3 = tap_bar("ptap1", 1.4, 18.4, RING_RIGHT - 1.4)
tap_bar("ptap1", 0, 23.2, RING_RIGHT)
tap_column("ptap1", 0, 1.4, 22.8)
tap_column("ptap1", RING_RIGHT - 1.0, 1.4, 22.8)

# Join ring corners and inner bars
for bottom, ceiling in [(0.8, 1.6), (22.7, 23.4)]:
    rect("Metal1", 0.11, bottom, 0.89, ceiling)
    rect("Metal1", RING_RIGHT - 0.89, bottom, RING_RIGHT - 0.11, ceiling)
for bar in [9.8, 18.4]:
    rect("Metal1", 0.5, bar + 0.11, 1.6, bar + 0.89)
    rect("Metal1", RING_RIGHT - 1.6, bar + 0.11, RING_RIGHT - 0.5, bar + 0.89)

# NMOS row 1: XMDP XMDN XMIN, then XMNS next to the divider, and XMTC beside its gate
mdp, mdn, mnin = chain([(2, 0.45, 1), (2, 0.45, 1), (0.3, 4, 1)], "nmosHV", 2.0, 2.0)
mns = Mos("nmosHV", 16, 0.6, 4, 18.0, 2.0)
mtc = Mos("pmosHV", 4, 0.4, 1, 23.5, 2.0)
# Run the row's oxide over XMTC too: oxide edges closer than 0.86 um must merge (TGO.e)
row_oxide([mdp, mdn, mnin, mns, mtc], 0.27)

# XMTC's own well on tm. Its tie sits above the device, where the tie's buried layer keeps
# 1 um from XMNS's N+ (NBL.e) and 0.5 um from the ring (NBL.f).
TM_TIE = 7.2
tap_bar("ntap1", 23.2, TM_TIE, 24.8)
rect("NWell", mtc.activ.left - 0.62, mtc.activ.bottom - 0.62,
     mtc.activ.right + 0.62, TM_TIE + 1.24)

# NMOS row 2: XMQN XMAN XMR XMPO, then XMNH
# The row starts at 4.53 um so that the q track runs past x = 12, where the macro drops q
# to its buffer.
mqn, man, mr, mpo, mnh = chain([(1, 0.45, 1), (0.5, 0.45, 1), (1, 0.45, 1), (0.5, 0.45, 1),
                                (0.3, 1, 1)], "nmosHV", 4.53, 11.8)
row_oxide([mqn, man, mr, mpo, mnh], 0.27)

# XMTN above XMTC, its drain strip in line with XMTC's source
mtn = Mos("pmosHV", 4, 0.4, 1, 23.5, 11.8)
row_oxide([mtn], 0.62)

# XMTN's own well on vddl, its tie a column on the left
# A tie above the gate would leave under 0.1 um to spare between the rows of substrate ties
# (NBL.f), so it stands beside the device. Its foot is raised 0.3 um to keep its buried
# layer 3.2 um from that of XMTC's tie on tm, corner to corner (NBL.c).
VDDL_TIE = mtn.activ.left - 1.95
tap_column("ntap1", VDDL_TIE, mtn.activ.bottom + 0.3, mtn.top)
rect("NWell", VDDL_TIE - 0.24, mtn.activ.bottom - 0.62, mtn.activ.right + 0.62, mtn.top + 0.62)

# Join the tie to XMTN's source
source = mtn.strips[0]
rect("Metal1", VDDL_TIE + 0.5, mtn.activ.bottom + 1.8, source.right, mtn.activ.bottom + 2.2)

# NMOS row 3: bleeder XMPB above bmh, XMPB2 and XMPB3 below it
# XMPB starts at 3 um, under XMPN, so that XMPN's source drop lands on XMPB's bmh strip and
# keeps clear of XMPB's gate via.
mpb, mpb2, mpb3 = chain([(0.3, 0.45, 1), (0.3, 10, 1), (0.3, 4, 1)], "nmosHV", 3.0, 20.4)
row_oxide([mpb, mpb2, mpb3], 0.27)

# Sources to the substrate ties
for device in [mdp, mdn, mnin]:
    device.to_rail(0, vss_n1)
for index in [0, 2, 4]:
    mns.to_rail(index, vss_n1)
for device in [mqn, man, mr, mpo]:
    device.to_rail(0, vss_n2)
mpb2.to_rail(1, vss_n3)
mpb3.to_rail(0, vss_n3)

# Row 1 wiring
up("qa", "n1", *mdp.pin(1))
up("bm", "n1", *mdp.gate())
up("qa", "n1", *mdn.pin(1))
up("gdn", "n1", *mdn.gate())
up("gdn", "n1", *mnin.pin(1))
up("nout", "n1", *mnin.gate())
for index in [1, 3]:
    up("nout", "n1", *mns.pin(index))

# Take yn from the divider's top plate straight down onto the XMNS gate
yn_x, yn_y = mns.gate()
stack(yn_x, yn_y, "Metal1", "TopMetal1")
rect("TopMetal1", yn_x - 0.82, yn_y - 0.82, CAP_X + 1.6, yn_y + 0.82)

# Row 2 wiring
up("q", "n2", *mqn.pin(1))
up("qa", "n2", *mqn.gate())
up("qa", "n2", *man.pin(1))
up("q", "n2", *man.gate())
up("q", "n2", *mr.pin(1))
up("rst", "n2", *mr.gate())
up("q", "n2", *mpo.pin(1))
up("por", "n2", *mpo.gate())
up("nout", "n1", *mnh.pin(0))
up("por", "n2", *mnh.gate())

# Take XMNH's drain up to vddf
# It rises through row 3 in the gap between XMPB2 and XMPB3.
up("vddf", "n3", *mnh.pin(1))

# Row 3 wiring
up("bm", "n3", *mpb.pin(0))
up("vddf", "n3", *mpb.gate())
up("vddf", "n3", *mpb2.gate())
up("vddl", "n2", *mpb3.gate())

# Join XMPB and XMPB2 on bmh, XMPB3 on a track
rect("Metal1", mpb.strips[1].left, mpb.activ.bottom + 0.05, mpb2.strips[0].right, mpb.top - 0.05)
up("bmh", "n3", *mpb2.pin(0))
up("bmh", "n3", *mpb3.pin(1))

# Join XMTC's drain to the yn stack on Metal1, under the gate bars
# XMTC takes its drain on strip 0, the side nearest the tap node.
drain = mtc.strips[0]
rect("Metal1", yn_x - 0.2, 5.2, yn_x + 0.2, yn_y + 0.2)
rect("Metal1", yn_x - 0.2, 5.2, drain.right, 5.6)

# Tie XMTC's gate to the ring
gate_x, gate_y = mtc.gate()
rect("Metal1", gate_x, gate_y - 0.13, RING_RIGHT - 0.5, gate_y + 0.13)

# Join tm from XMTC's source through the well tie to XMTN's drain
tm_x, tm_y = mtc.pin(1)
jump(tm_x, tm_y, mtn.pin(1)[1])
square("Via1", tm_x, TM_TIE + 0.5, 0.19)
up("vddl", "n2", *mtn.pin(0))
up("tn", "n2", *mtn.gate())

# Ports rst, por, tn, vddl and tp enter on their tracks from the left edge
for net in ["rst", "por", "tn", "vddl", "tp"]:
    tracks.setdefault(("n2", net), []).append(0.3)

# PMOS well on vddf
vddf_p1 = tap_bar("ntap1", 0.6, 26.2, 23.0)
vddf_p2 = tap_bar("ntap1", 0.6, 31.0, 23.0)
rect("NWell", 0.0, 25.7, 23.6, 34.8)
rect("Metal1", 0.7, 26.5, 1.3, 31.7)
(mnb,) = chain([(0.3, 2, 1)], "pmosHV", 2.0, 28.2)
row_oxide([mnb], 0.62)
mip, mqp, mapp = chain([(1, 0.4, 1), (0.4, 1, 1), (0.5, 0.6, 1)], "pmosHV", 2.0, 33.0)
row_oxide([mip, mqp, mapp], 0.62)
mnb.to_rail(0, vddf_p1)
for device in [mip, mqp, mapp]:
    device.to_rail(0, vddf_p2)
up("nout", "p1", *mnb.pin(1))
up("vss", "p1", *mnb.gate())
up("gdn", "p2", *mip.pin(1))
up("nout", "p2", *mip.gate())
up("q", "p2", *mqp.pin(1))
up("qa", "p2", *mqp.gate())
up("qa", "p2", *mapp.pin(1))
up("q", "p2", *mapp.gate())

# XMBC in a well of its own on np, above the vddf well
# np can follow VDD below VSS through XMPC's drain junction, as the vdd well does on the
# second bank, so this well stands far from the NMOS drains rather than in row 2.
mbc = Mos("pmosHV", 1, 1, 1, 3.0, 39.6)
row_oxide([mbc], 0.62)
NP_TIE = 41.5
tap_bar("ntap1", 2.8, NP_TIE, 4.4)
rect("NWell", mbc.activ.left - 0.62, mbc.activ.bottom - 0.62, mbc.activ.right + 0.62, NP_TIE + 1.24)

# Take source and well tie to np, drain to bm, gate to vss
np_x, np_y = mbc.pin(0)
up("np", "b1", np_x, np_y)
square("Via1", np_x, NP_TIE + 0.5, 0.19)
up("bm", "b1", *mbc.pin(1))
up("vss", "b1", *mbc.gate())

# XMPN below XMBC, with a substrate tie of its own
# Its drain is on np, which can fall below VSS, so like XMBC's well it stays out of the VSS
# ring, away from the NMOS drains. Its drain strip lies under XMBC's source and its source
# strip above XMPB's strip on bmh.
mpn = Mos("nmosHV", 0.3, 0.45, 1, 3.0, 37.0)
row_oxide([mpn], 0.27)
tap_column("ptap1", SPINE_X["vss"] - 1.0, 36.4, 37.9)

# Take drain to np, source down to bmh, gate down to the vddf tie, tie to the vss spine
# The gate drop stands right of the vddf well's upper row and its tracks.
drain_x, drain_y = mpn.pin(0)
jump(drain_x, drain_y, np_y)
jump(*mpn.pin(1), mpb.activ.center().y)
gate_x, gate_y = mpn.gate()
rect("Metal1", gate_x, gate_y - 0.13, 11.2, gate_y + 0.13)
jump(11.0, 31.5, gate_y)
stack(SPINE_X["vss"], drain_y, "Metal1", "Metal4")
spine_end("vss", drain_y)

# PMOS well on vdd: XMPC, then XMPS next to the divider
vdd_v1 = tap_bar("ntap1", 0.4, 62.0, 23.0)
rect("NWell", 0.0, 61.6, 23.6, 68.8)
mpc = Mos("pmosHV", 16, 0.5, 4, 12.0, 64.0)
mps = Mos("pmosHV", 16, 0.5, 4, 18.0, 64.0)
row_oxide([mpc, mps], 0.62)
for index in [0, 2, 4]:
    mps.to_rail(index, vdd_v1)
    up("pm", "v1", *mpc.pin(index))
for index in [1, 3]:
    up("pm", "v1", *mps.pin(index))
    up("np", "v1", *mpc.pin(index))
up("vss", "v1", *mpc.gate())
xp_x, xp_y = mps.gate()
stack(xp_x, xp_y, "Metal1", "TopMetal1")
rect("TopMetal1", xp_x - 0.82, xp_y - 0.82, CAP_X + 1.6, xp_y + 0.82)

# Place XMTP right of the vdd well, two fingers on a shared middle drain
mtp = Mos("nmosHV", 4, 0.45, 2, 24.3, 67.0)
row_oxide([mtp], 0.27)
up("tp", "v1", *mtp.gate())

# Stack the drain up into the xp bar over the left strip
# Straight above the middle strip, the stack's Metal5 would stand 0.01 um from the vss plate
# strip of channels 2 to 4, so the drain steps left on Metal4 first.
drain_x, drain_y = mtp.pin(1)
bar_x = mtp.strips[0].center().x
stack(drain_x, drain_y, "Metal1", "Metal4")
rect("Metal4", bar_x - 0.2, drain_y - 0.2, drain_x + 0.2, drain_y + 0.2)
stack(bar_x, drain_y, "Metal4", "TopMetal1")

# Tie XMTP's sources to a substrate tie of its own, on the vss plate strip
mtp_tie = tap_bar("ptap1", 24.0, 65.0, CAP_X - 0.2)
for index in [0, 2]:
    mtp.to_rail(index, mtp_tie)
stack(CAP_X - 0.75, 65.5, "Metal1", "Metal5")

# Divider capacitors: yn row below, xp row top-aligned above, top plates on TopMetal1
TOP = divider["top"]


def sides(name):
    """Width and length of a divider MIM, from a square side or a (w, l) pair."""
    size = divider[name]
    return size if isinstance(size, tuple) else (size, size)


def plate(name, x, y):
    """Place a divider MIM at x, y from the divider area; return its box there."""
    width, length = sides(name)
    place("cmim", {"w": "%gu" % width, "l": "%gu" % length}, CAP_X + x, y)
    return pya.DBox(x, y, x + width, y + length)


cnb = plate("XCNB", 0.6, 0.6)                                          # XCNB yn vss
cnt = plate("XCNT", divider["cnt_x"], 0.6)                              # XCNT yn vdd
cpb = plate("XCPB", 0.6, TOP - sides("XCPB")[1])                       # XCPB xp vss
xcpt_y = cpb.bottom if divider["lags"] == "divider" else TOP - sides("XCPT")[1]
cpt = plate("XCPT", divider["cpt_x"], xcpt_y)                           # XCPT xp vdd
rect("TopMetal1", CAP_X + cnb.right - 0.87, 5.0, CAP_X + cnt.left + 1.2, 8.0)
# Join the xp plates 3 um tall, lower on a plate too small for the usual height
xp_join = cpt.bottom + max(0.0, min(3.9, cpt.height() / 2 - 1.5))
rect("TopMetal1", CAP_X + cpb.right - 0.68, xp_join, CAP_X + cpt.left + 1.4, xp_join + min(3.0, cpt.height()))
label("TopMetal1", CAP_X + 7.0, 7.0, "yn")
label("TopMetal1", CAP_X + 17.0, 54.0, "xp")

# Bottom plates: vss strip on the left, vdd from XCNT up through XCPT and along the top
rect("Metal5", CAP_X - 1.5, 0.0, CAP_X, TOP + 0.6)
stack(RING_RIGHT - 0.5, 0.5, "Metal1", "Metal5")
rect("Metal5", RING_RIGHT - 0.7, 0.2, CAP_X - 1.3, 0.8)
rect("Metal5", CAP_X + max(cnt.left, cpt.left) + 2.4, cnt.top + 0.38,
     CAP_X + min(cnt.right, cpt.right) + 0.6, cpt.bottom - 0.4)
rect("Metal5", CAP_X + max(cpt.right - 4.2, cpt.left - 0.6), cpt.top + 0.3, CAP_X + cpt.right + 0.6, TOP + 3.42)
rect("Metal5", 0.2, TOP + 1.42, CAP_X + cpt.right + 0.6, TOP + 3.42)
rect("Metal5", 0.2, 62.2, 1.6, TOP + 3.42)
stack(0.9, 62.5, "Metal1", "Metal5")
label("Metal5", 12.0, TOP + 2.42, "vdd")

# Lag resistors side by side, 9 stripes of the PCell's l each
RESISTOR = {"w": "0.5u", "l": "16.51u", "b": "8", "ps": "0.18u"}
if divider["lags"] == "divider":
    # Between the plates: yn and xp straight onto XCNB and XCPB
    rn_x, rp_x, res_y = CAP_X + 1.505, CAP_X + 8.305, 16.18
    for x in [rn_x, rp_x]:
        place("rhigh", RESISTOR, x, res_y)
    low_y, high_y = res_y - 0.28, res_y + 18.07
    stack(rn_x + 0.25, low_y, "Metal1", "TopMetal1")                   # XRN yn
    rect("TopMetal1", rn_x - 0.57, cnb.top - 1.37, rn_x + 1.07, low_y + 0.82)
    stack(rn_x + 5.69, high_y, "Metal1", "Metal5")                     # XRN vss
    rect("Metal5", rn_x + 5.49, high_y, rn_x + 5.89, cpb.bottom - 0.5)
    stack(rp_x + 0.25, low_y, "Metal1", "Metal5")                      # XRP vdd
    rect("Metal5", rp_x + 0.05, low_y - 0.2, CAP_X + cnt.left - 0.3, low_y + 0.2)
    stack(rp_x + 5.69, high_y, "Metal1", "TopMetal1")                  # XRP xp
    rect("TopMetal1", rp_x + 4.87, high_y - 0.82, rp_x + 6.51, cpb.bottom + 1.4)
else:
    # Beside the transistors: XRP left with vdd below and xp above, XRN right
    rp_x, rn_x, res_y = 9.3, 16.1, 40.3
    for x in [rp_x, rn_x]:
        place("rhigh", RESISTOR, x, res_y)
    low_y, high_y = res_y - 0.28, res_y + 18.07
    stack(rp_x + 0.25, low_y, "Metal1", "Metal5")                      # XRP vdd
    rect("Metal5", rp_x + 0.05, low_y - 0.2, rp_x + 0.45, TOP + 1.82)
    stack(rp_x + 5.69, high_y, "Metal1", "TopMetal1")                  # XRP xp
    rect("TopMetal1", rp_x + 4.87, high_y - 0.82, rp_x + 6.51, 69.22)
    rect("TopMetal1", rp_x + 4.87, 67.58, 22.6, 69.22)
    stack(rn_x + 0.25, low_y, "Metal1", "TopMetal1")                   # XRN yn
    rect("TopMetal1", rn_x - 0.57, 34.0, rn_x + 1.07, low_y + 0.82)
    rect("TopMetal1", rn_x - 0.57, 34.0, CAP_X + 3.24, 35.64)
    rect("TopMetal1", CAP_X + 1.6, cnb.top - 1.0, CAP_X + 3.24, 35.64)
    stack(rn_x + 5.69, high_y, "Metal1", "Metal5")                     # XRN vss
    rect("Metal5", rn_x + 5.49, high_y - 0.2, CAP_X - 1.3, high_y + 0.2)

# XCNU nout vddf, bottom plate on the vddf spine
cnu_x, cnu_y = SPINE_X["nout"] - 1.385, 45.6
place("cmim", {"w": "3.65u", "l": "3.65u"}, cnu_x, cnu_y)
square("Via4", SPINE_X["vddf"], cnu_y - 0.3, 0.19)
spine_end("vddf", cnu_y - 0.3)
stack(SPINE_X["nout"], cnu_y + 6.4, "Metal4", "TopMetal1")
spine_end("nout", cnu_y + 6.4)
rect("TopMetal1", cnu_x + 0.565, cnu_y + 2.085, cnu_x + 2.205, cnu_y + 7.22)

# XCNP np vss above XCNU, top plate on the np spine, bottom plate out to the vss spine
cnp_x, cnp_y = SPINE_X["np"] - 1.25, 55.0
place("cmim", {"w": "2.5u", "l": "2.5u"}, cnp_x, cnp_y)
rect("Metal5", SPINE_X["vss"] - 0.2, cnp_y - 0.6, cnp_x, cnp_y - 0.2)
square("Via4", SPINE_X["vss"], cnp_y - 0.4, 0.19)
stack(SPINE_X["np"], cnp_y + 5.25, "Metal4", "TopMetal1")
rect("TopMetal1", SPINE_X["np"] - 0.82, cnp_y + 1.25, SPINE_X["np"] + 0.82, cnp_y + 6.07)

# Spines between channels
for net, channels in [("nout", ["n1", "p1", "p2"]), ("gdn", ["n1", "p2"]),
                      ("qa", ["n1", "n2", "p2"]), ("q", ["n2", "p2"]),
                      ("np", ["b1", "v1"]), ("bm", ["n1", "n3", "b1"]), ("vddf", ["n3"]),
                      ("vss", ["p1", "b1", "v1"]), ("tp", ["n2", "v1"])]:
    for channel in channels:
        spine_tap(net, channel)
stack(SPINE_X["vss"], 0.5, "Metal1", "Metal4")
spines["vss"].append(0.5)
stack(SPINE_X["vddf"], 26.7, "Metal1", "Metal4")
spines["vddf"].append(26.7)
draw_tracks()

# Port and net labels
label("Metal1", 12.0, 0.5, "vss")
label("Metal1", 12.0, 26.7, "vddf")
for channel, net in [("n2", "rst"), ("n2", "por"), ("n2", "q"), ("n1", "qa"),
                     ("n1", "nout"), ("n1", "gdn"), ("n1", "bm"), ("b1", "np"), ("v1", "pm"),
                     ("n2", "tn"), ("n2", "vddl"), ("n2", "tp")]:
    label("Metal3", min(tracks[(channel, net)]) + 0.05, CHANNELS[channel][net], net)
label("Metal2", tm_x, 9.0, "tm")
label("Metal1", mpb.activ.right + 0.7, mpb.activ.center().y, "bmh")

ly.write(out)
print("wrote %s: %s" % (out, top.dbbox()))
