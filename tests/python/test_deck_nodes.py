import pathlib
import subprocess
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "deck_nodes"


def run(merged, *decks):
    return subprocess.run([sys.executable, str(ROOT / "check" / "deck_nodes.py"), str(merged), *map(str, decks)],
                          capture_output=True, text=True)


class DeckNodes(unittest.TestCase):
    def test_present_nodes_pass(self):
        result = run(CASES / "merged", CASES / "present.sp")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn("every set or probed node exists", result.stdout)

    def test_planted_missing_inner_node_fails(self):
        result = run(CASES / "merged", CASES / "missing.sp")
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertIn("no node nothere in the merged amp for xdut.nothere", result.stdout)

    def test_missing_top_node_fails(self):
        result = run(CASES / "merged", CASES / "missing_top.sp")
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertIn("no node gone in the deck", result.stdout)

    def test_missing_instance_fails(self):
        result = run(CASES / "merged", CASES / "no_instance.sp")
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertIn("no instance xother", result.stdout)

    def test_one_bad_deck_among_good_ones_fails(self):
        result = run(CASES / "merged", CASES / "present.sp", CASES / "missing.sp")
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        result = run(CASES / "merged", CASES / "missing.sp", CASES / "present.sp")
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)

    def test_broken_inputs_fail(self):
        for name, message in (("unmerged.sp", "no merged netlist"),
                              ("garbled.sp", "cannot parse"),
                              ("device_probe.sp", "device probe inside a subcircuit"),
                              ("two_subcircuits.sp", "2 subcircuit lines"),
                              ("absent.sp", "No such file")):
            result = run(CASES / "merged", CASES / name)
            self.assertEqual(result.returncode, 2, name)
            self.assertIn(message, result.stderr, name)

    def test_missing_folder_fails(self):
        result = run(CASES / "no_such_folder", CASES / "present.sp")
        self.assertEqual(result.returncode, 2)
        self.assertIn("no folder", result.stderr)

    def test_ota_inner_nets_keep_the_schematic_names(self):
        sys.path.insert(0, str(ROOT / "check"))
        import deck_nodes
        nodes = deck_nodes.netlist_nodes(ROOT / "build" / "merged" / "ota.spice")
        for net in ("tail", "fold_left", "fold_right", "top_left"):
            self.assertIn(net, nodes)

    def test_project_decks_against_the_merged_netlists(self):
        decks = sorted((ROOT / "bench").glob("*.sp"))
        self.assertTrue(decks)
        result = run(ROOT / "build" / "merged", *decks)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)


if __name__ == "__main__":
    unittest.main()
