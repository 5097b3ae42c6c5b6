#!/usr/bin/env python3
"""Capacitance of the macro's top-level wires, from its flat extraction and the leaves' own.

For each net of the macro's schematic top (ip/esd_tdc.spice), the wiring load is the
total capacitance on that net in the macro's flat extraction, less the total that each
leaf's own extraction puts on the pin tied to it. Coupling between two nets counts on
both. The result is the load that the top-level wiring adds, the figure that the
benches of a leaf alone put on the schematic top in place of the drawn wires.
"""

import argparse
import math
import re
import sys
from collections import Counter
from pathlib import Path

SCALE = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9}
VALUE = re.compile(r"^([0-9.]+(?:e[-+]?\d+)?)([afpnu]?)$", re.I)


class NetlistError(Exception):
    pass


def femtofarads(text, source):
    """Value of a capacitor in fF; plain numbers are farads."""
    match = VALUE.match(text)
    if not match:
        raise NetlistError(f"{source}: capacitance {text!r} is not a number")
    number = float(match.group(1))
    suffix = match.group(2).lower()
    value = number * SCALE[suffix] if suffix else number * 1e15
    if not math.isfinite(value) or value < 0:
        raise NetlistError(f"{source}: capacitance {text!r} is not a load")
    return value


def logical_lines(text):
    """Lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def subckt_body(text, cell, source):
    """(ports, body lines) of subcircuit cell."""
    ports, body, inside = None, [], False
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            ports, inside = [w.lower() for w in words[2:]], True
        elif head == ".ends" and inside:
            return ports, body
        elif inside:
            body.append(words)
    raise NetlistError(f"{source}: no complete .subckt {cell}")


def net_capacitance(text, cell, source):
    """(ports, Counter of fF on each net) of a subcircuit's capacitors."""
    ports, body = subckt_body(text, cell, source)
    total = Counter()
    count = 0
    for words in body:
        if words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise NetlistError(f"{source}: short capacitor line {' '.join(words)}")
        a, b = words[1].lower(), words[2].lower()
        value = femtofarads(words[3], source)
        if a != b:
            total[a] += value
            total[b] += value
        count += 1
    if count == 0:
        raise NetlistError(f"{source}: .subckt {cell} holds no capacitor")
    return ports, total


def instances(text, cell, source):
    """[(cell name, nets)] of the subcircuit instances in cell's schematic."""
    _, body = subckt_body(text, cell, source)
    found = []
    for words in body:
        if words[0][0].lower() == "x":
            nets = [w for w in words[1:] if "=" not in w]
            found.append((nets[-1].lower(), [n.lower() for n in nets[:-1]]))
    if not found:
        raise NetlistError(f"{source}: .subckt {cell} places no cell")
    return found


def wire_loads(schematic, macro, leaves, top="esd_tdc"):
    """{net: (macro total, leaves' share, wiring)} in fF for every inner and port net of top.

    schematic and macro are netlist texts; leaves maps a cell name to its extracted text.
    """
    placed = instances(schematic, top, "schematic")
    _, macro_total = net_capacitance(macro, top, "macro")
    leaf_total = {}
    for name in sorted({name for name, _ in placed}):
        if name not in leaves:
            raise NetlistError(f"no extracted netlist of {name}")
        ports, total = net_capacitance(leaves[name], name, name)
        leaf_total[name] = (ports, total)
    share = Counter()
    nets = []
    for name, pins in placed:
        ports, total = leaf_total[name]
        if len(ports) != len(pins):
            raise NetlistError(f"{name}: {len(pins)} nets placed on {len(ports)} ports")
        for port, net in zip(ports, pins):
            share[net] += total.get(port, 0.0)
            if net not in nets:
                nets.append(net)
    result = {}
    for net in nets:
        if net not in macro_total:
            raise NetlistError(f"macro: net {net} carries no capacitance in the extraction")
        result[net] = (macro_total[net], share[net], macro_total[net] - share[net])
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--schematic", default="ip/esd_tdc.spice")
    parser.add_argument("--top", default="esd_tdc", help="cell of the schematic and the macro")
    parser.add_argument("--macro", required=True, help="extracted netlist of the macro")
    parser.add_argument("leaves", nargs="+", help="extracted netlists of the leaves, CELL.spice")
    parser.add_argument("--nets", nargs="*", default=None, help="only these nets")
    args = parser.parse_args(argv)
    try:
        leaves = {Path(p).stem: Path(p).read_text() for p in args.leaves}
        loads = wire_loads(Path(args.schematic).read_text(), Path(args.macro).read_text(), leaves,
                           top=args.top)
    except (OSError, NetlistError) as error:
        print(f"wire_loads: {error}", file=sys.stderr)
        return 1
    print("| Net | Macro extraction (fF) | Leaves' own (fF) | Top-level wiring (fF) |")
    print("| --- | --- | --- | --- |")
    for net, (total, share, wiring) in loads.items():
        if args.nets and net not in [n.lower() for n in args.nets]:
            continue
        if net in ("vdd", "vss", "vddl"):
            continue
        print(f"| {net} | {total:.1f} | {share:.1f} | {wiring:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
