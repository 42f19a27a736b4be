import pathlib
import subprocess
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "trim_solver"


def run(path):
    return subprocess.run([sys.executable, str(ROOT / "check" / "trim_scipy.py"), str(path)],
                          capture_output=True, text=True)


def printed(result, name):
    for line in result.stdout.splitlines():
        if line.startswith(f"{name} = "):
            return [float(value) for value in line.split()[2:]]
    raise AssertionError(f"no {name} line in {result.stdout!r}")


class TrimScipy(unittest.TestCase):
    def test_interior_solution(self):
        result = run(CASES / "interior.problem")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn("codes = 19 27 6", result.stdout)
        for value, expected in zip(printed(result, "continuous"), (19.0, 27.0, 6.0)):
            self.assertAlmostEqual(value, expected, places=5)

    # K1 wants -0.3 and K3 wants 15.4, each just past its bound.
    def test_just_past_the_bounds(self):
        result = run(CASES / "bounds.problem")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn("codes = 0 27 15", result.stdout)
        for value, expected in zip(printed(result, "continuous"), (0.0, 27.0, 15.0)):
            self.assertAlmostEqual(value, expected, places=5)

    def test_broken_inputs_fail(self):
        for name, message in (("absent.problem", "cannot read the problem file"),
                              ("garbled.problem", "cannot parse jacobian: 'zero' is not a number"),
                              ("rows.problem", "9 jacobian rows for 10 residual entries"),
                              ("nan.problem", "residual holds 'nan', not a finite number"),
                              ("outside.problem", "are outside the bounds")):
            result = run(CASES / name)
            self.assertEqual(result.returncode, 2, name)
            self.assertIn(message, result.stderr, name)
            self.assertEqual(result.stdout, "", name)


if __name__ == "__main__":
    unittest.main()
