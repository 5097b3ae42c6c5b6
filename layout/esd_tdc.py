# Macro layout

import os
import sys

import pya

# Take the shared helpers from beside this script
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import LAYERS, Drawing, snap  # noqa: E402

gds_dir = globals().get("gds_dir", "build/gds")

drawing = Drawing("esd_tdc")
ly, top = drawing.layout, drawing.top
rect, square, label, place, stack = (drawing.rect, drawing.square, drawing.label,
                                     drawing.place, drawing.stack)


def leaf(name):
    """Copy a drawn leaf with its own PCell variants into the macro."""
    source = pya.Layout()
    source.read(os.path.join(gds_dir, name + ".gds"))
    if source.dbu != ly.dbu:
        raise RuntimeError("%s has a database unit of %g" % (name, source.dbu))
    cell = ly.create_cell(name)
    cell.copy_tree(source.top_cell())
    return cell


def put(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))
    return cell.dbbox().moved(snap(x), snap(y))


def metal_at(cell, name, x, y):
    """Return the box of a leaf's merged metal that holds a point, in leaf units."""
    region = pya.Region(cell.begin_shapes_rec(ly.layer(*LAYERS[name]))).merged()
    point = pya.DBox(x - 0.005, y - 0.005, x + 0.005, y + 0.005).to_itype(ly.dbu)
    found = region.interacting(pya.Region(point))
    if found.is_empty():
        raise RuntimeError("no %s at %g, %g in %s" % (name, x, y, cell.name))
    return found.bbox().to_dtype(ly.dbu)


def port_label(cell, name):
    """Return the position of a leaf's port label, in leaf units."""
    for layer in ly.layer_indexes():
        if ly.get_info(layer).datatype != 25:
            continue
        for shape in cell.shapes(layer).each():
            if shape.is_text() and shape.text_string == name:
                return shape.dtext.trans.disp
    raise RuntimeError("no label %s in %s" % (name, cell.name))


def port_x(cell, name):
    return port_label(cell, name).x


def port_y(cell, name):
    return port_label(cell, name).y


def hline(name, x1, x2, y, width):
    rect(name, x1, y - width / 2, x2, y + width / 2)


def vline(name, x, y1, y2, width):
    rect(name, x - width / 2, y1, x + width / 2, y2)


def via(name, x, y):
    """Draw a single cut with 0.4 um pads on the metals it joins."""
    low = {"Via1": "Metal1", "Via2": "Metal2", "Via3": "Metal3", "Via4": "Metal4"}[name]
    high = {"Via1": "Metal2", "Via2": "Metal3", "Via3": "Metal4", "Via4": "Metal5"}[name]
    square(low, x, y, 0.4)
    square(high, x, y, 0.4)
    square(name, x, y, 0.19)


def via_array(name, x1, y1, x2, y2, size, pitch):
    """Fill a box with cuts at a pitch, centred."""
    columns = int((x2 - x1 - size) / pitch) + 1
    rows = int((y2 - y1 - size) / pitch) + 1
    x0 = (x1 + x2) / 2 - (columns - 1) * pitch / 2
    y0 = (y1 + y2) / 2 - (rows - 1) * pitch / 2
    for i in range(columns):
        for j in range(rows):
            square(name, x0 + i * pitch, y0 + j * pitch, size)


# Leaves
channels = [leaf("tdc_ch%d" % k) for k in range(1, 5)]
rail = leaf("tdc_rail")
lshift = leaf("tdc_lshift")
obuf = leaf("tdc_obuf")
test = leaf("tdc_test")

# Floor plan: the bottom strip holds the buffers and buses, the channel row sits on it,
# the VDD strap runs along the top. Channels stand at one pitch, so that the rst and por
# trees reach every channel with the same length.
PITCH = 86.0
ROW_Y = 13.5
FIRST_X = 4.0
STRAP = 4.0
CAP_X = {1: 28.5, 2: 27.1, 3: 27.1, 4: 27.1}
channel_x = [FIRST_X + k * PITCH for k in range(4)]
boxes = [put(cell, x, ROW_Y) for cell, x in zip(channels, channel_x)]
column_x = boxes[-1].right + 1.5
shifter = put(lshift, column_x, ROW_Y)
RAIL_DX = 27.0
rail_y = ROW_Y + 75.2 - 28.6
rail_box = put(rail, column_x + RAIL_DX, rail_y)
WIDTH = snap(shifter.right + 0.5)
ROW_TOP = ROW_Y + max(box.height() for box in boxes) - 0.03
HEIGHT = snap(ROW_TOP + STRAP)
if rail_box.top > ROW_TOP - 0.6:
    raise RuntimeError("the rail reaches the VDD strap")

# Tracks of the bottom strip on Metal3, top to bottom; tn and tp run over the buffers,
# on either side of the VDDL rail
TRACK = {"vddf": 12.4, "rst2": 11.7, "por2": 11.0, "rst1": 10.3, "por1": 9.6,
         "rst0": 8.9, "por0": 8.2, "tn": 7.5, "tp": 6.1}
TRACK_W = 0.28
WIRE_W = 0.3

# Entries of a channel, from its left edge: rst, por, tn, vddl and tp on Metal3 stubs,
# vddf on Metal1
ENTRY = {"rst": (-0.5, 15.2), "por": (-1.1, 15.8), "vddf": (-1.7, 26.7),
         "tn": (-2.3, 18.2), "vddl": (-2.9, 18.8), "tp": (-3.5, 19.4)}

# Channel entries down to their tracks
for x in channel_x:
    for net in ["rst", "por"]:
        dx, dy = ENTRY[net]
        hline("Metal3", x + dx - 0.2, x + 0.3, ROW_Y + dy, 0.24)
        via("Via2", x + dx, ROW_Y + dy)
        vline("Metal2", x + dx, TRACK[net + "2"], ROW_Y + dy, WIRE_W)
        via("Via2", x + dx, TRACK[net + "2"])
    dx, dy = ENTRY["vddf"]
    hline("Metal1", x + dx - 0.2, x + 1.0, ROW_Y + dy, 0.5)
    via("Via1", x + dx, ROW_Y + dy)
    vline("Metal2", x + dx, TRACK["vddf"], ROW_Y + dy, WIRE_W)
    via("Via2", x + dx, TRACK["vddf"])

# rst and por trees: pairs joined at their midpoints, then both pairs at the centre
shifter_drop = {"rst": column_x + 47.0, "por": column_x + 15.0}
lengths = {}
for net in ["rst", "por"]:
    dx, dy = ENTRY[net]
    entries = [x + dx for x in channel_x]
    pairs = [(entries[0] + entries[1]) / 2, (entries[2] + entries[3]) / 2]
    centre = (pairs[0] + pairs[1]) / 2
    for k in [0, 2]:
        hline("Metal3", entries[k] - 0.2, entries[k + 1] + 0.2, TRACK[net + "2"], TRACK_W)
    for x in pairs:
        via("Via2", x, TRACK[net + "2"])
        vline("Metal2", x, TRACK[net + "1"], TRACK[net + "2"], WIRE_W)
        via("Via2", x, TRACK[net + "1"])
    hline("Metal3", pairs[0] - 0.2, pairs[1] + 0.2, TRACK[net + "1"], TRACK_W)
    via("Via2", centre, TRACK[net + "1"])
    vline("Metal2", centre, TRACK[net + "0"], TRACK[net + "1"], WIRE_W)
    via("Via2", centre, TRACK[net + "0"])
    drop = shifter_drop[net]
    hline("Metal3", centre - 0.2, drop + 0.2, TRACK[net + "0"], TRACK_W)
    for k, x in enumerate(entries):
        lengths[(net, k + 1)] = (ROW_Y + dy - TRACK[net + "2"] + abs(x - pairs[k // 2])
                                 + TRACK[net + "2"] - TRACK[net + "1"] + abs(pairs[k // 2] - centre)
                                 + TRACK[net + "1"] - TRACK[net + "0"] + abs(drop - centre) + 0.3 - dx)
for net in ["rst", "por"]:
    spread = max(lengths[(net, k)] for k in range(1, 5)) - min(lengths[(net, k)] for k in range(1, 5))
    print("%s: %.2f um from the shifter's drop to each channel, spread %.3f um"
          % (net, lengths[(net, 1)], spread))
    if spread > 0.01:
        raise RuntimeError("%s reaches the channels with unequal lengths" % net)

# Shifter outputs down to their trunks
for net, local_y in [("rst", 9.9), ("por", 8.7)]:
    x = shifter_drop[net]
    metal_at(lshift, "Metal3", x - column_x, local_y)
    square("Via3", x, ROW_Y + local_y, 0.19)
    square("Metal4", x, ROW_Y + local_y, 0.4)
    vline("Metal4", x, TRACK[net + "0"], ROW_Y + local_y, WIRE_W)
    square("Via3", x, TRACK[net + "0"], 0.19)
    square("Metal4", x, TRACK[net + "0"], 0.4)
    square("Metal3", x, TRACK[net + "0"], 0.4)

# vddf from the rail's resistor end through the shifter's vddf bar to its track
vddf_x = column_x + RAIL_DX + 3.0
metal_at(rail, "Metal4", 3.0, 2.92)
metal_at(lshift, "Metal1", vddf_x - column_x, 15.9)
stack(vddf_x, ROW_Y + 15.9, "Metal1", "Metal4")
vline("Metal4", vddf_x, TRACK["vddf"], rail_y + 2.92, WIRE_W)
square("Via3", vddf_x, TRACK["vddf"], 0.19)
square("Metal4", vddf_x, TRACK["vddf"], 0.4)
hline("Metal3", channel_x[0] + ENTRY["vddf"][0] - 0.2, vddf_x + 0.2, TRACK["vddf"], TRACK_W)

# Logic edge: VSS tie row along the bottom, buffers on it, VDDL rail along their tops
VSS_ROW = (0.0, 1.0)
VDDL_ROW = (6.3, 7.3)
Q_DX, OBUF_DX = 12.0, 12.6
buffer_x = [x + OBUF_DX for x in channel_x]
for x in buffer_x:
    put(obuf, x, 0.0)
ties = [0.6] + [x + 5.6 for x in buffer_x]
ends = [x - 0.6 for x in buffer_x] + [WIDTH - 0.6]
for left, right in zip(ties, ends):
    place("ptap1", {"w": "%gu" % round(right - left, 3), "l": "1u"}, left, VSS_ROW[0])
rect("Metal1", 0.6, VSS_ROW[0] + 0.11, WIDTH - 0.6, VSS_ROW[1] - 0.11)
rect("Metal1", 0.6, VDDL_ROW[0] + 0.11, WIDTH - 0.6, VDDL_ROW[1] - 0.11)

# Self-test entries: tn and tp down to their buses, vddl down onto the VDDL rail
for x in channel_x:
    for net in ["tn", "vddl", "tp"]:
        dx, dy = ENTRY[net]
        low = sum(VDDL_ROW) / 2 if net == "vddl" else TRACK[net]
        hline("Metal3", x + dx - 0.2, x + 0.3, ROW_Y + dy, 0.24)
        via("Via2", x + dx, ROW_Y + dy)
        vline("Metal2", x + dx, low, ROW_Y + dy, WIRE_W)
        via("Via1" if net == "vddl" else "Via2", x + dx, low)

# q of each channel straight down to its buffer's input
for x, cell, box in zip(channel_x, channels, boxes):
    metal_at(cell, "Metal3", Q_DX, 14.0)
    square("Via3", x + Q_DX, ROW_Y + 14.0, 0.19)
    square("Metal4", x + Q_DX, ROW_Y + 14.0, 0.4)
    vline("Metal4", x + Q_DX, 2.95, ROW_Y + 14.0, WIRE_W)
    stack(x + Q_DX, 2.95, "Metal1", "Metal4")
    rect("Metal1", x + Q_DX, 2.82, x + OBUF_DX + 1.0, 3.08)

# CODE outputs down to the logic edge on Metal2
for k, x in enumerate(buffer_x):
    metal_at(obuf, "Metal1", 3.755, 3.5)
    square("Via1", x + 3.755, 3.5, 0.19)
    rect("Metal1", x + 3.65, 3.3, x + 3.86, 3.7)
    vline("Metal2", x + 3.755, 0.0, 3.7, WIRE_W)
    label("Metal2", x + 3.755, 0.3, "CODE%d" % (k + 1))

# CLR and VDDL from the shifter down to the logic edge on Metal4
clr_x = column_x + 25.0
metal_at(lshift, "Metal3", 25.0, 6.9)
square("Via3", clr_x, ROW_Y + 6.9, 0.19)
square("Metal4", clr_x, ROW_Y + 6.9, 0.4)
vline("Metal4", clr_x, 0.0, ROW_Y + 6.9, WIRE_W)
label("Metal4", clr_x, 0.3, "CLR")
vddl_x = column_x + 8.0
metal_at(lshift, "Metal1", 8.0, 15.9)
stack(vddl_x, ROW_Y + 15.9, "Metal1", "Metal4")
vline("Metal4", vddl_x, 0.0, ROW_Y + 15.9, 0.6)
stack(vddl_x, sum(VDDL_ROW) / 2, "Metal1", "Metal4")
label("Metal4", vddl_x, 0.3, "VDDL")

# Self-test driver above the shifter. Its offset puts every wire that it sends down through
# the shifter clear of the shifter's own drops, and its substrate tie under the VSS strip.
TEST_Y = ROW_Y + 21.5
TEST_DX = 37.47
test_x = column_x + TEST_DX
testn_x, testp_x = (port_x(test, net) for net in ["testn", "testp"])
put(test, test_x, TEST_Y)
for net, local_x in [("TESTN", testn_x), ("TESTP", testp_x)]:
    x = test_x + local_x
    metal_at(test, "Metal2", local_x, 0.3)
    stack(x, TEST_Y + 0.3, "Metal2", "Metal4")
    vline("Metal4", x, 0.0, TEST_Y + 0.3, WIRE_W)
    label("Metal4", x, 0.3, net)

# tn and tp from the driver's top edge down to their buses
top_y = test.dbbox().height() - 0.3
for net in ["tn", "tp"]:
    local_x = port_x(test, net)
    x = test_x + local_x
    metal_at(test, "Metal2", local_x, top_y)
    stack(x, TEST_Y + top_y, "Metal2", "Metal4")
    vline("Metal4", x, TRACK[net], TEST_Y + top_y, WIRE_W)
    square("Via3", x, TRACK[net], 0.19)
    square("Metal4", x, TRACK[net], 0.4)
    square("Metal3", x, TRACK[net], 0.4)
    hline("Metal3", channel_x[0] + ENTRY[net][0] - 0.2, x + 0.2, TRACK[net], TRACK_W)

# Bring the driver's VDDL straight up from the VDDL rail to its well tie
test_vddl = port_label(test, "vddl")
metal_at(test, "Metal1", test_vddl.x, test_vddl.y)
test_vddl_x = test_x + test_vddl.x
stack(test_vddl_x, sum(VDDL_ROW) / 2, "Metal1", "Metal4")
vline("Metal4", test_vddl_x, sum(VDDL_ROW) / 2, TEST_Y + test_vddl.y, WIRE_W)
stack(test_vddl_x, TEST_Y + test_vddl.y, "Metal1", "Metal4")

# VSS: Metal5 over the bottom strip, tabs up into each channel's vss plate strip
VSS_TOP = ROW_Y - 1.0
rect("Metal5", 0.0, 0.0, WIDTH, VSS_TOP)
for x, k in zip(channel_x, range(1, 5)):
    rect("Metal5", x + CAP_X[k] - 1.4, VSS_TOP - 0.1, x + CAP_X[k] - 0.1, ROW_Y + 0.5)
for x in channel_x:
    for dx in [30.0, 50.0, 70.0]:
        stack(x + dx, sum(VSS_ROW) / 2, "Metal1", "Metal5")
for x in [5.0, column_x + 40.0, column_x + 55.0]:
    stack(x, sum(VSS_ROW) / 2, "Metal1", "Metal5")

# VSS into the shifter, the driver and the rail's bottom plate
vss_x = column_x + 38.0
metal_at(lshift, "Metal1", 38.0, 0.5)
stack(vss_x, ROW_Y + 0.5, "Metal1", "Metal5")
test_vss_y = port_y(test, "vss")
metal_at(test, "Metal1", vss_x - test_x, test_vss_y)
stack(vss_x, TEST_Y + test_vss_y, "Metal1", "Metal5")
rect("Metal5", vss_x - 1.5, VSS_TOP - 0.1, vss_x + 1.5, rail_y + 1.0)

# VDD: Metal5 from each channel's top strip and the rail's resistor into the strap
for x, cell, box in zip(channel_x, channels, boxes):
    strip = metal_at(cell, "Metal5", 12.0, box.height() - 1.0 - 0.03)
    rect("Metal5", x + strip.left, box.top - 1.0, x + strip.right, ROW_TOP + 0.1)
rail_vdd_x = column_x + RAIL_DX + 0.5
metal_at(rail, "Metal1", 0.5, 2.92)
square("Via1", rail_vdd_x, rail_y + 2.92, 0.19)
square("Metal2", rail_vdd_x, rail_y + 2.92, 0.4)
vline("Metal2", rail_vdd_x, rail_y + 2.92, ROW_TOP + 1.0, WIRE_W)
stack(rail_vdd_x, ROW_TOP + 1.0, "Metal2", "Metal5")

# Straps on Metal5, TopMetal1 and TopMetal2, with the whole TopMetal2 strap as the pin
for net, y1, y2, tm1 in [("VSS", 0.0, VSS_TOP, (0.5, VSS_TOP - 1.0)),
                         ("VDD", ROW_TOP, HEIGHT, (ROW_TOP + 0.2, HEIGHT))]:
    rect("Metal5", 0.0, y1, WIDTH, y2)
    rect("TopMetal1", 0.0, tm1[0], WIDTH, tm1[1])
    via_array("TopVia1", 0.5, tm1[0] + 0.45, WIDTH - 0.5, tm1[1] - 0.45, 0.42, 4.0)
    rect("TopMetal2", 0.0, tm1[0], WIDTH, tm1[1])
    via_array("TopVia2", 0.5, tm1[0] + 0.55, WIDTH - 0.5, tm1[1] - 0.55, 0.9, 8.0)
    label("TopMetal2", 1.0, (tm1[0] + tm1[1]) / 2, net)
    label("TopMetal2", WIDTH - 1.0, (tm1[0] + tm1[1]) / 2, net)

# Inner nets that the benches read
label("Metal3", channel_x[0] + 2.0, TRACK["vddf"], "vddf")
label("Metal3", shifter_drop["rst"] - 1.0, TRACK["rst0"], "rst")
label("Metal3", shifter_drop["por"] - 1.0, TRACK["por0"], "por")
for net in ["tn", "tp"]:
    label("Metal3", channel_x[0] + 2.0, TRACK[net], net)
for k, x in enumerate(channel_x):
    label("Metal4", x + Q_DX, ROW_Y - 0.5, "q%d" % (k + 1))

# Boundary of the macro
rect_layer = ly.layer(189, 4)
top.shapes(rect_layer).insert(pya.DBox(0, 0, WIDTH, HEIGHT))

ly.write(out)
print("wrote %s: %.2f x %.2f um, %.0f um2" % (out, WIDTH, HEIGHT, WIDTH * HEIGHT))
