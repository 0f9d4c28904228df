#!/usr/bin/env python3
"""Prints the README's results table from a signoff run's spec/values.csv and the limits file."""

import csv
import sys
import tomllib

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]


def main(values_path, limits_path):
    with open(limits_path, "rb") as stream:
        rows = tomllib.load(stream)["spec"]
    with open(values_path, newline="") as stream:
        values = list(csv.DictReader(stream))
    print("| row | limit | " + " | ".join(CORNERS) + " | status |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|")
    for row in rows:
        name = row["name"]
        limit = (f"<= {row['max']:g}" if "max" in row else f">= {row['min']:g}") + f" {row['unit']}"
        cells, status = [], "not measured"
        found = [value for value in values if value["row"] == name]
        for corner in CORNERS:
            numbers = [float(value["value"]) for value in found if value["where"].split()[0].rstrip(",") == corner]
            if not numbers:
                cells.append("")
                continue
            worst = max(numbers) if "max" in row else min(numbers)
            cells.append(f"{worst:.4g}")
        if found:
            numbers = [float(cell) for cell in cells if cell]
            worst = max(numbers) if "max" in row else min(numbers)
            met = worst <= row["max"] if "max" in row else worst >= row["min"]
            status = ("met" if met else "missed") + (" (stretch)" if row.get("stretch") else "")
        print(f"| {name} | {limit} | " + " | ".join(cells) + f" | {status} |")


if __name__ == "__main__":
    main(*(sys.argv[1:3] if len(sys.argv) > 2 else ["build/signoff/letsplit/spec/values.csv", "signoff/letsplit.limits.toml"]))
