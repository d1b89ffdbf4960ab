# LVS and logic check of extracted netlists

import json
import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "extract"))
import check_extracted  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "extract")
KIT = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A")


class LvsNetlist(unittest.TestCase):
    def test_resistors_shorted_capacitors_dropped(self):
        text = check_extracted.lvs_netlist(os.path.join(CASES, "split", "cell.spice"), "testcell")
        lines = [line for line in text.split("\n") if line and not line.startswith("*")]
        self.assertEqual(lines[0], ".subckt testcell A VGND VNB Y")
        self.assertEqual(lines[1].split()[1:5], ["Y", "A", "VGND", "VNB"])
        self.assertEqual(lines[2:], [".ends"])

    def test_resistor_between_ports_fails(self):
        folder = tempfile.mkdtemp(prefix="lvs-case-")
        try:
            with open(os.path.join(CASES, "split", "cell.spice")) as handle:
                text = handle.read().replace("R3 Y Y.t0", "R3 Y A")
            path = os.path.join(folder, "cell.spice")
            with open(path, "w") as handle:
                handle.write(text)
            with self.assertRaisesRegex(check_extracted.CheckError, "joins ports"):
                check_extracted.lvs_netlist(path, "testcell")
        finally:
            shutil.rmtree(folder)


class Levels(unittest.TestCase):
    def test_limits(self):
        self.assertEqual(check_extracted.level(check_extracted.LOW_LEVEL), "0")
        self.assertEqual(check_extracted.level(check_extracted.LOW_LEVEL + 1e-6), "z")
        self.assertEqual(check_extracted.level(check_extracted.HIGH_LEVEL), "1")
        self.assertEqual(check_extracted.level(check_extracted.HIGH_LEVEL - 1e-6), "z")


class Stimulus(unittest.TestCase):
    def test_gray_code_changes_one_input(self):
        points, samples, stop = check_extracted.stimulus(["A", "B", "C"], None)
        self.assertEqual(len(samples), 8)
        vectors = list(zip(*[[value for _time, value in points[name]] for name in ("A", "B", "C")]))
        self.assertEqual(len(set(vectors)), 8)
        for first, second in zip(vectors, vectors[1:]):
            self.assertEqual(sum(a != b for a, b in zip(first, second)), 1)
        self.assertLess(samples[-1], stop)

    def test_reset_held_in_first_cycle(self):
        points, samples, _stop = check_extracted.stimulus(["CLK", "D", "RESET_B"], "CLK")
        self.assertEqual(points["RESET_B"][0][1], 0.0)
        self.assertEqual(points["RESET_B"][1][1], check_extracted.SUPPLY)
        self.assertEqual(len(samples), check_extracted.CLOCK_CYCLES)

    def test_pins_from_lef(self):
        pins = check_extracted.lef_pins(os.path.join(CASES, "check", "mini.lef"), "cellone")
        self.assertEqual(pins["CLK"], {"direction": "INPUT", "use": "CLOCK"})
        self.assertEqual(pins["Y"]["direction"], "OUTPUT")
        with self.assertRaises(check_extracted.CheckError):
            check_extracted.lef_pins(os.path.join(CASES, "check", "mini.lef"), "nokit")


class ToolRuns(unittest.TestCase):
    """Runs netgen and ngspice on inv_1, so the tools and the kit must be present."""

    def setUp(self):
        for tool in ("netgen", "ngspice"):
            self.assertIsNotNone(shutil.which(tool), f"{tool} is missing")
        self.assertTrue(os.path.isdir(KIT), f"kit {KIT} is missing")
        self.folder = tempfile.mkdtemp(prefix="check-case-")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def check(self, text):
        netlist = os.path.join(self.folder, "inv_1.spice")
        with open(netlist, "w") as handle:
            handle.write(text)
        result_path = os.path.join(self.folder, "check.json")
        status = check_extracted.main([
            "--cell", "sky130_fd_sc_hd__inv_1", "--netlist", netlist,
            "--schematic", os.path.join(KIT, "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice"),
            "--setup", os.path.join(KIT, "libs.tech", "netgen", "sky130A_setup.tcl"),
            "--lef", os.path.join(KIT, "libs.ref", "sky130_fd_sc_hd", "lef", "sky130_fd_sc_hd.lef"),
            "--models", os.path.join(KIT, "libs.tech", "combined", "continuous"),
            "--workdir", self.folder, "--json", result_path])
        with open(result_path) as handle:
            return status, json.load(handle)

    def case_text(self):
        with open(os.path.join(CASES, "check", "inv_1.spice")) as handle:
            return handle.read()

    def test_good_netlist_passes(self):
        status, result = self.check(self.case_text())
        self.assertEqual(status, 0)
        self.assertTrue(result["lvs"]["pass"] and result["logic"]["pass"])

    def test_wrong_width_fails_lvs(self):
        status, result = self.check(self.case_text().replace("w=0.65", "w=0.75"))
        self.assertEqual(status, 1)
        self.assertFalse(result["lvs"]["pass"])

    def test_swapped_supplies_fail_both(self):
        text = self.case_text().replace("R0 VGND VGND.t0", "R0 VPWR VGND.t0").replace("R3 VPWR VPWR.t0",
                                                                                      "R3 VGND VPWR.t0")
        status, result = self.check(text)
        self.assertEqual(status, 1)
        self.assertFalse(result["lvs"]["pass"])
        self.assertFalse(result["logic"]["pass"])


if __name__ == "__main__":
    unittest.main()
