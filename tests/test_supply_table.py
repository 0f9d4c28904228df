import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import supply_table

VALUES = [454.75, 604.74, 419.95, 562.15, 393.77, 476.43, 0.033285, 0.05531]


def write_run(folder, corner, values, extra=""):
    path = os.path.join(folder, "spec", "dc", corner)
    os.makedirs(path, exist_ok=True)
    with open(os.path.join(path, "run.log"), "w") as stream:
        stream.write("vout_span_mv = 5.1e-01\n" + extra)
        for (_, name), value in zip(supply_table.COLUMNS, values):
            stream.write(f"{name} = {value:.10e}\n")


class SupplyTable(unittest.TestCase):
    def test_known_values_in_their_columns(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, "tt", VALUES)
            write_run(folder, "ff_hot", list(reversed(VALUES)))
            lines = supply_table.table(folder, ["tt", "ff_hot"]).splitlines()
        self.assertEqual(lines[2], "| tt | 455 | 605 | 420 | 562 | 394 | 476 | 0.0333 | 0.0553 |")
        self.assertEqual(lines[3], "| ff_hot | 0.0553 | 0.0333 | 476 | 394 | 562 | 420 | 605 | 455 |")

    def test_missing_figure_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, "tt", VALUES[:-1])
            with self.assertRaises(supply_table.BadRun):
                supply_table.table(folder, ["tt"])

    def test_garbled_figure_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, "tt", [])
            with open(os.path.join(folder, "spec", "dc", "tt", "run.log"), "a") as stream:
                for _, name in supply_table.COLUMNS:
                    stream.write(f"{name} = not-a-number\n")
            with self.assertRaises(supply_table.BadRun):
                supply_table.table(folder, ["tt"])

    def test_missing_corner_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, "tt", VALUES)
            with self.assertRaises(supply_table.BadRun):
                supply_table.table(folder, ["tt", "ss_cold"])


if __name__ == "__main__":
    unittest.main()
