import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import fit


class Fit(unittest.TestCase):
    def test_recovers_a_known_transfer(self):
        form = (2, 1, 0, None)
        known = [-3.9, 2 * math.pi * 30e6, 2 * math.pi * 12e6, 2 * math.pi * 250e6]
        frequencies = [1e3 * 10 ** (k / 20) for k in range(121)]
        measured = [fit.response(form, known, 2j * math.pi * f) for f in frequencies]
        values, error = fit.fit(frequencies, measured, form)
        self.assertLess(error, 1e-3)
        self.assertAlmostEqual(values[0] / known[0], 1, delta=0.01)
        for f in (1e5, 1e6, 1e7):
            s = 2j * math.pi * f
            self.assertAlmostEqual(abs(fit.response(form, values, s) / fit.response(form, known, s)), 1, delta=0.005)

    def test_integrator(self):
        form = (1, 0, 0, "integrator")
        known = [800.0, 2 * math.pi * 20e3]
        frequencies = [1e3 * 10 ** (k / 20) for k in range(41)]
        measured = [fit.response(form, known, 2j * math.pi * f) for f in frequencies]
        values, error = fit.fit(frequencies, measured, form, 1e3, 1e5)
        self.assertAlmostEqual(values[0] / known[0], 1, delta=0.01)
        self.assertAlmostEqual(values[1] / known[1], 1, delta=0.01)

    def test_high_pass(self):
        form = (1, 0, 0, "high-pass")
        known = [0.97, 2 * math.pi * 400e3]
        frequencies = [1e3 * 10 ** (k / 20) for k in range(121)]
        measured = [fit.response(form, known, 2j * math.pi * f) for f in frequencies]
        self.assertAlmostEqual(abs(measured[-1]), 0.97, delta=1e-3)
        self.assertLess(abs(measured[0]), 0.01)
        values, error = fit.fit(frequencies, measured, form)
        self.assertLess(error, 1e-3)
        self.assertAlmostEqual(values[0] / known[0], 1, delta=0.01)
        self.assertAlmostEqual(values[1] / known[1], 1, delta=0.01)

    def test_pole_pair_and_right_half_plane_zero(self):
        form = (1, 2, 1, None)
        known = [-0.02, 2 * math.pi * 2e6, -2 * math.pi * 17e6, 2 * math.pi * 70e6, 2 * math.pi * 15e6, 0.7]
        frequencies = [1e3 * 10 ** (k / 20) for k in range(121)]
        measured = [fit.response(form, known, 2j * math.pi * f) for f in frequencies]
        values, error = fit.fit(frequencies, measured, form, half_planes=(1, -1))
        self.assertLess(error, 0.01)
        self.assertLess(min(values[1:3]), 0)
        for f in (1e5, 1e6, 1e7):
            s = 2j * math.pi * f
            self.assertAlmostEqual(abs(fit.response(form, values, s) / fit.response(form, known, s)), 1, delta=0.01)

    def test_scale_sets_where_the_error_counts(self):
        form = (1, 0, 0, None)
        known = [2.0, 2 * math.pi * 1e6]
        frequencies = [1e3 * 10 ** (k / 20) for k in range(121)]
        exact = [fit.response(form, known, 2j * math.pi * f) for f in frequencies]
        # a 20 % error below 100 kHz, where the scale says it does not count
        measured = [h * (1.2 if f < 1e5 else 1.0) for f, h in zip(frequencies, exact)]
        scale = [1e3 if f < 1e5 else abs(h) for f, h in zip(frequencies, exact)]
        relative, _ = fit.fit(frequencies, measured, form, 1e3, 1e8)
        scaled, _ = fit.fit(frequencies, measured, form, 1e3, 1e8, scale=scale)
        s = 2j * math.pi * 1e7
        self.assertAlmostEqual(abs(fit.response(form, scaled, s) / fit.response(form, known, s)), 1, delta=1e-3)
        self.assertGreater(abs(fit.response(form, relative, s) / fit.response(form, known, s) - 1), 0.01)

    def test_garbled_table(self):
        path = os.path.join(tempfile.mkdtemp(), "blocks_ac.dat")
        with open(path, "w") as handle:
            handle.write(" frequency xv xv\n 1e3 1.0 0.0\n 2e3 1.0\n")
        with self.assertRaises(SystemExit):
            fit.read_table(path)

    def test_missing_header(self):
        path = os.path.join(tempfile.mkdtemp(), "blocks_ac.dat")
        with open(path, "w") as handle:
            handle.write(" 1e3 1.0 0.0\n")
        with self.assertRaises(SystemExit):
            fit.read_table(path)


if __name__ == "__main__":
    unittest.main()
