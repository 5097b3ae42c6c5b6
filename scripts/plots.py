#!/usr/bin/env python3
"""Datasheet plots."""

import argparse
import csv
import importlib.util
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$")
MAIN = "signoff/esd_tdc.toml"
SHAPE = "corners/shape.toml"
PLOTS = "corners/plots.toml"

# Runs behind the plots: folder, configuration, bench, corner, further options
RUNS = [
    ("trip_tt", MAIN, "trip", "tt", []),
    ("trip_temp", MAIN, "trip", "tt", ["--at", "temp=-20,85"]),
    ("trip_vdd", MAIN, "trip", "tt", ["--at", "vdd=3.0,3.6"]),
    ("shape_f125", SHAPE, "trip_f125", "tt", []),
    ("shape_f500", SHAPE, "trip_f500", "tt", []),
    ("shape_d8", SHAPE, "trip_d8", "tt", []),
    ("shape_d50", SHAPE, "trip_d50", "tt", []),
    ("quiescent_tt", MAIN, "quiescent", "tt", ["--at", "temp=-20,27,85"]),
    ("quiescent_ff", MAIN, "quiescent", "ff_hot", []),
    ("powerup_wave", PLOTS, "powerup_wave", "tt", []),
]


# Model parameters at tt, written by the model bench that make transfer runs
MODEL_PARAMS = Path("transfer") / "model_tt" / "spec" / "model" / "tt" / "model_params.txt"
TRANSFER_CORNERS = ["tt", "ss_cold", "ff_hot"]

# Burst shapes of the model's curve: (x on the plot, frequency in GHz, damping per ns)
MODEL_SHAPES = {
    "frequency": [(f, f / 1000, 0.05) for f in (125, 150, 177, 210, 250, 300, 354, 420, 500)],
    "decay": [(d, 0.25, 1 / d) for d in (8, 10, 12, 16, 20, 25, 30, 40, 50)],
}


def model_bench():
    """The model bench's own readers of trial lines (benches/model.py)."""
    path = Path(__file__).resolve().parents[1] / "benches" / "model.py"
    spec = importlib.util.spec_from_file_location("model_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_model_shapes(build):
    """Bisect the model's trip points at every burst shape of MODEL_SHAPES with the tt parameters.

    Writes build/datasheet/model_shape.csv with the trip point of each channel, mean of both
    polarities, as the transistor decks report it.
    """
    bench = model_bench()
    params = Path(build) / MODEL_PARAMS
    if not params.is_file():
        raise OSError(f"{params} is missing: run make transfer first")
    folder = Path(build) / "datasheet" / "model_shape"
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "model_trip.vvp"
    root = Path(__file__).resolve().parents[1]
    subprocess.run(["iverilog", "-g2012", "-s", "model_trip", "-o", str(binary),
                    str(root / "benches/model_trip.sv"), str(root / "rtl/esd_tdc_model.sv")], check=True)

    def one(job):
        key, x, frequency, damping = job
        log = folder / f"{key}_{x}.log"
        with open(log, "w") as handle:
            subprocess.run(["vvp", "-n", str(binary), f"+model_params={params}", "+vdd=3.3",
                            f"+steps={bench.MODEL_STEPS}", f"+frequency={frequency}", f"+damping={damping}"],
                           stdout=handle, stderr=subprocess.STDOUT, check=True)
        text = log.read_text()
        try:
            bench.check_log(text, log.name)
            trips = bench.trip_points(bench.read_trials(text, log.name), "model", log.name)
        except bench.BenchError as error:
            raise ValueError(str(error)) from None
        return [key, x] + [f"{(trips[('pos', k)] + trips[('neg', k)]) / 2:.5f}" for k in range(1, 5)]

    jobs = [(key, x, f, d) for key, shapes in MODEL_SHAPES.items() for x, f, d in shapes]
    with ThreadPoolExecutor(max_workers=2) as pool:
        rows = list(pool.map(one, jobs))
    with open(folder.parent / "model_shape.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["shape", "x", "ch1_v", "ch2_v", "ch3_v", "ch4_v"])
        writer.writerows(rows)
    print(f"plots: wrote {folder.parent / 'model_shape.csv'}", flush=True)


def read_model_shape(path):
    """Return {shape: [[(x, trip)] for each channel]} from the model shape table."""
    curves = {}
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != ["shape", "x", "ch1_v", "ch2_v", "ch3_v", "ch4_v"]:
        raise ValueError(f"{path}: not a model shape table")
    for number, row in enumerate(rows[1:], 2):
        if len(row) != 6 or row[0] not in MODEL_SHAPES:
            raise ValueError(f"{path}: line {number} is unreadable: {row}")
        try:
            x, trips = float(row[1]), [float(value) for value in row[2:]]
        except ValueError:
            raise ValueError(f"{path}: line {number} has no number: {row}") from None
        channels = curves.setdefault(row[0], [[] for _ in range(4)])
        for k in range(4):
            channels[k].append((x, trips[k]))
    for shape in MODEL_SHAPES:
        if len(curves.get(shape, [[]])[0]) != len(MODEL_SHAPES[shape]):
            raise ValueError(f"{path}: {shape} does not have {len(MODEL_SHAPES[shape])} points")
    return {shape: [sorted(points) for points in channels] for shape, channels in curves.items()}


def read_transfer(path):
    """Return {polarity: [(peak at the pins, count of set bits)]} from a transfer table."""
    curves = {"pos": [], "neg": []}
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path}: no points")
    for number, row in enumerate(rows, 2):
        try:
            bits = [int(row[f"ch{k}"]) for k in range(1, 5)]
            peak = float(row["peak_v"])
            polarity = row["polarity"]
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"{path}: line {number} is unreadable") from None
        if polarity not in curves or any(bit not in (0, 1) for bit in bits):
            raise ValueError(f"{path}: line {number} is unreadable")
        curves[polarity].append((peak, sum(bits)))
    return {polarity: sorted(points) for polarity, points in curves.items()}


def transfer(build, axes):
    """The model's code against the peak rise at the pins at three corners."""
    for n, corner in enumerate(TRANSFER_CORNERS):
        curves = read_transfer(Path(build) / "transfer" / f"transfer_{corner}.csv")
        for polarity, style in (("pos", "-"), ("neg", "--")):
            points = curves[polarity]
            axes.step([x for x, _ in points], [y for _, y in points], style, where="post", color=f"C{n}",
                      label=f"{corner}, {'rises' if polarity == 'pos' else 'dips'} first")
    axes.set_xlabel("Peak rise of VDD at the pins (V)")
    axes.set_ylabel("Channels set")
    axes.set_yticks(range(5))
    axes.grid(True, alpha=0.3)


def run_log(build, folder, bench, where):
    return Path(build) / "datasheet" / folder / "spec" / bench / where / "run.log"


def read_figures(path, names):
    """Return {name: [values]} for each of names printed as 'name = value' in a run log."""
    figures = {name: [] for name in names}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in figures:
            try:
                figures[match.group(1)].append(float(match.group(2)))
            except ValueError:
                raise ValueError(f"{path}: {match.group(1)} has no number: {match.group(2)!r}") from None
    missing = [name for name, values in figures.items() if not values]
    if missing:
        raise ValueError(f"{path}: figures missing: {', '.join(missing)}")
    return figures


def trip_points(path):
    """Return [(positive-first, negative-first)] of the four channels from a trip log."""
    figures = read_figures(path, [f"ch{k}_v" for k in range(1, 5)])
    points = []
    for k in range(1, 5):
        values = figures[f"ch{k}_v"]
        if len(values) != 2:
            raise ValueError(f"{path}: ch{k}_v printed {len(values)} times, not once for each polarity")
        points.append((values[0], values[1]))
    return points


def read_waveform(path):
    """Return {name: [values]} from a wrdata file written with a single scale and a header."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: no waveform")
    names = [name.lower() for name in lines[0]]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(names):
            raise ValueError(f"{path}: line {number} has {len(fields)} fields, not {len(names)}")
        for name, field in zip(names, fields):
            columns[name].append(float(field))
    return columns


def run_all(build, jobs):
    """Run every simulation behind the plots, jobs at a time."""
    def one(run):
        folder, config, bench, corner, options = run
        out = Path(build) / "datasheet" / folder
        command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0",
                   "--out", str(out), *options]
        print(f"plots: running {' '.join(command)}", flush=True)
        result = subprocess.run(command, capture_output=True, text=True)
        (out / "sim.log").parent.mkdir(parents=True, exist_ok=True)
        (out / "sim.log").write_text(result.stdout + result.stderr)
        print(f"plots: {folder} finished with exit {result.returncode}", flush=True)

    # Leave the judging of each run to its figures
    # signoff sim also exits 1 when a row is missed (the 0.2 uA quiescent row at ff_hot), and draw
    # fails on any figure that a run did not print.
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(one, RUNS))
    run_model_shapes(build)
    return 0


def trip_environment(build, axes_temp, axes_vdd):
    """Trip point against temperature and supply at tt."""
    temps = [(-20, run_log(build, "trip_temp", "trip", "tt_temp_-20.0")),
             (27, run_log(build, "trip_tt", "trip", "tt")),
             (85, run_log(build, "trip_temp", "trip", "tt_temp_85.0"))]
    supplies = [(3.0, run_log(build, "trip_vdd", "trip", "tt_vdd_3.0")),
                (3.3, run_log(build, "trip_tt", "trip", "tt")),
                (3.6, run_log(build, "trip_vdd", "trip", "tt_vdd_3.6"))]
    for axes, series, label in ((axes_temp, temps, "Temperature (C)"), (axes_vdd, supplies, "VDD (V)")):
        points = [(x, trip_points(path)) for x, path in series]
        for k in range(4):
            xs = [x for x, _ in points]
            axes.plot(xs, [trips[k][0] for _, trips in points], "o-", color=f"C{k}",
                      label=f"channel {k + 1}")
            axes.plot(xs, [trips[k][1] for _, trips in points], "s--", color=f"C{k}")
        axes.set_xlabel(label)
        axes.set_ylabel("Trip point (V)")
        axes.grid(True, alpha=0.3)


def trip_shape(build, axes_frequency, axes_decay, model=None):
    """Trip point against burst frequency and decay at tt, with the model's curve if given."""
    frequencies = [(125, run_log(build, "shape_f125", "trip_f125", "tt")),
                   (250, run_log(build, "trip_tt", "trip", "tt")),
                   (500, run_log(build, "shape_f500", "trip_f500", "tt"))]
    decays = [(8, run_log(build, "shape_d8", "trip_d8", "tt")),
              (20, run_log(build, "trip_tt", "trip", "tt")),
              (50, run_log(build, "shape_d50", "trip_d50", "tt"))]
    for axes, series, label, key in ((axes_frequency, frequencies, "Burst frequency (MHz)", "frequency"),
                                     (axes_decay, decays, "Burst decay (ns)", "decay")):
        points = [(x, trip_points(path)) for x, path in series]
        xs = [x for x, _ in points]
        for k in range(4):
            mean = [(trips[k][0] + trips[k][1]) / 2 for _, trips in points]
            axes.plot(xs, mean, "o", color=f"C{k}", label=f"channel {k + 1}, transistors")
            if model:
                curve = model[key][k]
                axes.plot([x for x, _ in curve], [y for _, y in curve], "-", color=f"C{k}")
        axes.set_xscale("log")
        axes.set_xticks(xs, [str(x) for x in xs])
        axes.minorticks_off()
        axes.set_xlabel(label)
        axes.set_ylabel("Trip point (V)")
        axes.grid(True, alpha=0.3)


def powerup(build, axes):
    """Power-up waveform with the code outputs."""
    path = run_log(build, "powerup_wave", "powerup_wave", "tt").with_name("powerup_wave.txt")
    wave = read_waveform(path)
    time = [t * 1e6 for t in wave["time"]]
    axes.plot(time, wave["v(vdd)"], label="VDD")
    axes.plot(time, wave["v(xdut.vddf)"], label="vddf")
    axes.plot(time, wave["v(xdut.por)"], label="por")
    for k in range(1, 5):
        axes.plot(time, wave[f"v(code{k})"], label=f"CODE{k}", linewidth=0.8)
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("Voltage (V)")
    axes.grid(True, alpha=0.3)


def quiescent(build, axes):
    """Quiescent current against temperature at tt, with ff_hot beside it."""
    temps = [-20, 27, 85]
    wheres = ["tt_temp_-20.0", "tt_temp_27.0", "tt_temp_85.0"]
    for state, marker in (("clear", "o-"), ("set", "s--")):
        values = [sum(read_figures(run_log(build, "quiescent_tt", "quiescent", where),
                                   [f"iq_vdd_{state}_ua", f"iq_vddl_{state}_ua"]).values(), [])
                  for where in wheres]
        axes.plot(temps, [sum(v) for v in values], marker, label=f"tt, every latch {state}")
        hot = read_figures(run_log(build, "quiescent_ff", "quiescent", "ff_hot"),
                           [f"iq_vdd_{state}_ua", f"iq_vddl_{state}_ua"])
        axes.plot([85], [sum(sum(hot.values(), []))], marker[0], color="black",
                  label=f"ff_hot, 3.6 V, every latch {state}" if state == "clear" else None)
    axes.set_yscale("log")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Quiescent current (uA)")
    axes.grid(True, alpha=0.3, which="both")


def draw(build, out):
    """Draw every plot into out as small PNG files."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out = Path(out)
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    trip_environment(build, left, right)
    figure.legend(*left.get_legend_handles_labels(), loc="upper center", ncol=4, fontsize=7,
                  bbox_to_anchor=(0.5, 0.93))
    figure.suptitle("Trip point at tt (schematic, channel 1 extracted); solid rises first, dashed dips first",
                    fontsize=8)
    figure.tight_layout(rect=(0, 0, 1, 0.86))
    figure.savefig(out / "trip_temperature_supply.png", dpi=90)
    print(f"plots: wrote {out / 'trip_temperature_supply.png'}")

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    trip_shape(build, left, right, read_model_shape(Path(build) / "datasheet" / "model_shape.csv"))
    figure.legend(*left.get_legend_handles_labels(), loc="upper center", ncol=4, fontsize=7,
                  bbox_to_anchor=(0.5, 0.93))
    figure.suptitle("Trip point against burst shape at tt, mean of both polarities: "
                    "dots transistors (schematic, channel 1 extracted), lines the model", fontsize=8)
    figure.tight_layout(rect=(0, 0, 1, 0.86))
    figure.savefig(out / "trip_shape.png", dpi=90)
    print(f"plots: wrote {out / 'trip_shape.png'}")

    figure, axes = plt.subplots(figsize=(6, 3.2))
    transfer(build, axes)
    axes.legend(fontsize=7)
    axes.set_title("Model code against the burst at 3.3 V (ss_cold 3.0 V, ff_hot 3.6 V)", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "transfer.png", dpi=90)
    print(f"plots: wrote {out / 'transfer.png'}")

    figure, axes = plt.subplots(figsize=(6, 3.2))
    powerup(build, axes)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out / "powerup.png", dpi=90)
    print(f"plots: wrote {out / 'powerup.png'}")

    figure, axes = plt.subplots(figsize=(6, 3.2))
    quiescent(build, axes)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "quiescent.png", dpi=90)
    print(f"plots: wrote {out / 'quiescent.png'}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("action", choices=["run", "model", "draw"])
    parser.add_argument("--build", default="build")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    try:
        if arguments.action == "run":
            return run_all(arguments.build, arguments.jobs)
        if arguments.action == "model":
            return run_model_shapes(arguments.build) or 0
        draw(arguments.build, arguments.out)
    except (OSError, ValueError, KeyError, subprocess.CalledProcessError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
