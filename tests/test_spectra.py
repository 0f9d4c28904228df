import math
import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import spectra  # noqa: E402

STEP = 1e-9
VDD = 1.8
VOUT = 1.4
LOAD = 1e-2


def triangle(time_s, frequency, peak_to_peak):
    cycle = time_s * frequency - math.floor(time_s * frequency)
    if cycle < 0.25:
        return peak_to_peak * 2 * cycle
    if cycle < 0.75:
        return peak_to_peak * (1 - 2 * cycle)
    return peak_to_peak * (2 * cycle - 2)


def spike(time_s, frequency, amplitude, width, rise):
    into = time_s - math.floor(time_s * frequency) / frequency
    if into < rise:
        return amplitude * into / rise
    if into < width:
        return amplitude
    if into < width + rise:
        return amplitude * (width + rise - into) / rise
    return 0.0


def write_record(path, stimulus, fundamental, samples, vdd, iload, vout, start=20e-6):
    with open(path, "w") as stream:
        stream.write(f"# {stimulus} {fundamental:.9e}\ntime vdd iload vout\n")
        for index in range(samples):
            t = start + index * STEP
            stream.write(f"{t:.15e} {vdd(t):.12e} {iload(t):.12e} {vout(t):.12e}\n")


def triangle_line(order, peak_to_peak):
    """peak amplitude of an odd harmonic of a triangle"""
    return 4 * peak_to_peak / (math.pi * order) ** 2


def gain_db(order):
    return -40.0 + order


class Records(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.path = os.path.join(self.folder, "record.dat")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def buck(self, samples=10000, frequency=1e6, flat=False):
        orders = range(1, 50, 2)

        def vout(t):
            # each harmonic of the triangle scaled by its own gain, in phase with vdd
            return VOUT + sum(10 ** (gain_db(n) / 20) * triangle_line(n, 0.1) * (-1) ** ((n - 1) // 2)
                              * math.sin(2 * math.pi * n * frequency * t) for n in orders)

        vdd = (lambda t: VDD) if flat else (lambda t: VDD + triangle(t, frequency, 0.1))
        write_record(self.path, "buck", frequency, samples, vdd, lambda t: LOAD, vout, start=0.0)

    def spikes(self, samples=20000, ohms=2.0):
        current = lambda t: spike(t, 50e3, 2e-3, 50e-9, 5e-9)
        write_record(self.path, "spikes", 50e3, samples, lambda t: VDD, lambda t: LOAD + current(t),
                     lambda t: VOUT - ohms * current(t))

    def test_triangle_tones(self):
        self.buck()
        result = spectra.measure(self.path)
        self.assertEqual([row["order"] for row in result["rows"]], list(range(1, 50, 2)))
        for row in result["rows"]:
            self.assertAlmostEqual(row["frequency"], row["order"] * 1e6)
            self.assertAlmostEqual(row["drive"] / triangle_line(row["order"], 0.1), 1, delta=0.01)
            self.assertAlmostEqual(row["db"], gain_db(row["order"]), delta=0.1)
        self.assertAlmostEqual(result["rows"][0]["drive"], 0.0405, delta=0.0002)
        self.assertAlmostEqual(result["drive_pp"], 0.1, delta=0.001)

    def test_spike_tones(self):
        self.spikes()
        result = spectra.measure(self.path)
        self.assertEqual([row["order"] for row in result["rows"]], spectra.SPIKE_HARMONICS)
        for row in result["rows"]:
            frequency = row["frequency"]
            expected = 2 * 50e3 * 2e-3 * 50e-9 * abs(math.sin(math.pi * frequency * 50e-9) / (math.pi * frequency * 50e-9)
                                                       * math.sin(math.pi * frequency * 5e-9) / (math.pi * frequency * 5e-9))
            self.assertAlmostEqual(row["drive"] / expected, 1, delta=0.005)
            self.assertAlmostEqual(row["ratio"], 2.0, delta=0.002)
        self.assertAlmostEqual(result["rows"][0]["drive"], 1e-5, delta=1e-7)
        self.assertAlmostEqual(result["vout_pp"], 4e-3, delta=1e-5)

    def test_fft_agrees_with_the_dft(self):
        self.spikes()
        result = spectra.measure(self.path)
        self.assertEqual(len(result["frequencies"]), 1000)
        for row in result["rows"]:
            self.assertAlmostEqual(result["spectrum"][row["order"] - 1] / row["vout"], 1, delta=1e-6)

    def test_ten_megahertz_triangle(self):
        self.buck(frequency=1e7)
        result = spectra.measure(self.path)
        self.assertEqual([row["frequency"] for row in result["rows"]], [1e7, 3e7, 5e7])
        self.assertAlmostEqual(result["rows"][1]["db"], gain_db(3), delta=0.05)

    def test_missing_file(self):
        with self.assertRaises(OSError):
            spectra.measure(os.path.join(self.folder, "absent.dat"))

    def test_empty_file(self):
        open(self.path, "w").close()
        with self.assertRaises(ValueError):
            spectra.measure(self.path)

    def edited(self, change):
        self.spikes(samples=2000)
        with open(self.path) as stream:
            lines = stream.read().split("\n")
        with open(self.path, "w") as stream:
            stream.write("\n".join(change(lines)))
        with self.assertRaises(ValueError):
            spectra.read_record(self.path)

    def test_unknown_stimulus(self):
        self.edited(lambda lines: ["# steps 5e4"] + lines[1:])

    def test_swapped_columns(self):
        self.edited(lambda lines: lines[:1] + ["time iload vdd vout"] + lines[2:])

    def test_short_line(self):
        self.edited(lambda lines: lines[:100] + [" ".join(lines[100].split()[:3])] + lines[101:])

    def test_word_in_a_sample(self):
        self.edited(lambda lines: lines[:100] + [lines[100].replace(lines[100].split()[3], "vout")] + lines[101:])

    def test_not_a_number(self):
        self.edited(lambda lines: lines[:100] + [lines[100].replace(lines[100].split()[3], "nan")] + lines[101:])

    def test_dropped_sample(self):
        self.edited(lambda lines: lines[:100] + lines[101:])

    def test_partial_period(self):
        self.buck(samples=10500)
        with self.assertRaises(ValueError):
            spectra.measure(self.path)

    def test_no_supply_tone(self):
        self.buck(flat=True)
        with self.assertRaises(ValueError):
            spectra.measure(self.path)


class Verdicts(unittest.TestCase):
    def test_limit_and_band(self):
        self.assertEqual(spectra.verdict(1e6, -26.0), "met")
        self.assertEqual(spectra.verdict(1e6, -25.9), "miss")
        self.assertEqual(spectra.verdict(1e6, 26.5), "miss")
        self.assertEqual(spectra.verdict(1e4, -20.0), "miss")
        self.assertEqual(spectra.verdict(1e7, -20.0), "miss")
        self.assertEqual(spectra.verdict(9e3, -20.0), "outside band")
        self.assertEqual(spectra.verdict(3e7, -20.0), "outside band")

    def test_miss_reaches_the_page(self):
        rows = [{"order": 1, "frequency": 2e6, "drive": 0.0405, "vout": 0.0041, "ratio": 0.101, "db": -19.9},
                {"order": 3, "frequency": 6e6, "drive": 0.0045, "vout": 1e-4, "ratio": 0.022, "db": -33.1}]
        points = [{"corner": corner, "load": 1e-2, "params": "params", "error": None,
                   "results": [{"stimulus": "buck", "fundamental": 2e6, "rows": rows, "vout_pp": 0.009, "drive_pp": 0.1,
                                "drive_low": low}]}
                  for corner, low in (("tt", 1.75), ("ss_hot", 1.648))]
        points.append({"corner": "ff_hot", "load": 1e-4, "params": "params", "results": [], "error": "no params.svh, not run"})
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "spectra.rst")
            spectra.write_page(points, folder, path)
            with open(path) as stream:
                lines = stream.read().split("\n")
        tones = [line.split() for line in lines if line.split()[:1] in (["2"], ["tt"], ["ss_hot"])]
        self.assertIn(["2", "1", "2", "40.500", "4.1000", "-19.9", "miss"], tones)
        self.assertIn(["2", "3", "6", "4.500", "0.1000", "-33.1", "met"], tones)
        self.assertIn(["ss_hot", "10", "mA", "2", "1", "2", "40.500", "4.1000", "-19.9", "miss"], tones)
        self.assertIn(["tt", "10", "mA", "2", "1.750", "9.00", "-19.9", "2", "1"], tones)
        self.assertTrue(any(line.startswith("At ss_hot ") and "1.65 V" in line for line in lines))
        self.assertTrue(any("ff_hot" in line and "not run" in line for line in lines))


if __name__ == "__main__":
    unittest.main()
