import cmath
import math
import os
import subprocess
import sys
import tempfile
import unittest

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "crossings.py")


def sweep(function, start=1e3, stop=1e10, points=40):
    count = int(round(math.log10(stop / start) * points)) + 1
    return [(start * 10 ** (index / points), function(2j * math.pi * start * 10 ** (index / points))) for index in range(count)]


def two_pole(gain, first_hz, second_hz):
    return lambda s: gain / ((1 + s / (2 * math.pi * first_hz)) * (1 + s / (2 * math.pi * second_hz)))


def exact_margin(function):
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(function(2j * math.pi * middle)) > 1:
            low = middle
        else:
            high = middle
    return 180 + math.degrees(cmath.phase(function(2j * math.pi * low))), low


class Crossings(unittest.TestCase):
    def run_script(self, inner, outer, raw_inner=None):
        with tempfile.TemporaryDirectory() as folder:
            paths = []
            for name, rows, raw in (("inner.dat", inner, raw_inner), ("outer.dat", outer, None)):
                path = os.path.join(folder, name)
                if rows is not None or raw is not None:
                    with open(path, "w") as stream:
                        stream.write(raw if raw is not None else "".join(f" {f:.8e} {t.real:.8e} {t.imag:.8e} \n" for f, t in rows))
                paths.append(path)
            done = subprocess.run([sys.executable, SCRIPT, *paths], capture_output=True, text=True)
        figures = {}
        for line in done.stdout.splitlines():
            name, _, value = line.partition(" = ")
            figures[name] = float(value)
        return done.returncode, figures

    def test_two_pole_margin(self):
        outer = sweep(two_pole(1e3, 1e3, 1e9))
        inner_function = two_pole(3e3, 1e5, 5e8)
        code, figures = self.run_script(sweep(inner_function), outer)
        margin, frequency = exact_margin(inner_function)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["pm_deg"], margin, delta=0.5)
        self.assertAlmostEqual(figures["buffer_crossover_hz"] / frequency, 1, delta=0.02)

    def test_double_gain_moves_margin(self):
        outer = sweep(two_pole(1e3, 1e3, 1e9))
        _, single = self.run_script(sweep(two_pole(3e3, 1e5, 5e8)), outer)
        _, double = self.run_script(sweep(two_pole(6e3, 1e5, 5e8)), outer)
        self.assertGreater(single["pm_deg"] - double["pm_deg"], 5)

    def test_swapped_sign_fails(self):
        outer = sweep(two_pole(1e3, 1e3, 1e9))
        inverted = sweep(lambda s: -two_pole(3e3, 1e5, 5e8)(s))
        code, figures = self.run_script(inverted, outer)
        self.assertNotEqual(code, 0)
        self.assertNotIn("pm_deg", figures)

    def test_three_crossings_give_no_margin(self):
        def bumpy(s):
            frequency = abs(s) / (2 * math.pi)
            size = 10 if frequency < 2e8 else 0.5 if frequency < 5e8 else 2 if frequency < 1e9 else 0.1
            return size * cmath.exp(-1j * math.radians(100))

        outer = sweep(two_pole(1e3, 1e3, 1e9))
        code, figures = self.run_script(sweep(bumpy), outer)
        self.assertEqual(code, 0)
        self.assertEqual(figures["crossings_above_fast"], 3)
        self.assertNotIn("pm_deg", figures)

    def test_last_outer_crossing_is_used(self):
        def outer_function(s):
            frequency = abs(s) / (2 * math.pi)
            size = 10 if frequency < 1e6 else 0.5 if frequency < 3e6 else 3 if frequency < 5e7 else 0.1
            return size * cmath.exp(-1j * math.radians(80))

        def inner_function(s):
            frequency = abs(s) / (2 * math.pi)
            size = 10 if frequency < 1e7 else 0.5 if frequency < 2e7 else 5 if frequency < 2e8 else 0.2
            return size * cmath.exp(-1j * math.radians(120))

        code, figures = self.run_script(sweep(inner_function), sweep(outer_function))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["fast_crossover_hz"] / 5e7, 1, delta=0.1)
        self.assertEqual(figures["crossings_above_fast"], 1)
        self.assertAlmostEqual(figures["pm_deg"], 60, delta=0.5)

    def test_missing_file_fails(self):
        code, figures = self.run_script(None, sweep(two_pole(1e3, 1e3, 1e9)))
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_garbled_row_fails(self):
        rows = sweep(two_pole(3e3, 1e5, 5e8))
        text = "".join(f" {f:.8e} {t.real:.8e} {t.imag:.8e} \n" for f, t in rows)
        broken = text.replace("e+0", "x+0", 1)
        code, figures = self.run_script(None, sweep(two_pole(1e3, 1e3, 1e9)), raw_inner=broken)
        self.assertNotEqual(code, 0)
        self.assertNotIn("pm_deg", figures)

    def test_frequencies_must_rise(self):
        rows = sweep(two_pole(3e3, 1e5, 5e8))
        code, _ = self.run_script(rows[::-1], sweep(two_pole(1e3, 1e3, 1e9)))
        self.assertNotEqual(code, 0)


if __name__ == "__main__":
    unittest.main()
