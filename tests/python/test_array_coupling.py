import pathlib
import subprocess
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "array_coupling"
sys.path.insert(0, str(ROOT / "bench"))

import array_coupling


def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "bench" / "array_coupling.py"), *arguments],
                          capture_output=True, text=True)


class Coupling(unittest.TestCase):
    def test_largest_pair_in_either_order(self):
        for name in ("ordered.spice", "reversed.spice"):
            result = run(str(CASES / name))
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertIn("worst pair: AA_TOP BB_B0", result.stdout)
            self.assertIn("coupling_ff = 0.3000", result.stdout)

    def test_only_top_to_other_bottom_counts(self):
        result = run(str(CASES / "excluded.spice"))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("coupling_ff = 0.5100", result.stdout)

    def test_group_names_with_underscores(self):
        result = run(str(CASES / "underscore.spice"))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("worst pair: C_A_TOP C_B_B0", result.stdout)
        self.assertIn("coupling_ff = 0.2000", result.stdout)

    def test_merged_count(self):
        result = run(str(CASES / "merged.spice"))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("worst pair: BB_TOP AA_BOT", result.stdout)
        self.assertIn("coupling_ff = 0.6000", result.stdout)

    def test_value_suffixes(self):
        self.assertAlmostEqual(array_coupling.parse_value("0.3f"), 3e-16)
        self.assertAlmostEqual(array_coupling.parse_value("2e-16"), 2e-16)
        self.assertAlmostEqual(array_coupling.parse_value("1.5Meg"), 1.5e6)
        with self.assertRaises(ValueError):
            array_coupling.parse_value("zero")

    def test_broken_inputs_fail(self):
        for name, message in (("garbled.spice", "not a value"),
                              ("no_capacitor.spice", "no parasitic capacitor"),
                              ("garbled_count.spice", "M is not a device count"),
                              ("no_ports.spice", "no group top and bottom ports"),
                              ("missing.spice", "No such file")):
            result = run(str(CASES / name))
            self.assertNotEqual(result.returncode, 0, name)
            self.assertIn(message, result.stderr, name)

    def test_no_netlist_fails(self):
        result = subprocess.run([sys.executable, str(ROOT / "bench" / "array_coupling.py")],
                                capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
