# Port order and layer settings of the extracted netlist

import json
import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "extract"))
import finish_netlist  # noqa: E402
import resistance_by_layer  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "extract")
FINISH = os.path.join(CASES, "finish")
EXT = os.path.join(FINISH, "testcell.ext")
RESEXT = os.path.join(CASES, "split", "base.res.ext")


def read(path):
    with open(path) as handle:
        return handle.read()


class FinishCase(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="finish-case-")
        self.out = os.path.join(self.folder, "out.spice")
        self.split = os.path.join(self.folder, "split.json")
        with open(self.split, "w") as handle:
            json.dump(resistance_by_layer.split_cell(os.path.join(CASES, "split", "manifest.json")), handle)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def run_finish(self, raw, *extra, ext=EXT):
        return finish_netlist.main(["--cell", "testcell", "--raw", raw, "--schematic",
                                    os.path.join(FINISH, "schematic.spice"), "--ext", ext, "--resext", RESEXT,
                                    "--out", self.out] + list(extra))

    def write_raw(self, text):
        path = os.path.join(self.folder, "raw.spice")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def subckt_line(self):
        return next(line for line in read(self.out).split("\n") if line.startswith(".subckt"))

    def elements(self):
        return {line.split()[0]: line.split() for line in read(self.out).split("\n")
                if line[:1] in ("R", "C", "X")}


class PortOrder(FinishCase):
    def test_ports_reordered_like_schematic(self):
        self.assertEqual(self.run_finish(os.path.join(FINISH, "raw_reordered.spice")), 0)
        self.assertEqual(self.subckt_line(), ".subckt testcell A VGND VNB Y")

        # One device, 4 resistors, 4 + 2 + 1 pieces to the substrate and the A-Y coupling
        self.assertEqual(len(self.elements()), 13)

    def test_capacitor_order_does_not_change_text(self):
        text = read(os.path.join(FINISH, "raw_reordered.spice"))
        self.assertEqual(self.run_finish(self.write_raw(text)), 0)
        first = read(self.out)
        lines = text.split("\n")
        capacitors = [line for line in lines if line.startswith("C")]
        shuffled = [line for line in lines if not line.startswith("C") and line != ".ends"]
        shuffled += capacitors[::-1] + [".ends", ""]
        self.assertEqual(self.run_finish(self.write_raw("\n".join(shuffled))), 0)
        self.assertEqual(read(self.out), first)

    def test_missing_port_fails(self):
        raw = self.write_raw(read(os.path.join(FINISH, "raw_reordered.spice")).replace(" VNB VGND", " VGND"))
        self.assertEqual(self.run_finish(raw), 1)
        self.assertFalse(os.path.exists(self.out))

    def test_extra_port_fails(self):
        raw = self.write_raw(read(os.path.join(FINISH, "raw_reordered.spice")).replace(" VNB VGND", " VNB VGND B"))
        self.assertEqual(self.run_finish(raw), 1)

    def test_missing_ends_fails(self):
        raw = self.write_raw(read(os.path.join(FINISH, "raw_reordered.spice")).replace(".ends", ""))
        self.assertEqual(self.run_finish(raw), 1)

    def test_garbled_element_fails(self):
        raw = self.write_raw(read(os.path.join(FINISH, "raw_reordered.spice")).replace("R3 Y Y.t0", "R3 Y"))
        self.assertEqual(self.run_finish(raw), 1)

    def test_missing_ext_fails(self):
        raw = os.path.join(FINISH, "raw_reordered.spice")
        self.assertEqual(self.run_finish(raw, ext=os.path.join(self.folder, "missing.ext")), 1)
        self.assertFalse(os.path.exists(self.out))

    def test_netlist_without_resistors_fails(self):
        text = "\n".join(line for line in read(os.path.join(FINISH, "raw_reordered.spice")).split("\n")
                         if not line.startswith("R"))
        self.assertEqual(self.run_finish(self.write_raw(text)), 1)


class LeaveOut(FinishCase):
    def raw(self):
        return os.path.join(CASES, "split", "cell.spice")

    def test_share_removed_and_capacitors_kept(self):
        self.assertEqual(self.run_finish(self.raw(), "--split", self.split, "--leave-out", "ndiff", "ndiff-contact"), 0)
        elements = self.elements()
        self.assertAlmostEqual(float(elements["R3"][3]), 20.0, delta=0.01)

        # A's 44 aF goes by the rnode weights 10:5:5:2 of 22 to A, A.n1, A.n0 and A.t0 (20, 10, 10, 4 aF),
        # Y's 50 aF by 6:4 of 10 to Y and Y.t0 (30, 20 aF), VGND keeps its 30 aF
        self.assertEqual(sorted(tuple(line[1:4]) for name, line in elements.items() if name.startswith("C")),
                         [("A", "VNB", "0.02f"), ("A", "Y", "0.1f"), ("A.n0", "VNB", "0.01f"),
                          ("A.n1", "VNB", "0.01f"), ("A.t0", "VNB", "0.004f"), ("VGND", "VNB", "0.03f"),
                          ("VNB", "Y", "0.03f"), ("VNB", "Y.t0", "0.02f")])

    def test_whole_resistor_shorted_by_merging(self):
        self.assertEqual(self.run_finish(self.raw(), "--split", self.split, "--leave-out", "poly"), 0)
        elements = self.elements()
        self.assertNotIn("R2", elements)
        self.assertEqual(elements["X0"][2], "A.n0")

        # A.t0 (4 aF) merges into A.n0 and keeps its own capacitor beside A.n0's 10 aF
        lines = [line[1:4] for line in elements.values()]
        self.assertIn(["A.n0", "VNB", "0.004f"], lines)
        self.assertIn(["A.n0", "VNB", "0.01f"], lines)
        self.assertNotIn("A.t0", " ".join(" ".join(line) for line in elements.values()))

    def test_short_to_port_keeps_port_name(self):
        self.assertEqual(self.run_finish(self.raw(), "--split", self.split, "--leave-out", "li"), 0)
        elements = self.elements()
        self.assertNotIn("R0", elements)
        self.assertEqual(elements["R1"][1:3], ["A", "A.n0"])

    def test_guarded_net_keeps_resistance(self):
        self.assertEqual(self.run_finish(self.raw(), "--split", self.split, "--leave-out", "ndiff",
                                         "--held-models", "nokit_model"), 0)
        self.assertAlmostEqual(float(self.elements()["R3"][3]), 152.5005, delta=1e-6)

    def test_held_model_net_loses_resistance(self):
        self.assertEqual(self.run_finish(self.raw(), "--split", self.split, "--leave-out", "ndiff",
                                         "--held-models", "sky130_fd_pr__nfet_01v8"), 0)
        self.assertAlmostEqual(float(self.elements()["R3"][3]), 112.5, delta=0.01)

    def test_shorted_capacitor_fails(self):
        # Place the capacitor in the .ext, because the raw netlist's capacitors are replaced
        ext = os.path.join(self.folder, "shorted.ext")
        with open(ext, "w") as handle:
            handle.write(read(EXT).replace('cap "A" "Y" 100\n', 'cap "A" "Y" 100\ncap "A" "A" 20\n'))
        self.assertEqual(self.run_finish(self.raw(), "--split", self.split, "--leave-out", "poly", ext=ext), 1)

    def test_unknown_class_fails(self):
        self.assertEqual(self.run_finish(self.raw(), "--split", self.split, "--leave-out", "nokit"), 1)

    def test_split_of_other_netlist_fails(self):
        text = read(self.raw()).replace("R3 Y Y.t0 152.5005", "R3 Y Y.t0 160")
        self.assertEqual(self.run_finish(self.write_raw(text), "--split", self.split, "--leave-out", "li"), 1)

    def test_remainder_just_below_zero_limit(self):
        # R3 holds 152.5 ohm, so a share just past its short limit must fail
        with open(self.split) as handle:
            split = json.load(handle)
        r3 = next(r for r in split["resistors"] if r["name"] == "R3")
        limit = finish_netlist.SHORT_OHM + finish_netlist.SHORT_RELATIVE * r3["value"]
        for extra, status in ((limit - 1e-4, 0), (limit + 1e-4, 1)):
            r3["shares"] = {name: 0.0 for name in r3["shares"]}
            r3["shares"]["ndiff"] = r3["value"] + extra
            with open(self.split, "w") as handle:
                json.dump(split, handle)
            self.assertEqual(self.run_finish(self.raw(), "--split", self.split, "--leave-out", "ndiff"), status)


if __name__ == "__main__":
    unittest.main()
