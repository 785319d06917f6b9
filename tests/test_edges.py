"""Crossings, 20-80 % edges, causal delays, marker edges and the forwarded clock's delays."""
import shutil
import tempfile
import unittest
from pathlib import Path

import numpy as np

import measure
import sim

VDD = 0.7
PS = 1e-12
TCK = 125 * PS


def run_folder(test):
    """A fresh temporary folder, removed after the test."""
    d = tempfile.mkdtemp(prefix=type(test).__name__ + "_")
    test.addCleanup(shutil.rmtree, d, ignore_errors=True)
    return Path(d)


def clock_pts(rises, falls, ramp_r, ramp_f, vdd=VDD, start_high=False, t0=0.0):
    """Breakpoints of a clock with linear edges centred on the given 50 % times (edges must not
    overlap)."""
    ev = sorted([(r, 1) for r in rises] + [(f, -1) for f in falls])
    v = vdd if start_high else 0.0
    pts = [(t0, v)]
    for t, s in ev:
        w = ramp_r if s > 0 else ramp_f
        new = vdd if s > 0 else 0.0
        pts += [(t - w / 2, v), (t + w / 2, new)]
        v = new
    return pts


def on_grid(signals, t_end, extra=()):
    """Common time grid (every breakpoint of every signal) and each signal's values on it."""
    t = np.unique(np.concatenate([[p[0] for p in s] for s in signals] + [[t_end], list(extra)]))
    t = t[t <= t_end]
    return t, [np.interp(t, [p[0] for p in s], [p[1] for p in s]) for s in signals]


class Crossings(unittest.TestCase):
    def setUp(self):
        # a triangle: up through 0.35 V at 2.5 ps, down through it at 7.5 ps
        self.t = np.arange(11) * PS
        self.v = np.array([0, 0.14, 0.28, 0.42, 0.56, 0.7, 0.56, 0.42, 0.28, 0.14, 0.0])

    def test_rising_falling_and_both(self):
        up = sim.crossings(self.t, self.v, 0.35, +1)
        down = sim.crossings(self.t, self.v, 0.35, -1)
        both = sim.crossings(self.t, self.v, 0.35, 0)
        np.testing.assert_allclose(up, [2.5 * PS], rtol=0, atol=1e-18)
        np.testing.assert_allclose(down, [7.5 * PS], rtol=0, atol=1e-18)
        np.testing.assert_allclose(both, [2.5 * PS, 7.5 * PS], rtol=0, atol=1e-18)

    def test_interpolates_between_samples(self):
        got = sim.crossings(self.t, self.v, 0.1, +1)
        np.testing.assert_allclose(got, [0.1 / 0.14 * PS], rtol=1e-12)

    def test_sample_on_the_level_counts_once(self):
        t = np.arange(3) * PS
        v = np.array([0.0, 0.35, 0.7])
        self.assertEqual(len(sim.crossings(t, v, 0.35, +1)), 1)
        self.assertEqual(len(sim.crossings(t, v, 0.35, 0)), 1)
        self.assertEqual(len(sim.crossings(t, v, 0.35, -1)), 0)

    def test_nan_sample_fails(self):
        v = self.v.copy()
        v[3] = np.nan
        with self.assertRaises(Exception):
            sim.crossings(self.t, v, 0.35, +1)


class Wrdata(unittest.TestCase):
    def test_columns(self):
        d = run_folder(self)
        p = d / "x.dat"
        # ngspice's layout: each vector as a (time, value) pair
        p.write_text(" 0.0e+00  0.0e+00  0.0e+00  1.0e+00\n 1.0e-12  0.5e+00  1.0e-12  2.0e+00\n")
        t, v = sim.wrdata(p)
        np.testing.assert_array_equal(t, [0.0, 1e-12])
        np.testing.assert_array_equal(v, [[0.0, 1.0], [0.5, 2.0]])

    def test_one_line(self):
        d = run_folder(self)
        p = d / "x.dat"
        p.write_text("1e-12 0.25\n")
        t, v = sim.wrdata(p)
        self.assertEqual(v.shape, (1, 1))

    def test_bad_line_fails(self):
        d = run_folder(self)
        p = d / "x.dat"
        p.write_text("0 0 0\n1e-12 1e-12 abc\n")
        with self.assertRaises(ValueError):
            sim.wrdata(p)

    def test_short_line_fails(self):
        d = run_folder(self)
        p = d / "x.dat"
        p.write_text("0 0 0 0 1\n1e-12 1e-12 0.5\n")
        with self.assertRaises(ValueError):
            sim.wrdata(p)

    def test_empty_and_missing_files_fail(self):
        d = run_folder(self)
        (d / "empty.dat").write_text("")
        with self.assertRaises(Exception):
            sim.wrdata(d / "empty.dat")
        with self.assertRaises(OSError):
            sim.wrdata(d / "absent.dat")


class EdgeTimes(unittest.TestCase):
    def wave(self, start_high):
        # a 10 ps rising ramp (6 ps 20-80 %) and a 20 ps falling one (12 ps), in either order
        if start_high:
            pts = [(0, VDD), (40 * PS, VDD), (60 * PS, 0), (120 * PS, 0), (130 * PS, VDD), (200 * PS, VDD)]
        else:
            pts = [(0, 0), (50 * PS, 0), (60 * PS, VDD), (120 * PS, VDD), (140 * PS, 0), (200 * PS, 0)]
        t = np.linspace(0, 200 * PS, 4001)
        return t, np.interp(t, *zip(*pts))

    def test_rise_and_fall_kept_apart(self):
        for start_high in (False, True):
            t, v = self.wave(start_high)
            er, ef = measure.edge_times(t, v, 0.0, VDD)
            np.testing.assert_allclose(er, [6 * PS], rtol=1e-9)
            np.testing.assert_allclose(ef, [12 * PS], rtol=1e-9)

    def test_other_levels(self):
        t, v = self.wave(False)
        er, ef = measure.edge_times(t, v, 0.0, VDD, 0.1, 0.9)
        np.testing.assert_allclose(er, [8 * PS], rtol=1e-9)
        np.testing.assert_allclose(ef, [16 * PS], rtol=1e-9)

    def test_runt_pulse_is_not_an_edge(self):
        # a pulse to 60 % and back, then a whole 10 ps edge
        pts = [(0, 0), (10 * PS, 0), (16 * PS, 0.6 * VDD), (22 * PS, 0), (50 * PS, 0), (60 * PS, VDD),
               (100 * PS, VDD)]
        t = np.linspace(0, 100 * PS, 2001)
        er, ef = measure.edge_times(t, np.interp(t, *zip(*pts)), 0.0, VDD)
        np.testing.assert_allclose(er, [6 * PS], rtol=1e-9)
        self.assertEqual(len(ef), 0)


class LatestBefore(unittest.TestCase):
    def test_delay_from_the_latest_cause(self):
        d = measure.latest_before([15 * PS, 140 * PS], [0.0, 10 * PS, 125 * PS], 62.5 * PS)
        np.testing.assert_allclose(d, [5 * PS, 15 * PS], rtol=1e-12)

    def test_causes_in_any_order(self):
        d = measure.latest_before([140 * PS, 15 * PS], [125 * PS, 10 * PS, 0.0], 62.5 * PS)
        np.testing.assert_allclose(d, [15 * PS, 5 * PS], rtol=1e-12)

    def test_delay_beyond_window_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.latest_before([100 * PS], [0.0], 62.5 * PS)

    def test_edge_without_cause_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.latest_before([5 * PS], [10 * PS], 62.5 * PS)
        with self.assertRaises(measure.MeasureError):
            measure.latest_before([5 * PS], [], 62.5 * PS)

    def test_nan_edge_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.latest_before([np.nan], [0.0], 62.5 * PS)


class FirstMoved(unittest.TestCase):
    def trains(self, shift_rise, shift_fall):
        rise = np.arange(10) * TCK + 30 * PS
        fall = np.arange(10) * TCK + 92 * PS
        rise[6] += shift_rise
        fall[7] += shift_fall
        return rise, fall

    def test_first_in_time_not_largest(self):
        # rise 6 (780 ps) moves 8 ps, fall 7 (967 ps) moves 20 ps: the earlier one is the answer
        rise, fall = self.trains(8 * PS, 20 * PS)
        kind, x, dev = measure.first_moved({"rise": rise, "fall": fall}, {"rise": 30 * PS, "fall": 92 * PS},
                                           TCK, 600 * PS, 1.3e-9, 6 * PS)
        self.assertEqual(kind, "rise")
        self.assertAlmostEqual(dev / PS, 8.0, places=6)
        self.assertAlmostEqual(x / PS, 788.0, places=6)

    def test_kinds_swapped(self):
        rise, fall = self.trains(8 * PS, 20 * PS)
        kind, x, dev = measure.first_moved({"fall": fall, "rise": rise}, {"fall": 92 * PS, "rise": 30 * PS},
                                           TCK, 600 * PS, 1.3e-9, 6 * PS)
        self.assertEqual(kind, "rise")
        # a fall moved earlier in time wins over a later rise
        rise, fall = self.trains(8 * PS, 0.0)
        fall[5] -= 10 * PS
        kind, x, dev = measure.first_moved({"rise": rise, "fall": fall}, {"rise": 30 * PS, "fall": 92 * PS},
                                           TCK, 600 * PS, 1.3e-9, 6 * PS)
        self.assertEqual(kind, "fall")
        self.assertAlmostEqual(dev / PS, -10.0, places=6)

    def test_edges_before_the_marker_are_ignored(self):
        rise, fall = self.trains(8 * PS, 0.0)
        rise[2] += 30 * PS
        kind, x, dev = measure.first_moved({"rise": rise, "fall": fall}, {"rise": 30 * PS, "fall": 92 * PS},
                                           TCK, 600 * PS, 1.3e-9, 6 * PS)
        self.assertAlmostEqual(x / PS, 788.0, places=6)

    def test_nothing_moved_fails(self):
        rise, fall = self.trains(0.0, 0.0)
        with self.assertRaises(measure.MeasureError):
            measure.first_moved({"rise": rise, "fall": fall}, {"rise": 30 * PS, "fall": 92 * PS},
                                TCK, 600 * PS, 1.3e-9, 6 * PS)
        with self.assertRaises(measure.MeasureError):
            measure.first_moved({}, {}, TCK, 0.0, 1e-9, 6 * PS)


class ClockPoints(unittest.TestCase):
    def test_joined_ramps_keep_the_crossings(self):
        # 62.5 ps high pulses with 45 ps and 41 ps edges, and a 7.5 ps low time between them
        rises, falls = [60 * PS, 130 * PS], [122.5 * PS, 192.5 * PS]
        pts = measure.clock_points(rises, falls, 45 * PS, 41 * PS, VDD)
        t = np.linspace(0, 300 * PS, 30001)
        v = np.interp(t, *zip(*pts))
        np.testing.assert_allclose(sim.crossings(t, v, VDD / 2, +1), rises, rtol=0, atol=1e-16)
        np.testing.assert_allclose(sim.crossings(t, v, VDD / 2, -1), falls, rtol=0, atol=1e-16)
        self.assertLess(v[(t > 122.5 * PS) & (t < 130 * PS)].min(), VDD / 2)
        self.assertGreater(v[(t > 122.5 * PS) & (t < 130 * PS)].min(), 0.0)


class ClockExtract(unittest.TestCase):
    """The forwarded clock deck: CK8T with a late falling marker (edge 8) and a late rising one
    (edge 10), CKRX following at stated delays from stated CK8T edges."""
    N, K_FALL, K_RISE, MARK = 12, 8, 10, 12 * PS

    def ck8(self):
        rises = [100 * PS + k * TCK for k in range(self.N)]
        falls = [r + TCK / 2 for r in rises]
        falls[self.K_FALL] += self.MARK
        rises[self.K_RISE] += self.MARK
        return rises, falls

    def waves(self, rise_from, d_rise, d_fall, skew_last=0.0):
        rises, falls = self.ck8()
        tstop = 100 * PS + (self.N - 1) * TCK + 60 * PS
        ck8 = clock_pts(rises, falls, 15 * PS / 0.8, 15 * PS / 0.8)
        up_src, down_src = (rises, falls) if rise_from > 0 else (falls, rises)
        up = [x + d_rise for x in up_src]
        down = [x + d_fall for x in down_src]
        if skew_last:
            k = max(i for i, x in enumerate(up) if x < falls[self.K_FALL])
            up[k] += skew_last
        keep_up = [x for x in up if x < tstop - 10 * PS]
        keep_down = [x for x in down if x < tstop - 10 * PS]
        first = min(keep_up + keep_down)
        ckrx = clock_pts(keep_up, keep_down, 10 * PS, 10 * PS, start_high=first in keep_down)
        t, (a, b) = on_grid([ck8, ckrx], tstop)
        return t, a, b, rises, falls

    def extract(self, *args, **kw):
        t, a, b, rises, falls = self.waves(*args, **kw)
        return measure.clock_extract(t, a, b, VDD, falls[self.K_FALL], falls[self.K_FALL], rises[self.K_RISE])

    def test_rise_after_falling_edge(self):
        out = self.extract(-1, 95 * PS, 97 * PS)
        self.assertEqual(out["ckrx_rise_from"], -1)
        self.assertAlmostEqual(out["ckrx_rise_delay_ps"], 95.0, places=6)
        self.assertAlmostEqual(out["ckrx_fall_delay_ps"], 97.0, places=6)

    def test_rise_after_rising_edge_longer_than_a_period(self):
        out = self.extract(+1, 140 * PS, 138 * PS)
        self.assertEqual(out["ckrx_rise_from"], 1)
        self.assertAlmostEqual(out["ckrx_rise_delay_ps"], 140.0, places=6)
        self.assertAlmostEqual(out["ckrx_fall_delay_ps"], 138.0, places=6)

    def test_unsettled_path_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.extract(-1, 95 * PS, 97 * PS, skew_last=0.5 * PS)

    def test_marker_without_effect_fails(self):
        t, a, b, rises, falls = self.waves(-1, 95 * PS, 97 * PS)
        # CKRX from an unmarked CK8T: no CKRX edge moves
        r0 = [100 * PS + k * TCK for k in range(self.N)]
        f0 = [r + TCK / 2 for r in r0]
        ckrx = clock_pts([x + 95 * PS for x in f0 if x + 95 * PS < t[-1] - 10 * PS],
                         [x + 97 * PS for x in r0 if x + 97 * PS < t[-1] - 10 * PS], 10 * PS, 10 * PS,
                         start_high=True)
        b2 = np.interp(t, *zip(*ckrx))
        with self.assertRaises(measure.MeasureError):
            measure.clock_extract(t, a, b2, VDD, falls[self.K_FALL], falls[self.K_FALL], rises[self.K_RISE])

    def test_flat_clock_fails(self):
        t, a, b, rises, falls = self.waves(-1, 95 * PS, 97 * PS)
        with self.assertRaises(measure.MeasureError):
            measure.clock_extract(t, a, np.zeros_like(t), VDD, falls[self.K_FALL], falls[self.K_FALL],
                                  rises[self.K_RISE])


if __name__ == "__main__":
    unittest.main()
