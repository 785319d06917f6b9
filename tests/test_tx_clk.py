"""The TX clock bench's readings (chains in step, pulses, stops, windows, what a flop needs) and the
free chain's block measurements."""
import contextlib
import io
import unittest

import numpy as np

import measure
import tx_clk
from test_edges import PS, TCK, VDD, clock_pts, on_grid

T0 = 100 * PS


class InStep(unittest.TestCase):
    def test_known_worst(self):
        a = np.array([1000, 1500, 2000]) * PS
        b = np.array([1003, 1500.5, 1991]) * PS
        self.assertAlmostEqual(tx_clk.in_step(a, b, 0, 1), 9 * PS, places=15)

    def test_worst_in_either_order(self):
        a = np.array([1000, 1500]) * PS
        self.assertAlmostEqual(tx_clk.in_step(a, np.array([1002, 1509]) * PS, 0, 1), 9 * PS, places=15)
        self.assertAlmostEqual(tx_clk.in_step(a, np.array([1009, 1502]) * PS, 0, 1), 9 * PS, places=15)

    def test_interval_keeps_later_edges_out(self):
        a = np.array([1000, 1500, 2000]) * PS
        b = np.array([1001, 1501, 2100]) * PS
        self.assertAlmostEqual(tx_clk.in_step(a, b, 0, 1800 * PS), 1 * PS, places=15)

    def test_nothing_to_compare_fails(self):
        with self.assertRaises(ValueError):
            tx_clk.in_step([], [1e-9, 2e-9], 0, 1)


class Pulses(unittest.TestCase):
    def test_runt_is_the_shortest_high_pulse(self):
        rises = np.array([0, 125, 250, 300]) * PS
        falls = np.array([62, 187, 262, 362]) * PS
        hi, lo = tx_clk.pulse_widths(rises, falls)
        self.assertAlmostEqual(hi.min(), 12 * PS, places=15)
        self.assertAlmostEqual(lo.min(), 38 * PS, places=15)

    def test_too_few_edges_fail(self):
        with self.assertRaises(ValueError):
            tx_clk.pulse_widths([0.0], [1e-11])


class Stops(unittest.TestCase):
    def test_gap_and_edges_left_out(self):
        rises = list(np.arange(0, 10) * TCK) + list(np.arange(26, 30) * TCK)
        self.assertEqual(tx_clk.gaps(rises, TCK), [(9 * TCK, 26 * TCK, 16)])

    def test_half_speed_root_is_no_gap(self):
        self.assertEqual(tx_clk.gaps(np.arange(0, 20) * 2 * TCK, 2 * TCK), [])

    def test_word_phase(self):
        starts = np.array([0, 8, 16]) * TCK
        self.assertEqual(tx_clk.word_phase(9 * TCK + 3 * PS, starts, TCK, 8), 1)
        self.assertEqual(tx_clk.word_phase(15 * TCK, starts, TCK, 8), 7)
        with self.assertRaises(ValueError):
            tx_clk.word_phase(-TCK, starts, TCK, 8)

    def test_high_run_counts_bits_to_the_stop(self):
        ui = TCK / 2
        # bits 14 and 15 high, root stopped after bit 15's edge at 1000 ps, q 17 ps behind its edges
        t, v = on_grid([clock_pts([1000 * PS - ui + 17 * PS], [3000 * PS], 5 * PS, 5 * PS)], 3500 * PS)
        self.assertEqual(tx_clk.high_run(t, v[0], VDD / 2, 1000 * PS, 2000 * PS, ui), 2)
        # one bit high: it rose on the stop edge itself
        t, v = on_grid([clock_pts([1017 * PS], [3000 * PS], 5 * PS, 5 * PS)], 3500 * PS)
        self.assertEqual(tx_clk.high_run(t, v[0], VDD / 2, 1000 * PS, 2000 * PS, ui), 1)
        # low through the stop
        self.assertEqual(tx_clk.high_run(t, v[0], VDD / 2, 1000 * PS, 3200 * PS, ui), 0)


class Windows(unittest.TestCase):
    def test_smallest_setup_and_hold(self):
        caps = np.array([0, 125, 250, 375]) * PS
        data = np.array([40, 230]) * PS
        su, ho = tx_clk.window(data, caps, 0, 1)
        self.assertAlmostEqual(su, 20 * PS, places=15)
        self.assertAlmostEqual(ho, 40 * PS, places=15)

    def test_interval_selects_edges(self):
        caps = np.array([0, 125, 250, 375]) * PS
        su, ho = tx_clk.window(np.array([40, 230]) * PS, caps, 100 * PS, 1)
        self.assertAlmostEqual(su, 20 * PS, places=15)
        self.assertAlmostEqual(ho, 105 * PS, places=15)
        with self.assertRaises(ValueError):
            tx_clk.window(np.array([40]) * PS, caps, 100 * PS, 1)


class Needs(unittest.TestCase):
    def test_sharp_boundary(self):
        su, ho = tx_clk.capture_boundary(np.array([-6, -4, -2, 0, 2]) * PS, [1, 1, 0, 0, 0])
        self.assertAlmostEqual(su, 4 * PS, places=15)
        self.assertAlmostEqual(ho, -2 * PS, places=15)

    def test_mixed_region_widens_both(self):
        su, ho = tx_clk.capture_boundary(np.array([-6, -4, -2, 0, 2]) * PS, [1, 0, 1, 0, 0])
        self.assertAlmostEqual(su, 6 * PS, places=15)
        self.assertAlmostEqual(ho, 0.0, places=15)

    def test_walk_that_misses_the_edge_fails(self):
        with self.assertRaises(ValueError):
            tx_clk.capture_boundary([-2e-12, 0.0], [1, 1])
        with self.assertRaises(ValueError):
            tx_clk.capture_boundary([0.0, -2e-12], [1, 0])

    def test_slack_takes_the_worst_event_and_direction(self):
        need = {("ck_dff", "rise"): (20e-12, -18e-12), ("ck_dff", "fall"): (22e-12, -16e-12),
                ("gate_latch", "rise"): (12e-12, -10e-12), ("gate_latch", "fall"): (12e-12, -10e-12),
                ("div2_en", "rise"): (12e-12, -10e-12), ("div2_en", "fall"): (12e-12, -10e-12)}
        res = {"stop1_stop_r2_setup_ps": 100.0, "stop1_restart_r2_setup_ps": 90.0,
               "stop1_stop_r2_hold_ps": 10.0, "stop1_restart_r2_hold_ps": 14.0,
               "release_setup_ps": 40.0, "release_hold_ps": 70.0}
        out = tx_clk.summary(res, need)
        self.assertAlmostEqual(out["r2_setup_slack_ps"], 68.0, places=9)
        self.assertAlmostEqual(out["r2_hold_slack_ps"], 26.0, places=9)
        res.update({"stop1_stop_r2_setup_ps": 90.0, "stop1_restart_r2_setup_ps": 100.0})
        self.assertAlmostEqual(tx_clk.summary(res, need)["r2_setup_slack_ps"], 68.0, places=9)
        self.assertAlmostEqual(out["release_setup_slack_ps"], 28.0, places=9)


def ck8_and(outputs, n=10):
    """CK8T (rising at T0 + k TCK) and output clocks given as (rising times, falling times)."""
    rises = [T0 + k * TCK for k in range(n)]
    falls = [r + TCK / 2 for r in rises]
    sig = [clock_pts(rises, falls, 15 * PS, 15 * PS)] + [clock_pts(r, f, 8 * PS, 8 * PS) for r, f in outputs]
    t, v = on_grid(sig, T0 + n * TCK)
    return t, v, rises, falls


def free_chain(d4, d2, root_edge=0.0, n=12):
    """CK8T and a free chain: the root 19 ps after CK8T, fck4 d4 after the root's rising edges
    (its falling edges if root_edge is half a period) and fck2 d2 after fck4's rising edges."""
    rises = [T0 + k * TCK for k in range(n)]
    root = ([r + 19 * PS for r in rises], [r + TCK / 2 + 19 * PS for r in rises])
    e4 = [r + 19 * PS + root_edge + d4 for r in rises]
    fck4 = (e4[0::2], e4[1::2])
    e2 = [x + d2 for x in e4[0::2]]
    return ck8_and([root, fck4, (e2[0::2], e2[1::2])], n)


class FreeChain(unittest.TestCase):
    def test_known(self):
        t, v, _, _ = free_chain(26 * PS, 27 * PS)
        free, after = measure.tx_free_chain_extract(t, v[0], v[1], v[2], v[3], VDD, T0 + 2 * TCK)
        self.assertAlmostEqual(free, 19 * PS, places=15)
        self.assertAlmostEqual(after, 53 * PS, places=15)

    def test_divider_on_the_falling_edge_fails(self):
        t, v, _, _ = free_chain(26 * PS, 27 * PS, root_edge=TCK / 2)
        with self.assertRaises(measure.MeasureError), contextlib.redirect_stderr(io.StringIO()):
            measure.tx_free_chain_extract(t, v[0], v[1], v[2], v[3], VDD, T0 + 2 * TCK)

    def test_divider_slower_than_half_a_period_fails(self):
        t, v, _, _ = free_chain(26 * PS, 70 * PS)
        with self.assertRaises(measure.MeasureError), contextlib.redirect_stderr(io.StringIO()):
            measure.tx_free_chain_extract(t, v[0], v[1], v[2], v[3], VDD, T0 + 2 * TCK)

    def test_first_after_each_edge(self):
        t, v, _, _ = ck8_and([([T0 + 14 * PS], [T0 + 600 * PS]), ([T0 + TCK / 2 + 33 * PS], [T0 + 900 * PS])])
        self.assertAlmostEqual(measure.first_after(t, v[0], v[1], VDD, +1), 14 * PS, places=15)
        self.assertAlmostEqual(measure.first_after(t, v[0], v[2], VDD, -1), 33 * PS, places=15)
        # read against the wrong edge, the release lies beyond half a period
        with self.assertRaises(measure.MeasureError):
            measure.first_after(t, v[0], v[2], VDD, +1)

    def test_quiet_output_fails(self):
        t, v, _, _ = ck8_and([([T0 + 14 * PS], [T0 + 600 * PS])])
        with self.assertRaises(measure.MeasureError):
            measure.first_after(t, v[0], np.zeros_like(v[0]), VDD, +1)


if __name__ == "__main__":
    unittest.main()
