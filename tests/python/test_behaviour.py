import cmath
import itertools
import math
import os
import pathlib
import subprocess
import sys
import tempfile
import tomllib
import unittest

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "behaviour"
sys.path.insert(0, str(ROOT / "check"))
import behaviour  # noqa: E402

PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PARAMETERS = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "continuous" / "parameters_cap_nom.spice"


def limit():
    with open(ROOT / "signoff" / "sc_biquad.limits.toml", "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return next(row["max"] for row in rows if row["name"] == "model_agreement")


def write_header(folder, parameters=PARAMETERS):
    path = pathlib.Path(folder) / "header.spice"
    path.write_text(f"* tt\n.param corner_factor=1\n.include {parameters}\n")
    return path


def variant(folder, old, new):
    text = (CASES / "ideal.spice").read_text()
    if old not in text:
        raise AssertionError(f"{old!r} is not in the ideal case")
    path = pathlib.Path(folder) / "variant.spice"
    path.write_text(text.replace(old, new))
    return path


def model_of(netlist, header, codes=None):
    mims, parasitics = behaviour.capacitors(netlist)
    capacitances = behaviour.branch_capacitances(mims, parasitics, behaviour.mim_model(header), codes or behaviour.UNTRIMMED)
    return behaviour.ratios(capacitances)


class IdealCounts(unittest.TestCase):
    # At the nominal cap corner ca is 2 fF/um2 and dw 0.15 um, so
    # a 3 um unit is 2 x 3.15 x 3.15 = 19.845 fF and a 1 um trim unit
    # 2 x 1.15 x 1.15 = 2.645 fF. At K1 16, K2 32 and K3 4 the selected bits
    # hold 16, 64 and 4 trim units.
    unit = 19.845e-15
    trim = 2.645e-15
    hand = {
        "K0": (2 * unit + 3 * trim) / (117 * unit),
        "K1": (24 * unit + 16 * trim + 1.5e-15) / (50 * unit),
        "K2": (52 * unit + 64 * trim) / (117 * unit),
        "K3": (2 * unit + 4 * trim) / (117 * unit),
    }

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.header = write_header(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def test_ratios(self):
        ratios = model_of(CASES / "ideal.spice", self.header)
        for name, value in self.hand.items():
            self.assertAlmostEqual(ratios[name] / value, 1.0, places=9, msg=name)

    def test_coefficients_and_response(self):
        ratios = model_of(CASES / "ideal.spice", self.header)
        model = behaviour.coefficients(ratios)
        k0, k1, k2, k3 = (self.hand[name] for name in ("K0", "K1", "K2", "K3"))
        lead = 1.0 + k3
        for key, value in (("a0", 0.0), ("a1", k0 / lead), ("a2", -k0 / lead),
                           ("b1", (k1 * k2 - k3 - 2.0) / lead), ("b2", 1.0 / lead)):
            self.assertAlmostEqual(model[key], value, places=10, msg=key)

        # H(z) = K0 z^-1 (1 - z^-1) / ((1 + K3) + (K1 K2 - K3 - 2) z^-1 + z^-2) at 800 kHz
        w = cmath.exp(-2j * math.pi * 800.0e3 / 10.0e6)
        direct = k0 * w * (1.0 - w) / (lead + (k1 * k2 - k3 - 2.0) * w + w * w)
        evaluated = behaviour.response([model["a0"], model["a1"], model["a2"]], [1.0, model["b1"], model["b2"]], 800.0e3)
        self.assertAlmostEqual(abs(evaluated / direct - 1.0), 0.0, places=9)

    # C_A drawn in a subcircuit of its own, with a stray capacitor on an inner net
    def test_subcircuit(self):
        path = variant(self.folder.name, "X0 vga VLP sky130_fd_pr__cap_mim_m3_1 l=3 w=3 m=50",
                       "Xhalf vga VLP half")
        text = path.read_text() + (".subckt half top bottom\n"
                                   "X0 top bottom sky130_fd_pr__cap_mim_m3_1 l=3 w=3 m=50\n"
                                   "C0 inner VSS 5f\n"
                                   ".ends\n")
        path.write_text(text)
        mims, parasitics = behaviour.capacitors(path)
        self.assertIn(("vga", "vlp", 3.0, 3.0, 50.0), mims)
        inner = [(first, second, round(value * 1e15, 9)) for first, second, value in parasitics if first.startswith("xhalf.")]
        self.assertEqual(inner, [("xhalf.inner", "xhalf.vss", 5.0)])
        ratios = model_of(path, self.header)
        self.assertAlmostEqual(ratios["K1"] / self.hand["K1"], 1.0, places=9)

    def test_codes_select_bits(self):
        full = model_of(CASES / "ideal.spice", self.header, {"K1": 31, "K2": 63, "K3": 15})
        self.assertAlmostEqual(full["K3"] * 117 * self.unit, 2 * self.unit + 15 * self.trim, places=20)
        self.assertAlmostEqual(full["K2"] * 117 * self.unit, 52 * self.unit + 126 * self.trim, places=20)

    def test_code_past_its_bank_fails(self):
        with self.assertRaisesRegex(behaviour.BehaviourError, "code K3 = 16 does not fit 4 bits"):
            model_of(CASES / "ideal.spice", self.header, {"K1": 16, "K2": 32, "K3": 16})

    # The kit's high and low cap corners shift ca by +0.23 and -0.22 fF/um2
    # and dw by +-0.095 um from the nominal 2 fF/um2 and 0.15 um.
    def test_cap_corners(self):
        for corner, ca, dw in (("high", 2.23e-15, 0.245e-6), ("low", 1.78e-15, 0.055e-6), ("nom", 2.0e-15, 0.15e-6)):
            header = write_header(self.folder.name, PARAMETERS.with_name(f"parameters_cap_{corner}.spice"))
            model = behaviour.mim_model(header)
            self.assertAlmostEqual(model["ca"] / ca, 1.0, places=12, msg=corner)
            self.assertAlmostEqual(model["dw"] / dw, 1.0, places=12, msg=corner)

    # one grid in Python, one golden-section search in Tcl
    def test_peak_against_tcl(self):
        ideal = {"K0": 0.021, "K1": 0.5204, "K2": 0.5204, "K3": 0.0217}
        model = behaviour.coefficients(ideal)
        python = behaviour.peak_frequency([model["a0"], model["a1"], model["a2"]], [1.0, model["b1"], model["b2"]])
        script = ("source bench/filter.tcl; "
                  "puts [dict get [filter::figures [filter::coefficients $filter::ideal]] f0]")
        tcl = float(subprocess.run(["tclsh"], input=script, cwd=ROOT, capture_output=True, text=True, check=True).stdout)
        self.assertLess(abs(python - tcl), 1.0)
        self.assertLess(abs(python - 833290.0), 10.0)


class Differences(unittest.TestCase):
    def setUp(self):
        self.model = behaviour.coefficients({"K0": 0.021, "K1": 0.5204, "K2": 0.5204, "K3": 0.0217})
        self.out = [self.model["a0"], self.model["a1"], self.model["a2"]]

    def fitted(self, lowpass, out=None, b1=None):
        return {"b1": self.model["b1"] if b1 is None else b1, "b2": self.model["b2"],
                "out": out or self.out, "lp": lowpass}

    def test_largest_in_every_order(self):
        for values in itertools.permutations((3.0, -7.5, 5.0)):
            differences = dict(zip(behaviour.DIFFERENCES, values))
            self.assertEqual(behaviour.largest(differences), 7.5, msg=values)
        for values in itertools.permutations((1.0, 2.0, 4.0)):
            differences = dict(zip(behaviour.DIFFERENCES, values))
            self.assertEqual(behaviour.largest(differences), 4.0, msg=values)

    def test_agreeing_fit_gives_no_gap(self):
        result = behaviour.compare(self.model, self.fitted([0.0, 0.0, 0.5204 * self.out[1]]), 0.5204)
        self.assertLess(result["gap_pct"], 1e-9)

    # At z = exp(j theta), K1 z^-1 / (1 - z^-1) = K1 / (z - 1), and z - 1 is
    # 2 sin(theta / 2) at an angle of 90 degrees plus theta / 2.
    def test_ratio_against_hand(self):
        f0 = 833290.0
        theta = 2.0 * math.pi * f0 / 10.0e6
        hand = 0.5204 / (2.0 * math.sin(theta / 2.0)) * cmath.exp(-1j * (math.pi / 2.0 + theta / 2.0))
        ratio = behaviour.output_ratio([0.0, 0.0, 0.5204 * self.out[1]], self.out, f0)
        self.assertAlmostEqual(abs(ratio / hand - 1.0), 0.0, places=9)
        self.assertAlmostEqual(abs(hand), 1.0054, delta=1e-4)

    # VLP one period early multiplies the ratio by z, which is |z - 1| =
    # 2 sin(theta / 2), about 52%, away from it.
    def test_early_lowpass(self):
        result = behaviour.compare(self.model, self.fitted([0.0, 0.5204 * self.out[1], 0.0]), 0.5204)
        theta = 2.0 * math.pi * result["f0_model_hz"] / 10.0e6
        self.assertAlmostEqual(result["ratio_diff_pct"], 200.0 * math.sin(theta / 2.0), places=6)
        self.assertAlmostEqual(result["gap_pct"], result["ratio_diff_pct"])

    def test_inverted_input(self):
        out = [-value for value in self.out]
        result = behaviour.compare(self.model, self.fitted([0.0, 0.0, 0.5204 * out[1]], out), 0.5204)
        self.assertAlmostEqual(result["a1_diff_pct"], -200.0, places=9)
        self.assertAlmostEqual(result["gap_pct"], 200.0, places=9)
        self.assertLess(result["ratio_diff_pct"], 1e-9)

    def test_gap_at_the_limit(self):
        bar = limit()
        for scale, above in ((1.0 + (bar + 0.05) / 100.0, True), (1.0 + (bar - 0.05) / 100.0, False)):
            result = behaviour.compare(self.model, self.fitted([0.0, 0.0, scale * 0.5204 * self.out[1]]), 0.5204)
            self.assertAlmostEqual(result["gap_pct"], 100.0 * (scale - 1.0), places=6)
            self.assertEqual(result["gap_pct"] > bar, above, msg=scale)

    # The fitted pole angle moved by 1% moves the peak by about 1%.
    def test_f0_difference(self):
        radius = math.sqrt(self.model["b2"])
        theta = math.acos(-self.model["b1"] / (2.0 * radius)) * 1.01
        result = behaviour.compare(self.model, self.fitted([0.0, 0.0, 0.5204 * self.out[1]], b1=-2.0 * radius * math.cos(theta)), 0.5204)
        self.assertAlmostEqual(result["f0_diff_pct"], 1.0, delta=0.05)


class Fit(unittest.TestCase):
    def test_noiseless_sequence(self):
        model = behaviour.coefficients({"K0": 0.021, "K1": 0.5204, "K2": 0.5204, "K3": 0.0217})
        samples = behaviour.stimulus(833290.0)
        x = numpy.array(samples) - behaviour.VCM
        y = numpy.zeros_like(x)
        v = numpy.zeros_like(x)
        for n in range(2, len(x)):
            y[n] = model["a1"] * x[n - 1] + model["a2"] * x[n - 2] - model["b1"] * y[n - 1] - model["b2"] * y[n - 2]
            v[n] = 0.5204 * model["a1"] * x[n - 2] - model["b1"] * v[n - 1] - model["b2"] * v[n - 2]
        fitted = behaviour.fit(x + behaviour.VCM, y + behaviour.VCM + 0.002, v + behaviour.VCM - 0.003, behaviour.FIRST)
        self.assertAlmostEqual(fitted["b1"], model["b1"], places=9)
        self.assertAlmostEqual(fitted["b2"], model["b2"], places=9)
        self.assertAlmostEqual(fitted["out"][1], model["a1"], places=9)
        self.assertAlmostEqual(fitted["lp"][2], 0.5204 * model["a1"], places=9)

    # the same rows as the calibrate bench's Tcl fit
    def test_against_tcl(self):
        path = ROOT / "tests" / "cases" / "calibrate" / "samples_tt.csv"
        rows = [line.split(",") for line in path.read_text().split()[1:]]
        x, y, v = ([float(row[column]) for row in rows] for column in (1, 2, 3))
        fitted = behaviour.fit(x, y, v, behaviour.FIRST)
        result = subprocess.run(["tclsh", str(ROOT / "tests" / "cases" / "fit" / "fit_print.tcl"), str(path)],
                                capture_output=True, text=True, check=True)
        tcl = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertAlmostEqual(fitted["b1"], float(tcl["b1"]), places=8)
        self.assertAlmostEqual(fitted["out"][1], float(tcl["a1"]), places=8)
        self.assertAlmostEqual(fitted["lp"][2], float(tcl["c2"]), places=8)

    def test_flat_samples_fail(self):
        flat = [behaviour.VCM] * 40
        with self.assertRaisesRegex(behaviour.BehaviourError, "the fit is singular"):
            behaviour.fit(flat, flat, flat, behaviour.FIRST)


class BrokenInputs(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.header = write_header(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def run_check(self, netlist, header=None, drop=None, search=None):
        environment = dict(os.environ, SIGNOFF_HEADER=str(header or self.header), SIGNOFF_NETLIST=str(netlist),
                           SIGNOFF_DIR=self.folder.name, SIGNOFF_VDD="1.8", SIGNOFF_IBIAS="1e-05")
        if search:
            environment["PATH"] = search
        if drop:
            del environment[drop]
        return subprocess.run([sys.executable, str(ROOT / "check" / "behaviour.py")], capture_output=True,
                              text=True, env=environment, cwd=ROOT)

    def assertFails(self, result, message):
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertIn(message, result.stderr)
        self.assertNotIn("gap_pct", result.stdout)

    def test_no_mim(self):
        text = (CASES / "ideal.spice").read_text()
        path = pathlib.Path(self.folder.name) / "no_mim.spice"
        path.write_text("\n".join(line for line in text.splitlines() if "cap_mim" not in line) + "\n")
        self.assertFails(self.run_check(path), "the netlist holds no MIM capacitor in sc_biquad")

    def test_mim_of_unknown_size(self):
        path = variant(self.folder.name, "VOUT sky130_fd_pr__cap_mim_m3_1 l=3 w=3 m=117", "VOUT sky130_fd_pr__cap_mim_m3_1 l=3 m=117")
        self.assertFails(self.run_check(path), "the MIM X1 has no w, so its size is unknown")

    def test_mim_of_garbled_size(self):
        path = variant(self.folder.name, "VOUT sky130_fd_pr__cap_mim_m3_1 l=3 w=3 m=117", "VOUT sky130_fd_pr__cap_mim_m3_1 l=3 w=3u3 m=117")
        self.assertFails(self.run_check(path), "w of the MIM X1: '3u3' is not a number")

    def test_garbled_capacitor(self):
        path = variant(self.folder.name, "C1 ta VSS 20f", "C1 ta VSS twenty")
        self.assertFails(self.run_check(path), "capacitor C1: 'twenty' is not a number")

    def test_garbled_line(self):
        path = variant(self.folder.name, "C1 ta VSS 20f", "C1 ta VSS 20f\n?? ta")
        self.assertFails(self.run_check(path), "cannot parse the line '?? ta'")

    def test_branch_without_mim(self):
        path = variant(self.folder.name, "X15 tb bottom_k3 ", "X15 tb vga ")
        self.assertFails(self.run_check(path), "no MIM of K3 between tb and bottom_k3")

    def test_missing_bit(self):
        path = variant(self.folder.name, "X18 tb bottom_k3_2 sky130_fd_pr__cap_mim_m3_1 l=1 w=1 m=4\n", "")
        self.assertFails(self.run_check(path), "no MIM of K3 bit 2 between tb and bottom_k3_2")

    def test_mim_elsewhere(self):
        path = variant(self.folder.name, "X22 VSS VSS", "X22 VSS VDD")
        self.assertFails(self.run_check(path), "a MIM between vdd and vss belongs to no branch")

    def test_missing_netlist(self):
        self.assertFails(self.run_check(pathlib.Path(self.folder.name) / "absent.spice"), "no netlist")

    def test_header_without_mim_parameters(self):
        header = pathlib.Path(self.folder.name) / "bare.spice"
        header.write_text("* tt\n.param corner_factor=1\n")
        self.assertFails(self.run_check(CASES / "ideal.spice", header), "no corner_factor or MIM parameters file")

    # a search path with no tclsh on it
    def test_missing_tool(self):
        self.assertFails(self.run_check(CASES / "ideal.spice", search=self.folder.name), "cannot run tclsh")

    def test_missing_setting(self):
        self.assertFails(self.run_check(CASES / "ideal.spice", drop="SIGNOFF_DIR"), "SIGNOFF_DIR is not set")


class Simulator(unittest.TestCase):
    def test_ignored_node_fails(self):
        output = "Warning : IC on non-existent node - xdut.tb, ignored\n"
        with self.assertRaisesRegex(behaviour.BehaviourError, "ic xdut.tb"):
            behaviour.refuse_failures(output)

    def test_aborted_run_fails(self):
        with self.assertRaisesRegex(behaviour.BehaviourError, "Timestep too small"):
            behaviour.refuse_failures("doAnalyses: TRAN:  Timestep too small\n")

    def test_missing_sample_fails(self):
        with self.assertRaisesRegex(behaviour.BehaviourError, "no sample v_1"):
            behaviour.read_samples("x_0 = 0.55\ny_0 = 0.55\nv_0 = 0.55\nx_1 = 0.55\ny_1 = 0.55\n", 2)

    def test_garbled_sample_fails(self):
        with self.assertRaisesRegex(behaviour.BehaviourError, "sample y_0: 'nan' is not a number"):
            behaviour.read_samples("x_0 = 0.55\ny_0 = nan\nv_0 = 0.55\n", 1)

    # every node that .ic sets is a net of the merged extraction
    def test_start_nodes_exist(self):
        netlist = ROOT / "build" / "merged" / "sc_biquad.spice"
        if not netlist.exists():
            self.fail(f"{netlist} is not built")
        nets = set()
        for line in netlist.read_text().lower().splitlines():
            nets.update(line.split()[1:])
        missing = [node for node in behaviour.charge_nodes() if node not in nets]
        self.assertEqual(missing, [])


if __name__ == "__main__":
    unittest.main()
