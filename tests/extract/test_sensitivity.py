# Magic runs of the extraction script

import os
import re
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "extract"))
import magic_run  # noqa: E402
import sensitivity  # noqa: E402

KIT = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A")
MAGICRC = os.path.join(KIT, "libs.tech", "magic", "sky130A.magicrc")
TECH = os.path.join(KIT, "libs.tech", "magic", "sky130A.tech")
SCRIPT = os.path.join(ROOT, "extract", "extract_cell.tcl")


class MagicRuns(unittest.TestCase):
    def setUp(self):
        self.assertIsNotNone(shutil.which("magic"), "magic is missing")
        self.assertTrue(os.path.isfile(MAGICRC), f"{MAGICRC} is missing")
        self.folder = tempfile.mkdtemp(prefix="magic-case-")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_inv_1_extracts_with_resistors(self):
        resext = magic_run.run_magic("sky130_fd_sc_hd__inv_1", self.folder, "", MAGICRC, SCRIPT,
                                       os.path.join(self.folder, "magic.log"))
        self.assertTrue(os.path.isfile(resext))
        with open(os.path.join(self.folder, "sky130_fd_sc_hd__inv_1.spice")) as handle:
            text = handle.read()
        self.assertIn(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y", text)
        self.assertGreater(sum(line.startswith("R") for line in text.split("\n")), 0)

    def test_unknown_cell_fails(self):
        with self.assertRaisesRegex(RuntimeError, "Magic failed"):
            magic_run.run_magic("sky130_fd_sc_hd__nokit", self.folder, "", MAGICRC, SCRIPT,
                                  os.path.join(self.folder, "magic.log"))

    def test_tech_of_another_name_fails(self):
        tech = os.path.join(self.folder, "nokit.tech")
        with open(TECH) as source:
            text, count = re.subn(r"(\ntech\s*\n\s*format\s+\d+\s*\n\s*)sky130A", r"\1nokit", source.read(), 1)
        self.assertEqual(count, 1)
        with open(tech, "w") as target:
            target.write(text)
        with self.assertRaisesRegex(RuntimeError, "Magic failed"):
            magic_run.run_magic("sky130_fd_sc_hd__inv_1", os.path.join(self.folder, "run"), tech, MAGICRC,
                                  SCRIPT, os.path.join(self.folder, "magic.log"))

    def test_missing_default_run_fails(self):
        status = sensitivity.main(["--cell", "sky130_fd_sc_hd__inv_1", "--base", self.folder,
                                   "--out", os.path.join(self.folder, "out"), "--tech", TECH,
                                   "--magicrc", MAGICRC, "--script", SCRIPT])
        self.assertEqual(status, 1)


if __name__ == "__main__":
    unittest.main()
