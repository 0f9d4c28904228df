#!/usr/bin/env python3
"""Buck-ripple and column-spike spectra of the real-number model, written to doc/spectra.rst and doc/spectra.png."""

import argparse
import concurrent.futures
import math
import os
import shutil
import subprocess
import sys
import time

import numpy

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
import tones  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
LOADS = [1e-4, 1e-2]
PARAMS = "build/spectra_params"
PARAMS_COMMAND = ("signoff sim signoff/letsplit.toml model --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 3 "
                  "--out build/spectra_params")
OUT = "build/spectra"
WORKERS = 3

BAND_HZ = (1e4, 1e7)
LIMIT_DB = -26.0
SUPPLY_LOW_V = 1.7
HIGHEST_HZ = 50e6

BUCK_HZ = [1e6, 2e6, 5e6, 10e6]
BUCK_VPP = 0.1
LINE_HZ = 50e3
SPIKE_A = 2e-3
SPIKE_WIDTH = 50e-9
SPIKE_RISE = 5e-9
SPIKE_HARMONICS = list(range(1, 11)) + [20, 50, 100, 200]

SETTLE = 20e-6
WINDOW = 100e-6
SAMPLE = 1e-9

COLUMNS = ["time", "vdd", "iload", "vout"]
STIMULI = {"buck": "vdd", "spikes": "iload"}


def read_record(path):
    """stimulus name, its fundamental and the columns of a record written by model/tb_spectra.sv"""
    with open(path) as stream:
        lines = stream.read().split("\n")
    header = lines[0].split() if lines else []
    if len(header) != 3 or header[0] != "#" or header[1] not in STIMULI:
        raise ValueError(f"{path}: no stimulus line")
    fundamental = float(header[2])
    if not fundamental > 0:
        raise ValueError(f"{path}: fundamental {header[2]}")
    if len(lines) < 2 or lines[1].split() != COLUMNS:
        raise ValueError(f"{path}: unexpected columns")

    record = {name: [] for name in COLUMNS}
    for number, line in enumerate(lines[2:], start=3):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise ValueError(f"{path}:{number}: garbled sample")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: garbled sample")
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: not a number")
        for name, value in zip(COLUMNS, values):
            record[name].append(value)

    time_s = record["time"]
    if len(time_s) < 16:
        raise ValueError(f"{path}: too few samples")
    step = (time_s[-1] - time_s[0]) / (len(time_s) - 1)
    if step <= 0 or any(abs(time_s[index] - time_s[index - 1] - step) > 1e-3 * step for index in range(1, len(time_s))):
        raise ValueError(f"{path}: samples are not evenly spaced")
    return header[1], fundamental, record


def harmonics_of(stimulus, fundamental):
    """odd harmonics of the triangle, or the line-rate harmonics that the table lists"""
    if stimulus == "buck":
        return list(range(1, int(HIGHEST_HZ / fundamental + 1e-9) + 1, 2))
    return SPIKE_HARMONICS


def harmonic_spectrum(time_s, signal, fundamental, highest=HIGHEST_HZ):
    """amplitude at every harmonic of the fundamental up to highest, from one FFT of the record"""
    count = len(signal)
    step = (time_s[-1] - time_s[0]) / (count - 1)
    periods = step * count * fundamental
    if abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise ValueError(f"the record holds no whole number of periods at {fundamental:g} Hz")
    if 2 * highest >= 1 / step:
        raise ValueError(f"{highest:g} Hz is above the record's Nyquist frequency")
    values = numpy.asarray(signal, dtype=float)
    bins = numpy.abs(numpy.fft.rfft(values - values.mean())) * 2 / count
    stride = int(round(periods))
    last = int(highest / fundamental + 1e-9)
    orders = numpy.arange(1, last + 1)
    return orders * fundamental, bins[orders * stride]


def measure(path):
    stimulus, fundamental, record = read_record(path)
    source = STIMULI[stimulus]
    time_s = record["time"]
    rows = []
    for order in harmonics_of(stimulus, fundamental):
        frequency = order * fundamental
        drive = abs(tones.tone(time_s, record[source], frequency))
        vout = abs(tones.tone(time_s, record["vout"], frequency))
        rows.append({"order": order, "frequency": frequency, "drive": drive, "vout": vout})
    largest = max(row["drive"] for row in rows)
    for row in rows:
        if row["drive"] <= max(1e-5 * largest, 1e-9):
            raise ValueError(f"{path}: no {source} tone at {row['frequency']:g} Hz")
        row["ratio"] = row["vout"] / row["drive"]
        row["db"] = 20 * math.log10(row["ratio"]) if row["vout"] > 0 else -math.inf

    frequencies, spectrum = harmonic_spectrum(time_s, record["vout"], fundamental)
    return {"stimulus": stimulus, "fundamental": fundamental, "rows": rows,
            "vout_pp": max(record["vout"]) - min(record["vout"]),
            "drive_pp": max(record[source]) - min(record[source]), "drive_low": min(record[source]),
            "frequencies": frequencies, "spectrum": spectrum}


def verdict(frequency, db):
    if not BAND_HZ[0] <= frequency <= BAND_HZ[1]:
        return "outside band"
    return "met" if db <= LIMIT_DB else "miss"


def folder_name(corner, load):
    return f"{corner}_iload_{load:g}"


def build(params, work):
    command = ["verilator", "--binary", "--timing", "-O2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--build-jobs", "1", "-I" + params, "--top-module", "tb_spectra", "--Mdir",
               os.path.join(work, "obj"), "-o", "spectra", os.path.join(ROOT, "model", "ldo_model.sv"),
               os.path.join(ROOT, "model", "tb_spectra.sv")]
    done = subprocess.run(command, capture_output=True, text=True)
    with open(os.path.join(work, "verilator.log"), "w") as log:
        log.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"verilator failed, see {os.path.relpath(work, ROOT)}/verilator.log")
    return os.path.join(work, "obj", "spectra")


def simulate(binary, work, name, arguments, keep):
    path = os.path.join(work, name + ".dat")
    settings = {"out": path, "settle": SETTLE, "window": WINDOW, "sample": SAMPLE, **arguments}
    done = subprocess.run([binary] + [f"+{key}={value}" for key, value in settings.items()],
                          cwd=work, capture_output=True, text=True)
    with open(os.path.join(work, name + ".log"), "w") as log:
        log.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"{name} failed, see {os.path.relpath(work, ROOT)}/{name}.log")
    result = measure(path)
    if not keep:
        os.remove(path)
    return result


def run_point(corner, load, params_root, keep):
    """every stimulus at one corner and load; a failure comes back as text, so the page can list it"""
    params = os.path.join(params_root, "spec", "model", folder_name(corner, load))
    point = {"corner": corner, "load": load, "params": params, "results": [], "error": None}
    if not os.path.isfile(os.path.join(params, "params.svh")):
        point["error"] = "no params.svh, not run"
        return point
    work = os.path.join(ROOT, OUT, folder_name(corner, load))
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    started = time.time()
    try:
        binary = build(params, work)
        for frequency in BUCK_HZ:
            point["results"].append(simulate(binary, work, f"buck_{frequency / 1e6:g}mhz",
                                             {"stimulus": "buck", "frequency": frequency, "amplitude": BUCK_VPP}, keep))
        point["results"].append(simulate(binary, work, f"spikes_{LINE_HZ / 1e3:g}khz",
                                         {"stimulus": "spikes", "frequency": LINE_HZ, "amplitude": SPIKE_A,
                                          "width": SPIKE_WIDTH, "rise": SPIKE_RISE}, keep))
        with open(os.path.join(work, "tones.txt"), "w") as stream:
            stream.write("stimulus fundamental_hz harmonic tone_hz input output ratio ratio_db\n")
            for result in point["results"]:
                for row in result["rows"]:
                    stream.write(f"{result['stimulus']} {result['fundamental']:g} {row['order']} {row['frequency']:g} "
                                 f"{row['drive']:.6e} {row['vout']:.6e} {row['ratio']:.6e} {row['db']:.3f}\n")
    except (RuntimeError, ValueError, OSError) as error:
        point["error"] = str(error)
    point["seconds"] = time.time() - started
    return point


def table(headers, rows):
    """an RST simple table"""
    widths = [max(len(str(cell)) for cell in column) for column in zip(headers, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(headers), rule] + [line(row) for row in rows] + [rule, ""]


def load_name(load):
    return f"{load * 1e3:g} mA"


def buck_results(point):
    return [result for result in point["results"] if result["stimulus"] == "buck"]


def spike_result(point):
    return next((result for result in point["results"] if result["stimulus"] == "spikes"), None)


def in_band(rows):
    return [row for row in rows if BAND_HZ[0] <= row["frequency"] <= BAND_HZ[1]]


def buck_rows(result):
    rows = []
    for row in result["rows"]:
        rows.append([f"{result['fundamental'] / 1e6:g}", row["order"], f"{row['frequency'] / 1e6:g}",
                     f"{row['drive'] * 1e3:.3f}", f"{row['vout'] * 1e3:.4f}", f"{row['db']:.1f}",
                     verdict(row["frequency"], row["db"])])
    return rows


BUCK_HEADERS = ["buck (MHz)", "harmonic", "tone (MHz)", "vdd (mV)", "vout (mV)", "attenuation (dB)", "spec"]


def write_page(points, params_root, path):
    done = [point for point in points if not point["error"]]
    typical = [point for point in done if point["corner"] == "tt"]
    corners = [corner for corner in CORNERS if any(point["corner"] == corner for point in done)]
    lines = ["Ripple spectra", "==============", "",
             f"This page was written by scripts/spectra.py (make spectra), and every figure on it comes from the "
             f"real-number model (model/ldo_model.sv in model/tb_spectra.sv) at {', '.join(corners)} and loads of "
             f"{' and '.join(load_name(load) for load in LOADS)}, with the parameters of the `{PARAMS_COMMAND}` run "
             f"in {os.path.relpath(params_root, ROOT)}/spec/model/<corner>_iload_<load>/params.svh. "
             "Edit the script, not this page.", ""]

    lines += ["The model starts at its operating point (START_SETTLED) with the supply at the corner's operating "
              f"point (VDD_OP) and the load at ILOAD_OP. Each stimulus runs for {SETTLE * 1e6:g} us to settle, and "
              f"the next {WINDOW * 1e6:g} us are recorded every {SAMPLE * 1e9:g} ns. The window holds whole periods "
              f"of every tone and resolves {1 / WINDOW / 1e3:g} kHz, and model/tones.py reads each tone from it by a "
              "DFT. Tone amplitudes are peak values, and the spectrum plotted is one FFT of the same record.", ""]
    lines += table(["stimulus", "input", "shape", "tones"], [
        ["buck ripple", "vdd", f"{BUCK_VPP * 1e3:g} mVpp triangle at {', '.join(f'{f / 1e6:g}' for f in BUCK_HZ)} MHz",
         f"odd harmonics up to {HIGHEST_HZ / 1e6:g} MHz"],
        ["column spikes", "iload", f"{SPIKE_A * 1e3:g} mA for {SPIKE_WIDTH * 1e9:g} ns at half height, "
                                   f"{SPIKE_RISE * 1e9:g} ns edges, at {LINE_HZ / 1e3:g} kHz",
         f"harmonics {', '.join(str(order) for order in SPIKE_HARMONICS)}"]])
    lines += [f"The line rate of {LINE_HZ / 1e3:g} kHz is a line time of {1 / LINE_HZ * 1e6:g} us, which a sensor "
              f"of about {round(LINE_HZ / 45, -2):.0f} lines reaches at 45 frames per second. The spike has a flat top of "
              f"{(SPIKE_WIDTH - SPIKE_RISE) * 1e9:g} ns between linear edges.", "",
              f"A supply tone from {BAND_HZ[0] / 1e3:g} kHz to {BAND_HZ[1] / 1e6:g} MHz misses when its "
              f"attenuation (vout over vdd at that tone) is above the specification's {LIMIT_DB:g} dB. Tones above "
              f"{BAND_HZ[1] / 1e6:g} MHz are listed but not judged. The limit is on supply rejection, so the "
              "load tones are given as vout in mV and as output impedance, with no verdict. At "
              f"{load_name(min(LOADS))} the spike is {SPIKE_A / min(LOADS):g} times the load and the response is "
              "not small-signal, so the impedance there is only the ratio of the two tones.", ""]

    lines += ["Summary", "-------", "",
              "Ripple is the peak-to-peak vout over the window. The worst attenuation is taken over the tones from "
              f"{BAND_HZ[0] / 1e3:g} kHz to {BAND_HZ[1] / 1e6:g} MHz, and a miss is counted for each of them above "
              f"{LIMIT_DB:g} dB.", ""]
    rows = []
    for point in done:
        for result in buck_results(point):
            band = in_band(result["rows"])
            worst = max(band, key=lambda row: row["db"])
            misses = sum(verdict(row["frequency"], row["db"]) == "miss" for row in band)
            rows.append([point["corner"], load_name(point["load"]), f"{result['fundamental'] / 1e6:g}",
                         f"{result['drive_low']:.3f}", f"{result['vout_pp'] * 1e3:.2f}", f"{worst['db']:.1f}",
                         f"{worst['frequency'] / 1e6:g}", misses])
    lines += table(["corner", "load", "buck (MHz)", "vdd low (V)", "vout ripple (mVpp)", "worst attenuation (dB)",
                    "at (MHz)", "misses"], rows)
    below = [corner for corner in corners if any(result["drive_low"] < SUPPLY_LOW_V - 1e-3 for point in done
                                                 if point["corner"] == corner for result in buck_results(point))]
    if below:
        lowest = min(result["drive_low"] for point in done for result in buck_results(point))
        lines += [f"At {' and '.join(below)} the supply's operating point is the bottom of its range, so the "
                  f"troughs of the triangle reach {lowest:.2f} V, under the {SUPPLY_LOW_V:g} V minimum.", ""]
    lines += [f"For the spikes, the largest vout tone is taken over the listed harmonics up to {BAND_HZ[1] / 1e6:g} MHz.", ""]
    rows = []
    for point in done:
        spikes = spike_result(point)
        if spikes:
            largest = max(in_band(spikes["rows"]), key=lambda row: row["vout"])
            rows.append([point["corner"], load_name(point["load"]), f"{spikes['vout_pp'] * 1e3:.2f}",
                         f"{largest['vout'] * 1e3:.4f}", f"{largest['frequency'] / 1e3:g}", f"{largest['ratio']:.2f}"])
    lines += table(["corner", "load", "vout ripple (mVpp)", "largest tone (mV)", "at (kHz)", "impedance (Ohm)"], rows)

    failed = [point for point in points if point["error"]]
    if failed:
        lines += ["These corners and loads did not run:", ""]
        lines += [f"* {point['corner']}, {load_name(point['load'])}: {point['error']}" for point in failed] + [""]

    lines += [".. image:: spectra.png", "   :alt: attenuation of the buck tones and vout at the spike harmonics, tt", "",
              "The left plot is the attenuation at every buck tone and the right one the vout amplitude at every "
              f"harmonic of the line rate up to {HIGHEST_HZ / 1e6:g} MHz, both at tt. The spike spectrum has nulls "
              f"at multiples of {1 / SPIKE_WIDTH / 1e6:g} MHz (the inverse of the spike width).", ""]

    for point in typical:
        name = f"{point['corner']}, {load_name(point['load'])}"
        heading = f"Buck tones at {name}"
        lines += [heading, "-" * len(heading), "", f"Parameters from {os.path.relpath(point['params'], ROOT)}/params.svh.", ""]
        lines += table(BUCK_HEADERS, [row for result in buck_results(point) for row in buck_rows(result)])
        spikes = spike_result(point)
        if spikes:
            heading = f"Spike tones at {name}"
            lines += [heading, "-" * len(heading), ""]
            lines += table(["harmonic", "tone (kHz)", "iload (mA)", "vout (mV)", "impedance (Ohm)"],
                           [[row["order"], f"{row['frequency'] / 1e3:g}", f"{row['drive'] * 1e3:.4f}",
                             f"{row['vout'] * 1e3:.4f}", f"{row['ratio']:.3f}"] for row in spikes["rows"]])

    others = [point for point in done if point["corner"] != "tt"]
    if others:
        lines += ["Misses at the other corners", "---------------------------", "",
                  "Every buck tone that misses at the other corners is listed here. All of their tones are written "
                  f"to {OUT}/<corner>_iload_<load>/tones.txt.", ""]
        missed = []
        for point in others:
            for result in buck_results(point):
                missed += [[point["corner"], load_name(point["load"])] + row for row in buck_rows(result)
                           if row[-1] == "miss"]
        lines += table(["corner", "load"] + BUCK_HEADERS, missed) if missed else ["None of their tones misses.", ""]

    with open(path, "w") as stream:
        stream.write("\n".join(lines).rstrip() + "\n")


def write_plot(points, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    typical = [point for point in points if point["corner"] == "tt" and not point["error"]]
    figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 3.6), dpi=100)
    colors = {1e-4: "tab:blue", 1e-2: "tab:red"}
    markers = dict(zip(BUCK_HZ, "osD^"))
    for point in typical:
        color = colors.get(point["load"], "black")
        for result in buck_results(point):
            left.semilogx([row["frequency"] for row in result["rows"]], [row["db"] for row in result["rows"]],
                          linestyle="none", marker=markers.get(result["fundamental"], "x"), markersize=3.5,
                          markerfacecolor="none", color=color)
        spikes = spike_result(point)
        if spikes:
            right.loglog(spikes["frequencies"], spikes["spectrum"] * 1e3, color=color, linewidth=0.6,
                         label=load_name(point["load"]))

    left.axhline(LIMIT_DB, color="grey", linewidth=0.8)
    left.axvspan(BAND_HZ[1], HIGHEST_HZ * 1.2, color="grey", alpha=0.12, linewidth=0)
    for load, color in colors.items():
        left.plot([], [], color=color, linewidth=2, label=load_name(load))
    for frequency, marker in markers.items():
        left.plot([], [], color="black", linestyle="none", marker=marker, markersize=3.5, markerfacecolor="none",
                  label=f"{frequency / 1e6:g} MHz buck")
    left.set_xlabel("tone (Hz)")
    left.set_ylabel("vout / vdd (dB)")
    left.set_title(f"{BUCK_VPP * 1e3:g} mVpp triangle on vdd", fontsize=9)
    left.legend(fontsize=6, ncol=2, loc="upper left")
    right.set_xlabel("tone (Hz)")
    right.set_ylabel("vout (mV)")
    right.set_title(f"{SPIKE_A * 1e3:g} mA, {SPIKE_WIDTH * 1e9:g} ns spikes at {LINE_HZ / 1e3:g} kHz", fontsize=9)
    right.legend(fontsize=6, loc="lower left")
    for axis in (left, right):
        axis.grid(True, which="both", linewidth=0.3)
        axis.tick_params(labelsize=7)
    figure.suptitle("real-number model, tt", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", default=PARAMS)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--keep", action="store_true", help="keep the records in build/spectra")
    options = parser.parse_args()
    params_root = os.path.join(ROOT, options.params)
    corners = options.corners.split(",")
    if "tt" not in corners or not all(os.path.isfile(os.path.join(params_root, "spec", "model",
                                                                  folder_name("tt", load), "params.svh"))
                                      for load in LOADS):
        raise SystemExit(f"no tt parameters in {options.params}; make them with\n  {PARAMS_COMMAND}")

    started = time.time()
    jobs = [(corner, load) for corner in corners for load in LOADS]
    with concurrent.futures.ProcessPoolExecutor(max_workers=WORKERS) as pool:
        points = list(pool.map(run_point, *zip(*jobs), [params_root] * len(jobs), [options.keep] * len(jobs)))

    write_page(points, params_root, os.path.join(ROOT, "doc", "spectra.rst"))
    write_plot(points, os.path.join(ROOT, "doc", "spectra.png"))
    for point in points:
        state = point["error"] or f"{len(point['results'])} records in {point['seconds']:.0f} s"
        print(f"{point['corner']} {load_name(point['load'])}: {state}")
    print(f"doc/spectra.rst and doc/spectra.png written in {time.time() - started:.0f} s")
    return 1 if any(point["error"] and not point["error"].startswith("no params.svh") for point in points) else 0


if __name__ == "__main__":
    sys.exit(main())
