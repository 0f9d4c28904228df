import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import results_table  # noqa: E402

CORNERS = ["tt", "ss_cold"]


def records(*pairs):
    return [{"row": "psr", "where": where, "value": value} for where, value in pairs]


class WorstByCorner(unittest.TestCase):
    def test_largest_under_a_max_in_both_orders(self):
        row = {"name": "psr", "max": -26}
        for pairs in ((("tt iload=0.0001", "-36.0"), ("tt iload=0.01", "-28.5")),
                      (("tt iload=0.01", "-28.5"), ("tt iload=0.0001", "-36.0"))):
            self.assertEqual(results_table.worst_by_corner(records(*pairs), row, CORNERS), {"tt": -28.5})

    def test_smallest_under_a_min_in_both_orders(self):
        row = {"name": "psr", "min": 45}
        for pairs in ((("ss_cold iload=0.0001", "83.7"), ("ss_cold iload=0.01", "52.5")),
                      (("ss_cold iload=0.01", "52.5"), ("ss_cold iload=0.0001", "83.7"))):
            self.assertEqual(results_table.worst_by_corner(records(*pairs), row, CORNERS), {"ss_cold": 52.5})

    def test_corners_kept_apart(self):
        row = {"name": "psr", "max": -26}
        found = results_table.worst_by_corner(records(("tt", "-28.5"), ("ss_cold", "-26.6")), row, CORNERS)
        self.assertEqual(found, {"tt": -28.5, "ss_cold": -26.6})

    def test_garbled_value_fails(self):
        with self.assertRaises(results_table.BadRun):
            results_table.worst_by_corner(records(("tt", "nope")), {"name": "psr", "max": -26}, CORNERS)

    def test_unknown_corner_fails(self):
        with self.assertRaises(results_table.BadRun):
            results_table.worst_by_corner(records(("nokit_corner", "-30")), {"name": "psr", "max": -26}, CORNERS)


class Status(unittest.TestCase):
    def report(self, **item):
        return {"checks": {"spec": {"items": [dict(name="psr", **item)]}}}

    def test_statuses(self):
        self.assertEqual(results_table.status_of(self.report(status="pass"), {"name": "psr"}), "met")
        self.assertEqual(results_table.status_of(self.report(status="fail", pending="why"), {"name": "psr"}),
                         "missed, listed open")

    def test_missing_item_fails(self):
        with self.assertRaises(results_table.BadRun):
            results_table.status_of(self.report(status="pass"), {"name": "undershoot"})

    def test_unknown_status_fails(self):
        with self.assertRaises(results_table.BadRun):
            results_table.status_of(self.report(status="maybe"), {"name": "psr"})


class Source(unittest.TestCase):
    def test_sources(self):
        self.assertEqual(results_table.source_of({"figure": "model.psr_db"}), "model")
        self.assertEqual(results_table.source_of({"figure": "buffer_range.conducting_min_pct"}), "schematic")
        self.assertEqual(results_table.source_of({"figure": "psr.psr_db"}), "extracted")


if __name__ == "__main__":
    unittest.main()
