#!/usr/bin/env python3
"""Datasheet curves in doc/ from `signoff sim` runs of the psr, loop, loadstep and startup benches."""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import MultipleLocator
import numpy

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CONFIG = "signoff/letsplit.toml"
LIMITS = "signoff/letsplit.limits.toml"
OUT = "build/plots"
SIZE = (6.4, 3.6)
DPI = 100
PSR_BAND_HZ = (1e4, 1e7)

# written by the model bench in each run folder, one per corner and load
MODEL_FILE = "model_psr.dat"
MODEL_COLUMNS = ["frequency", "model_psr_db", "transistor_psr_db"]


def relative(path):
    return os.path.relpath(path, ROOT)


def load_settings():
    with open(os.path.join(ROOT, CONFIG), "rb") as stream:
        config = tomllib.load(stream)
    with open(os.path.join(ROOT, LIMITS), "rb") as stream:
        limits = tomllib.load(stream)
    corners = limits.get("corner", [])
    if not corners:
        raise SystemExit(f"{LIMITS}: no corners")
    return corners, limits.get("spec", []), [bench["name"] for bench in config.get("bench", [])]


def bench_loads(bench, rows):
    loads = set()
    for row in rows:
        at = row.get("at", {})
        if row["figure"].startswith(bench + ".") and set(at) == {"iload"}:
            values = at["iload"]
            loads.update(float(value) for value in (values if isinstance(values, list) else [values]))
    return sorted(loads) or [None]


def psr_limit(rows):
    for row in rows:
        if row["figure"] == "psr.psr_db" and "max" in row and not row.get("stretch"):
            return row["max"]
    raise SystemExit(f"{LIMITS}: no limit on psr.psr_db")


def typical(corners):
    found = [corner for corner in corners if corner["process"] == "tt"]
    if not found:
        raise SystemExit(f"{LIMITS}: no tt corner")
    return found[0]


def extremes(corners):
    slow = [corner for corner in corners if corner["process"] == "ss"]
    fast = [corner for corner in corners if corner["process"] == "ff"]
    if not slow or not fast:
        raise SystemExit(f"{LIMITS}: a slow and a fast corner are needed for the start-up curves")
    return [min(slow, key=lambda corner: (corner["vdd"], corner["temp"])),
            max(fast, key=lambda corner: (corner["vdd"], corner["temp"]))]


def corner_label(corner):
    return f"{corner['name']}, {corner['vdd']:g} V, {corner['temp']:g} °C"


def load_label(load):
    return f"{load * 1e3:g} mA"


def number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def simulate(bench, corners, loads, jobs):
    names = [corner["name"] for corner in corners]
    out = os.path.join(OUT, bench)
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(names), "--samples", "0",
               "-j", str(jobs), "--out", out]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    os.makedirs(os.path.join(ROOT, OUT), exist_ok=True)
    with open(os.path.join(ROOT, OUT, bench + ".log"), "w") as log:
        log.write(result.stdout + result.stderr)

    # signoff exits non-zero when a row is missed, so only its printed folder and runs are judged here
    found = re.search(r"runs in (\S+)", result.stdout)
    if not found:
        raise SystemExit(f"{bench}: signoff printed no run folder (exit {result.returncode}), "
                         f"see {OUT}/{bench}.log\n" + (result.stdout + result.stderr)[-2000:])
    spec = os.path.join(ROOT, found[1])

    runs = {}
    for line in result.stdout.splitlines():
        match = re.match(rf"{re.escape(bench)} (\S+)((?: [\w.]+=\S+)*): (.*)$", line)
        if not match:
            continue
        point = [pair.split("=", 1) for pair in match[2].split()]
        figures = {}
        for pair in match[3].split(", "):
            name, _, value = pair.partition("=")
            if number(value) is not None:
                figures[name] = number(value)
        folder = "_".join([match[1]] + [f"{key}_{value}" for key, value in point])
        iload = dict(point).get("iload")
        key = (match[1], None if iload is None else float(iload))
        if len(point) == (0 if iload is None else 1):
            runs[key] = {"folder": os.path.join(spec, bench, folder), "figures": figures}

    picked = {}
    for name in names:
        for load in loads:
            run = runs.get((name, load))
            if run is None:
                where = name if load is None else f"{name} iload={load:g}"
                raise SystemExit(f"{bench}: no run at {where}, see {OUT}/{bench}.log")
            if not os.path.isdir(run["folder"]):
                raise SystemExit(f"{bench}: run folder {relative(run['folder'])} is missing")
            picked[(name, load)] = run
    return picked


def read_table(path, columns, minimum_rows=10):
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise SystemExit(f"{relative(path)}: {error.strerror}")
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != columns:
        header = " ".join(lines[0]) if lines else "nothing"
        raise SystemExit(f"{relative(path)}: header reads {header!r}, {' '.join(columns)!r} expected")
    rows = []
    for line_number, words in enumerate(lines[1:], 2):
        values = [number(word) for word in words]
        if len(values) != len(columns) or None in values:
            raise SystemExit(f"{relative(path)}:{line_number}: not {len(columns)} finite numbers")
        rows.append(values)
    if len(rows) < minimum_rows:
        raise SystemExit(f"{relative(path)}: {len(rows)} rows, too few for a curve")
    return {name: numpy.array(column) for name, column in zip(columns, zip(*rows))}


def figure_of(run, name, bench):
    if name not in run["figures"]:
        raise SystemExit(f"{bench}: {relative(run['folder'])} printed no {name}")
    return run["figures"][name]


def save(figure, name):
    path = os.path.join(ROOT, "doc", name)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"doc/{name}: {os.path.getsize(path) / 1024:.0f} kB")


def plot_psr(corners, loads, limit, runs, model_runs):
    figure, axes = plt.subplots(1, len(loads), figsize=SIZE, sharey=True)
    colors = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for axis, load in zip(axes, loads):
        for index, corner in enumerate(corners):
            color = colors[index % len(colors)]
            run = runs[(corner["name"], load)]
            table = read_table(os.path.join(run["folder"], "psr.dat"), ["frequency", "psr"])
            axis.semilogx(table["frequency"], table["psr"], color=color, linewidth=1, label=corner_label(corner))
            if model_runs:
                model = model_runs[(corner["name"], load)]
                points = read_table(os.path.join(model["folder"], MODEL_FILE), MODEL_COLUMNS, minimum_rows=1)
                axis.semilogx(points["frequency"], points["model_psr_db"], linestyle="none", marker="o",
                              markersize=3, markerfacecolor="none", color=color)
        axis.hlines(limit, *PSR_BAND_HZ, color="red", linestyle="--", linewidth=1, label=f"limit {limit:g} dB")
        axis.set_xlim(1e3, 1e8)
        axis.set_title(load_label(load), fontsize=9)
        axis.set_xlabel("frequency (Hz)")
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("supply rejection (dB)")
    if model_runs:
        axes[-1].plot([], [], linestyle="none", marker="o", markerfacecolor="none", color="grey", label="model")
    axes[-1].legend(fontsize=6, loc="lower right")
    figure.tight_layout()
    save(figure, "psr.png")


def plot_loop(corner, loads, runs):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for load in loads:
        run = runs[(corner["name"], load)]
        table = read_table(os.path.join(run["folder"], "loop.dat"), ["frequency", "tmag", "tph"])
        crossover = figure_of(run, "crossover_hz", "loop")
        margin = figure_of(run, "pm_deg", "loop")

        # whole turns are taken off the phase so that it reads -180 plus the printed margin at the crossover
        at_crossover = numpy.interp(math.log10(crossover), numpy.log10(table["frequency"]), table["tph"])
        turns = 360 * math.ceil(at_crossover / 360)
        label = f"{load_label(load)}: crossover {crossover / 1e6:.3g} MHz, phase margin {margin:.1f}°"
        line, = magnitude.semilogx(table["frequency"], table["tmag"], linewidth=1, label=label)
        color = line.get_color()
        phase.semilogx(table["frequency"], table["tph"] - turns, linewidth=1, color=color)
        magnitude.plot([crossover], [0], marker="o", markersize=4, color=color)
        phase.plot([crossover], [margin - 180], marker="o", markersize=4, color=color)
        phase.vlines(crossover, -180, margin - 180, color=color, linewidth=1.5)
    magnitude.axhline(0, color="grey", linewidth=0.8)
    phase.axhline(-180, color="grey", linewidth=0.8)
    phase.yaxis.set_major_locator(MultipleLocator(90))
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title(f"composite loop broken at VOUT, {corner_label(corner)}", fontsize=9)
    magnitude.legend(fontsize=6, loc="upper right")
    for axis in (magnitude, phase):
        axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    save(figure, "loop_bode.png")


def plot_loadstep(corners, runs):
    figure, (voltage, current) = plt.subplots(2, 1, figsize=SIZE, sharex=True, height_ratios=[3, 1])
    start = []
    for corner in corners:
        run = runs[(corner["name"], None)]
        table = read_table(os.path.join(run["folder"], "loadstep.dat"), ["time", "vout", "iload"])
        undershoot = figure_of(run, "undershoot_mv", "loadstep")
        label = f"{corner_label(corner)}, undershoot {undershoot:.1f} mV"
        line, = voltage.plot(table["time"] * 1e6, table["vout"], linewidth=1, label=label)
        current.plot(table["time"] * 1e6, table["iload"] * 1e3, linewidth=1, color=line.get_color())
        rising = numpy.nonzero(table["iload"] > 1.01 * table["iload"][0])[0]
        if not len(rising):
            raise SystemExit(f"loadstep: {relative(run['folder'])} holds no load step")
        start.append(table["time"][rising[0]])
    voltage.set_ylabel("VOUT (V)")
    current.set_ylabel("load (mA)")
    current.set_xlabel("time (us)")
    voltage.set_xlim(min(start) * 1e6 - 0.2, table["time"][-1] * 1e6)
    voltage.legend(fontsize=6, loc="lower right")
    for axis in (voltage, current):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    save(figure, "loadstep.png")


def plot_startup(corners, loads, runs):
    figure, axes = plt.subplots(1, len(loads), figsize=SIZE, sharey=True)
    for axis, load in zip(axes, loads):
        for corner in corners:
            run = runs[(corner["name"], load)]
            table = read_table(os.path.join(run["folder"], "startup.dat"), ["time", "supply", "vout"])
            line, = axis.plot(table["time"] * 1e6, table["vout"], linewidth=1, label=corner_label(corner))
            axis.plot(table["time"] * 1e6, table["supply"], linewidth=0.6, linestyle=":", color=line.get_color())
        axis.set_title(load_label(load) + " load", fontsize=9)
        axis.set_xlim(0, 30)
        axis.set_xlabel("time (us)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("VOUT, supply dotted (V)")
    axes[0].legend(fontsize=6, loc="lower right")
    figure.tight_layout()
    save(figure, "startup.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    jobs = parser.parse_args().jobs

    corners, rows, benches = load_settings()
    tt = typical(corners)
    ends = [tt] + extremes(corners)
    loads = bench_loads("psr", rows)
    if None in loads:
        raise SystemExit(f"{LIMITS}: no psr row gives its loads")

    psr_runs = simulate("psr", corners, loads, jobs)
    model_runs = None
    if "model" in benches:
        model_runs = simulate("model", corners, loads, jobs)
    else:
        print(f"no model bench in {CONFIG}, so the PSR curves carry no model points")
    plot_psr(corners, loads, psr_limit(rows), psr_runs, model_runs)

    loop_loads = bench_loads("loop", rows)
    plot_loop(tt, loop_loads, simulate("loop", [tt], loop_loads, jobs))

    step_loads = bench_loads("loadstep", rows)
    plot_loadstep(corners, simulate("loadstep", corners, step_loads, jobs))

    startup_loads = bench_loads("startup", rows)
    plot_startup(ends, startup_loads, simulate("startup", ends, startup_loads, jobs))


if __name__ == "__main__":
    sys.exit(main())
