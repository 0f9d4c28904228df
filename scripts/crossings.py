#!/usr/bin/env python3
"""Phase margin of an inner loop at its last 0 dB crossing above an outer loop's crossover.

Usage: crossings.py INNER.dat OUTER.dat

Each file holds ngspice wrdata rows of a complex return ratio: frequency, real, imaginary.
The return ratio is positive at low frequency for negative feedback. pm_deg is printed only
when the inner loop crosses 0 dB exactly once above the outer loop's last falling crossing,
and it is 180 degrees plus the phase at that crossing, taken between -360 and 0 degrees.
"""

import cmath
import math
import sys


class BadData(Exception):
    pass


def read(path):
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise BadData(f"{path}: {error.strerror}")
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BadData(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}")
        if len(values) != 3 or not all(math.isfinite(value) for value in values):
            raise BadData(f"{path}:{number}: wants frequency, real and imaginary parts")
        rows.append((values[0], complex(values[1], values[2])))
    if len(rows) < 10:
        raise BadData(f"{path}: {len(rows)} rows, too few for a sweep")
    if any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise BadData(f"{path}: frequencies do not rise")
    return rows


def unwrapped_phase(rows):
    phases, last = [], None
    for _, value in rows:
        phase = math.degrees(cmath.phase(value))
        if last is not None:
            while phase - last > 180:
                phase -= 360
            while phase - last < -180:
                phase += 360
        phases.append(phase)
        last = phase
    return phases


def crossings(rows):
    """(frequency, phase in degrees, falling) where |T| passes 1, interpolated on log frequency."""
    phases = unwrapped_phase(rows)
    found = []
    for index in range(1, len(rows)):
        (f0, t0), (f1, t1) = rows[index - 1], rows[index]
        g0, g1 = 20 * math.log10(abs(t0)), 20 * math.log10(abs(t1))
        if (g0 >= 0) == (g1 >= 0):
            continue
        share = g0 / (g0 - g1)
        frequency = 10 ** (math.log10(f0) + share * (math.log10(f1) - math.log10(f0)))
        phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
        found.append((frequency, phase, g1 < g0))
    return found


def check_sign(rows, path):
    """A loop read with the wrong sign starts near 180 degrees."""
    start = rows[0][1]
    if abs(start) > 1 and abs(math.degrees(cmath.phase(start))) > 135:
        raise BadData(f"{path}: the return ratio starts at {math.degrees(cmath.phase(start)):.0f} degrees, so its sign is wrong")


def main(argv):
    if len(argv) != 3:
        print("usage: crossings.py INNER.dat OUTER.dat", file=sys.stderr)
        return 2
    try:
        inner, outer = read(argv[1]), read(argv[2])
        check_sign(inner, argv[1])
        check_sign(outer, argv[2])
    except BadData as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    falling = [crossing for crossing in crossings(outer) if crossing[2]]
    if not falling:
        print("error: the outer loop never falls through 0 dB", file=sys.stderr)
        return 1
    outer_hz = falling[-1][0]
    above = [crossing for crossing in crossings(inner) if crossing[0] > outer_hz]
    print(f"fast_crossover_hz = {outer_hz:.6g}")
    print(f"crossings_above_fast = {len(above)}")
    if len(above) == 1 and above[0][2]:
        frequency, phase, _ = above[0]
        lag = phase % 360 - 360 if phase % 360 else 0.0
        print(f"buffer_crossover_hz = {frequency:.6g}")
        print(f"pm_deg = {180 + lag:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
