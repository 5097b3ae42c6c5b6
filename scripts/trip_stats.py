#!/usr/bin/env python3
"""Trip point statistics over mismatch samples."""

import argparse
import math
import re
import sys
from pathlib import Path

CHANNELS = 4
POLARITIES = ("positive-first", "negative-first")
FIGURE = re.compile(r"^ch([1-4])_v = (\S+)\s*$")
SAMPLE = re.compile(r"_sample_(\d+)$")


class LogError(Exception):
    pass


def read_log(text, source="run.log"):
    """Return [[ch1..ch4 of the positive-first burst], [the same, negative-first]]."""
    if re.search(r"^error:", text, re.M):
        raise LogError(f"{source}: the bench reported an error")
    values = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        channel = int(match.group(1))
        if channel != len(values) % CHANNELS + 1:
            raise LogError(f"{source}: ch{channel}_v out of order")
        try:
            value = float(match.group(2))
        except ValueError:
            raise LogError(f"{source}: ch{channel}_v is not a number: {match.group(2)}") from None
        if not math.isfinite(value) or value <= 0:
            raise LogError(f"{source}: ch{channel}_v is not a trip point: {value}")
        values.append(value)
    if len(values) != CHANNELS * len(POLARITIES):
        raise LogError(f"{source}: {len(values)} trip points, expected {CHANNELS * len(POLARITIES)}")
    return [values[:CHANNELS], values[CHANNELS:]]


def summarize(samples):
    """Return {(channel, polarity): (count, mean, sigma, lowest, highest)}."""
    if len(samples) < 2:
        raise LogError(f"{len(samples)} samples, at least 2 are needed for a sigma")
    table = {}
    for side, polarity in enumerate(POLARITIES):
        for channel in range(CHANNELS):
            values = [sample[side][channel] for sample in samples]
            count = len(values)
            mean = sum(values) / count
            sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (count - 1))
            table[(channel + 1, polarity)] = (count, mean, sigma, min(values), max(values))
    return table


def collect(folder):
    """Read every sample folder under the trip bench's runs."""
    runs = sorted((p for p in Path(folder).iterdir() if SAMPLE.search(p.name)),
                  key=lambda p: int(SAMPLE.search(p.name).group(1)))
    if not runs:
        raise LogError(f"{folder}: no sample runs")
    samples = []
    for run in runs:
        log = run / "run.log"
        if not log.is_file():
            raise LogError(f"{log}: missing")
        samples.append(read_log(log.read_text(errors="replace"), str(log)))
        print(f"trip_stats: read {log}", file=sys.stderr)
    return samples


def render(table):
    lines = ["| Channel | Burst | Samples | Mean (V) | Sigma (mV) | Lowest (V) | Highest (V) |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for channel in range(1, CHANNELS + 1):
        for polarity in POLARITIES:
            count, mean, sigma, lowest, highest = table[(channel, polarity)]
            lines.append(f"| {channel} | {polarity} | {count} | {mean:.4f} | {sigma * 1e3:.2f} "
                         f"| {lowest:.4f} | {highest:.4f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the trip bench's run folders, such as build/mismatch/spec/trip")
    args = parser.parse_args(argv)
    try:
        table = summarize(collect(args.folder))
    except (LogError, OSError) as problem:
        sys.exit(f"trip_stats: {problem}")
    print(render(table))


if __name__ == "__main__":
    main()
