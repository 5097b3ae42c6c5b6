#!/usr/bin/env python3
"""Ladder reads as a table."""

import argparse
import re
import sys
from pathlib import Path

READS = 20
LINE = re.compile(r"^ladder_read (\d+) (vdd|vss) (pos|neg) (\S+) (\d+) (\d+)$")


def parse(text):
    """Return the reads of a ladder log as a list of dicts, in read order."""
    reads = {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line.startswith("ladder_read"):
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError(f"line {number}: unreadable ladder read: {line!r}")
        index = int(match.group(1))
        if index in reads:
            raise ValueError(f"line {number}: read {index} appears twice")
        reads[index] = {
            "read": index,
            "rail": match.group(2),
            "polarity": match.group(3),
            "amplitude_v": float(match.group(4)),
            "expected": int(match.group(5)),
            "code": int(match.group(6)),
        }
    missing = sorted(set(range(READS)) - set(reads))
    if missing:
        raise ValueError(f"reads missing from the log: {missing}")
    extra = sorted(set(reads) - set(range(READS)))
    if extra:
        raise ValueError(f"unexpected read numbers: {extra}")
    return [reads[index] for index in range(READS)]


def table(reads):
    """Format the reads as a Markdown table with a closing count."""
    lines = ["| Read | Rail | Polarity | Amplitude at the pins (V) | Expected code | Read code |",
             "| --- | --- | --- | --- | --- | --- |"]
    for read in reads:
        lines.append(f"| {read['read'] + 1} | {read['rail'].upper()} | {read['polarity']} "
                     f"| {read['amplitude_v']:.3f} | {read['expected']:04b} | {read['code']:04b} |")
    matching = sum(read["code"] == read["expected"] for read in reads)
    lines.append("")
    lines.append(f"{matching} of {len(reads)} reads match")
    return "\n".join(lines), matching


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("log", type=Path)
    arguments = parser.parse_args()

    # Read the run's log
    try:
        reads = parse(arguments.log.read_text())
    except (OSError, ValueError) as error:
        print(f"ladder_table: {error}", file=sys.stderr)
        return 1

    # Print the table and fail on any wrong read
    text, matching = table(reads)
    print(text)
    return 0 if matching == len(reads) else 1


if __name__ == "__main__":
    sys.exit(main())
