#!/usr/bin/env python3
"""Prints the datasheet's supply-current table from the dc bench's logs of a signoff run.

Usage: supply_table.py [RUN_FOLDER] (default build/signoff/letsplit)"""

import os
import re
import sys
import tomllib

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
COLUMNS = [
    ("0.1 mA, 1.7 V", "iq_light_low_ua"), ("0.1 mA, 1.95 V", "iq_light_high_ua"),
    ("1 mA, 1.7 V", "iq_mid_low_ua"), ("1 mA, 1.95 V", "iq_mid_high_ua"),
    ("10 mA, 1.7 V", "iq_heavy_low_ua"), ("10 mA, 1.95 V", "iq_heavy_high_ua"),
    ("EN low, 1.7 V", "off_low_ua"), ("EN low, 1.95 V", "off_high_ua"),
]
PRINTED = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


class BadRun(Exception):
    pass


def figures(log):
    found = {}
    with open(log) as stream:
        for line in stream:
            match = PRINTED.match(line.strip())
            if match:
                found[match.group(1)] = float(match.group(2))
    missing = [name for _, name in COLUMNS if name not in found]
    if missing:
        raise BadRun(f"{log}: no {', '.join(missing)}")
    return found


def table(run, corners):
    lines = ["| corner | " + " | ".join(label for label, _ in COLUMNS) + " |", "|---|" + "---|" * len(COLUMNS)]
    for corner in corners:
        log = os.path.join(run, "spec", "dc", corner, "run.log")
        if not os.path.exists(log):
            raise BadRun(f"no dc run at {corner}: {log}")
        found = figures(log)
        lines.append(f"| {corner} | " + " | ".join(f"{found[name]:.3g}" for _, name in COLUMNS) + " |")
    return "\n".join(lines)


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "signoff", "letsplit")
    with open(os.path.join(ROOT, "signoff", "letsplit.limits.toml"), "rb") as stream:
        corners = [corner["name"] for corner in tomllib.load(stream)["corner"]]
    try:
        print(table(run, corners))
    except BadRun as error:
        raise SystemExit(f"supply_table: {error}")


if __name__ == "__main__":
    main()
