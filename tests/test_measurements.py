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
SETTLE_FIGURES = ("settle_pp_mv", "overshoot_mv", "settle_error_mv", "dip_mv")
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
    "sign swapped": [("(droop_reference - vout_min)", "(vout_min - droop_reference)")],
    "overshoot side": [("min v(vout)", "max v(vout)")],
    "reference after the step": [("$droop_from - 10n", "$droop_to")],
    "release reference dropped": [("larger(vout_before, vout_before_release)", "vout_before")],
    "step reference dropped": [("larger(vout_before, vout_before_release)", "vout_before_release")],
    "smaller reference": [
        ("larger(vout_before, vout_before_release)",
         "(vout_before + vout_before_release - abs(vout_before - vout_before_release)) / 2"),
    ],
    "release reference at the step": [("$droop_release - 10n", "$droop_from - 10n")],
    "release reference after the release": [("$droop_release - 10n", "$droop_release + 1u")],
}
DROOP_CLEAR = ("unlet droop_lead release_reference_time vout_before_release droop_reference\n", "")
# steps in the trough after the release, where VOUT before the release is the higher, and near the peak
DROOP_RELEASE_GAPS = (4.7e-6, 1.6e-6)
DROOP_BROKEN_INPUTS = {
    "window start missing": ("droop_rlc.sp", [("set droop_from = 1u\n", "")]),
    "window end missing": ("droop_rlc.sp", [("set droop_to = 4u\n", "")]),
    "release after the step": ("droop_release_rlc.sp", [("set droop_release = 1u", "set droop_release = 6u")]),
    "release garbled": ("droop_release_rlc.sp", [("set droop_release = 1u", "set droop_release = lu")]),
    "release before the run": ("droop_release_rlc.sp", [("set droop_release = 1u", "set droop_release = -1u")]),
}
SETTLE_PLANTS = {
    "spread doubled": [("(settle_top - settle_bottom) * 1000", "(settle_top - settle_bottom) * 2000")],
    "overshoot sign swapped": [
        ("(larger(settle_peak, settle_end) - settle_reference)", "(settle_reference - larger(settle_peak, settle_end))"),
    ],
    "peak on the undershoot side": [("settle_peak max", "settle_peak min")],
    "error sign swapped": [
        ("larger(settle_top - settle_reference, settle_reference - settle_bottom)",
         "larger(settle_reference - settle_top, settle_bottom - settle_reference)"),
    ],
    "error above the reference only": [
        ("larger(settle_top - settle_reference, settle_reference - settle_bottom)", "(settle_top - settle_reference)"),
    ],
    "error below the reference only": [
        ("larger(settle_top - settle_reference, settle_reference - settle_bottom)", "(settle_reference - settle_bottom)"),
    ],
    "reference at the window start": [("$settle_edge - 10n", "$settle_from")],
    "dip doubled": [("settle_dip_low, settle_end)) * 1000", "settle_dip_low, settle_end)) * 2000")],
    "dip sign swapped": [
        ("settle_reference - smaller(settle_dip_low, settle_end)", "smaller(settle_dip_low, settle_end) - settle_reference"),
    ],
    "dip from the edge": [("from=settle_peak_time", "from=$settle_edge")],
    "dip over the settling window only": [("from=settle_peak_time", "from=$settle_from")],
    "dip against the peak": [
        ("settle_reference - smaller(settle_dip_low, settle_end)", "settle_peak - smaller(settle_dip_low, settle_end)"),
    ],
    "dip at the low of the whole window": [("settle_reference - smaller(settle_dip_low, settle_end)", "settle_reference - settle_bottom")],
    "window from the edge": [
        ("settle_high max v($settle_node) from=$settle_from", "settle_high max v($settle_node) from=$settle_edge"),
        ("settle_low min v($settle_node) from=$settle_from", "settle_low min v($settle_node) from=$settle_edge"),
    ],
    "window ends swapped": [
        ("settle_high max v($settle_node) from=$settle_from to=$settle_to",
         "settle_high max v($settle_node) from=$settle_to to=$settle_from"),
        ("settle_low min v($settle_node) from=$settle_from to=$settle_to",
         "settle_low min v($settle_node) from=$settle_to to=$settle_from"),
    ],
}
SETTLE_UNFOLDED = [
    ("larger(settle_high, larger(settle_start, settle_end))", "settle_high"),
    ("smaller(settle_low, smaller(settle_start, settle_end))", "settle_low"),
]
SETTLE_DIP_UNCLAMPED = [("larger(0, settle_reference - smaller(settle_dip_low, settle_end))",
                         "(settle_reference - smaller(settle_dip_low, settle_end))")]
# a feed damped enough that VOUT never comes back under its value before the release
DAMPED_FEED = 10
SETTLE_DAMPED = [("rfeed=3", f"rfeed={DAMPED_FEED}")]
SETTLE_CLEAR = ("unlet settle_window settle_start settle_end settle_high settle_low settle_top settle_bottom settle_pp_mv\n", "")
# the step case read against its edge from 5 us on, where the largest error lies below the reference
SETTLE_STEP_EDGE = [("set settle_from = 11u", "set settle_edge = 1u\nset settle_from = 6u")]
SETTLE_BROKEN_INPUTS = {
    "window start missing": ("settle_release_rlc.sp", [("set settle_from = 6u\n", "")]),
    "window end garbled": ("settle_release_rlc.sp", [("set settle_to = 31u", "set settle_to = 3lu")]),
    "window reversed": (
        "settle_release_rlc.sp", [("set settle_from = 6u", "set settle_from = 31u"), ("set settle_to = 31u", "set settle_to = 6u")],
    ),
    "node misspelt": ("settle_release_rlc.sp", [("set settle_node = vout", "set settle_node = vuot")]),
    "transient short of the window": ("settle_release_rlc.sp", [(".tran 1n 31u", ".tran 1n 20u")]),
    "window past the step case": ("settle_window_rlc.sp", [("set settle_to = 12u", "set settle_to = 13u")]),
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
                try:
                    settings[name.strip().lower()] = spice_number(value)
                except ValueError:
                    settings[name.strip().lower()] = value.strip()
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


def rlc_vout(settings):
    """VOUT of a source feeding a capacitor through r and l, with a current ramp drawn from VOUT.

    The ramp response of Z(s) = (r + sl) / (1 + src + s^2lc) is r t + (l - r^2 c) + sum of residues
    times exp(p t) over the two poles, and each edge is the difference of two ramps. With gap set, the load
    goes back to ibefore that long after the first edge.
    """
    r, l, c = settings["rfeed"], settings["lfeed"], settings["cout"]
    edge = settings["tedge"]
    change = settings["iafter"] - settings["ibefore"]
    edges = [(settings["tstep"], change / edge)]
    if "gap" in settings:
        edges.append((settings["tstep"] + settings["gap"], -change / edge))
    root = cmath.sqrt((r * c) ** 2 - 4 * l * c)
    poles = [(-r * c + root) / (2 * l * c), (-r * c - root) / (2 * l * c)]
    residues = [(r + pole * l) / (pole ** 2 * (r * c + 2 * pole * l * c)) for pole in poles]

    def ramp(time):
        if time <= 0:
            return 0.0
        return r * time + (l - r * r * c) + sum(residue * cmath.exp(pole * time) for pole, residue in zip(poles, residues)).real

    def vout(time):
        drop = sum(slope * (ramp(time - start) - ramp(time - start - edge)) for start, slope in edges)
        return settings["vsource"] - r * settings["ibefore"] - drop

    return vout


def sampled(function, start, stop, spacing):
    count = int(round((stop - start) / spacing))
    return [function(start + (stop - start) * index / count) for index in range(count + 1)]


def droop_expected(settings):
    """The fall under the value 10 ns before the step, or before the release where the deck sets one and that
    value is higher."""
    vout = rlc_vout(settings)
    start, stop = settings["droop_from"], settings["droop_to"]
    before = vout(start - 10e-9)
    reference = max(before, vout(settings["droop_release"] - 10e-9)) if "droop_release" in settings else before
    lowest = min(sampled(vout, start, stop, 50e-12))
    return {"undershoot_mv": (reference - lowest) * 1000, "settle_error_mv": (vout(stop) - before) * 1000}


def settle_expected(settings):
    """Spread over the window and, with an edge, the peak, the largest error and the deepest dip after the peak,
    each against the value 10 ns before the edge."""
    vout = rlc_vout(settings)
    window = sampled(vout, settings["settle_from"], settings["settle_to"], 1e-9)
    expected = {"settle_pp_mv": (max(window) - min(window)) * 1000}
    if "settle_edge" in settings:
        before = vout(settings["settle_edge"] - 10e-9)
        peak = max(sampled(vout, settings["settle_edge"], settings["settle_to"], 1e-9))
        expected["overshoot_mv"] = (peak - before) * 1000
        expected["settle_error_mv"] = max(max(window) - before, before - min(window)) * 1000
        expected["dip_mv"] = max(0.0, before - dip_low(vout, settings)) * 1000
    return expected


def dip_low(vout, settings):
    """Lowest value from the peak after the edge to the end of the window."""
    after = sampled(vout, settings["settle_edge"], settings["settle_to"], 1e-9)
    peak = max(range(len(after)), key=after.__getitem__)
    return min(after[peak:])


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
            deck = patched(deck, deck_patch)
            reference = f".include ../../benches/{include}"
            if reference not in deck:
                raise AssertionError(f"{case} does not include {include}")
            deck = deck.replace(reference, f".include {include_copy}")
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

    def droop_cases(self):
        """Each case with its deck patch and known figures: the step alone, and the step after a release at each gap,
        with the window that the case's control block sets from the gap."""
        yield "droop_rlc.sp", [], self.droop_expected()
        release = deck_settings(os.path.join(CASES, "droop_release_rlc.sp"))
        for gap in DROOP_RELEASE_GAPS:
            window = {"gap": gap, "droop_from": release["tstep"] + gap, "droop_to": release["tstep"] + gap + 2e-6}
            yield "droop_release_rlc.sp", [("gap=4.7u", f"gap={gap:g}")], droop_expected({**release, **window})

    def settle_cases(self):
        """Each case with its deck patch and known figures: the release, the step read over a window only, the step
        read against its edge as well, and the release that follows a step."""
        release = deck_settings(os.path.join(CASES, "settle_release_rlc.sp"))
        window = deck_settings(os.path.join(CASES, "settle_window_rlc.sp"))
        yield "settle_release_rlc.sp", [], settle_expected(release)
        yield "settle_window_rlc.sp", [], settle_expected(window)
        yield "settle_window_rlc.sp", SETTLE_STEP_EDGE, settle_expected({**window, "settle_edge": 1e-6, "settle_from": 6e-6})
        yield "settle_step_release_rlc.sp", [], settle_expected(deck_settings(os.path.join(CASES, "settle_step_release_rlc.sp")))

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
        for case, deck_patch, expected in self.droop_cases():
            with self.subTest(case=case, deck_patch=deck_patch):
                found = figures(self.run_case(case, "measure_droop.inc", deck_patch=deck_patch), DROOP_FIGURES)
                self.assertEqual(misses(found, expected, MV_TOLERANCE), [])

    def test_droop_analytic_has_a_dip(self):
        expected = self.droop_expected()
        self.assertGreater(expected["undershoot_mv"] + expected["settle_error_mv"], 10 * MV_TOLERANCE)

    def test_droop_release_cases_hold_either_reference(self):
        """The step in the trough after the release falls from the release's value, and the step near the peak from
        its own, each by a clear margin."""
        settings = deck_settings(os.path.join(CASES, "droop_release_rlc.sp"))
        trough, peak = DROOP_RELEASE_GAPS
        margins = []
        for gap in (trough, peak):
            vout = rlc_vout({**settings, "gap": gap})
            margins.append((vout(settings["droop_release"] - 10e-9) - vout(settings["tstep"] + gap - 10e-9)) * 1000)
        self.assertGreater(margins[0], 10 * MV_TOLERANCE)
        self.assertLess(margins[1], -10 * MV_TOLERANCE)

    def test_droop_planted_errors_are_rejected(self):
        for plant, patch in DROOP_PLANTS.items():
            rejected = []
            for case, deck_patch, expected in self.droop_cases():
                output = self.run_case(case, "measure_droop.inc", patch, deck_patch)
                try:
                    rejected.extend(misses(figures(output, DROOP_FIGURES), expected, MV_TOLERANCE))
                except MeasurementError as error:
                    rejected.append(str(error))
            with self.subTest(plant=plant):
                self.assertTrue(rejected, f"{plant} passed the comparison")

    def test_droop_broken_input_fails_the_parse(self):
        for broken, (case, deck_patch) in DROOP_BROKEN_INPUTS.items():
            with self.subTest(broken=broken):
                output = self.run_case(case, "measure_droop.inc", deck_patch=deck_patch)
                with self.assertRaises(MeasurementError):
                    figures(output, DROOP_FIGURES)
                self.assertNotRegex(output, r"(?m)^\s*undershoot_mv\s*=")

    def test_droop_rerun_keeps_no_stale_figure(self):
        """A second reading whose release lies before the run prints no undershoot, rather than the first one again."""
        rerun = [("\n.end\n", "\n.control\nset droop_release = -1u\n.endc\n\n"
                                ".include ../../benches/measure_droop.inc\n\n.end\n")]
        output = self.run_case("droop_release_rlc.sp", "measure_droop.inc", deck_patch=rerun)
        self.assertEqual(len(re.findall(r"(?m)^\s*undershoot_mv\s*=", output)), 1)
        with self.assertRaises(MeasurementError):
            figures(output, DROOP_FIGURES)
        stale = self.run_case("droop_release_rlc.sp", "measure_droop.inc", [DROOP_CLEAR], rerun)
        self.assertEqual(len(re.findall(r"(?m)^\s*undershoot_mv\s*=", stale)), 2)

    def test_settle_matches_analytic(self):
        for case, deck_patch, expected in self.settle_cases():
            with self.subTest(case=case, edge=bool(deck_patch)):
                found = figures(self.run_case(case, "measure_settle.inc", deck_patch=deck_patch), tuple(expected))
                self.assertEqual(misses(found, expected, MV_TOLERANCE), [])

    def test_settle_analytic_is_clear_of_its_faults(self):
        """Every figure is well clear of zero, and every two figures are told apart in at least one case, so a figure
        read in place of another is caught."""
        apart = set()
        for case, deck_patch, expected in self.settle_cases():
            for name, value in expected.items():
                with self.subTest(case=case, edge=bool(deck_patch), figure=name):
                    self.assertGreater(value, 10 * MV_TOLERANCE)
            apart.update((first, second) for first in expected for second in expected
                         if abs(expected[first] - expected[second]) > 3 * MV_TOLERANCE)
        for first in SETTLE_FIGURES:
            for second in SETTLE_FIGURES:
                if first != second:
                    with self.subTest(first=first, second=second):
                        self.assertIn((first, second), apart)

    def test_dip_is_clamped_at_zero(self):
        """A release that never brings VOUT back under its earlier value reads no dip, where the plain difference
        would be negative."""
        settings = deck_settings(os.path.join(CASES, "settle_release_rlc.sp"))
        damped = {**settings, "rfeed": DAMPED_FEED}
        vout = rlc_vout(damped)
        below = (vout(damped["settle_edge"] - 10e-9) - dip_low(vout, damped)) * 1000
        self.assertLess(below, -10 * MV_TOLERANCE)
        output = self.run_case("settle_release_rlc.sp", "measure_settle.inc", deck_patch=SETTLE_DAMPED)
        self.assertAlmostEqual(figures(output, ("dip_mv",))["dip_mv"], 0, delta=MV_TOLERANCE)
        unclamped = self.run_case("settle_release_rlc.sp", "measure_settle.inc", SETTLE_DIP_UNCLAMPED, SETTLE_DAMPED)
        self.assertAlmostEqual(figures(unclamped, ("dip_mv",))["dip_mv"], below, delta=MV_TOLERANCE)

    def test_settle_without_edge_prints_the_spread_only(self):
        output = self.run_case("settle_window_rlc.sp", "measure_settle.inc")
        figures(output, ("settle_pp_mv",))
        self.assertNotRegex(output, r"(?m)^\s*(overshoot_mv|settle_error_mv|dip_mv)\s*=")

    def test_settle_planted_errors_are_rejected(self):
        for plant, patch in SETTLE_PLANTS.items():
            rejected = []
            for case, deck_patch, expected in self.settle_cases():
                output = self.run_case(case, "measure_settle.inc", patch, deck_patch)
                try:
                    rejected.extend(misses(figures(output, tuple(expected)), expected, MV_TOLERANCE))
                except MeasurementError as error:
                    rejected.append(str(error))
            with self.subTest(plant=plant):
                self.assertTrue(rejected, f"{plant} passed the comparison")

    def test_settle_broken_input_fails_the_parse(self):
        for broken, (case, deck_patch) in SETTLE_BROKEN_INPUTS.items():
            with self.subTest(broken=broken):
                output = self.run_case(case, "measure_settle.inc", deck_patch=deck_patch)
                with self.assertRaises(MeasurementError):
                    figures(output, ("settle_pp_mv",))
                self.assertNotRegex(output, r"(?m)^\s*settle_pp_mv\s*=")

    def test_only_the_folded_ends_fail_a_short_run(self):
        short = [(".tran 1n 31u", ".tran 1n 20u")]
        output = self.run_case("settle_release_rlc.sp", "measure_settle.inc", SETTLE_UNFOLDED, short)
        self.assertRegex(output, r"(?m)^\s*settle_pp_mv\s*=")

    def test_release_edge_missing_or_late_fails_the_parse(self):
        for deck_patch in ([("set settle_edge = 1u\n", "")], [("set settle_edge = 1u", "set settle_edge = 7u")]):
            with self.subTest(deck_patch=deck_patch):
                output = self.run_case("settle_release_rlc.sp", "measure_settle.inc", deck_patch=deck_patch)
                with self.assertRaises(MeasurementError):
                    figures(output, SETTLE_FIGURES)
                self.assertNotRegex(output, r"(?m)^\s*(overshoot_mv|settle_error_mv|dip_mv)\s*=")

    def test_settle_rerun_keeps_no_stale_figure(self):
        """A second reading whose window lies past the transient prints nothing, rather than the first reading again."""
        rerun = [("\n.end\n", "\n.control\nset settle_from = 40u\nset settle_to = 41u\n.endc\n\n"
                                ".include ../../benches/measure_settle.inc\n\n.end\n")]
        output = self.run_case("settle_release_rlc.sp", "measure_settle.inc", deck_patch=rerun)
        self.assertEqual(len(re.findall(r"(?m)^\s*settle_pp_mv\s*=", output)), 1)
        self.assertEqual(len(re.findall(r"(?m)^\s*dip_mv\s*=", output)), 1)
        with self.assertRaises(MeasurementError):
            figures(output, ("settle_pp_mv",))
        stale = self.run_case("settle_release_rlc.sp", "measure_settle.inc", [SETTLE_CLEAR], rerun)
        self.assertEqual(len(re.findall(r"(?m)^\s*settle_pp_mv\s*=", stale)), 2)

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
