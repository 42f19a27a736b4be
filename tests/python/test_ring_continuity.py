import pathlib
import re
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "ring_continuity"
CHECK = ROOT / "check" / "ring_continuity.py"
LAYERS = {"nwell": (64, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
          "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20)}
PITCH = 1.0


def draw(layout, cell, name, dropped=()):
    for line in (CASES / f"{name}.rects").read_text().splitlines():
        if line.startswith("#"):
            continue
        layer, *corners = line.split()
        if layer not in dropped:
            cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*map(float, corners)))


def write_gds(folder, name, dropped=()):
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout, layout.create_cell(name), name, dropped)
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


class RingContinuity(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = pathlib.Path(folder.name)

    def check(self, layout, rings, *options):
        return subprocess.run([sys.executable, str(CHECK), str(layout), str(rings), *options],
                              capture_output=True, text=True)

    def check_case(self, layout, rings=None, dropped=()):
        return self.check(write_gds(self.folder, layout, dropped), CASES / f"{rings or layout}.rings")

    def assertOpen(self, result, ring, reason):
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        line = next(line for line in result.stdout.splitlines() if line.startswith(f"ring {ring} "))
        self.assertIn("open:", line)
        self.assertIn(reason, line)
        return line

    def test_closed_ptap_ring_gaps_equal_drawn_pitch(self):
        """A closed ptap ring passes and its largest gaps equal the hand calculation."""
        result = self.check_case("ptap")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn("ring VSS ptap: closed", result.stdout)
        self.assertNotIn("open:", result.stdout)

        # twenty contacts of each kind on a centre line of 6 um by 4 um
        rectangles = (CASES / "ptap.rects").read_text().split()
        perimeter = 2 * (6.0 + 4.0)
        self.assertEqual(rectangles.count("licon"), 20)
        self.assertEqual(rectangles.count("mcon"), 20)
        self.assertAlmostEqual(perimeter / 20, PITCH)
        licon, mcon = re.search(r"licon (\S+) um, mcon (\S+) um", result.stdout).groups()
        self.assertAlmostEqual(float(licon), perimeter / 20, delta=0.001)
        self.assertAlmostEqual(float(mcon), perimeter / 20, delta=0.001)

    def test_closed_ntap_ring_passes(self):
        """A closed ntap ring inside its nwell passes."""
        result = self.check_case("ntap")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn("ring VDD ntap: closed", result.stdout)

    def test_ntap_ring_without_nwell_fails(self):
        """The same ntap ring without nwell fails and names nwell."""
        result = self.check_case("ntap", dropped={"nwell"})
        line = self.assertOpen(result, "VDD", "nwell does not cover the band")
        self.assertNotIn("loop", line)

    def test_met1_gap_of_one_spacing_fails(self):
        """A met1 cut of 0.14 um on one side fails and names met1 alone."""
        line = self.assertOpen(self.check_case("met1_gap"), "VSS", "met1 is not a closed loop")
        self.assertNotIn("tap", line.split("open:")[1])
        self.assertNotIn("li ", line)

    def test_tap_gap_with_closed_metal_fails(self):
        """A tap cut of 0.27 um under closed li and met1 fails and names tap alone."""
        line = self.assertOpen(self.check_case("tap_gap"), "VSS", "tap is not a closed loop")
        self.assertNotIn("met1", line)
        self.assertNotIn("li ", line)

    def test_contacts_at_the_pitch_pass(self):
        """A largest licon gap of exactly the declared pitch passes."""
        result = self.check_case("pitch_over", "pitch_exact")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn("largest contact gap licon 1.005 um, mcon 1.000 um, pitch 1.005 um", result.stdout)

    def test_contacts_past_the_pitch_fail(self):
        """One licon gap of 1.005 um against a pitch of 1.000 um fails."""
        line = self.assertOpen(self.check_case("pitch_over"), "VSS", "licon gap 1.005 um exceeds the pitch 1.000 um")
        self.assertNotIn("mcon", line)

    def test_two_rings_one_open_in_either_order(self):
        """Of two rings side by side, the open one fails the cell whichever is listed first."""
        layout = write_gds(self.folder, "pair")
        for rings, order in (("pair_open_first", ["right", "left"]), ("pair_open_last", ["left", "right"])):
            result = self.check(layout, CASES / f"{rings}.rings")
            self.assertOpen(result, "right", "met1 is not a closed loop")
            lines = [line for line in result.stdout.splitlines() if line.startswith("ring ")]
            self.assertEqual([line.split()[1] for line in lines], order, rings)
            self.assertIn("ring left ptap: closed", result.stdout, rings)
            self.assertIn("cell pair: 2 rings declared, 1 closed, 1 open", result.stdout, rings)

    def test_interior_strip_keeps_closed_ring_closed(self):
        """A met1 strip from the inner edge into the guarded area leaves a closed ring closed."""
        result = self.check_case("strip")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn("ring VSS ptap: closed", result.stdout)

    def test_interior_strip_across_gap_stays_open(self):
        """A met1 strip bridging a met1 cut from the inside does not close the ring."""
        self.assertOpen(self.check_case("strip_gap"), "VSS", "met1 is not a closed loop")

    def test_empty_band_fails(self):
        """A declared ring with nothing drawn in its band fails."""
        line = self.assertOpen(self.check_case("ptap", "empty"), "nothing", "tap is not a closed loop")
        for reason in ("li is not", "met1 is not", "too few licon contacts (0 of 4)", "too few mcon contacts (0 of 4)"):
            self.assertIn(reason, line)

    def test_hierarchy_is_flattened(self):
        """A ring drawn in a placed child cell is judged in the top cell's coordinates."""
        layout = db.Layout()
        layout.dbu = 0.001
        child = layout.create_cell("ptap")
        draw(layout, child, "ptap")
        top = layout.create_cell("wrapper")
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(8.0, 0.0))))
        path = self.folder / "wrapper.gds"
        layout.write(str(path))
        rings = self.folder / "wrapper.rings"
        rings.write_text("VSS ptap 8.205 0.205 13.795 3.795 0.41 1.0\n")
        result = self.check(path, rings)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn("ring VSS ptap: closed", result.stdout)

    def test_cell_choice(self):
        """Two top cells need --cell, and an unknown cell is refused."""
        layout = db.Layout()
        layout.dbu = 0.001
        draw(layout, layout.create_cell("ptap"), "ptap")
        layout.create_cell("spare").shapes(layout.layer(*LAYERS["met1"])).insert(db.DBox(20, 0, 21, 1))
        path = self.folder / "two_tops.gds"
        layout.write(str(path))
        rings = CASES / "ptap.rings"

        result = self.check(path, rings)
        self.assertEqual(result.returncode, 2)
        self.assertIn("2 top cells", result.stderr)
        self.assertEqual(self.check(path, rings, "--cell", "ptap").returncode, 0)
        result = self.check(path, rings, "--cell", "absent")
        self.assertEqual(result.returncode, 2)
        self.assertIn("no cell named absent", result.stderr)

    def test_missing_layout_fails(self):
        """A layout that does not exist stops the check with a message."""
        path = self.folder / "absent.gds"
        result = self.check(path, CASES / "ptap.rings")
        self.assertEqual(result.returncode, 2)
        self.assertIn(f"{path}: no such layout file", result.stderr)
        self.assertEqual(result.stdout, "")

    def test_garbled_layout_fails(self):
        """A text file named .gds stops the check with a message."""
        # The repository keeps no .gds, so the text goes into one here.
        path = self.folder / "garbled.gds"
        path.write_bytes((CASES / "garbled_layout.txt").read_bytes())
        result = self.check(path, CASES / "ptap.rings")
        self.assertEqual(result.returncode, 2)
        self.assertIn(f"{path}: not a GDS file", result.stderr)

    def test_missing_or_empty_ring_file_fails(self):
        """A missing ring file, or one without a declaration, stops the check with a message."""
        layout = write_gds(self.folder, "ptap")
        missing = self.folder / "absent.rings"
        result = self.check(layout, missing)
        self.assertEqual(result.returncode, 2)
        self.assertIn(f"{missing}: cannot read the ring file", result.stderr)

        empty = self.folder / "empty.rings"
        empty.write_text("# no ring\n\n")
        result = self.check(layout, empty)
        self.assertEqual(result.returncode, 2)
        self.assertIn(f"{empty}: the ring file declares no ring", result.stderr)

    def test_garbled_ring_line_fails(self):
        """Each kind of unparsed ring line stops the check with its file and line."""
        layout = write_gds(self.folder, "ptap")
        path = CASES / "garbled.rings"
        result = self.check(layout, path)
        self.assertEqual(result.returncode, 2)
        self.assertIn(f"{path}:3: WIDTH '0.4l' is not a number", result.stderr)
        self.assertEqual(result.stdout, "")

        for line, message in (("VSS ptap 0.205 0.205 5.795 3.795 0.41", "7 fields"),
                              ("VSS xtap 0.205 0.205 5.795 3.795 0.41 1.0", "unknown tap 'xtap'"),
                              ("VSS ptap 5.795 0.205 0.205 3.795 0.41 1.0", "empty inner box"),
                              ("VSS ptap 0.205 0.205 5.795 3.795 -0.41 1.0", "width -0.41 is not positive"),
                              ("VSS ptap 0.205 0.205 5.795 3.795 0.41 -1.0", "pitch -1.0 is not positive")):
            rings = self.folder / "line.rings"
            rings.write_text(f"# one bad line\n\n{line}\n")
            result = self.check(layout, rings)
            self.assertEqual(result.returncode, 2, line)
            self.assertIn(f"{rings}:3: {message}", result.stderr, line)


if __name__ == "__main__":
    unittest.main()
