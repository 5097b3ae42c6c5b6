#!/usr/bin/env python3
"""Slack, derate and routing figures of the sequencer's stock flow."""

import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = {"setup": "max", "hold": "min"}
SECTION = re.compile(r"^corner (\S+) (\S+)\s*$")
GROUP = re.compile(r"^(\S+)\s+(\S+)\s*$")
WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$")
DERATE = re.compile(r"^final sdc: (set_timing_derate\b.*)$")
ANTENNA = re.compile(r"\[INFO ANT-000([12])\] Found (\S+) (pin|net) violations\.")
ROUTE_DRC = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+)\.")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
NUMBER = re.compile(r"-?\d+(\.\d*)?([eE][-+]?\d+)?")
ROUNDING_NS = 1.5e-4

# Keys of one global derate: side, delay type, path and edge
SIDES = ("early", "late")
TYPES = ("cell_delay", "net_delay")
PATHS = ("clock", "data")
EDGES = ("rise", "fall")


class ReportError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what} is not a number: {text}") from None
    if not math.isfinite(value) or abs(value) >= 1e6:
        raise ReportError(f"{what} is not a finite figure: {text}")
    return value


def count(text, what):
    if not re.fullmatch(r"\d+", text):
        raise ReportError(f"{what} is not a count: {text}")
    return int(text)


def read_slack(text):
    """Return {(corner, check): worst slack over path groups} and {min|max: worst of all}."""
    groups = {}
    overall = {}
    section = None
    rows = None
    for line in text.splitlines():
        header = SECTION.match(line)
        if header:
            corner, check = header.groups()
            if corner not in CORNERS or check not in CHECKS:
                raise ReportError(f"unknown section: {line}")
            section = (corner, check)
            if section in groups:
                raise ReportError(f"corner {corner} {check} reported twice")
            groups[section] = []
            rows = False
            continue
        worst = WORST.match(line)
        if worst:
            side, value = worst.groups()
            if side in overall:
                raise ReportError(f"worst slack {side} reported twice")
            overall[side] = number(value, f"worst slack {side}")
            section = None
            continue
        if line.startswith("all corners"):
            section = None
            continue
        if section is None:
            continue

        # Read the path groups below the dashes
        if not line.strip():
            section = None
        elif line.startswith("---"):
            rows = True
        elif line.startswith("Group"):
            continue
        elif rows:
            row = GROUP.match(line)
            if not row:
                raise ReportError(f"corner {section[0]} {section[1]}: unreadable line: {line}")
            groups[section].append(number(row.group(2), f"{section[0]} {section[1]} slack of {row.group(1)}"))
        else:
            raise ReportError(f"corner {section[0]} {section[1]}: unreadable line: {line}")

    worst = {}
    for corner in CORNERS:
        for check in CHECKS:
            values = groups.get((corner, check))
            if values is None:
                raise ReportError(f"no {check} report for corner {corner}")
            if not values:
                raise ReportError(f"no path group in the {check} report for corner {corner}")
            worst[(corner, check)] = min(values)
    for side in CHECKS.values():
        if side not in overall:
            raise ReportError(f"worst slack {side} missing")
    return worst, overall


def check_overall(worst, overall):
    """The worst slack of all corners must be the worst of the corners' own."""
    for check, side in CHECKS.items():
        lowest = min(worst[(corner, check)] for corner in CORNERS)
        if abs(lowest - overall[side]) > ROUNDING_NS:
            raise ReportError(f"worst {check} slack of the corners is {lowest} ns, "
                              f"report_worst_slack -{side} says {overall[side]} ns")


def read_derate(text):
    """Return the smallest global derate on cell and net delays, in percent."""
    factors = {}
    for line in text.splitlines():
        match = DERATE.match(line)
        if not match:
            continue
        words = match.group(1).split()[1:]
        if any(word.startswith(("[", "{")) for word in words):
            continue
        flags = [word[1:] for word in words if word.startswith("-") and not NUMBER.fullmatch(word)]
        values = [word for word in words if not word.startswith("-") or NUMBER.fullmatch(word)]
        if len(values) != 1:
            raise ReportError(f"unreadable derate: {line}")
        value = number(values[0], "derate")
        unknown = [flag for flag in flags if flag not in SIDES + TYPES + PATHS + EDGES + ("cell_check",)]
        if unknown:
            raise ReportError(f"unknown derate option -{unknown[0]}: {line}")

        # Without a delay type the derate covers cells and nets, not checks
        sides = [s for s in SIDES if s in flags] or list(SIDES)
        types = [t for t in TYPES + ("cell_check",) if t in flags] or list(TYPES)
        paths = [p for p in PATHS if p in flags] or list(PATHS)
        edges = [e for e in EDGES if e in flags] or list(EDGES)
        for side in sides:
            for kind in types:
                for path in paths:
                    for edge in edges:
                        factors[(side, kind, path, edge)] = value

    margins = []
    for side in SIDES:
        for kind in TYPES:
            for path in PATHS:
                for edge in EDGES:
                    key = (side, kind, path, edge)
                    if key not in factors:
                        raise ReportError(f"no {side} derate on {kind} of {edge} {path} paths")
                    factor = factors[key]
                    margins.append((factor - 1 if side == "late" else 1 - factor) * 100)
    return min(margins)


def read_antennas(text):
    found = {}
    for match in ANTENNA.finditer(text):
        kind = match.group(3)
        if kind in found:
            raise ReportError(f"antenna {kind} violations reported twice")
        found[kind] = count(match.group(2), f"antenna {kind} violations")
    for kind in ("net", "pin"):
        if kind not in found:
            raise ReportError(f"antenna {kind} violations missing")
    if found["pin"] and not found["net"]:
        raise ReportError("antenna pin violations without a net")
    return found["net"]


def read_route(text):
    """Return the violations left after the last detailed-route pass."""
    matches = list(ROUTE_DRC.finditer(text))
    if not matches:
        raise ReportError("no detailed-route violation count")
    if ROUTE_DONE not in text[matches[-1].end():]:
        raise ReportError("detailed routing did not complete")
    return count(matches[-1].group(1), "detailed-route violations")


def figures(checks_text, route_text):
    worst, overall = read_slack(checks_text)
    check_overall(worst, overall)
    lines = []
    for corner in CORNERS:
        for check in CHECKS:
            lines.append(f"{check}_slack_{corner}_ns = {worst[(corner, check)]:.4f}")
    lines.append(f"derate_pct = {read_derate(checks_text):.3f}")
    violations = read_route(route_text) + read_antennas(checks_text)
    lines.append(f"route_violations = {violations}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("checks", help="log of flow/final_checks.tcl")
    parser.add_argument("route", help="the flow's detailed-route log (5_2_route.log)")
    args = parser.parse_args(argv)
    try:
        texts = []
        for path in (args.checks, args.route):
            print(f"flow_figures: reading {path}", file=sys.stderr)
            texts.append(Path(path).read_text(errors="replace"))
        lines = figures(*texts)
    except (ReportError, OSError) as problem:
        sys.exit(f"flow_figures: {problem}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
