"""The driver's strength code by corner, its enable nets, and the launch resistance of bench/tx.py."""
import contextlib
import io
import os
import unittest
from unittest import mock

import sim
import tx


def quiet(fn, *args, **kwargs):
    with contextlib.redirect_stderr(io.StringIO()):
        return fn(*args, **kwargs)


class StrengthCode(unittest.TestCase):
    def test_corners(self):
        for name in ("typ", "slow", "fast"):
            with mock.patch.dict(os.environ, {"SIGNOFF_CORNER": name}):
                self.assertEqual(sim.driver_strength(), sim.DRIVER_STRENGTH[name])

    def test_all_segments_at_slow_fewer_elsewhere(self):
        count = {k: bin(v).count("1") for k, v in sim.DRIVER_STRENGTH.items()}
        self.assertEqual(count["slow"], 4)
        self.assertLess(count["typ"], 4)
        self.assertLess(count["fast"], count["slow"])

    def test_unknown_corner_fails(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_CORNER": "nokit_corner"}):
            with self.assertRaises(SystemExit):
                quiet(sim.driver_strength)

    def test_enables_in_bit_order(self):
        self.assertEqual(sim.driver_enables("vdd", code=0xF), "vdd vdd vdd vdd")
        self.assertEqual(sim.driver_enables("vdd", code=0x1), "vdd 0 0 0")
        self.assertEqual(sim.driver_enables("vdd", code=0x8), "0 0 0 vdd")
        self.assertEqual(sim.driver_enables("hi", "lo", code=0x3), "hi hi lo lo")

    def test_enables_follow_the_corner(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_CORNER": "slow"}):
            self.assertEqual(sim.driver_enables("vdd"), "vdd vdd vdd vdd")

    def test_no_segment_or_too_many_fails(self):
        for code in (0, 16, -1):
            with self.assertRaises(SystemExit):
                quiet(sim.driver_enables, "vdd", code=code)


class Launch(unittest.TestCase):
    def test_matched(self):
        self.assertAlmostEqual(tx.launch_resistance(0.35, 0.7, 40.0, True), 40.0, places=9)
        self.assertAlmostEqual(tx.launch_resistance(0.35, 0.7, 40.0, False), 40.0, places=9)

    def test_weak_driver_in_both_directions(self):
        # 60 ohm into 40 ohm: the pad stops at 0.4 of the swing from its rail
        self.assertAlmostEqual(tx.launch_resistance(0.28, 0.7, 40.0, True), 60.0, places=9)
        self.assertAlmostEqual(tx.launch_resistance(0.42, 0.7, 40.0, False), 60.0, places=9)
        # the same pad read the other way is a strong driver
        self.assertAlmostEqual(tx.launch_resistance(0.42, 0.7, 40.0, True), 40.0 * 0.28 / 0.42, places=9)

    def test_pad_at_or_past_a_rail_fails(self):
        for v in (0.0, 0.7, -0.01, 0.8, float("nan")):
            with self.assertRaises(SystemExit):
                quiet(tx.launch_resistance, v, 0.7, 40.0, True)


if __name__ == "__main__":
    unittest.main()
