#!/usr/bin/env python3
"""Prints the README's results table from a signoff run: each row's worst figure at each corner from
spec/values.csv, and its status as signoff gave it in report.json.

Usage: results_table.py [RUN_FOLDER] (default build/signoff/letsplit)"""

import csv
import json
import os
import sys
import tomllib

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))


class BadRun(Exception):
    pass


def rows_of(*paths):
    rows = []
    for path in paths:
        with open(path, "rb") as stream:
            rows += tomllib.load(stream).get("spec", [])
    return rows


def worst_by_corner(records, row, corners):
    """{corner: worst value} of one row; the worst is the largest under a max and the smallest under a min."""
    pick = max if "max" in row else min
    found = {}
    for record in records:
        if record["row"] != row["name"]:
            continue
        corner = record["where"].split()[0].rstrip(",")
        if corner not in corners:
            raise BadRun(f"{row['name']}: unknown corner in {record['where']!r}")
        try:
            value = float(record["value"])
        except ValueError:
            raise BadRun(f"{row['name']}: value {record['value']!r} is not a number")
        found[corner] = pick(found[corner], value) if corner in found else value
    return found


def status_of(report, row):
    if row.get("stretch"):
        return "stretch, printed only"
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    if row["name"] not in items:
        raise BadRun(f"report.json has no item for row {row['name']}")
    item = items[row["name"]]
    status = {"pass": "met", "fail": "missed"}.get(item["status"])
    if status is None:
        raise BadRun(f"row {row['name']}: status {item['status']!r}")
    return status + (", listed open" if "pending" in item else "")


def source_of(row):
    """where a row's figure comes from: the model, the schematic buffer alone, or the regulator with ldo_core extracted"""
    bench = row["figure"].split(".")[0]
    return {"model": "model", "buffer_range": "schematic"}.get(bench, "extracted")


def table(run, limits, project):
    with open(os.path.join(run, "report.json")) as stream:
        report = json.load(stream)
    with open(os.path.join(run, "spec", "values.csv"), newline="") as stream:
        records = list(csv.DictReader(stream))
    with open(limits, "rb") as stream:
        corners = [corner["name"] for corner in tomllib.load(stream)["corner"]]
    lines = ["| row | limit | " + " | ".join(corners) + " | from | status |", "|---|---|" + "---|" * len(corners) + "---|---|"]
    for row in rows_of(limits, project):
        limit = (f"<= {row['max']:g}" if "max" in row else f">= {row['min']:g}") + f" {row['unit']}"
        found = worst_by_corner(records, row, corners)
        cells = [f"{found[corner]:.4g}" if corner in found else "" for corner in corners]
        status = status_of(report, row) if found else "not built"
        lines.append(f"| {row['name']} | {limit} | " + " | ".join(cells) + f" | {source_of(row)} | {status} |")
    return "\n".join(lines)


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "signoff", "letsplit")
    print(table(run, os.path.join(ROOT, "signoff", "letsplit.limits.toml"), os.path.join(ROOT, "signoff", "letsplit.toml")))


if __name__ == "__main__":
    main()
