"""The planted slicer fault's short run: the slicer's measured parameters on the nominal set, and the
model's own bring-up failure."""
import shutil
import tempfile
import unittest
from pathlib import Path

import measure
import model


class SlicerOnNominal(unittest.TestCase):
    def setUp(self):
        self.d = Path(tempfile.mkdtemp(prefix="bring_up_"))
        self.addCleanup(shutil.rmtree, self.d, ignore_errors=True)
        self.real = measure.measure_slicer
        self.addCleanup(setattr, measure, "measure_slicer", self.real)

    def stub(self, values):
        measure.measure_slicer = lambda d: values

    def test_measured_values_replace_the_slicer_and_nothing_else(self):
        measured = {"slicer_offset_mv": -2.5, "slicer_delay_ps": 3.4,
                    "slicer_trim_neg_mv": [-0.25 * 2 ** k for k in range(6)],
                    "slicer_trim_pos_mv": [0.3 * 2 ** k for k in range(6)]}
        self.stub(measured)
        got = model.read_values(model.slicer_on_nominal(self.d))
        nominal = model.read_values(model.NOMINAL)
        self.assertEqual(set(got), set(nominal))
        self.assertEqual(got["slicer_offset_mv"], -2.5)
        self.assertEqual(got["slicer_delay_ps"], 3.4)
        self.assertEqual([got[f"slicer_trim_neg_mv.{k}"] for k in range(6)], measured["slicer_trim_neg_mv"])
        self.assertEqual([got[f"slicer_trim_pos_mv.{k}"] for k in range(6)], measured["slicer_trim_pos_mv"])
        changed = {k for k in nominal if got[k] != nominal[k]}
        self.assertTrue(changed <= {"slicer_offset_mv", "slicer_delay_ps"}
                        | {f"slicer_trim_{s}_mv.{k}" for s in ("neg", "pos") for k in range(6)})
        self.assertAlmostEqual(model.trim_range_mv(got, -1), 0.25 * 63)
        self.assertAlmostEqual(model.trim_range_mv(got, +1), 0.3 * 63)

    def test_parameter_the_nominal_set_lacks_fails(self):
        self.stub({"slicer_offset_mv": 0.1, "slicer_hysteresis_mv": 1.0})
        with self.assertRaises(SystemExit):
            model.slicer_on_nominal(self.d)

    def test_garbled_value_fails(self):
        self.stub({"slicer_offset_mv": float("nan")})
        with self.assertRaises(SystemExit):
            model.slicer_on_nominal(self.d)


class BringUpFailure(unittest.TestCase):
    def test_failed_bring_up_is_quoted(self):
        log = ("# seq_state 15, seq_status 3 at 1.953 us\n"
               "# the bring-up failed: seq_state 15, seq_status 3, failing lane 1\nerrors = 4096\n")
        self.assertEqual(model.bring_up_failure(log), "the bring-up failed: seq_state 15, seq_status 3, failing lane 1")

    def test_link_that_came_up_is_no_failure(self):
        log = "# seq_state 9, seq_status 0 at 7.870 us\nerrors = 0\nlanes_trained = 17\n"
        self.assertIsNone(model.bring_up_failure(log))


if __name__ == "__main__":
    unittest.main()
