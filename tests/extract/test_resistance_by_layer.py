# Resistance split by layer class

import json
import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "extract"))
import resistance_by_layer as split_module  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "extract", "split")


def copy_case():
    folder = tempfile.mkdtemp(prefix="split-case-")
    for name in os.listdir(CASE):
        shutil.copy(os.path.join(CASE, name), folder)
    return folder


class KnownSplit(unittest.TestCase):
    def setUp(self):
        self.split = split_module.split_cell(os.path.join(CASE, "manifest.json"))

    def test_class_totals(self):
        expected = {"ndiff": 40.0, "poly": 100.0, "li": 30.0, "ndiff-contact": 92.5, "poly-contact": 152.0}
        for name, value in self.split["totals"].items():
            self.assertAlmostEqual(value, expected.get(name, 0.0), delta=0.01, msg=name)

    def test_resistor_shares(self):
        by_name = {r["name"]: r for r in self.split["resistors"]}
        self.assertAlmostEqual(by_name["R3"]["shares"]["ndiff"], 40.0, delta=0.01)
        self.assertAlmostEqual(by_name["R3"]["shares"]["li"], 20.0, delta=0.01)
        self.assertAlmostEqual(by_name["R1"]["shares"]["poly-contact"], 152.0, delta=0.01)

    def test_pieces_renumbered_in_reruns(self):
        # poly-contact-up swaps A.n0 and A.n1, ndiff-up calls Y.t0 Y.t1
        by_name = {r["name"]: r for r in self.split["resistors"]}
        self.assertAlmostEqual(by_name["R0"]["shares"]["poly-contact"], 0.0, delta=0.01)
        self.assertAlmostEqual(by_name["R1"]["shares"]["li"], 0.0, delta=0.01)

    def test_shorted_resistor_listed_not_counted(self):
        self.assertEqual(len(self.split["shorted_by_ext2spice"]), 1)
        self.assertAlmostEqual(self.split["total"], 414.5, delta=0.01)

    def test_largest_in_both_orders(self):
        resistors = [{"name": "R1", "value": 10.0, "shares": {"li": 10.0, "well": 0.0}},
                     {"name": "R2", "value": 20.0, "shares": {"li": 0.0, "well": 20.0}}]
        for order in (resistors, resistors[::-1]):
            self.assertEqual([r["name"] for r in split_module.largest_resistors(order, 1)], ["R2"])
            self.assertEqual([r["name"] for r in split_module.largest_resistors(order, 1, ("well",))], ["R1"])


class BadInput(unittest.TestCase):
    def setUp(self):
        self.folder = copy_case()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def rewrite(self, name, text):
        with open(os.path.join(self.folder, name), "w") as handle:
            handle.write(text)

    def read(self, name):
        with open(os.path.join(self.folder, name)) as handle:
            return handle.read()

    def split(self):
        return split_module.split_cell(os.path.join(self.folder, "manifest.json"))

    def test_garbled_value(self):
        self.rewrite("base.res.ext", self.read("base.res.ext").replace('"A.n0" "A.t0" 100', '"A.n0" "A.t0" 1OO'))
        with self.assertRaisesRegex(split_module.SplitError, "not a number"):
            self.split()

    def test_unknown_line(self):
        self.rewrite("li-up.res.ext", self.read("li-up.res.ext") + "resistor A B 5\n")
        with self.assertRaisesRegex(split_module.SplitError, "unknown line"):
            self.split()

    def test_truncated_mid_line(self):
        text = self.read("base.res.ext")
        self.rewrite("base.res.ext", text[:text.index("152.5") + 3])
        with self.assertRaisesRegex(split_module.SplitError, "middle of a line"):
            self.split()

    def test_truncated_at_line_end(self):
        # The cut drops the Y resistor, which the netlist still holds
        text = self.read("base.res.ext")
        self.rewrite("base.res.ext", text[:text.index('resist "Y" "Y.t0"')])
        with self.assertRaisesRegex(split_module.SplitError, "R3"):
            self.split()

    def test_missing_file(self):
        os.remove(os.path.join(self.folder, "poly-down.res.ext"))
        with self.assertRaisesRegex(split_module.SplitError, "cannot read"):
            self.split()

    def test_unattributed_resistor_fails(self):
        # With no ndiff-contact rerun, 92.5 ohm of R3 belongs to no class
        manifest = json.loads(self.read("manifest.json"))
        manifest["runs"]["ndiff-contact"] = {"step": 0.1, "up": "base.res.ext", "down": "base.res.ext"}
        self.rewrite("manifest.json", json.dumps(manifest))
        with self.assertRaisesRegex(split_module.SplitError, "cannot be attributed"):
            self.split()

    def test_changed_network_fails(self):
        text = self.read("poly-up.res.ext").replace('resist "A.n0" "A.t0" 110\n', "")
        self.rewrite("poly-up.res.ext", text)
        with self.assertRaisesRegex(split_module.SplitError, "another resistor network"):
            self.split()

    def test_missing_class_fails(self):
        manifest = json.loads(self.read("manifest.json"))
        del manifest["runs"]["mcon"]
        self.rewrite("manifest.json", json.dumps(manifest))
        with self.assertRaisesRegex(split_module.SplitError, "no rerun for mcon"):
            self.split()


class PiecesAtOnePosition(unittest.TestCase):
    def parsed(self, names, values):
        # Two pieces at one position, each tied to the port N and the port M
        first, second = names
        nodes = {"N": [(0, 0, 0)], "M": [(0, 9, 9)], first: [(0, 5, 5)], second: [(0, 5, 5)]}
        resistors = [("N", first, values[0]), (first, "M", values[1]),
                     ("N", second, values[2]), (second, "M", values[3])]
        return {"nodes": nodes, "resistors": resistors, "devices": []}

    def test_closest_arrangement_in_both_orders(self):
        base = self.parsed(("N.n0", "N.n1"), (10.0, 30.0, 20.0, 40.0))
        same = split_module.align_nodes(base, self.parsed(("N.n0", "N.n1"), (11.0, 30.0, 22.0, 40.0)), "rerun")
        swapped = split_module.align_nodes(base, self.parsed(("N.n1", "N.n0"), (11.0, 30.0, 22.0, 40.0)), "rerun")
        self.assertEqual(same, {"N": "N", "M": "M", "N.n0": "N.n0", "N.n1": "N.n1"})
        self.assertEqual(swapped, {"N": "N", "M": "M", "N.n1": "N.n0", "N.n0": "N.n1"})

    def test_piece_missing_in_rerun_fails(self):
        base = self.parsed(("N.n0", "N.n1"), (10.0, 30.0, 20.0, 40.0))
        other = self.parsed(("N.n0", "N.n1"), (10.0, 30.0, 20.0, 40.0))
        other["nodes"]["N.n1"] = [(0, 6, 6)]
        with self.assertRaisesRegex(split_module.SplitError, "another resistor network"):
            split_module.align_nodes(base, other, "rerun")


class ClosureLimit(unittest.TestCase):
    def test_just_inside_and_just_past(self):
        value = 100.0
        limit = split_module.CLOSURE_OHM + split_module.CLOSURE_RELATIVE * value
        split_module.check_closure([("a", "b", value)], [{"li": value - limit + 1e-6}])
        with self.assertRaises(split_module.SplitError):
            split_module.check_closure([("a", "b", value)], [{"li": value - limit - 1e-6}])
        with self.assertRaises(split_module.SplitError):
            split_module.check_closure([("a", "b", value)], [{"li": value + limit + 1e-6}])


if __name__ == "__main__":
    unittest.main()
