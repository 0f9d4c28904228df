import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, ".."))
CASE = os.path.join(HERE, "cases", "stress_devices.sp")
INCLUDE = os.path.join(ROOT, "benches", "measure_stress.inc")
SCRIPT = os.path.join(ROOT, "scripts", "device_voltage.py")

# the case's own figures: m1 from drain at 1.7 V to gate at -0.4 V at 2 us, x1.m2 at 1.2 V throughout
PEAK_V = 2.1
PEAK_US = 2.0
HELD_V = 1.2
TOLERANCE_V = 1e-3


class DeviceVoltage(unittest.TestCase):
    def run_case(self, deck_patch=(), after=None):
        """the measurement's output and exit status on the case, run by ngspice in a scratch folder"""
        if shutil.which("ngspice") is None:
            self.fail("ngspice is not on PATH")
        with open(CASE) as stream:
            deck = stream.read()
        for old, new in deck_patch:
            self.assertEqual(deck.count(old), 1, old)
            deck = deck.replace(old, new)
        with tempfile.TemporaryDirectory() as folder:
            deck = deck.replace(".include ../../benches/measure_stress.inc", f".include {INCLUDE}")
            with open(os.path.join(folder, "case.sp"), "w") as stream:
                stream.write(deck)
            spice = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, capture_output=True, text=True)
            self.assertEqual(spice.returncode, 0, spice.stdout + spice.stderr)
            if after:
                after(folder)
            done = subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True)
        return done.returncode, done.stdout + done.stderr

    def worst(self, output):
        figure = re.findall(r"^terminal_v = (\S+)$", output, re.MULTILINE)
        self.assertEqual(len(figure), 1, output)
        devices = re.findall(r"^worst device (\S+) (\w-\w) (\S+) V at (\S+) us$", output, re.MULTILINE)
        return float(figure[0]), [(name, pair, float(value), float(at)) for name, pair, value, at in devices]

    def test_known_peak(self):
        status, output = self.run_case()
        self.assertEqual(status, 0, output)
        figure, devices = self.worst(output)
        self.assertAlmostEqual(figure, PEAK_V, delta=TOLERANCE_V)
        self.assertEqual(devices[0][:2], ("m1", "d-g"))
        self.assertAlmostEqual(devices[0][3], PEAK_US, delta=0.01)
        self.assertEqual(devices[1][0], "x1.m2")
        self.assertAlmostEqual(devices[1][2], HELD_V, delta=TOLERANCE_V)

    def test_either_order(self):
        """the held device, listed after m1, made the larger must lead"""
        status, output = self.run_case([("vtop top 0 1.2", "vtop top 0 2.4")])
        self.assertEqual(status, 0, output)
        figure, devices = self.worst(output)
        self.assertAlmostEqual(figure, 2.4, delta=TOLERANCE_V)
        self.assertEqual(devices[0][0], "x1.m2")
        self.assertAlmostEqual(devices[1][2], PEAK_V, delta=TOLERANCE_V)

    def test_swapped_sign(self):
        """drain and gate swapped: the same spread, read from gate to drain"""
        status, output = self.run_case([("m1 drain gate 0 0", "m1 gate drain 0 0")])
        self.assertEqual(status, 0, output)
        figure, devices = self.worst(output)
        self.assertAlmostEqual(figure, PEAK_V, delta=TOLERANCE_V)
        self.assertEqual(devices[0][:2], ("m1", "g-d"))

    def test_bulk_counts(self):
        """a bulk held apart from the other terminals sets the figure"""
        status, output = self.run_case([("m2 top 0 0 0 nsyn", "m2 0 0 0 top nsyn"), ("vtop top 0 1.2", "vtop top 0 -2.6")])
        self.assertEqual(status, 0, output)
        figure, devices = self.worst(output)
        self.assertAlmostEqual(figure, 2.6, delta=TOLERANCE_V)
        self.assertEqual(devices[0][:2], ("x1.m2", "d-b"))

    def assert_fails(self, status, output):
        self.assertNotEqual(status, 0, output)
        self.assertNotIn("terminal_v", output)

    def test_missing_raw_fails(self):
        status, output = self.run_case(after=lambda folder: os.remove(os.path.join(folder, "stress.raw")))
        self.assert_fails(status, output)

    def test_cut_raw_fails(self):
        def cut(folder):
            path = os.path.join(folder, "stress.raw")
            with open(path, "rb") as stream:
                data = stream.read()
            with open(path, "wb") as stream:
                stream.write(data[:-100])
        status, output = self.run_case(after=cut)
        self.assert_fails(status, output)

    def test_unsaved_node_fails(self):
        status, output = self.run_case([("tran 10n 4u", "save v(drain)\ntran 10n 4u")])
        self.assert_fails(status, output)

    def test_no_transistor_fails(self):
        status, output = self.run_case([("m1 drain gate 0 0 nsyn w=1u l=1u", "r1 drain gate 1k"),
                                        ("m2 top 0 0 0 nsyn w=1u l=1u", "r2 top 0 1k")])
        self.assert_fails(status, output)

    def test_garbled_device_line_fails(self):
        def garble(folder):
            path = os.path.join(folder, "stress_listing.txt")
            with open(path) as stream:
                text = stream.read()
            with open(path, "w") as stream:
                stream.write(re.sub(r"(: m1) drain gate 0 0 .*", r"\1 drain", text))
        status, output = self.run_case(after=garble)
        self.assert_fails(status, output)


if __name__ == "__main__":
    unittest.main()
