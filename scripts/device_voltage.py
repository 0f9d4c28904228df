#!/usr/bin/env python3
"""Largest voltage across any two terminals of every MOSFET over a transient.

Reads the expanded listing (ngspice 'listing e') and the binary raw file that a bench wrote, and prints
terminal_v, the largest over all devices, after the worst devices with their terminal pair and time.
"""
import os, re, sys

import numpy

ELEMENT = re.compile(r"^\s*\d+\s*:\s*m")
DEVICE = re.compile(r"^\s*\d+\s*:\s*(m\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)")
TERMINALS = "dgsb"
GROUND = {"0", "gnd"}
WORST_LISTED = 10


def read_listing(path):
    """MOSFET name and its drain, gate, source and bulk nodes, from an expanded listing, where every m line is one"""
    devices = []
    with open(path) as handle:
        for line in handle:
            if not ELEMENT.match(line):
                continue
            match = DEVICE.match(line)
            if not match:
                raise SystemExit(f"{path}: unread device line {line.strip()[:120]!r}")
            devices.append((match.group(1).lower(), [node.lower() for node in match.group(2, 3, 4, 5)]))
    if not devices:
        raise SystemExit(f"{path}: no MOSFET in the listing")
    return devices


def read_raw(path):
    """time and node voltages of a real, binary ngspice raw file"""
    with open(path, "rb") as handle:
        data = handle.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SystemExit(f"{path}: not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise SystemExit(f"{path}: unread variable line {line!r}")
            names.append(parts[1].lower())
        elif line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    if fields.get("Flags") != "real":
        raise SystemExit(f"{path}: flags {fields.get('Flags')!r}, only a real transient is read")
    count = int(fields["No. Variables"])
    points = int(fields["No. Points"])
    if count != len(names) or names[0] != "time":
        raise SystemExit(f"{path}: {len(names)} variables listed against {count}, first {names[:1]}")
    values = numpy.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if values.size != count * points:
        raise SystemExit(f"{path}: {values.size} values, {count * points} expected")
    values = values.reshape(points, count)
    columns = {}
    for index, name in enumerate(names):
        match = re.fullmatch(r"v\((.+)\)", name)
        if match:
            columns[match.group(1)] = index
    return values[:, 0], values, columns


def stresses(devices, time, values, columns):
    """for each device: its largest terminal-to-terminal voltage, the pair and the time"""
    zero = numpy.zeros_like(time)
    results = []
    for name, nodes in devices:
        traces = []
        for node in nodes:
            if node in GROUND:
                traces.append(zero)
            elif node in columns:
                traces.append(values[:, columns[node]])
            else:
                raise SystemExit(f"{name}: node {node} is not in the raw file")
        traces = numpy.array(traces)
        spread = traces.max(axis=0) - traces.min(axis=0)
        at = int(spread.argmax())
        high = int(traces[:, at].argmax())
        low = int(traces[:, at].argmin())
        results.append((float(spread[at]), name, TERMINALS[high] + "-" + TERMINALS[low], float(time[at])))
    return results


def shown(name):
    """m.xdut.xloops.xassist.xms2.msky130_fd_pr__pfet_01v8 -> xdut.xloops.xassist.xms2"""
    if not name.startswith("m."):
        return name
    parts = name.split(".")[1:]
    if len(parts) > 1 and parts[-1].startswith("msky130_fd_pr__"):
        parts = parts[:-1]
    return ".".join(parts)


def main():
    workdir = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not workdir:
        raise SystemExit("usage: device_voltage.py RUN_FOLDER (or SIGNOFF_DIR)")
    listing = os.path.join(workdir, "stress_listing.txt")
    raw = os.path.join(workdir, "stress.raw")
    devices = read_listing(listing)
    time, values, columns = read_raw(raw)
    results = stresses(devices, time, values, columns)

    results.sort(reverse=True)
    for value, name, pair, at in results[:WORST_LISTED]:
        print(f"worst device {shown(name)} {pair} {value:.3f} V at {at * 1e6:.3f} us")
    print(f"devices read: {len(results)}, time points: {len(time)}")
    print(f"terminal_v = {results[0][0]:.4f}")

    # the raw file holds every node of a long run and is read only here
    os.remove(raw)


if __name__ == "__main__":
    main()
