"""The name a deck gives d_cosim for its Icarus build."""
import shutil
import tempfile
import unittest
from pathlib import Path

import sim


class CosimFile(unittest.TestCase):
    def setUp(self):
        self.d = Path(tempfile.mkdtemp(prefix="Run_Folder_"))
        self.addCleanup(shutil.rmtree, self.d, ignore_errors=True)

    def test_build_in_a_folder_with_capitals_goes_by_its_name(self):
        self.assertEqual(sim.cosim_file(self.d, self.d / "offset_cal_pair.vvp"), "offset_cal_pair.vvp")

    def test_build_outside_the_run_folder_fails(self):
        with self.assertRaises(SystemExit):
            sim.cosim_file(self.d, self.d.parent / "offset_cal_pair.vvp")

    def test_name_with_capitals_fails(self):
        with self.assertRaises(SystemExit):
            sim.cosim_file(self.d, self.d / "Offset_Cal.vvp")


if __name__ == "__main__":
    unittest.main()
