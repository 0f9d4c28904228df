import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import tones

TONES = [10e3, 100e3, 1e6, 10e6]
STEP = 5e-9
SAMPLES = 20000


def record(path, gains, phases_deg=None, columns="time vdd vout", amplitude=1e-3):
    phases_deg = phases_deg or [0.0] * len(TONES)
    with open(path, "w") as handle:
        handle.write("# tones " + " ".join(f"{f:g}" for f in TONES) + "\n" + columns + "\n")
        for index in range(SAMPLES):
            t = 100e-6 + index * STEP
            vdd = 1.8 + sum(amplitude * math.sin(2 * math.pi * f * t + k) for k, f in enumerate(TONES))
            vout = 1.4 + sum(gains[k] * amplitude * math.sin(2 * math.pi * f * t + k + math.radians(phases_deg[k]))
                             for k, f in enumerate(TONES))
            handle.write(f"{t:.9e} {vdd:.12e} {vout:.12e}\n")


class Rejection(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.path = os.path.join(self.folder, "tones.dat")

    def test_known_attenuation(self):
        gains = [10 ** (-40 / 20), 10 ** (-26 / 20), 10 ** (-33 / 20), 10 ** (-20 / 20)]
        record(self.path, gains, [30, -60, 170, 90])
        result = tones.rejection(self.path)
        for frequency, expected in zip(TONES, [-40, -26, -33, -20]):
            self.assertAlmostEqual(result[frequency], expected, delta=0.01)

    def test_factor_of_two(self):
        record(self.path, [0.05] * 4)
        single = tones.rejection(self.path)
        record(self.path, [0.1] * 4)
        double = tones.rejection(self.path)
        for frequency in TONES:
            self.assertAlmostEqual(double[frequency] - single[frequency], 20 * math.log10(2), delta=0.01)

    def test_swapped_columns_change_the_sign(self):
        record(self.path, [0.05] * 4)
        with open(self.path) as handle:
            lines = handle.read().split("\n")
        swapped = lines[:2] + [" ".join([l.split()[0], l.split()[2], l.split()[1]]) for l in lines[2:] if l]
        with open(self.path, "w") as handle:
            handle.write("\n".join(swapped) + "\n")
        for value in tones.rejection(self.path).values():
            self.assertAlmostEqual(value, 26.02, delta=0.01)

    def test_missing_file(self):
        with self.assertRaises(OSError):
            tones.rejection(os.path.join(self.folder, "absent.dat"))

    def test_garbled_sample(self):
        record(self.path, [0.05] * 4)
        with open(self.path, "a") as handle:
            handle.write("1.0e-4 1.8\n")
        with self.assertRaises(ValueError):
            tones.rejection(self.path)

    def test_not_a_number(self):
        record(self.path, [0.05] * 4)
        with open(self.path, "a") as handle:
            handle.write("2.0e-4 1.8 nan\n")
        with self.assertRaises(ValueError):
            tones.rejection(self.path)

    def test_no_tone_list(self):
        record(self.path, [0.05] * 4)
        with open(self.path) as handle:
            lines = handle.read().split("\n")
        with open(self.path, "w") as handle:
            handle.write("\n".join(lines[1:]))
        with self.assertRaises(ValueError):
            tones.rejection(self.path)

    def test_wrong_columns(self):
        record(self.path, [0.05] * 4, columns="time vout vdd")
        with self.assertRaises(ValueError):
            tones.rejection(self.path)

    def test_partial_period(self):
        record(self.path, [0.05] * 4)
        with open(self.path) as handle:
            lines = handle.read().split("\n")
        with open(self.path, "w") as handle:
            handle.write("\n".join(lines[:2 + SAMPLES * 3 // 4]) + "\n")
        with self.assertRaises(ValueError):
            tones.rejection(self.path)


class Figures(unittest.TestCase):
    def test_worst_in_band_both_orders(self):
        self.assertEqual(tones.worst_in_band({1e4: -40.0, 1e6: -26.5, 2e7: -10.0}, 1e4, 1e7), -26.5)
        self.assertEqual(tones.worst_in_band({1e4: -26.5, 1e6: -40.0, 2e7: -10.0}, 1e4, 1e7), -26.5)

    def test_worst_in_band_empty(self):
        with self.assertRaises(ValueError):
            tones.worst_in_band({2e7: -10.0}, 1e4, 1e7)

    def test_interpolation_in_log_frequency(self):
        self.assertAlmostEqual(tones.interpolate_db([1e5, 1e7], [-40.0, -20.0], 1e6), -30.0)
        with self.assertRaises(ValueError):
            tones.interpolate_db([1e5, 1e7], [-40.0, -20.0], 2e7)

    def test_errors_are_magnitudes_at_tones(self):
        errors = tones.errors_db({1e6: -32.0, 1e7: -25.0}, [1e5, 1e7], [-40.0, -20.0], [1e6, 1e7])
        self.assertAlmostEqual(errors[1e6], 2.0)
        self.assertAlmostEqual(errors[1e7], 5.0)
        with self.assertRaises(ValueError):
            tones.errors_db({1e6: -32.0}, [1e5, 1e7], [-40.0, -20.0], [3e4])


if __name__ == "__main__":
    unittest.main()
