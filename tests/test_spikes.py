import math
import os
import re
import shutil
import subprocess
import tempfile
import unittest

from test_measurements import MeasurementError, deck_settings, figures, spice_number

HERE = os.path.dirname(os.path.abspath(__file__))
STAND_IN = os.path.join(HERE, "cases", "spikes_rc.inc")
DECK = os.path.normpath(os.path.join(HERE, "..", "benches", "spikes.sp"))

SPIKE_FIGURES = ("settle_pp_mv", "spike_drift_mv")
MV_TOLERANCE = 0.5
DRIFT_TOLERANCE = 0.05

# a feed slow enough that the mean still moves by about 3 mV between the two windows
UNSETTLED = [("rfeed=100 cout=300p", "rfeed=200 cout=50n")]


def pulse(deck):
    """The load's pulse(initial, pulsed, delay, rise, fall, width, period) in seconds and amperes."""
    found = re.search(r"^iload\s+vout\s+0\s+pulse\(([^)]*)\)", deck, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise AssertionError("spikes.sp has no pulsed iload from vout")
    names = ("initial", "pulsed", "delay", "rise", "fall", "width", "period")
    return dict(zip(names, (spice_number(word) for word in found.group(1).split())))


def current(spike, time):
    phase = (time - spike["delay"]) % spike["period"] if time >= spike["delay"] else -1
    low, high = spike["initial"], spike["pulsed"]
    edges = [0, spike["rise"], spike["rise"] + spike["width"], spike["rise"] + spike["width"] + spike["fall"]]
    if phase < 0 or phase >= edges[3]:
        return low
    if phase < edges[1]:
        return low + (high - low) * phase / spike["rise"]
    if phase < edges[2]:
        return high
    return high - (high - low) * (phase - edges[2]) / spike["fall"]


def steady_pp_mv(settings, spike, points=2000):
    """Peak-to-peak of a source behind r into c under the periodic load, in its periodic steady state.

    Between the corners of the load the source seen by c is a ramp u = a + b t, whose exact response is
    u - b tau + (v0 - u0 + b tau) exp(-h / tau); the run starts at the operating point and repeats the period
    until its start value stops moving.
    """
    r, c = settings["rfeed"], settings["cout"]
    tau = r * c
    period = spike["period"]
    times = [period * index / points for index in range(points + 1)]

    def source(time):
        return settings["vsource"] - r * current(spike, time)

    voltage = source(0)
    for _ in range(1000):
        start = voltage
        trace = [voltage]
        for before, after in zip(times, times[1:]):
            step = after - before
            slope = (source(after) - source(before)) / step
            voltage = source(after) - slope * tau + (voltage - source(before) + slope * tau) * math.exp(-step / tau)
            trace.append(voltage)
        if abs(voltage - start) < 1e-9:
            return (max(trace) - min(trace)) * 1000
    raise AssertionError("the synthetic feed reached no periodic steady state")


class Spikes(unittest.TestCase):
    def run_deck(self, stand_in_patch=(), deck_patch=()):
        if shutil.which("ngspice") is None:
            self.fail("ngspice is not on PATH")
        with open(DECK) as stream:
            deck = stream.read()
        with open(STAND_IN) as stream:
            stand_in = stream.read()
        for old, new in stand_in_patch:
            self.assertEqual(stand_in.count(old), 1, old)
            stand_in = stand_in.replace(old, new)
        for old, new in deck_patch:
            self.assertEqual(deck.count(old), 1, old)
            deck = deck.replace(old, new)
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(os.path.join(os.path.dirname(DECK), "measure_settle.inc"), folder)
            with open(os.path.join(folder, "regulator.inc"), "w") as stream:
                stream.write(stand_in)
            # the regulator is replaced by the stand-in, and the rest of the bench runs as written
            self.assertEqual(deck.count(".include ../spice/ldo.spice"), 1)
            deck = deck.replace(".include ../spice/ldo.spice", ".include regulator.inc")
            with open(os.path.join(folder, "spikes.sp"), "w") as stream:
                stream.write(deck)
            with open(os.path.join(folder, ".spiceinit"), "w") as stream:
                stream.write("set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n")
            done = subprocess.run(["ngspice", "-b", "spikes.sp"], cwd=folder, capture_output=True, text=True)
            curve = os.path.exists(os.path.join(folder, "spikes.dat"))
        return done.stdout + done.stderr, curve

    def test_stimulus_is_the_datasheet_pattern(self):
        with open(DECK) as stream:
            spike = pulse(stream.read())
        self.assertAlmostEqual(spike["initial"], 0.1e-3)
        self.assertAlmostEqual(spike["pulsed"] - spike["initial"], 2e-3)
        self.assertAlmostEqual(spike["width"] + (spike["rise"] + spike["fall"]) / 2, 10e-9)
        self.assertAlmostEqual(spike["period"], 100e-9)

    def test_spread_matches_analytic(self):
        with open(DECK) as stream:
            spike = pulse(stream.read())
        expected = steady_pp_mv(deck_settings(STAND_IN), spike)
        self.assertGreater(expected, 20 * MV_TOLERANCE)
        output, curve = self.run_deck()
        found = figures(output, SPIKE_FIGURES)
        self.assertAlmostEqual(found["settle_pp_mv"], expected, delta=MV_TOLERANCE)
        self.assertAlmostEqual(found["spike_drift_mv"], 0, delta=DRIFT_TOLERANCE)
        self.assertTrue(curve)

    def test_unsettled_pattern_fails_the_parse(self):
        output, _ = self.run_deck(stand_in_patch=UNSETTLED)
        self.assertRegex(output, r"(?m)^\s*spike_drift_mv\s*=")
        with self.assertRaises(MeasurementError):
            figures(output, SPIKE_FIGURES)

    def test_transient_short_of_the_window_fails_the_parse(self):
        output, _ = self.run_deck(deck_patch=[(".tran 1n 12u", ".tran 1n 11u")])
        with self.assertRaises(MeasurementError):
            figures(output, SPIKE_FIGURES)
        self.assertNotRegex(output, r"(?m)^\s*settle_pp_mv\s*=")


if __name__ == "__main__":
    unittest.main()
