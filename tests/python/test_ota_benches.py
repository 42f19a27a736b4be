import cmath
import math
import pathlib
import re
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "ota_benches"
FIGURE = re.compile(r"^([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


def control(bench):
    text = (ROOT / "bench" / f"ota_{bench}.sp").read_text()
    start = text.index(".control")
    return text[start:]


# The case's circuit stands in for the cells and the sources, and the
# bench's control section runs on it unchanged.
def run(bench, case):
    circuit = (CASES / case).read_text()
    circuit = circuit[:circuit.rindex(".end")]
    with tempfile.TemporaryDirectory() as folder:
        deck = pathlib.Path(folder) / "deck.sp"
        deck.write_text(circuit + control(bench))
        result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                                cwd=folder)
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    return figures, result.stdout + result.stderr


class Range(unittest.TestCase):
    def test_gain_rising_to_the_top(self):
        figures, log = run("range", "range_rising.sp")
        self.assertAlmostEqual(figures["out_low_v"], 0.5697, delta=0.003, msg=log)
        self.assertAlmostEqual(figures["out_high_v"], 0.80, delta=1e-6, msg=log)
        self.assertAlmostEqual(figures["icm_low_v"], 0.4622, delta=0.003, msg=log)
        self.assertAlmostEqual(figures["icm_high_v"], 0.75, delta=1e-6, msg=log)

    def test_gain_falling_to_the_top(self):
        figures, log = run("range", "range_falling.sp")
        self.assertAlmostEqual(figures["out_low_v"], 0.30, delta=1e-6, msg=log)
        self.assertAlmostEqual(figures["out_high_v"], 0.5303, delta=0.003, msg=log)
        self.assertAlmostEqual(figures["icm_low_v"], 0.35, delta=1e-6, msg=log)
        self.assertAlmostEqual(figures["icm_high_v"], 0.6378, delta=0.003, msg=log)


class Settling(unittest.TestCase):
    def test_worse_step_in_either_order(self):
        for case, down, up in (("settling_down_worse.sp", 0.4, 0.1),
                               ("settling_up_worse.sp", 0.1, 0.4)):
            figures, log = run("settling", case)
            self.assertAlmostEqual(figures["down_pct"], down, delta=0.002, msg=log)
            self.assertAlmostEqual(figures["up_pct"], up, delta=0.002, msg=log)
            self.assertAlmostEqual(figures["error_pct"], 0.4, delta=0.002, msg=log)

    def test_input_capacitance(self):
        figures, log = run("settling", "settling_down_worse.sp")
        self.assertAlmostEqual(figures["input_pf"], 0.3, delta=0.001, msg=log)


class Slew(unittest.TestCase):
    def test_slower_edge_in_either_order(self):
        for case, rising, falling in (("slew_rise_faster.sp", 20.0, 15.0),
                                      ("slew_fall_faster.sp", 15.0, 20.0)):
            figures, log = run("slew", case)
            self.assertAlmostEqual(figures["rising_v_per_us"], rising, delta=0.05, msg=log)
            self.assertAlmostEqual(figures["falling_v_per_us"], falling, delta=0.05, msg=log)
            self.assertAlmostEqual(figures["slew_v_per_us"], 15.0, delta=0.05, msg=log)

    def test_output_that_never_slews_gives_no_figure(self):
        figures, log = run("slew", "slew_stuck.sp")
        self.assertNotIn("slew_v_per_us", figures, log)
        self.assertRegex(log, r"(?i)error")


class Loop(unittest.TestCase):
    def test_two_pole_response(self):
        figures, log = run("ac", "ac_two_pole.sp")
        first = 1 / (2 * math.pi * 1e6 * 2e-12)
        second = 1 / (2 * math.pi * 1e3 * 0.795775e-12)

        # unity gain of 1000 / ((1 + j f / first) (1 + j f / second)), by bisection
        def gain(frequency):
            return 1000 / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
        low, high = 1e6, 1e9
        for _ in range(100):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
        margin = 180 + math.degrees(cmath.phase(gain(low)))
        self.assertAlmostEqual(figures["gain_db"], 60.0, delta=0.01, msg=log)
        self.assertAlmostEqual(figures["ugf_mhz"], low / 1e6, delta=0.01 * low / 1e6, msg=log)
        self.assertAlmostEqual(figures["phase_margin_deg"], margin, delta=0.3, msg=log)


class Supply(unittest.TestCase):
    def test_resistor_loads(self):
        figures, log = run("supply", "supply_resistors.sp")
        self.assertAlmostEqual(figures["idd_ua"], 120.0, delta=0.01, msg=log)
        self.assertAlmostEqual(figures["idd_bias_ua"], 30.0, delta=0.01, msg=log)

    def test_ramped_supply_short_of_the_held_one(self):
        figures, log = run("startup", "startup_short.sp")
        self.assertAlmostEqual(figures["startup_error_pct"], 2.0, delta=0.01, msg=log)


if __name__ == "__main__":
    unittest.main()
