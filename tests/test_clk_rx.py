"""The clk_rx bench's cycle table, start-up time and common-level step figures."""
import unittest

import numpy as np

import clk_rx
from test_edges import PS, TCK, VDD, clock_pts, on_grid

T_EN = 0.5e-9
T_STEP = 3.0e-9
T_END = 5.5e-9
WINDOW = 8 * TCK


def clock_run(delay_r, delay_f, high, start=None):
    """Source and output: the source 50 % duty from t = 0, each output rise delay_r(t) after a
    source rise and each fall delay_f(t) after a source fall; high(t) overrides the fall delay
    with a high time. start: the output stays low before it."""
    n = int(T_END / TCK)
    s_r = [k * TCK + 10 * PS for k in range(n)]
    s_f = [r + TCK / 2 for r in s_r]
    o_r, o_f = [], []
    for r, f in zip(s_r, s_f):
        if start is not None and r < start:
            continue
        rr = r + delay_r(r)
        ff = rr + high(r) if high else f + delay_f(r)
        if ff + 10 * PS < T_END:
            o_r.append(rr)
            o_f.append(ff)
    src = clock_pts(s_r, s_f, 15 * PS, 15 * PS)
    out = clock_pts(o_r, o_f, 5 * PS, 5 * PS)
    t, (vs, vo) = on_grid([src, out], T_END)
    return t, vs, vo


class Cycles(unittest.TestCase):
    def test_delays_and_high_time(self):
        t, vs, vo = clock_run(lambda r: 40 * PS, lambda r: 43 * PS, None)
        rows = clk_rx.cycles(t, vs, vo, VDD / 2)
        self.assertGreater(len(rows), 30)
        np.testing.assert_allclose(rows[:, 1], TCK / 2 + 3 * PS, atol=1e-15)
        np.testing.assert_allclose(rows[:, 2], 40 * PS, atol=1e-15)
        np.testing.assert_allclose(rows[:, 3], 43 * PS, atol=1e-15)

    def test_nan_fails(self):
        t, vs, vo = clock_run(lambda r: 40 * PS, lambda r: 40 * PS, None)
        vo[100] = np.nan
        with self.assertRaises(ValueError):
            clk_rx.cycles(t, vs, vo, VDD / 2)


class Step(unittest.TestCase):
    def figures(self, delay_r, delay_f, high=None, start=T_EN + 0.2e-9):
        t, vs, vo = clock_run(delay_r, delay_f, high, start)
        rows = clk_rx.cycles(t, vs, vo, VDD / 2)
        return clk_rx.step_figures(rows, T_EN, T_STEP, T_END, WINDOW, 0.5 * PS)

    def test_shift_signs_and_sizes(self):
        # after the step the rise comes 2 ps later and the fall 0.5 ps earlier: 2.5 ps less high
        f = self.figures(lambda r: 40 * PS if r < T_STEP else 42 * PS,
                         lambda r: 40 * PS if r < T_STEP else 39.5 * PS)
        self.assertAlmostEqual(f["step_rise_shift_ps"], 2.0, places=6)
        self.assertAlmostEqual(f["step_fall_shift_ps"], -0.5, places=6)
        self.assertAlmostEqual(f["step_duty_shift_ps"], -2.5, places=6)
        self.assertAlmostEqual(f["step_duty_peak_ps"], 2.5, places=6)

    def test_peak_takes_the_larger_excursion_in_both_orders(self):
        def high(big_first):
            def h(r):
                k = int(round((r - T_STEP) / TCK))
                if k == 2:
                    return TCK / 2 + (-3 * PS if big_first else 1 * PS)
                if k == 6:
                    return TCK / 2 + (1 * PS if big_first else -3 * PS)
                return TCK / 2
            return h
        for big_first in (True, False):
            f = self.figures(lambda r: 40 * PS, None, high(big_first))
            self.assertAlmostEqual(f["step_duty_peak_ps"], 3.0, places=6)
            self.assertAlmostEqual(f["step_duty_shift_ps"], 0.0, places=6)

    def test_start_time(self):
        # the output starts 0.2 ps after en with its high time 4 ps long, settling by 1 ps a cycle
        def high(r):
            k = int((r - T_EN - 0.2e-9) // TCK)
            return TCK / 2 + max(0.0, 4 - k) * PS
        f = self.figures(lambda r: 40 * PS, None, high)
        # the first cycle within 0.5 ps is the fifth (1 ps off is not settled, 0 is)
        k0 = int(np.ceil((T_EN + 0.2e-9 - 10 * PS) / TCK))
        want = (k0 + 4) * TCK + 10 * PS + 40 * PS - T_EN
        self.assertAlmostEqual(f["start_ns"], want * 1e9, places=6)

    def test_no_toggle_and_short_run_fail(self):
        with self.assertRaises(ValueError):
            clk_rx.step_figures(np.zeros((0, 4)), T_EN, T_STEP, T_END, WINDOW, 0.5 * PS)
        t, vs, vo = clock_run(lambda r: 40 * PS, lambda r: 40 * PS, None)
        rows = clk_rx.cycles(t, vs, vo, VDD / 2)
        rows = rows[rows[:, 0] < T_STEP]
        with self.assertRaises(ValueError):
            clk_rx.step_figures(rows, T_EN, T_STEP, T_END, WINDOW, 0.5 * PS)


if __name__ == "__main__":
    unittest.main()
