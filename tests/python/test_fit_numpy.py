import csv
import pathlib
import subprocess
import unittest

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "fit"
# samples_synthetic.csv is written by tests/cases/fit/write_synthetic.tcl and
# samples_tt.csv by tests/cases/calibrate/write_samples.tcl.
SAMPLES = [
    CASES / "samples_synthetic.csv",
    ROOT / "tests" / "cases" / "calibrate" / "samples_tt.csv",
]
GROUND = 0.55
COEFFICIENTS = ("b1", "b2", "a0", "a1", "a2", "c0", "c1", "c2", "out_offset", "lp_offset", "k1")


def tcl_fit(path):
    result = subprocess.run(["tclsh", str(CASES / "fit_print.tcl"), str(path)], capture_output=True, text=True)
    if result.returncode != 0:
        raise AssertionError(f"fit_print.tcl failed on {path}: {result.stderr}")
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def numpy_fit(path, first):
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if rows[0] != ["period", "vin", "vout", "vlp"]:
        raise AssertionError(f"{path}: header {rows[0]}")
    data = numpy.array(rows[1:], dtype=float)
    if not numpy.all(numpy.isfinite(data)):
        raise AssertionError(f"{path}: a sample is not finite")
    x, y, v = (data[:, column] - GROUND for column in (1, 2, 3))

    # one VOUT and one VLP row a period, columns b1 b2 a0 a1 a2 c0 c1 c2 and two constants
    matrix = []
    rhs = []
    for n in range(first, len(x)):
        inputs = [x[n], x[n - 1], x[n - 2]]
        matrix.append([-y[n - 1], -y[n - 2], *inputs, 0.0, 0.0, 0.0, 1.0, 0.0])
        matrix.append([-v[n - 1], -v[n - 2], 0.0, 0.0, 0.0, *inputs, 0.0, 1.0])
        rhs += [y[n], v[n]]
    solution = numpy.linalg.lstsq(numpy.array(matrix), numpy.array(rhs), rcond=None)[0]
    values = dict(zip(("b1", "b2", "a0", "a1", "a2", "c0", "c1", "c2"), solution[:8]))
    level = 1.0 + values["b1"] + values["b2"]
    values["out_offset"] = solution[8] / level
    values["lp_offset"] = solution[9] / level
    values["k1"] = values["c2"] / values["a1"]
    values["rows"] = len(rhs)
    return values


def grid_figures(coefficients, clock=10.0e6):
    frequency = numpy.arange(600.0e3, 1100.0e3, 1.0)
    z = numpy.exp(-2j * numpy.pi * frequency / clock)
    numerator = coefficients["a0"] + coefficients["a1"] * z + coefficients["a2"] * z ** 2
    magnitude = numpy.abs(numerator / (1.0 + coefficients["b1"] * z + coefficients["b2"] * z ** 2))
    peak = magnitude.argmax()
    band = frequency[magnitude >= magnitude[peak] / numpy.sqrt(2.0)]
    return frequency[peak], frequency[peak] / (band[-1] - band[0]), 20.0 * numpy.log10(magnitude[peak])


class FitAgainstNumpy(unittest.TestCase):
    printed = []

    # Printed after the class, since a line printed inside a test splits the
    # runner's "name ... ok" line and tests/run would not count the pass.
    @classmethod
    def tearDownClass(cls):
        for line in cls.printed:
            print(line, flush=True)

    def test_order2_matches_lstsq(self):
        for path in SAMPLES:
            with self.subTest(samples=path.name):
                tcl = tcl_fit(path)
                reference = numpy_fit(path, int(tcl["first"]))
                self.assertEqual(tcl["rows"], reference["rows"])
                largest = max(abs(reference[name]) for name in COEFFICIENTS)
                for name in COEFFICIENTS:
                    self.assertLessEqual(abs(tcl[name] - reference[name]), 1e-9 * largest, name)

    # f0, Q and peak gain again, on a 1 Hz grid from numpy's coefficients,
    # against the golden-section search of the calibrate bench
    def test_figures_match_grid(self):
        path = ROOT / "tests" / "cases" / "calibrate" / "samples_tt.csv"
        result = subprocess.run(["tclsh", str(ROOT / "tests" / "cases" / "calibrate" / "evaluate_print.tcl"), str(path)],
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        tcl = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
        fitted = numpy_fit(path, 4)
        ideal = {"a0": 0.0, "a1": 0.021 / 1.0217, "a2": -0.021 / 1.0217,
                 "b1": (0.5204 * 0.5204 - 0.0217 - 2.0) / 1.0217, "b2": 1.0 / 1.0217}
        measured, reference = grid_figures(fitted), grid_figures(ideal)
        figures = {"f0_pct": 100.0 * (measured[0] / reference[0] - 1.0),
                   "q_pct": 100.0 * (measured[1] / reference[1] - 1.0),
                   "gain_db": measured[2] - reference[2]}
        self.printed.append(f"grid: { {name: round(value, 4) for name, value in figures.items()} } tcl: {tcl}")
        self.assertLess(abs(figures["f0_pct"] - tcl["f0_pct"]), 2e-4)
        self.assertLess(abs(figures["q_pct"] - tcl["q_pct"]), 0.02)
        self.assertLess(abs(figures["gain_db"] - tcl["gain_db"]), 1e-4)

    def test_missing_file_fails(self):
        result = subprocess.run(["tclsh", str(CASES / "fit_print.tcl"), str(CASES / "absent.csv")],
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 2)
        self.assertIn("no samples file", result.stderr)

    def test_nan_sample_fails(self):
        result = subprocess.run(["tclsh", str(CASES / "fit_print.tcl"), str(CASES / "nan.csv")],
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 2)
        self.assertIn("vout is not finite", result.stderr)


if __name__ == "__main__":
    unittest.main()
