# Capacitance against Magic's C-only extraction

import contextlib
import io
import os
import re
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "extract"))
import capacitance  # noqa: E402
import finish_netlist  # noqa: E402
import magic_run  # noqa: E402
import resistance_by_layer  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "extract", "capacitance")
EXT = os.path.join(CASES, "capcell.ext")
RESEXT = os.path.join(CASES, "capcell.res.ext")
RAW = os.path.join(CASES, "capcell.spice")
SCHEMATIC = os.path.join(CASES, "schematic.spice")

KIT = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A")
MAGICRC = os.path.join(KIT, "libs.tech", "magic", "sky130A.magicrc")
KIT_SCHEMATIC = os.path.join(KIT, "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
SCRIPT = os.path.join(ROOT, "extract", "extract_cell.tcl")
INV = "sky130_fd_sc_hd__inv_1"


def read(path):
    with open(path) as handle:
        return handle.read()


def write(path, text):
    with open(path, "w") as handle:
        handle.write(text)
    return path


def quiet(main, argv):
    output = io.StringIO()
    errors = io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        status = main(argv)
    return status, output.getvalue(), errors.getvalue()


def missed(errors):
    match = re.search(r"nets miss the C-only capacitance .* fF: (.*)$", errors, re.M)
    return match.group(1).split() if match else []


def table_row(output, net):
    return next(line.split() for line in output.split("\n") if line.split()[:1] == [net])


def normalised(capacitors):
    return sorted((*sorted(nodes), value) for nodes, value in capacitors)


class ReadExt(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="capacitance-case-")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def variant(self, old, new):
        text = read(EXT)
        self.assertIn(old, text)
        return write(os.path.join(self.folder, "variant.ext"), text.replace(old, new, 1))

    def assertFails(self, path, pattern):
        with self.assertRaisesRegex(capacitance.CapacitanceError, pattern):
            capacitance.read_ext(path)

    def test_good_file_reads(self):
        ext = capacitance.read_ext(EXT)
        self.assertEqual(ext["substrate"], "VNB")
        self.assertEqual(ext["grounded"], {"a_1_2": 150.0, "A": 100.0, "Y": 600.0, "VGND": 250.0, "VNB": 0.0})
        self.assertEqual(sorted(ext["couplings"]), [("A", "a_1_2", 50.0), ("VGND", "Y", 100.0),
                                                    ("Y", "A", 300.0), ("a_1_2", "Y", 200.0)])

    def test_missing_file_fails(self):
        self.assertFails(os.path.join(self.folder, "missing.ext"), "cannot read")

    def test_empty_file_fails(self):
        self.assertFails(write(os.path.join(self.folder, "empty.ext"), ""), "empty")

    def test_file_cut_mid_line_fails(self):
        text = read(EXT)
        cut = text.index('cap "VGND" "Y" 100') + len('cap "VGND" "Y" 10')
        self.assertFails(write(os.path.join(self.folder, "cut.ext"), text[:cut]), "middle of a line")

    def test_garbled_number_fails(self):
        self.assertFails(self.variant('node "Y" 1164 600 ', 'node "Y" 1164 6o0 '), "not a number")

    def test_negative_value_fails(self):
        for old, new in (('cap "VGND" "Y" 100', 'cap "VGND" "Y" -100'),
                         ('node "A" 807 100 ', 'node "A" 807 -100 ')):
            with self.subTest(line=new):
                self.assertFails(self.variant(old, new), "not a capacitance")

    def test_missing_scale_line_fails(self):
        self.assertFails(self.variant("scale 1000 1 500000\n", ""), "no scale line")

    def test_capacitance_scale_other_than_one_fails(self):
        self.assertFails(self.variant("scale 1000 1 500000", "scale 1000 2 500000"), "capacitance scale 2")

    def test_missing_substrate_line_fails(self):
        line = next(line for line in read(EXT).split("\n") if line.startswith("substrate "))
        self.assertFails(self.variant(line + "\n", ""), "no substrate line")

    def test_coupling_on_undeclared_node_fails(self):
        self.assertFails(self.variant('cap "VGND" "Y" 100\n', 'cap "VGND" "Y" 100\ncap "a_9_9#" "Y" 5\n'),
                         "undeclared node a_9_9")


class Spread(unittest.TestCase):
    def setUp(self):
        self.ext = capacitance.read_ext(EXT)
        self.nodes = resistance_by_layer.parse_resext(RESEXT)["nodes"]
        _, _, self.elements = finish_netlist.read_netlist(RAW, "capcell")

    def spread(self, nodes=None):
        return capacitance.spread(self.elements, self.ext, self.nodes if nodes is None else nodes)

    def capacitors(self, elements, to_substrate):
        return normalised((e["nodes"], e["value"]) for e in elements
                          if e["kind"] == "C" and ("VNB" in e["nodes"]) == to_substrate)

    def assertCapacitors(self, actual, expected):
        expected = normalised(((a, b), value) for a, b, value in expected)
        self.assertEqual([entry[:2] for entry in actual], [entry[:2] for entry in expected])
        for got, wanted in zip(actual, expected):
            self.assertAlmostEqual(got[2], wanted[2], delta=1e-9, msg=f"{got[0]} {got[1]}")

    def test_substrate_part_follows_extresist(self):
        # A 100 aF by 280:70, Y 600 aF by 180:120:300, a_1_2 150 aF by 187.5:62.5, VGND alone
        self.assertCapacitors(self.capacitors(self.spread(), True), [
            ("A", "VNB", 0.08), ("A.t0", "VNB", 0.02),
            ("Y", "VNB", 0.18), ("Y.t0", "VNB", 0.12), ("Y.n0", "VNB", 0.3),
            ("a_1_2.t0", "VNB", 0.1125), ("a_1_2.n0", "VNB", 0.0375),
            ("VGND", "VNB", 0.25)])

    def test_each_coupling_placed_once(self):
        # The port nets take them on their own-named piece, a_1_2 on its larger piece t0
        self.assertCapacitors(self.capacitors(self.spread(), False), [
            ("A", "Y", 0.3), ("Y", "a_1_2.t0", 0.2), ("A", "a_1_2.t0", 0.05), ("VGND", "Y", 0.1)])

    def test_piece_below_zero_is_clamped(self):
        # Y.t0 at -30 aF takes nothing, so Y's 600 aF splits 180:300 over Y and Y.n0
        nodes = dict(self.nodes)
        nodes["Y.t0"] = [(-30.0, 300.0, 112.0)]
        substrate = self.capacitors(self.spread(nodes), True)
        self.assertCapacitors([entry for entry in substrate if entry[0].startswith("Y") or entry[1].startswith("Y")],
                              [("Y", "VNB", 0.225), ("Y.n0", "VNB", 0.375)])

    def test_larger_piece_takes_couplings_in_both_orders(self):
        for larger, smaller in (("a_1_2.t0", "a_1_2.n0"), ("a_1_2.n0", "a_1_2.t0")):
            with self.subTest(larger=larger):
                nodes = dict(self.nodes)
                nodes[larger] = [(187.5, 200.0, 112.0)]
                nodes[smaller] = [(62.5, 230.0, 150.0)]
                result = self.spread(nodes)
                self.assertCapacitors(self.capacitors(result, False), [
                    ("A", "Y", 0.3), ("Y", larger, 0.2), ("A", larger, 0.05), ("VGND", "Y", 0.1)])
                on_pieces = [entry for entry in self.capacitors(result, True) if entry[1].startswith("a_1_2")]
                self.assertCapacitors(on_pieces, [(larger, "VNB", 0.1125), (smaller, "VNB", 0.0375)])

    def test_other_elements_kept(self):
        kept = [e for e in self.elements if e["kind"] != "C"]
        self.assertEqual([e for e in self.spread() if e["kind"] != "C"], kept)

    def test_pieces_without_extresist_capacitance_fail(self):
        nodes = dict(self.nodes)
        nodes["a_1_2.t0"] = [(0.0, 200.0, 112.0)]
        nodes["a_1_2.n0"] = [(0.0, 230.0, 150.0)]
        with self.assertRaisesRegex(capacitance.CapacitanceError, "a_1_2 has 2 pieces and no extresist"):
            self.spread(nodes)

    def test_node_of_no_net_fails(self):
        self.elements.append({"kind": "R", "name": "R9", "nodes": ["Y", "a_9_9.t0"], "value": 10.0, "text": "10"})
        with self.assertRaisesRegex(capacitance.CapacitanceError, "a_9_9.t0 belongs to no net"):
            self.spread()


class Check(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="capacitance-case-")
        self.netlist = os.path.join(self.folder, "capcell.spice")
        status, _, errors = quiet(finish_netlist.main, [
            "--cell", "capcell", "--raw", RAW, "--schematic", SCHEMATIC, "--ext", EXT, "--resext", RESEXT,
            "--out", self.netlist])
        self.assertEqual(status, 0, errors)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def check(self, netlist=None, ext=EXT, extra=()):
        return quiet(capacitance.main, ["--cell", "capcell", "--ext", ext, "--netlist", netlist or self.netlist]
                     + list(extra))

    def with_lines(self, *lines):
        text = read(self.netlist).replace(".ends\n", "\n".join(lines) + "\n.ends\n")
        return write(os.path.join(self.folder, "moved.spice"), text)

    def test_finished_netlist_passes(self):
        status, output, errors = self.check()
        self.assertEqual(status, 0, errors)
        self.assertIn("every net within", output)

    def test_resext_column(self):
        report = os.path.join(self.folder, "capacitance.txt")
        status, output, _ = self.check(extra=["--resext", RESEXT, "--report", report])
        self.assertEqual(status, 0)
        self.assertEqual(read(report), output[:output.index("capacitance: ")])

        # Y's rnodes hold 60 + 120 + 120 + 300 aF
        self.assertEqual(table_row(output, "Y")[-1], "0.60000")

    def test_large_net_bound_is_relative(self):
        # Y holds 1.2 fF, so its limit is 1% (12 aF) and 1.1% is 13.2 aF, 0.9% is 10.8 aF
        status, _, errors = self.check(self.with_lines("C90 Y Y.t0 0.0132f"))
        self.assertEqual(status, 1)
        self.assertEqual(missed(errors), ["Y"])
        status, _, errors = self.check(self.with_lines("C90 Y Y.t0 0.0108f"))
        self.assertEqual(status, 0, errors)

    def test_small_net_bound_is_absolute(self):
        # A holds 0.45 fF, so the 0.01 fF floor is its limit
        status, _, errors = self.check(self.with_lines("C90 A A.t0 0.011f"))
        self.assertEqual(status, 1)
        self.assertEqual(missed(errors), ["A"])
        status, _, errors = self.check(self.with_lines("C90 A A.t0 0.009f"))
        self.assertEqual(status, 0, errors)

    def test_two_nets_over_both_named(self):
        lines = ["C90 Y Y.t0 0.0132f", "C91 A A.t0 0.011f"]
        for order in (lines, lines[::-1]):
            with self.subTest(first=order[0]):
                status, _, errors = self.check(self.with_lines(*order))
                self.assertEqual(status, 1)
                self.assertEqual(sorted(missed(errors)), ["A", "Y"])

    def test_missing_ext_fails(self):
        status, _, errors = self.check(ext=os.path.join(self.folder, "missing.ext"))
        self.assertEqual(status, 1)
        self.assertIn("cannot read", errors)

    def test_garbled_ext_fails(self):
        ext = write(os.path.join(self.folder, "garbled.ext"),
                    read(EXT).replace('node "Y" 1164 600 ', 'node "Y" 1164 6o0 '))
        status, _, errors = self.check(ext=ext)
        self.assertEqual(status, 1)
        self.assertIn("not a number", errors)

    def test_netlist_without_capacitors_fails(self):
        text = "\n".join(line for line in read(self.netlist).split("\n") if not line.startswith("C"))
        status, _, errors = self.check(write(os.path.join(self.folder, "bare.spice"), text))
        self.assertEqual(status, 1)
        self.assertIn("holds no capacitor", errors)

    def test_capacitor_on_node_of_no_net_fails(self):
        status, _, errors = self.check(self.with_lines("C90 Y a_9_9.t0 0"))
        self.assertEqual(status, 1)
        self.assertIn("a_9_9.t0 belongs to no net", errors)

    def test_resistor_to_node_of_no_net_fails(self):
        status, _, errors = self.check(self.with_lines("R90 Y.t0 a_9_9.t0 10"))
        self.assertEqual(status, 1)
        self.assertIn("a_9_9.t0 belongs to no net", errors)


class MagicRun(unittest.TestCase):
    def setUp(self):
        self.assertIsNotNone(shutil.which("magic"), "magic is missing")
        self.assertTrue(os.environ.get("PDK_ROOT"), "PDK_ROOT is not set")
        self.assertTrue(os.path.isfile(MAGICRC), f"{MAGICRC} is missing")
        self.folder = tempfile.mkdtemp(prefix="capacitance-magic-")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def extract(self, rundir):
        magic_run.run_magic(INV, rundir, "", MAGICRC, SCRIPT, os.path.join(self.folder, "magic.log"))
        return {suffix: os.path.join(rundir, INV + suffix) for suffix in (".ext", ".res.ext", ".spice")}

    def check(self, netlist, ext):
        return quiet(capacitance.main, ["--cell", INV, "--ext", ext, "--netlist", netlist])

    def test_finished_inv_1_passes(self):
        files = self.extract(os.path.join(self.folder, "run"))
        out = os.path.join(self.folder, "inv_1.spice")
        status, _, errors = quiet(finish_netlist.main, [
            "--cell", INV, "--raw", files[".spice"], "--schematic", KIT_SCHEMATIC, "--ext", files[".ext"],
            "--resext", files[".res.ext"], "--out", out])
        self.assertEqual(status, 0, errors)
        status, output, errors = self.check(out, files[".ext"])
        self.assertEqual(status, 0, output + errors)

    def test_raw_inv_1_holds_coupling_twice(self):
        # Magic's own netlist carries Y's coupling capacitors both as coupling and to the substrate
        files = self.extract(os.path.join(self.folder, "run"))
        status, output, errors = self.check(files[".spice"], files[".ext"])
        self.assertEqual(status, 1)
        self.assertIn("Y", missed(errors))
        row = table_row(output, "Y")
        coupling, excess = float(row[2]), float(row[5])
        self.assertGreater(coupling, 0.1)
        self.assertAlmostEqual(excess, coupling, delta=1e-4)

    def test_rerun_from_other_folder_is_identical(self):
        first = self.extract(os.path.join(self.folder, "a"))
        second = self.extract(os.path.join(self.folder, "second", "run", "folder", "deep", "enough", "to", "pass",
                                           "eighty", "eight", "characters"))
        self.assertGreater(len(os.path.dirname(second[".spice"])), 88)
        for suffix in (".res.ext", ".spice"):
            with self.subTest(suffix=suffix):
                with open(first[suffix], "rb") as one, open(second[suffix], "rb") as other:
                    self.assertEqual(one.read(), other.read())


if __name__ == "__main__":
    unittest.main()
