import os
import re
import unittest

ROOT = os.path.join(os.path.dirname(__file__), "..")


def body(path, name):
    """Element lines of one subcircuit, comments and trailing reasons dropped."""
    text = open(os.path.join(ROOT, path)).read()
    found = re.search(rf"(?ms)^\.subckt {name} (.*?)$(.*?)^\.ends", text)
    if not found:
        raise AssertionError(f"{path} has no .subckt {name}")
    lines = [line.split(" $ ")[0].strip() for line in found[2].splitlines()]
    return found[1].split(), [line for line in lines if line and not line.startswith("*")]


class ProbeNetlist(unittest.TestCase):
    """benches/ldo_probe.inc repeats the top level with two loops brought out; it must not drift from it."""

    def test_probe_matches_top_level(self):
        top_ports, top = body("spice/ldo.spice", "ldo")
        probe_ports, probe = body("benches/ldo_probe.inc", "ldo_probe")
        self.assertEqual(probe_ports, top_ports + ["gf", "gfs", "vb", "vbg"])
        core = [line for line in top if line.startswith("xcore ")]
        self.assertEqual(len(core), 1)
        opened = core[0].replace(" gf gf vb vb ", " gf gfs vb vbg ")
        self.assertNotEqual(opened, core[0], "the top level no longer ties gf to gfs and vb to vbg")
        self.assertEqual(sorted(probe), sorted(opened if line == core[0] else line for line in top))

    def test_missing_subcircuit_fails(self):
        with self.assertRaises(AssertionError):
            body("spice/ldo.spice", "ldo_nosuchcell")

if __name__ == "__main__":
    unittest.main()
