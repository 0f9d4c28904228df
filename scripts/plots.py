#!/usr/bin/env python3
"""Datasheet curves in doc/ from `signoff sim` runs of the psr, loop, loadstep, release, startup and spikes benches."""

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
FIGURES = ["psr", "loop", "loadstep", "load_release", "startup", "startup_box", "spikes"]
SIZE = (6.4, 3.6)
DPI = 100
PSR_BAND_HZ = (1e4, 1e7)

# written by the model bench in each run folder, one per corner and load
MODEL_FILE = "model_psr.dat"
MODEL_COLUMNS = ["frequency", "model_psr_db", "transistor_psr_db"]

# the start-up box at full load
BOX_LOAD = 10e-3
BOX_SUPPLIES = [1.7, 1.95]
BOX_TEMPERATURES = [-40, 85]

# the spike bench has no row, so it runs from a copy of the configuration that adds it
SPIKE_CONFIG = "build/spikes.toml"
SPIKE_BENCH = """
[[bench]]
name = "spikes"
deck = "benches/spikes.sp"
as_printed = ["spike_drift_mv"]
"""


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


def point(**conditions):
    """A run's conditions as signoff prints them after the corner, in a form that compares."""
    return tuple(sorted((name, float(value)) for name, value in conditions.items() if value is not None))


def load_point(load):
    return point(iload=load)


def point_label(conditions):
    return " ".join(f"{name}={value:g}" for name, value in conditions)


def number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def simulate(bench, corners, points, jobs, config=CONFIG, at=None, label=None):
    """The runs of a bench, keyed by corner name and point; at sets every row's conditions, as --at does."""
    names = [corner["name"] for corner in corners]
    label = label or bench
    out = os.path.join(OUT, label)
    command = ["signoff", "sim", config, bench, "--corner", ",".join(names), "--samples", "0",
               "-j", str(jobs), "--out", out]
    for name, values in (at or {}).items():
        command += ["--at", f"{name}={','.join(f'{value:g}' for value in values)}"]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    os.makedirs(os.path.join(ROOT, OUT), exist_ok=True)
    with open(os.path.join(ROOT, OUT, label + ".log"), "w") as log:
        log.write(result.stdout + result.stderr)

    # signoff exits non-zero when a row is missed, so only its printed folder and runs are judged here
    found = re.search(r"runs in (\S+)", result.stdout)
    if not found:
        raise SystemExit(f"{bench}: signoff printed no run folder (exit {result.returncode}), "
                         f"see {OUT}/{label}.log\n" + (result.stdout + result.stderr)[-2000:])
    spec = os.path.join(ROOT, found[1])

    runs = {}
    for line in result.stdout.splitlines():
        match = re.match(rf"{re.escape(bench)} (\S+)((?: [\w.]+=\S+)*): (.*)$", line)
        if not match:
            continue
        pairs = [pair.split("=", 1) for pair in match[2].split()]
        figures = {}
        for pair in match[3].split(", "):
            name, _, value = pair.partition("=")
            if number(value) is not None:
                figures[name] = number(value)
        folder = "_".join([match[1]] + [f"{key}_{value}" for key, value in pairs])
        runs[(match[1], point(**dict(pairs)))] = {"folder": os.path.join(spec, bench, folder), "figures": figures}

    picked = {}
    for name in names:
        for conditions in points:
            run = runs.get((name, conditions))
            if run is None:
                where = " ".join([name, point_label(conditions)]).strip()
                raise SystemExit(f"{bench}: no run at {where}, see {OUT}/{label}.log")
            if not os.path.isdir(run["folder"]):
                raise SystemExit(f"{bench}: run folder {relative(run['folder'])} is missing")
            picked[(name, conditions)] = run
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
            run = runs[(corner["name"], load_point(load))]
            table = read_table(os.path.join(run["folder"], "psr.dat"), ["frequency", "psr"])
            axis.semilogx(table["frequency"], table["psr"], color=color, linewidth=1, label=corner_label(corner))
            if model_runs:
                model = model_runs[(corner["name"], load_point(load))]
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
        run = runs[(corner["name"], load_point(load))]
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
        run = runs[(corner["name"], load_point(None))]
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
            run = runs[(corner["name"], load_point(load))]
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



def edge_time(table, bench, run, rising):
    """Time of the first load sample 1 % above its initial value, or for a fall, 1 % under the load's peak after it."""
    load = table["iload"]
    if rising:
        moved = load > 1.01 * load[0]
    else:
        top = numpy.argmax(load)
        moved = (numpy.arange(len(load)) > top) & (load < 0.99 * load[top])
    found = numpy.nonzero(moved)[0]
    if not len(found):
        raise SystemExit(f"{bench}: {relative(run['folder'])} holds no load edge")
    return table["time"][found[0]]


def plot_load_release(corners, step_runs, release_runs):
    figure, axes = plt.subplots(2, 2, figsize=(6.4, 4.2), sharex="col", sharey="row", height_ratios=[3, 1])
    columns = [("loadstep", step_runs, "undershoot_mv", "undershoot", True, "0.1 to 10 mA step"),
               ("release", release_runs, "overshoot_mv", "overshoot", False, "10 to 0.1 mA release")]
    for (voltage, current), (bench, runs, name, word, rising, title) in zip(axes.T, columns):
        edges = []
        for corner in corners:
            run = runs[(corner["name"], load_point(None))]
            table = read_table(os.path.join(run["folder"], bench + ".dat"), ["time", "vout", "iload"])
            label = f"{corner['name']}, {word} {figure_of(run, name, bench):.1f} mV"
            line, = voltage.plot(table["time"] * 1e6, table["vout"], linewidth=0.8, label=label)
            current.plot(table["time"] * 1e6, table["iload"] * 1e3, linewidth=1, color=line.get_color())
            edges.append(edge_time(table, bench, run, rising))
        voltage.set_xlim(min(edges) * 1e6 - 0.2, min(edges) * 1e6 + 3)
        voltage.set_title(title, fontsize=9)
        voltage.legend(fontsize=6, loc="lower right" if rising else "upper right")
        current.set_xlabel("time (us)")
        for axis in (voltage, current):
            axis.grid(True, linewidth=0.3)
    axes[0][0].set_ylabel("VOUT (V)")
    axes[1][0].set_ylabel("load (mA)")
    figure.tight_layout()
    save(figure, "load_release.png")


def process_label(corner):
    passives = f", {corner['res']} R and C" if corner.get("res") and corner.get("res") == corner.get("cap") else ""
    return f"{corner['process']}{passives}"


def plot_startup_box(corners, runs):
    figure, axes = plt.subplots(1, len(corners), figsize=SIZE, sharey=True)
    for axis, corner in zip(axes, corners):
        for supply in BOX_SUPPLIES:
            for temperature in BOX_TEMPERATURES:
                run = runs[(corner["name"], point(iload=BOX_LOAD, vdd=supply, temp=temperature))]
                table = read_table(os.path.join(run["folder"], "startup.dat"), ["time", "supply", "vout"])
                label = f"{supply:g} V, {temperature:g} °C"
                line, = axis.plot(table["time"] * 1e6, table["vout"], linewidth=0.8, label=label)
                axis.plot(table["time"] * 1e6, table["supply"], linewidth=0.6, linestyle=":", color=line.get_color())
        axis.set_title(f"{process_label(corner)}, {load_label(BOX_LOAD)}", fontsize=9)
        axis.set_xlim(0, 15)
        axis.set_xlabel("time (us)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("VOUT, supply dotted (V)")
    axes[-1].legend(fontsize=6, loc="lower right")
    figure.tight_layout()
    save(figure, "startup_box.png")


def plot_spikes(corners, runs):
    figure, (voltage, current) = plt.subplots(2, 1, figsize=SIZE, sharex=True, height_ratios=[3, 1])
    for corner in corners:
        run = runs[(corner["name"], load_point(None))]
        table = read_table(os.path.join(run["folder"], "spikes.dat"), ["time", "vout", "iload"])
        start = table["time"][0]
        label = f"{corner_label(corner)}, {figure_of(run, 'settle_pp_mv', 'spikes'):.1f} mVpp"
        line, = voltage.plot((table["time"] - start) * 1e9, table["vout"], linewidth=0.8, label=label)
        current.plot((table["time"] - start) * 1e9, table["iload"] * 1e3, linewidth=0.8, color=line.get_color())
    # room under the dips for the legend
    low, high = voltage.get_ylim()
    voltage.set_ylim(low - 0.5 * (high - low), high)
    voltage.set_xlim(0, 350)
    voltage.set_title(f"2 mA column spikes on a 0.1 mA load, time from {start * 1e6:g} us", fontsize=9)
    voltage.set_ylabel("VOUT (V)")
    current.set_ylabel("load (mA)")
    current.set_xlabel("time (ns)")
    voltage.legend(fontsize=6, loc="lower right")
    for axis in (voltage, current):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    save(figure, "spikes.png")


def spike_config():
    with open(os.path.join(ROOT, CONFIG)) as stream:
        text = stream.read()
    os.makedirs(os.path.join(ROOT, os.path.dirname(SPIKE_CONFIG)), exist_ok=True)
    with open(os.path.join(ROOT, SPIKE_CONFIG), "w") as stream:
        stream.write(text + SPIKE_BENCH)
    return SPIKE_CONFIG


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("figures", nargs="*", metavar="FIGURE", help=f"some of {', '.join(FIGURES)}; all by default")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    arguments = parser.parse_args()
    unknown = sorted(set(arguments.figures) - set(FIGURES))
    if unknown:
        parser.error(f"no figure {', '.join(unknown)}; the figures are {', '.join(FIGURES)}")
    wanted = arguments.figures or FIGURES
    jobs = arguments.jobs

    corners, rows, benches = load_settings()
    tt = typical(corners)
    ends = [tt] + extremes(corners)
    bare = [load_point(None)]

    if "psr" in wanted:
        loads = bench_loads("psr", rows)
        if None in loads:
            raise SystemExit(f"{LIMITS}: no psr row gives its loads")
        points = [load_point(load) for load in loads]
        psr_runs = simulate("psr", corners, points, jobs)
        model_runs = None
        if "model" in benches:
            model_runs = simulate("model", corners, points, jobs)
        else:
            print(f"no model bench in {CONFIG}, so the PSR curves carry no model points")
        plot_psr(corners, loads, psr_limit(rows), psr_runs, model_runs)

    if "loop" in wanted:
        loop_loads = bench_loads("loop", rows)
        plot_loop(tt, loop_loads, simulate("loop", [tt], [load_point(load) for load in loop_loads], jobs))

    step_runs = None
    if "loadstep" in wanted or "load_release" in wanted:
        step_runs = simulate("loadstep", corners, bare, jobs)
    if "loadstep" in wanted:
        plot_loadstep(corners, step_runs)
    if "load_release" in wanted:
        plot_load_release(corners, step_runs, simulate("release", corners, bare, jobs))

    if "startup" in wanted:
        startup_loads = bench_loads("startup", rows)
        points = [load_point(load) for load in startup_loads]
        plot_startup(ends, startup_loads, simulate("startup", ends, points, jobs))

    if "startup_box" in wanted:
        box = {"iload": [BOX_LOAD], "vdd": BOX_SUPPLIES, "temp": BOX_TEMPERATURES}
        points = [point(iload=BOX_LOAD, vdd=supply, temp=temperature)
                  for supply in BOX_SUPPLIES for temperature in BOX_TEMPERATURES]
        plot_startup_box(ends, simulate("startup", ends, points, jobs, at=box, label="startup_box"))

    if "spikes" in wanted:
        plot_spikes(corners, simulate("spikes", corners, bare, jobs, config=spike_config()))


if __name__ == "__main__":
    sys.exit(main())
