#!/usr/bin/env python3
"""Model transfer of code against burst amplitude, with a transistor check at tt."""

import argparse
import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/esd_tdc.toml"
CHECK_CONFIG = "corners/transfer.toml"
CHANNELS = 4
POLARITIES = {"pos": 1, "neg": -1}
CHECK_POINTS = 4
SWEEP = [round(0.5 + 0.01 * n, 2) for n in range(201)]
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
POINT = re.compile(r"^point (-?1) (\S+) (\S+) ([01]{4})$")

# A bit may differ from the transistors only within the model_agreement limit of a trip point.
NEAR_TRIP = 0.10


class TransferError(Exception):
    pass


def read_figures(text, source):
    """Return {name: value} of 'name = number' lines; a name printed twice must agree."""
    if re.search(r"^\s*(model: )?error", text, re.M | re.I):
        raise TransferError(f"{source}: the run reported an error")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise TransferError(f"{source}: {match.group(1)} is not a number: {match.group(2)}") from None
        if match.group(1) in figures and figures[match.group(1)] != value:
            raise TransferError(f"{source}: {match.group(1)} printed twice with different values")
        figures[match.group(1)] = value
    return figures


def read_points(text, source):
    """Return [(polarity, target, peak, [bit of channel 1..4])] from the transfer testbench."""
    points = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("error"):
            raise TransferError(f"{source}:{number}: {line}")
        if not line.startswith("point"):
            continue
        match = POINT.match(line.strip())
        if not match:
            raise TransferError(f"{source}:{number}: unreadable point: {line.strip()}")
        try:
            target, peak = float(match.group(2)), float(match.group(3))
        except ValueError:
            raise TransferError(f"{source}:{number}: not a number in {line.strip()}") from None
        # The testbench prints the code with channel 4 first.
        bits = [int(bit) for bit in reversed(match.group(4))]
        points.append((int(match.group(1)), target, peak, bits))
    return points


def check_points(figures, source):
    """Return {(tag, copy): (pin amplitude, [bit of channel 1..4])} of the transistor check deck."""
    points = {}
    for tag in POLARITIES:
        for copy in range(1, CHECK_POINTS + 1):
            amplitude = figures.get(f"amplitude_{tag}_{copy}_v")
            code = figures.get(f"code_{tag}_{copy}")
            if amplitude is None or code is None:
                raise TransferError(f"{source}: no amplitude or code of copy {copy}, {tag} burst")
            if code != int(code) or not 0 <= code < 2 ** CHANNELS:
                raise TransferError(f"{source}: code_{tag}_{copy} = {code} is not a 4-bit code")
            points[(tag, copy)] = (amplitude, [(int(code) >> k) & 1 for k in range(CHANNELS)])
    return points


def compare(transistor, model, trips):
    """Return rows (tag, amplitude, transistor bits, model bits, verdict) and the number of misses.

    trips holds the model bench's transistor trip points {(tag, channel): volts}.
    """
    rows = []
    misses = 0
    for key in sorted(transistor, key=lambda key: (key[0] != "pos", key[1])):
        amplitude, measured = transistor[key]
        if key not in model:
            raise TransferError(f"no model code for copy {key[1]}, {key[0]} burst")
        predicted = model[key]
        verdict = "same"
        for channel in range(CHANNELS):
            if measured[channel] == predicted[channel]:
                continue
            trip = trips[(key[0], channel + 1)]
            if abs(amplitude / trip - 1) <= NEAR_TRIP:
                verdict = "differs near a trip point"
            else:
                verdict = "DIFFERS"
                misses += 1
                break
        rows.append((key[0], amplitude, measured, predicted, verdict))
    return rows, misses


def code_text(bits):
    return "".join(str(bit) for bit in reversed(bits))


def run(command, log):
    print(f"transfer: {' '.join(command)}", flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise TransferError(f"{command[0]} exited with {result.returncode}, see {log}")


def corner_supply(corner):
    limits = tomllib.loads((ROOT / "signoff/esd_tdc.limits.toml").read_text())
    for entry in limits["corner"]:
        if entry["name"] == corner:
            return entry["vdd"]
    raise TransferError(f"no corner {corner} in signoff/esd_tdc.limits.toml")


def run_model(params, vdd, points, folder, name):
    """Run the transfer testbench on (polarity, amplitude) points and return its points."""
    listing = folder / f"{name}_points.txt"
    listing.write_text("".join(f"{polarity} {amplitude:.6f}\n" for polarity, amplitude in points))
    binary = folder / "model_transfer.vvp"
    if not binary.exists():
        run(["iverilog", "-g2012", "-s", "model_transfer", "-o", str(binary),
             "scripts/model_transfer.sv", "benches/model_trip.sv", "rtl/esd_tdc_model.sv"],
            folder / "iverilog.log")
    log = folder / f"{name}.log"
    run(["vvp", "-n", str(binary), f"+model_params={params}", f"+vdd={vdd}", f"+points={listing}"], log)
    result = read_points(log.read_text(), log.name)
    if len(result) != len(points):
        raise TransferError(f"{log.name}: {len(result)} points, expected {len(points)}")
    return result


def sweep(corner, folder):
    out = folder / f"model_{corner}"
    run(["signoff", "sim", CONFIG, "model", "--corner", corner, "-j", "1", "--out", str(out)],
        folder / f"model_{corner}.log")
    run_folder = out / "spec/model" / corner
    params = run_folder / "model_params.txt"
    if not params.is_file():
        raise TransferError(f"{params} is missing")
    figures = read_figures((run_folder / "command.log").read_text(), f"model bench at {corner}")
    points = [(sign, amplitude) for sign in POLARITIES.values() for amplitude in SWEEP]
    result = run_model(params, corner_supply(corner), points, folder, f"sweep_{corner}")
    with open(folder / f"transfer_{corner}.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["polarity", "amplitude_v", "peak_v", "code", "ch1", "ch2", "ch3", "ch4"])
        for sign, target, peak, bits in result:
            tag = "pos" if sign > 0 else "neg"
            writer.writerow([tag, f"{target:.3f}", f"{peak:.5f}", code_text(bits)] + bits)
    print(f"transfer: wrote {folder / f'transfer_{corner}.csv'} "
          f"(model bench trip_error_pct {figures.get('trip_error_pct')})", flush=True)
    return params, figures


def check(params, figures, folder):
    out = folder / "check"
    run(["signoff", "sim", CHECK_CONFIG, "transfer_check", "--corner", "tt", "-j", "1", "--out", str(out)],
        folder / "check.log")
    log = out / "spec/transfer_check/tt/run.log"
    if not log.is_file():
        raise TransferError(f"{log} is missing")
    transistor = check_points(read_figures(log.read_text(), "transfer_check"), "transfer_check")
    keys = sorted(transistor)
    points = [(POLARITIES[tag], transistor[(tag, copy)][0]) for tag, copy in keys]
    result = run_model(params, corner_supply("tt"), points, folder, "check_model")
    model = {key: bits for key, (_, _, _, bits) in zip(keys, result)}
    trips = {}
    for tag in POLARITIES:
        for channel in range(1, CHANNELS + 1):
            name = f"trip_transistor_{tag}_ch{channel}_v"
            if name not in figures:
                raise TransferError(f"the model bench at tt printed no {name}")
            trips[(tag, channel)] = figures[name]
    rows, misses = compare(transistor, model, trips)
    lines = ["| Burst | Amplitude (V) | Transistors | Model | Verdict |", "| --- | --- | --- | --- | --- |"]
    for tag, amplitude, measured, predicted, verdict in rows:
        lines.append(f"| {tag} | {amplitude:.4f} | {code_text(measured)} | {code_text(predicted)} | {verdict} |")
    table = "\n".join(lines)
    (folder / "check_tt.md").write_text(table + "\n")
    print(table)
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ff_hot"])
    parser.add_argument("--out", default="build/transfer")
    args = parser.parse_args(argv)
    folder = ROOT / args.out
    folder.mkdir(parents=True, exist_ok=True)
    try:
        results = {corner: sweep(corner, folder) for corner in args.corners}
        if "tt" not in results:
            raise TransferError("the transistor check needs the tt corner")
        misses = check(*results["tt"], folder)
    except (TransferError, OSError, KeyError) as problem:
        sys.exit(f"transfer: {problem}")
    if misses:
        sys.exit(f"transfer: {misses} checked points differ away from a trip point")
    print("transfer: every checked point agrees, or differs only near a trip point")


if __name__ == "__main__":
    main()
