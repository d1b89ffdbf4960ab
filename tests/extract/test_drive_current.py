# One-transistor drive current study

import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "extract"))
import drive_current  # noqa: E402
import layer_classes  # noqa: E402

DRIVE = os.path.join(ROOT, "tests", "cases", "extract", "drive")


def resistor(name, a, b, value, **shares):
    split = {cls: 0.0 for cls in layer_classes.CLASS_NAMES}
    split.update({key.replace("_", "-"): value for key, value in shares.items()})
    return {"name": name, "a": a, "b": b, "value": value, "shares": split}


class PathSplit(unittest.TestCase):
    def test_series_and_parallel(self):
        # 100 ohm in series with 30 and 60 ohm in parallel: 120 ohm, li carries 20 ohm of it
        network = [resistor("R0", "Y.t0", "Y.n0", 100.0, ndiff=40.0, ndiff_contact=60.0),
                   resistor("R1", "Y.n0", "Y", 30.0, li=30.0),
                   resistor("R2", "Y", "Y.n0", 60.0, li=60.0),
                   resistor("R3", "A", "A.t0", 500.0, poly=500.0)]
        total, parts = drive_current.path_split(network, "Y.t0", "Y")
        self.assertAlmostEqual(total, 120.0, places=9)
        self.assertAlmostEqual(parts["ndiff"], 40.0, places=9)
        self.assertAlmostEqual(parts["ndiff-contact"], 60.0, places=9)
        self.assertAlmostEqual(parts["li"], 20.0, places=9)
        self.assertAlmostEqual(parts["poly"], 0.0, places=9)

    def test_no_path_fails(self):
        network = [resistor("R0", "Y.t0", "Y.n0", 100.0, li=100.0)]
        with self.assertRaises(drive_current.StudyError):
            drive_current.path_split(network, "Y.t0", "Y")


class Geometry(unittest.TestCase):
    def test_nearest_contact_each_side(self):
        # The far contact comes first on the left and last on the right
        geometry = drive_current.contact_geometry(os.path.join(DRIVE, "gate.mag"), "nfet", {"w": 0.65, "l": 0.15})
        self.assertAlmostEqual(geometry["left"]["edge_to_centre_um"], 0.135, places=9)
        self.assertAlmostEqual(geometry["right"]["edge_to_centre_um"], 0.135, places=9)
        self.assertEqual(geometry["left"]["contacts"], 1)

    def test_wrong_length_fails(self):
        with self.assertRaisesRegex(drive_current.StudyError, "gate length"):
            drive_current.contact_geometry(os.path.join(DRIVE, "gate.mag"), "nfet", {"w": 0.65, "l": 0.18})

    def test_missing_gate_fails(self):
        with self.assertRaisesRegex(drive_current.StudyError, "0 pfet gates"):
            drive_current.contact_geometry(os.path.join(DRIVE, "gate.mag"), "pfet", {"w": 1.0, "l": 0.15})


class Schematic(unittest.TestCase):
    def test_sizes(self):
        sizes = drive_current.schematic_devices(os.path.join(DRIVE, "schematic.spice"), "cellone")
        self.assertAlmostEqual(sizes["nfet"]["w"], 0.65)
        self.assertAlmostEqual(sizes["pfet"]["w"], 1.0)
        self.assertAlmostEqual(sizes["pfet"]["l"], 0.15)

    def test_two_nfets_fail(self):
        with self.assertRaisesRegex(drive_current.StudyError, "more than one"):
            drive_current.schematic_devices(os.path.join(DRIVE, "schematic.spice"), "celltwo")

    def test_unknown_cell_fails(self):
        with self.assertRaisesRegex(drive_current.StudyError, "no subckt"):
            drive_current.schematic_devices(os.path.join(DRIVE, "schematic.spice"), "nokit")


class ModelCopy(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="rdsw-case-")
        self.scratch = tempfile.mkdtemp(prefix="rdsw-scratch-")

    def tearDown(self):
        shutil.rmtree(self.folder)
        shutil.rmtree(self.scratch)

    def write_models(self, text):
        with open(os.path.join(self.folder, "models_fet.spice"), "w") as handle:
            handle.write(text)

    def test_rdsw_zeroed_rdswmin_kept(self):
        self.write_models("+ a2 = 0.4 rdsw = 65.968\n+ rdswmin = 7 rdw = 0\n+ rdsw=531.92\n")
        path, count = drive_current.copy_without_rdsw(self.folder, self.scratch)
        with open(path) as handle:
            text = handle.read()
        self.assertEqual(count, 2)
        self.assertIn("rdsw = 0\n", text)
        self.assertIn("rdswmin = 7", text)
        self.assertIn("rdsw=0\n", text)

    def test_card_without_rdsw_fails(self):
        self.write_models("+ a2 = 0.4\n")
        with self.assertRaisesRegex(drive_current.StudyError, "no rdsw"):
            drive_current.copy_without_rdsw(self.folder, self.scratch)

    def test_scratch_inside_repository_refused(self):
        self.assertTrue(drive_current.inside_repository(os.path.join(ROOT, "build", "scratch")))
        self.assertFalse(drive_current.inside_repository(self.scratch))


if __name__ == "__main__":
    unittest.main()
