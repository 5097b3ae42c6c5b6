#!/usr/bin/env python3
"""Peak terminal voltage probes for the burst benches."""

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
KIT_LEAVES = {"rhigh", "rsil", "rppd", "cap_cmim", "cap_rfcmim", "ptap1", "ntap1"}
GROUNDS = {"0", "gnd"}
PAIRS = ("ds", "gs", "gd")


class NetlistError(Exception):
    pass


def logical_lines(text, source):
    """Join continuation lines and drop comments, keeping the first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";", 1)[0].split(" $ ", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
            continue
        lines.append((number, stripped))
    return lines


def parse(text, source="netlist"):
    """Return ({subckt: (ports, instances)}, top-level instances).

    An instance is (name, nodes, model), with every name in lower case.
    """
    subckts = {}
    top = []
    current = None
    for number, line in logical_lines(text, source):
        words = line.lower().split()
        keyword = words[0]
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{source}:{number}: .subckt inside .subckt {current[0]}")
            if len(words) < 2:
                raise NetlistError(f"{source}:{number}: .subckt with no name")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = (words[1], ports, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{source}:{number}: .ends with no .subckt")
            subckts[current[0]] = (current[1], current[2])
            current = None
        elif keyword.startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise NetlistError(f"{source}:{number}: instance {keyword} has no model")
            instance = (keyword, positional[:-1], positional[-1])
            (current[2] if current else top).append(instance)
    if current is not None:
        raise NetlistError(f"{source}: .subckt {current[0]} has no .ends")
    return subckts, top


def flatten(subckts, instance, nodes, path, devices, seen=None):
    """Collect (device path, drain, gate, source) of every MOS below one instance.

    `seen`, if given, collects the ngspice name of every node that an instance touches.
    """
    name, connections, model = instance
    if seen is not None:
        seen.update(nodes(node) for node in connections)
    if model in MOS_MODELS:
        if len(connections) != 4:
            raise NetlistError(f"MOS {path}{name} needs 4 nodes, has {len(connections)}")
        drain, gate, source, _ = (nodes(node) for node in connections)
        devices.append((path + name, drain, gate, source))
        return
    if model in KIT_LEAVES or model.startswith("sg13g2_"):
        return
    if model not in subckts:
        raise NetlistError(f"{path}{name}: subcircuit {model} is not defined")
    ports, body = subckts[model]
    if len(ports) != len(connections):
        raise NetlistError(
            f"{path}{name}: {model} has {len(ports)} ports, instance gives {len(connections)}")
    outer = {port: nodes(node) for port, node in zip(ports, connections)}
    inner_path = f"{path}{name}."

    def inner(node):
        if node in GROUNDS:
            return "0"
        return outer.get(node, inner_path + node)

    for child in body:
        flatten(subckts, child, inner, inner_path, devices, seen)


def probe_devices(texts, copy, cell="esd_tdc", seen=None):
    """Devices of the IP in top-level instance `copy` of `cell`, with ngspice node names."""
    subckts = {}
    top = []
    for source, text in texts:
        found, instances = parse(text, source)
        for name in found:
            if name in subckts:
                raise NetlistError(f"{source}: subcircuit {name} defined twice")
        subckts.update(found)
        top.extend(instances)
    roots = [instance for instance in top if instance[0] == copy]
    if len(roots) != 1:
        raise NetlistError(f"expected one top-level instance {copy}, found {len(roots)}")
    if roots[0][2] != cell:
        raise NetlistError(f"top-level instance {copy} is a {roots[0][2]}, not a {cell}")

    def top_node(node):
        return "0" if node in GROUNDS else node

    devices = []
    flatten(subckts, roots[0], top_node, "", devices, seen)
    prefix = f"{copy}."
    if not devices:
        raise NetlistError(f"no MOS found under {prefix}")
    return [(path[len(prefix):], *nodes) for path, *nodes in devices]


def figure_name(path, pair="ds"):
    return f"v{pair}_" + re.sub(r"[^a-z0-9]+", "_", path) + "_v"


def difference(first, second):
    """ngspice expression for the largest magnitude of v(first) - v(second)."""
    if first == second:
        return "0"
    if second == "0" or first == "0":
        node = first if second == "0" else second
        return f"vecmax(abs(v({node})))"
    return f"vecmax(abs(v({first}) - v({second})))"


def node_voltage(node):
    return "0" if node == "0" else f"v({node})"


def render_save(devices, header):
    nodes = sorted({node for _, *terminals in devices for node in terminals} - {"0"})
    lines = [header]
    for start in range(0, len(nodes), 4):
        lines.append(".save " + " ".join(f"v({node})" for node in nodes[start:start + 4]))
    return "\n".join(lines) + "\n"


def render_peak(devices, header):
    """Peak drain-source, gate-source and gate-drain voltage of every device, and the worst of each."""
    names = [figure_name(path) for path, *_ in devices]
    duplicates = {name for name in names if names.count(name) > 1}
    if duplicates:
        raise NetlistError(f"device names collide: {', '.join(sorted(duplicates))}")
    lines = [header]
    for pair in PAIRS:
        lines.append(f"let v{pair}_peak = 0")
        lines.append(f"set v{pair}_worst = none")
    for path, drain, gate, source in devices:
        terminals = {"ds": (drain, source), "gs": (gate, source), "gd": (gate, drain)}
        for pair in PAIRS:
            lines.append(f"let v{pair} = {difference(*terminals[pair])}")
            lines.append(f'echo "{figure_name(path, pair)} = $&v{pair}"')
            lines.append(f"if v{pair} gt v{pair}_peak")
            lines.append(f"  let v{pair}_peak = v{pair}")
            lines.append(f"  set v{pair}_worst = {path}")
            lines.append("end")
    for pair in PAIRS:
        lines.append(f'echo "v{pair}_peak_v = $&v{pair}_peak"')
        lines.append(f'echo "v{pair} worst device: $v{pair}_worst"')
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--root", default=".", help="project root")
    parser.add_argument("--board", default="benches/board.inc")
    parser.add_argument("--cells", default="ip/*.spice", help="glob of the IP netlists")
    parser.add_argument("--copy", default="xdut4", help="top-level IP instance that takes 2.275 V")
    parser.add_argument("--cell", default="esd_tdc", help="subcircuit of the IP")
    parser.add_argument("--save", default="build/benches/vds_save.inc")
    parser.add_argument("--peak", default="build/benches/vds_peak.inc")
    args = parser.parse_args(argv)

    root = Path(args.root)
    files = [root / args.board] + sorted(root.glob(args.cells))
    texts = []
    for path in files:
        print(f"reading {path}")
        try:
            texts.append((str(path), path.read_text()))
        except OSError as error:
            raise SystemExit(f"vds_probes: {error}")
    try:
        devices = probe_devices(texts, args.copy, args.cell)
    except NetlistError as error:
        raise SystemExit(f"vds_probes: {error}")

    header = f"* Generated by benches/vds_probes.py from {args.board} and {args.cells}, do not edit"
    for path in (args.save, args.peak):
        (root / path).parent.mkdir(parents=True, exist_ok=True)
    (root / args.save).write_text(render_save(devices, header))
    (root / args.peak).write_text(render_peak(devices, header))
    print(f"wrote {args.save} and {args.peak} for {len(devices)} devices")


if __name__ == "__main__":
    sys.exit(main())
