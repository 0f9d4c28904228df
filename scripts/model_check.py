#!/usr/bin/env python3
"""Judges the logs of model/tb_model.sv: every check must be present, an unknown or NaN stops the
run and fails, and a failing check fails unless tests/model_check_misses.txt lists it.

Usage: model_check.py LABEL=LOG [LABEL=LOG ...]"""

import os
import re
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
MISSES = os.path.join(ROOT, "tests", "model_check_misses.txt")
CHECKS = [
    "enable low at power-up, largest vout",
    "enable high, deviation from VOUT_OP 5 to 10 us after en",
    "supply step 1.7 to 1.95 V and back, deviation from VOUT_OP",
    "vout at 0.1 mA before the load step, deviation from VOUT_OP",
    "load step 0.1 to 10 mA, undershoot",
    "load step recovery, deviation from VOUT_OP 5 to 10 us after the step",
    "load release 10 to 0.1 mA, deviation from vout before the edge 5 to 30 us after it",
    "enable low after discharge, largest vout",
]


def listed_misses(path):
    with open(path) as handle:
        return {line.strip() for line in handle if line.strip() and not line.startswith("#")}


def judge(label, text, misses):
    """(problems, listed misses seen, listed misses that passed) of one log"""
    problems, seen, passed = [], [], []
    if not re.search(r"^parameters: ", text, re.M):
        problems.append(f"{label}: no parameter line, the bench did not start")
    for line in re.findall(r"^FAIL (?:stimulus not driven|vout not a number).*$", text, re.M):
        problems.append(f"{label}: {line}")
    for check in CHECKS:
        found = re.findall(r"^(PASS|FAIL) " + re.escape(check) + r": .*$", text, re.M)
        if len(found) != 1:
            problems.append(f"{label}: check '{check}' printed {len(found)} times")
            continue
        key = f"{label}: {check}"
        if found[0] == "FAIL":
            (seen if key in misses else problems).append(key)
        elif key in misses:
            passed.append(key)
    return problems, seen, passed


def main():
    if len(sys.argv) < 2:
        raise SystemExit(__doc__)
    misses = listed_misses(MISSES)
    problems, seen, passed = [], [], []
    for argument in sys.argv[1:]:
        label, _, path = argument.partition("=")
        with open(path) as handle:
            result = judge(label, handle.read(), misses)
        problems += result[0]
        seen += result[1]
        passed += result[2]
    for key in seen:
        print(f"listed miss: {key}")
    for key in passed:
        print(f"listed miss now passes, take it off the list: {key}")
    for problem in problems:
        print(f"FAIL {problem}")
    print(f"model check: {len(problems)} failed, {len(seen)} listed misses")
    sys.exit(1 if problems else 0)


if __name__ == "__main__":
    main()
