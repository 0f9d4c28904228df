import cmath
import math
import os
import re
import shutil
import subprocess
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
BENCHES = os.path.normpath(os.path.join(HERE, "..", "benches"))

PSR_FIGURES = ("psr_db", "psr_1mhz_db", "psr_hf_db")
DROOP_FIGURES = ("undershoot_mv", "settle_error_mv")
DB_TOLERANCE = 0.1
MV_TOLERANCE = 1.0

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# planted errors, each a list of (text in the include, its replacement)
PSR_PLANTS = {
    "ratio doubled": [("db(v(vout) / v(vd))", "db(2 * v(vout) / v(vd))")],
    "ratio inverted": [("db(v(vout) / v(vd))", "db(v(vd) / v(vout))")],
    "window edges swapped": [("from=9.99k to=10.01meg", "from=10.01meg to=9.99k")],
    "old window without edge reads": [
        ("from=9.99k to=10.01meg", "from=10k to=10meg"),
        ("larger(larger(psr_band_db, psr_10k_db), psr_10meg_db)", "psr_band_db"),
    ],
}
PSR_SINGLE_GUARDS = {
    "old window with edge reads": [("from=9.99k to=10.01meg", "from=10k to=10meg")],
    "edge reads dropped": [("larger(larger(psr_band_db, psr_10k_db), psr_10meg_db)", "psr_band_db")],
}
DROOP_PLANTS = {
    "sign swapped": [("(vout_before - vout_min)", "(vout_min - vout_before)")],
    "overshoot side": [("min v(vout)", "max v(vout)")],
    "reference after the step": [("$droop_from - 10n", "$droop_to")],
}


class MeasurementError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def deck_settings(path):
    """The .param values and the control variables set in a case deck."""
    settings = {}
    with open(path) as stream:
        for line in stream:
            words = line.strip()
            if words.lower().startswith(".param"):
                for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", words[6:]):
                    settings[name.lower()] = spice_number(value)
            elif words.lower().startswith("set "):
                name, _, value = words[4:].partition("=")
                settings[name.strip().lower()] = spice_number(value)
    return settings


def patched(text, patch):
    for old, new in patch:
        if text.count(old) != 1:
            raise AssertionError(f"the patch expects {old!r} exactly once")
        text = text.replace(old, new)
    return text


def figures(output, names):
    """Each named figure as printed, 'name = number'; any error, failed measure or missing vector raises."""
    for line in output.splitlines():
        if re.search(r"\berror\b|\bfailed\b|not available", line, re.IGNORECASE):
            raise MeasurementError(f"ngspice reported: {line.strip()}")
    found = {}
    for name in names:
        values = []
        for line in output.splitlines():
            match = re.match(rf"\s*{name}\s*=\s*(\S+)", line)
            if match:
                try:
                    values.append(float(match.group(1)))
                except ValueError:
                    raise MeasurementError(f"{name}: not a number: {line.strip()}")
        if not values:
            raise MeasurementError(f"{name}: not printed")
        # meas and print both report a figure, with different numbers of digits
        if any(not math.isclose(value, values[-1], rel_tol=1e-5, abs_tol=1e-9) for value in values):
            raise MeasurementError(f"{name}: printed with different values {values}")
        found[name] = values[-1]
    return found


def misses(found, expected, tolerance):
    return [f"{name}: {found[name]:.4g} against {value:.4g}" for name, value in expected.items() if abs(found[name] - value) > tolerance]


def worst_db(response, low, high, points=4000):
    frequencies = [low * (high / low) ** (index / points) for index in range(points + 1)]
    return max(20 * math.log10(abs(response(frequency))) for frequency in frequencies)


def psr_expected(response):
    return {
        "psr_db": worst_db(response, 10e3, 10e6),
        "psr_1mhz_db": 20 * math.log10(abs(response(1e6))),
        "psr_hf_db": worst_db(response, 10e6, 200e6),
    }


def shelf(settings):
    def response(frequency):
        top = 1 / (1 / settings["rtop"] + 2j * math.pi * frequency * settings["ctop"])
        return settings["rbottom"] / (settings["rbottom"] + top)

    return response


def lowpass(settings):
    return lambda frequency: 1 / (1 + 2j * math.pi * frequency * settings["rseries"] * settings["cshunt"])


def droop_expected(settings):
    """VOUT of a source feeding a capacitor through r and l, with a current ramp drawn from VOUT.

    The ramp response of Z(s) = (r + sl) / (1 + src + s^2lc) is r t + (l - r^2 c) + sum of residues
    times exp(p t) over the two poles, and the edge is the difference of two ramps.
    """
    r, l, c = settings["rfeed"], settings["lfeed"], settings["cout"]
    step, edge = settings["tstep"], settings["tedge"]
    slope = (settings["iafter"] - settings["ibefore"]) / edge
    root = cmath.sqrt((r * c) ** 2 - 4 * l * c)
    poles = [(-r * c + root) / (2 * l * c), (-r * c - root) / (2 * l * c)]
    residues = [(r + pole * l) / (pole ** 2 * (r * c + 2 * pole * l * c)) for pole in poles]

    def ramp(time):
        if time <= 0:
            return 0.0
        return r * time + (l - r * r * c) + sum(residue * cmath.exp(pole * time) for pole, residue in zip(poles, residues)).real

    def vout(time):
        return settings["vsource"] - r * settings["ibefore"] - slope * (ramp(time - step) - ramp(time - step - edge))

    start, stop = settings["droop_from"], settings["droop_to"]
    before = vout(start - 10e-9)
    count = int(round((stop - start) / 50e-12))
    lowest = min(vout(start + (stop - start) * index / count) for index in range(count + 1))
    return {"undershoot_mv": (before - lowest) * 1000, "settle_error_mv": (vout(stop) - before) * 1000}


class Measurements(unittest.TestCase):
    def run_case(self, case, include, include_patch=(), deck_patch=()):
        """ngspice output of a case deck, run with a copy of the named include, patched if asked."""
        if shutil.which("ngspice") is None:
            self.fail("ngspice is not on PATH")
        deck_path = os.path.join(CASES, case)
        with open(deck_path) as stream:
            deck = stream.read()
        with open(os.path.join(BENCHES, include)) as stream:
            measurement = stream.read()
        with tempfile.TemporaryDirectory() as folder:
            include_copy = os.path.join(folder, include)
            with open(include_copy, "w") as stream:
                stream.write(patched(measurement, include_patch))
            deck = patched(deck, [(f".include ../../benches/{include}", f".include {include_copy}"), *deck_patch])
            with open(os.path.join(folder, case), "w") as stream:
                stream.write(deck)
            # the settings signoff runs the benches with
            with open(os.path.join(folder, ".spiceinit"), "w") as stream:
                stream.write("set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n")
            done = subprocess.run(["ngspice", "-b", case], cwd=folder, capture_output=True, text=True)
        return done.stdout + done.stderr

    def psr_cases(self):
        for case, model in (("psr_shelf.sp", shelf), ("psr_lowpass.sp", lowpass)):
            yield case, psr_expected(model(deck_settings(os.path.join(CASES, case))))

    def droop_expected(self):
        return droop_expected(deck_settings(os.path.join(CASES, "droop_rlc.sp")))

    def test_psr_matches_analytic(self):
        for case, expected in self.psr_cases():
            with self.subTest(case=case):
                found = figures(self.run_case(case, "measure_psr.inc"), PSR_FIGURES)
                self.assertEqual(misses(found, expected, DB_TOLERANCE), [])

    def test_shelf_worst_is_the_10mhz_edge(self):
        response = shelf(deck_settings(os.path.join(CASES, "psr_shelf.sp")))
        edge = 20 * math.log10(abs(response(10e6)))
        below = 20 * math.log10(abs(response(10e6 * 10 ** (-1 / 40))))
        self.assertAlmostEqual(psr_expected(response)["psr_db"], edge, delta=1e-9)
        self.assertGreater(edge - below, 3 * DB_TOLERANCE)

    def test_psr_planted_errors_are_rejected(self):
        for plant, patch in PSR_PLANTS.items():
            rejected = []
            for case, expected in self.psr_cases():
                found = figures(self.run_case(case, "measure_psr.inc", patch), PSR_FIGURES)
                rejected.extend(misses(found, expected, DB_TOLERANCE))
            with self.subTest(plant=plant):
                self.assertTrue(rejected, f"{plant} passed the comparison")

    def test_either_psr_edge_guard_alone_holds_the_edge(self):
        for guard, patch in PSR_SINGLE_GUARDS.items():
            for case, expected in self.psr_cases():
                with self.subTest(guard=guard, case=case):
                    found = figures(self.run_case(case, "measure_psr.inc", patch), PSR_FIGURES)
                    self.assertEqual(misses(found, expected, DB_TOLERANCE), [])

    def test_droop_matches_analytic(self):
        found = figures(self.run_case("droop_rlc.sp", "measure_droop.inc"), DROOP_FIGURES)
        self.assertEqual(misses(found, self.droop_expected(), MV_TOLERANCE), [])

    def test_droop_analytic_has_a_dip(self):
        expected = self.droop_expected()
        self.assertGreater(expected["undershoot_mv"] + expected["settle_error_mv"], 10 * MV_TOLERANCE)

    def test_droop_planted_errors_are_rejected(self):
        expected = self.droop_expected()
        for plant, patch in DROOP_PLANTS.items():
            with self.subTest(plant=plant):
                found = figures(self.run_case("droop_rlc.sp", "measure_droop.inc", patch), DROOP_FIGURES)
                self.assertTrue(misses(found, expected, MV_TOLERANCE), f"{plant} passed the comparison")

    def test_failed_psr_measure_fails_the_parse(self):
        output = self.run_case("psr_shelf.sp", "measure_psr.inc", deck_patch=[("ac dec 40 1k 1g", "ac dec 40 1k 5meg")])
        with self.assertRaises(MeasurementError):
            figures(output, PSR_FIGURES)
        self.assertNotRegex(output, r"(?m)^\s*psr_db\s*=")

    def test_failed_droop_measure_fails_the_parse(self):
        output = self.run_case("droop_rlc.sp", "measure_droop.inc", deck_patch=[(".tran 0.2n 4u", ".tran 0.2n 3u")])
        with self.assertRaises(MeasurementError):
            figures(output, DROOP_FIGURES)
        self.assertNotRegex(output, r"(?m)^\s*undershoot_mv\s*=")

    def test_missing_or_garbled_figure_fails_the_parse(self):
        output = self.run_case("psr_shelf.sp", "measure_psr.inc")
        figures(output, PSR_FIGURES)
        without = "\n".join(line for line in output.splitlines() if not re.match(r"\s*psr_db\s*=", line))
        garbled = re.sub(r"(?m)^(psr_hf_db = )-", r"\1x", output)
        self.assertNotEqual(garbled, output)
        for broken in (without, garbled, ""):
            with self.assertRaises(MeasurementError):
                figures(broken, PSR_FIGURES)


if __name__ == "__main__":
    unittest.main()
