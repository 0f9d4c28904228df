import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import model_check


def log(fails=(), extra=""):
    lines = ["parameters: VOUT_OP 1.3981 V, ILOAD_OP 10.0000 mA, VDD_OP 1.7979 V"]
    for check in model_check.CHECKS:
        lines.append(("FAIL " if check in fails else "PASS ") + check + ": 1.000 mV, at most 2.000 mV")
    return "\n".join(lines) + "\n" + extra


class Judge(unittest.TestCase):
    def test_clean_log(self):
        self.assertEqual(model_check.judge("10ma", log(), set()), ([], [], []))

    def test_unlisted_failure(self):
        problems, _, _ = model_check.judge("10ma", log(fails=[model_check.CHECKS[2]]), set())
        self.assertEqual(len(problems), 1)

    def test_listed_failure(self):
        key = "10ma: " + model_check.CHECKS[4]
        problems, seen, _ = model_check.judge("10ma", log(fails=[model_check.CHECKS[4]]), {key})
        self.assertEqual((problems, seen), ([], [key]))

    def test_listed_miss_for_the_other_load_does_not_cover(self):
        key = "0.1ma: " + model_check.CHECKS[4]
        problems, _, _ = model_check.judge("10ma", log(fails=[model_check.CHECKS[4]]), {key})
        self.assertEqual(len(problems), 1)

    def test_not_a_number_fails(self):
        text = log().split("\n")[0] + "\nFAIL vout not a number at 2.000 us: nan\n"
        problems, _, _ = model_check.judge("10ma", text, set())
        self.assertTrue(any("not a number" in problem for problem in problems))
        self.assertTrue(any("printed 0 times" in problem for problem in problems))

    def test_listed_misses_name_real_checks(self):
        for key in model_check.listed_misses(model_check.MISSES):
            label, _, check = key.partition(": ")
            self.assertIn(label, ("10ma", "0.1ma"), key)
            self.assertIn(check, model_check.CHECKS, key)

    def test_missing_start(self):
        problems, _, _ = model_check.judge("10ma", "", set())
        self.assertTrue(problems)


if __name__ == "__main__":
    unittest.main()
