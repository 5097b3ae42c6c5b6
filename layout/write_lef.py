#!/usr/bin/env python3
"""LEF abstract of a drawn cell."""

import argparse
import math
import sys

import klayout.db as db

from gds_cell import read_cell

# Routing metals by their names in the kit's technology LEF
METALS = [
    ("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50),
    ("Metal5", 67), ("TopMetal1", 126), ("TopMetal2", 134),
]
DRAWING = 0
LABEL = 25

# Pin kinds as LEF direction and use
KINDS = {
    "power": ("INOUT", "POWER"),
    "ground": ("INOUT", "GROUND"),
    "input": ("INPUT", "SIGNAL"),
    "output": ("OUTPUT", "SIGNAL"),
    "inout": ("INOUT", "SIGNAL"),
}

# Ports of the macro and its leaves
CHANNEL_PORTS = ("vdd:power vddf:power vss:ground rst:input por:input q:output "
                 "vddl:power tn:input tp:input")
PORTS = {
    "esd_tdc": "VDD:power VSS:ground VDDL:power CLR:input "
               "CODE1:output CODE2:output CODE3:output CODE4:output TESTN:input TESTP:input",
    "tdc_rail": "vdd:power vss:ground vddf:power",
    "tdc_ch1": CHANNEL_PORTS,
    "tdc_ch2": CHANNEL_PORTS,
    "tdc_ch3": CHANNEL_PORTS,
    "tdc_ch4": CHANNEL_PORTS,
    "tdc_lshift": "vddf:power vddl:power vss:ground clr:input rst:output por:output",
    "tdc_obuf": "vddl:power vss:ground a:input y:output",
    "tdc_test": "vddf:power vddl:power vss:ground testn:input testp:input tn:output tp:output",
}


class LefError(Exception):
    pass


def parse_ports(text):
    ports = {}
    for item in text.split():
        name, colon, kind = item.partition(":")
        if not colon or not name or kind not in KINDS:
            raise LefError(f"port '{item}' is not NAME:KIND with KIND one of {' '.join(KINDS)}")
        if name in ports:
            raise LefError(f"port {name} is listed twice")
        ports[name] = kind
    if not ports:
        raise LefError("no ports listed")
    return ports


def load(path, cell_name):
    return read_cell(path, cell_name, LefError, hint="name one with --cell")


def metal_regions(layout, cell):
    regions = {}
    for name, number in METALS:
        index = layout.find_layer(number, DRAWING)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        regions[name] = region.merged()
    return regions


def find_pins(layout, cell, metals, ports):
    """Return the merged metal under each port label, as {port: {metal: Region}}."""
    pins = {name: {} for name in ports}
    owner = {}
    for metal, number in METALS:
        index = layout.find_layer(number, LABEL)
        if index is None:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            if text.string not in ports:
                continue

            # Take every merged polygon that touches the label point
            point = text.trans.disp
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            found = metals[metal].interacting(probe)
            where = f"({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f})"
            if found.is_empty():
                raise LefError(f"label {text.string} on {metal} at {where} lies on no {metal}")

            for polygon in found.each():
                key = (metal, polygon.to_s())
                if owner.setdefault(key, text.string) != text.string:
                    raise LefError(f"labels {owner[key]} and {text.string} share one {metal} "
                                   f"shape at {where}")
            pins[text.string].setdefault(metal, db.Region())
            pins[text.string][metal] += found

    missing = [name for name in ports if not pins[name]]
    if missing:
        raise LefError(f"no label on metal in the top cell for port {' '.join(missing)}")
    return {name: {metal: region.merged() for metal, region in layers.items()}
            for name, layers in pins.items()}


def pieces(region):
    """Split a region into rectangles and hole-free polygons, in a fixed order."""
    result = []
    for polygon in region.each():
        if polygon.holes() == 0:
            result.append(polygon)
        else:
            result.extend(polygon.decompose_trapezoids())
    return sorted(result, key=lambda p: (p.bbox().bottom, p.bbox().left, p.to_s()))


class Writer:
    def __init__(self, dbu):
        self.digits = max(0, round(-math.log10(dbu)))
        self.dbu = dbu
        self.lines = []

    def number(self, value):
        return f"{value * self.dbu:.{self.digits}f}"

    def point(self, point):
        return f"{self.number(point.x)} {self.number(point.y)}"

    def line(self, indent, text):
        self.lines.append("  " * indent + text)

    def shapes(self, indent, region):
        for polygon in pieces(region):
            if polygon.is_box():
                box = polygon.bbox()
                self.line(indent, f"RECT {self.point(box.p1)} {self.point(box.p2)} ;")
            else:
                points = " ".join(self.point(p) for p in polygon.each_point_hull())
                self.line(indent, f"POLYGON {points} ;")


def write_lef(layout, cell, ports, source, command):
    metals = metal_regions(layout, cell)
    pins = find_pins(layout, cell, metals, ports)
    box = cell.bbox()
    if box.empty():
        raise LefError(f"cell {cell.name} is empty")

    # Keep the shapes in GDS coordinates, and let ORIGIN move the lower-left corner to 0 0
    writer = Writer(layout.dbu)
    out = writer.line
    out(0, f"# Generated from {source} by {command} (layout/write_lef.py).")
    out(0, "# Edit the layout script and rebuild rather than this file.")
    out(0, "VERSION 5.8 ;")
    out(0, 'BUSBITCHARS "[]" ;')
    out(0, 'DIVIDERCHAR "/" ;')
    out(0, "")
    out(0, f"MACRO {cell.name}")
    out(1, "CLASS BLOCK ;")
    out(1, f"ORIGIN {writer.point(db.Point(-box.left, -box.bottom))} ;")
    out(1, f"FOREIGN {cell.name} 0 0 ;")
    out(1, f"SIZE {writer.number(box.width())} BY {writer.number(box.height())} ;")
    out(1, "SYMMETRY X Y ;")

    # Pins on their labelled metal
    for name, kind in ports.items():
        direction, use = KINDS[kind]
        out(1, f"PIN {name}")
        out(2, f"DIRECTION {direction} ;")
        out(2, f"USE {use} ;")
        out(2, "PORT")
        for metal, _ in METALS:
            if metal in pins[name]:
                out(3, f"LAYER {metal} ;")
                writer.shapes(4, pins[name][metal])
        out(2, "END")
        out(1, f"END {name}")

    # Every other metal shape as an obstruction
    out(1, "OBS")
    for metal, _ in METALS:
        rest = metals[metal].dup()
        for layers in pins.values():
            if metal in layers:
                rest -= layers[metal]
        if not rest.is_empty():
            out(2, f"LAYER {metal} ;")
            writer.shapes(3, rest)
    out(1, "END")
    out(0, f"END {cell.name}")
    out(0, "")
    out(0, "END LIBRARY")

    count = {name: sum(r.count() for r in layers.values()) for name, layers in pins.items()}
    print(f"write_lef: {cell.name} {writer.number(box.width())} by {writer.number(box.height())} um, "
          + ", ".join(f"{name} {number} shape(s)" for name, number in count.items()), flush=True)
    return "\n".join(writer.lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("lef")
    parser.add_argument("--cell", help="top cell (default: the only one)")
    parser.add_argument("--ports", help="NAME:KIND ... (default: the table of the cell)")
    parser.add_argument("--command", help="command named in the header")
    args = parser.parse_args()

    try:
        layout, cell = load(args.gds, args.cell)
        if args.ports is None and cell.name not in PORTS:
            raise LefError(f"no port table for {cell.name}; give --ports")
        ports = parse_ports(args.ports if args.ports is not None else PORTS[cell.name])
        command = args.command or f"python3 layout/write_lef.py {args.gds} {args.lef}"
        text = write_lef(layout, cell, ports, args.gds, command)
    except LefError as error:
        print(f"write_lef: error: {error}", file=sys.stderr)
        return 1

    with open(args.lef, "w") as handle:
        handle.write(text)
    print(f"write_lef: wrote {args.lef}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
