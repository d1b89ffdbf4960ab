# Layer classes and scaled tech copies

import os
import re
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "extract"))
import layer_classes  # noqa: E402
import sensitivity  # noqa: E402

MINI = os.path.join(ROOT, "tests", "cases", "extract", "tech", "mini.tech")


def read(path):
    with open(path) as handle:
        return handle.read()


def value_of(text, pattern):
    return re.search(pattern + r"\s+(\S+)", text).group(1)


class ScaleMiniTech(unittest.TestCase):
    def test_scales_only_the_named_class(self):
        text, changes = layer_classes.scale_tech(read(MINI), {"ndiff": 1.1, "mcon": 0.9})
        self.assertEqual(value_of(text, r"resist \(\*ndiff,nsd\)/active"), "132000")
        self.assertEqual(value_of(text, r"contact mcon"), "8370")
        self.assertEqual(value_of(text, r"resist \(allli\)/locali"), "12800")
        self.assertEqual(sorted(change["class"] for change in changes), ["mcon", "ndiff"])

    def test_lines_outside_extract_untouched(self):
        text, _changes = layer_classes.scale_tech(read(MINI), {"metal": 2.0})
        self.assertIn("resist (allm1)/metal1 999", text)
        self.assertEqual(value_of(text, r"resist \(allm1\)/metal1\s*"), "250")

    def test_rounding_is_reported(self):
        _text, changes = layer_classes.scale_tech(read(MINI), {"metal": 1.1})
        self.assertEqual(changes[0]["scaled"], 138)
        self.assertNotAlmostEqual(changes[0]["factor"], 1.1, places=6)

    def test_unknown_class_fails(self):
        with self.assertRaisesRegex(layer_classes.TechError, "unknown layer class nokit"):
            layer_classes.scale_tech(read(MINI), {"nokit": 2.0})

    def test_class_without_line_fails(self):
        with self.assertRaisesRegex(layer_classes.TechError, "no line for poly"):
            layer_classes.scale_tech(read(MINI), {"poly": 2.0})

    def test_line_of_no_class_fails(self):
        text = read(MINI).replace(" contact mcon", " resist (nokit)/active 5\n contact mcon")
        with self.assertRaisesRegex(layer_classes.TechError, "belongs to no layer class"):
            layer_classes.scale_tech(text, {})

    def test_garbled_line_fails(self):
        text = read(MINI).replace("contact mcon\t\t\t  9300", "contact mcon ninety")
        with self.assertRaisesRegex(layer_classes.TechError, "not understood"):
            layer_classes.scale_tech(text, {})

    def test_no_extract_section_fails(self):
        with self.assertRaisesRegex(layer_classes.TechError, "no extract section"):
            layer_classes.scale_tech("tech\nend\n", {})


class KitTech(unittest.TestCase):
    def setUp(self):
        self.path = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "magic", "sky130A.tech")
        self.assertTrue(os.path.isfile(self.path), f"kit tech file {self.path} is missing")

    def test_every_line_has_a_class(self):
        layer_classes.scale_tech(read(self.path), {})

    def test_steps_keep_used_values_whole(self):
        # The first variants block is the one style ngspice() reads
        text = read(self.path)
        start = text.index("\nvariants (),(orig),(si)")
        end = text.index("\nvariants", start + 1)
        for name in layer_classes.CLASS_NAMES:
            step = sensitivity.STEPS.get(name, sensitivity.DEFAULT_STEP)
            _text, changes = layer_classes.scale_tech(text, {name: 1 + step})
            for change in changes:
                line_start = sum(len(line) + 1 for line in text.split("\n")[:change["line"] - 1])
                if start < line_start < end and change["types"] not in ("(allm3)", "(allm4)", "(allm5)",
                                                                         "mrdl", "mrdlc"):
                    self.assertAlmostEqual(change["factor"], 1 + step, places=12, msg=change["types"])


class CellLayers(unittest.TestCase):
    def test_cells_use_no_layer_above_metal1(self):
        # The rounded tech lines (metal3 and up, rdl) must stay unused by the extracted cells
        makefile = read(os.path.join(ROOT, "Makefile"))
        cells = re.search(r"^EXTRACT_CELLS\s*:=((?:.*\\\n)*.*)$", makefile, re.M).group(1)
        cells = cells.replace("\\", " ").split()
        self.assertTrue(cells)
        allowed = {"nwell", "pwell", "scnmos", "scpmoshvt", "ndiff", "pdiff", "ndiffc", "pdiffc", "poly",
                   "polycont", "locali", "viali", "metal1", "labels", "properties", "end"}
        mag = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.ref", "sky130_fd_sc_hd", "mag")
        for cell in cells:
            text = read(os.path.join(mag, cell + ".mag"))
            layers = set(re.findall(r"^<< (\S+) >>", text, re.M))
            self.assertLessEqual(layers, allowed, cell)


class MakeClassList(unittest.TestCase):
    def test_extract_mk_names_every_class(self):
        text = read(os.path.join(ROOT, "extract", "extract.mk"))
        listed = re.search(r"^EXTRACT_CLASSES\s*:=\s*(.*)$", text, re.M).group(1).split()
        self.assertEqual(listed, layer_classes.CLASS_NAMES)


if __name__ == "__main__":
    unittest.main()
