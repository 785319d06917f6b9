"""The serialiser deck: q's delays after the CK8T edge that launches each bit, by kind of edge and
direction, the first bit after the capture edge, q's edge and tx_ck2 after CK8T; the tx bench's
handoff margins and level-2 capture window."""
import unittest

import numpy as np

import measure
import tx
from test_edges import PS, TCK, VDD, clock_pts, on_grid

# (launching CK8T edge, q direction) -> delay, ps
DELAYS = {("fall", 1): 16.4, ("fall", -1): 15.9, ("rise", 1): 16.1, ("rise", -1): 16.6}


def ser8_deck(delays=DELAYS, first_fall=5, q_ramps=(5 * PS, 7 * PS), d48=30 * PS, d24=26 * PS, words=None,
              drop_bit=None, short_shift=0.0):
    """The ser8 deck's vectors (ck8, ck2, ck4, q): CK8T from 100 ps, ck4 toggling d48 after every
    CK8T rising edge, ck2 d24 after every ck4 rising edge, and q carrying the words' bits, d0 of
    the first word launched by CK8T falling edge number first_fall."""
    words = words or measure.SER_WORDS
    rises = [100 * PS + k * TCK for k in range(16)]
    falls = [r + TCK / 2 for r in rises]
    tstop = 1.8e-9
    e4 = [r + d48 for r in rises]
    r4 = e4[0::2]
    e2 = [r + d24 for r in r4]
    edges = sorted([(r, "rise") for r in rises] + [(f, "fall") for f in falls])
    i0 = [k for k, (x, kind) in enumerate(edges) if kind == "fall"][first_fall]
    bits = [b for w in words for b in w]
    up, down, level, before = [], [], 0, 0
    for n, b in enumerate(bits):
        if b != level and n != drop_bit:
            x, kind = edges[i0 + n]
            shift = short_shift if level != before else 0.0
            (up if b else down).append(x + (delays[(kind, 1 if b else -1)] + shift) * PS)
        before, level = level, b
    sig = [clock_pts(rises, falls, 15 * PS / 0.8, 15 * PS / 0.8),
           clock_pts(e2[0::2], e2[1::2], 8 * PS, 8 * PS),
           clock_pts(e4[0::2], e4[1::2], 8 * PS, 8 * PS),
           clock_pts(up, down, *q_ramps)]
    t, v = on_grid(sig, tstop)
    cap_est = 100 * PS + 70 * PS
    changes = [cap_est + 2 * TCK + w * 4 * TCK for w in range(len(words) - 1)]
    return t, np.column_stack(v), changes, edges[i0 + len(words[0])][0]


class Ser8Extract(unittest.TestCase):
    def test_known_delays(self):
        t, v, changes, d0_edge = ser8_deck()
        out = measure.ser8_extract(t, v, VDD, changes)
        self.assertAlmostEqual(out["ser_ckfall_rise_ps"], 16.4, places=6)
        self.assertAlmostEqual(out["ser_ckfall_fall_ps"], 15.9, places=6)
        self.assertAlmostEqual(out["ser_ckrise_rise_ps"], 16.1, places=6)
        self.assertAlmostEqual(out["ser_ckrise_fall_ps"], 16.6, places=6)
        self.assertAlmostEqual(out["tx_ck2_after_ck8_ps"], 56.0, places=6)
        # the second word's d0 (a 1 after the first word's 0) leaves on a falling edge; the capture
        # edge is ck2's rising edge at 100 + 4 * 125 + 56 = 656 ps
        self.assertAlmostEqual(out["ser_first_bit_ps"], (d0_edge / PS + 16.4) - 656.0, places=6)
        self.assertAlmostEqual(out["_ser_edge_rise_ps"], 3.0, places=6)
        self.assertAlmostEqual(out["_ser_edge_fall_ps"], 4.2, places=6)
        self.assertAlmostEqual(out["ser_edge_ps"], 3.6, places=6)

    def test_short_runs_split_from_long(self):
        # a change one UI after a change leaves 2.5 ps sooner; the split recovers it both ways
        t, v, changes, _ = ser8_deck(short_shift=-2.5)
        out = measure.ser8_extract(t, v, VDD, changes)
        for (kind, d), dl in DELAYS.items():
            name = f"ser_ck{kind}_{'rise' if d > 0 else 'fall'}"
            self.assertAlmostEqual(out[f"{name}_long_ps"], dl, places=6)
            self.assertAlmostEqual(out[f"{name}_short_ps"], dl - 2.5, places=6)
        t, v, changes, _ = ser8_deck(short_shift=+1.0)
        out = measure.ser8_extract(t, v, VDD, changes)
        self.assertAlmostEqual(out["ser_ckfall_rise_short_ps"] - out["ser_ckfall_rise_long_ps"], 1.0, places=6)

    def test_delays_swapped(self):
        swapped = {("fall", 1): 16.6, ("fall", -1): 16.1, ("rise", 1): 15.9, ("rise", -1): 16.4}
        t, v, changes, d0_edge = ser8_deck(delays=swapped, q_ramps=(7 * PS, 5 * PS))
        out = measure.ser8_extract(t, v, VDD, changes)
        self.assertAlmostEqual(out["ser_ckfall_rise_ps"], 16.6, places=6)
        self.assertAlmostEqual(out["ser_ckfall_fall_ps"], 16.1, places=6)
        self.assertAlmostEqual(out["ser_ckrise_rise_ps"], 15.9, places=6)
        self.assertAlmostEqual(out["ser_ckrise_fall_ps"], 16.4, places=6)
        self.assertAlmostEqual(out["_ser_edge_rise_ps"], 4.2, places=6)
        self.assertAlmostEqual(out["ser_first_bit_ps"], (d0_edge / PS + 16.6) - 656.0, places=6)

    def test_earlier_launch(self):
        t, v, changes, d0_edge = ser8_deck(first_fall=4)
        out = measure.ser8_extract(t, v, VDD, changes)
        self.assertAlmostEqual(out["ser_first_bit_ps"], 100 + 4 * 125 + 62.5 + 4 * 125 + 16.4 - 656, places=6)

    def test_even_bits_on_rising_edges_fail(self):
        # the same bits one CK8T edge later: d0 leaves on a rising edge
        t, v, changes, d0_edge = ser8_deck()
        v[:, 3] = np.interp(t - TCK / 2, t, v[:, 3], left=0.0)
        with self.assertRaises(measure.MeasureError):
            measure.ser8_extract(t, v, VDD, changes)

    def test_missing_transition_fails(self):
        t, v, changes, d0_edge = ser8_deck(drop_bit=10)
        with self.assertRaises(measure.MeasureError):
            measure.ser8_extract(t, v, VDD, changes)

    def test_no_capture_edge_between_the_changes_fails(self):
        t, v, changes, d0_edge = ser8_deck()
        with self.assertRaises(measure.MeasureError):
            measure.ser8_extract(t, v, VDD, [changes[0], changes[0] + 100 * PS])

    def test_quiet_output_fails(self):
        t, v, changes, d0_edge = ser8_deck()
        v[:, 3] = 0.0
        with self.assertRaises(measure.MeasureError):
            measure.ser8_extract(t, v, VDD, changes)


class Handoff(unittest.TestCase):
    def test_setup_and_hold(self):
        su, ho = tx.handoff([130 * PS, 410 * PS], [100 * PS, 250 * PS, 500 * PS])
        np.testing.assert_allclose(su, [120 * PS, 90 * PS], atol=1e-18)
        np.testing.assert_allclose(ho, [30 * PS, 160 * PS], atol=1e-18)

    def test_capture_order_does_not_matter(self):
        a = tx.handoff([130 * PS], [250 * PS, 100 * PS])
        b = tx.handoff([130 * PS], [100 * PS, 250 * PS])
        np.testing.assert_allclose(a, b, atol=1e-18)
        np.testing.assert_allclose(a, [[120 * PS], [30 * PS]], atol=1e-18)

    def test_edge_outside_the_captures_fails(self):
        with self.assertRaises(ValueError):
            tx.handoff([50 * PS], [100 * PS, 250 * PS])
        with self.assertRaises(ValueError):
            tx.handoff([300 * PS], [100 * PS, 250 * PS])

    def test_empty_or_nan_fails(self):
        with self.assertRaises(ValueError):
            tx.handoff([], [100 * PS, 250 * PS])
        with self.assertRaises(ValueError):
            tx.handoff([np.nan], [100 * PS, 250 * PS])


P4 = 2 * TCK        # ck4 period
C4 = 100 * PS       # first ck4 rising edge


def window_run(need_fall, need_rise, setups, q_delay=30 * PS):
    """ck4, a0 and the level-2 ser2's q of the window deck for a flop that takes a0 only when it
    settles at least need_fall (need_rise) before ck4 falls, else keeps the value before."""
    vals, tests = tx.window_slots(len(setups))
    n = len(vals) + 2
    r4 = [C4 + j * P4 for j in range(n)]
    f4 = [r + TCK for r in r4]
    edge_of = {j: i for j, _, i in tests}
    a_r, a_f, kept = [], [], [vals[0]]
    for j in range(1, len(vals)):
        kept.append(vals[j])
        if vals[j] != vals[j - 1]:
            su = setups[edge_of[j]] if j in edge_of else 60 * PS
            (a_r if vals[j] else a_f).append(f4[j] - su)
            if su < (need_rise if vals[j] else need_fall):
                kept[j] = vals[j - 1]
    q_r = [r4[j + 1] + q_delay for j in range(len(vals)) if kept[j]]
    q_f = [f4[j + 1] + q_delay for j in range(len(vals)) if kept[j]]
    t_end = r4[-1]
    sig = [clock_pts(r4, f4, 10 * PS, 10 * PS),
           clock_pts(a_r, a_f, 7 * PS, 7 * PS, start_high=bool(vals[0])),
           clock_pts(q_r, q_f, 5 * PS, 5 * PS)]
    t, (ck4, a0, q) = on_grid(sig, t_end)
    return t, ck4, a0, q, vals, tests


SETUPS = [(40 - 4 * k) * PS for k in range(10)]


class Window(unittest.TestCase):
    def need(self, need_fall, need_rise, setups=SETUPS):
        t, ck4, a0, q, vals, tests = window_run(need_fall, need_rise, setups)
        res = tx.window_extract(t, ck4, a0, q, VDD, vals, tests)
        out = {}
        for way in (-1, 1):
            rows = [(su, ok) for w, su, ok in res if w == way]
            out[way] = tx.window_need([r[0] for r in rows], [r[1] for r in rows])
        return res, out

    def test_slots(self):
        vals, tests = tx.window_slots(2)
        self.assertEqual(vals, [1, 0, 1, 0, 1, 1, 0, 0, 1, 1, 0, 0, 1, 1])
        self.assertEqual(tests, [(6, -1, 0), (8, 1, 0), (10, -1, 1), (12, 1, 1)])

    def test_setups_measured(self):
        t, ck4, a0, q, vals, tests = window_run(0.0, 0.0, SETUPS)
        res = tx.window_extract(t, ck4, a0, q, VDD, vals, tests)
        np.testing.assert_allclose([su for w, su, _ in res if w < 0], SETUPS, atol=1e-16)
        np.testing.assert_allclose([su for w, su, _ in res if w > 0], SETUPS, atol=1e-16)
        self.assertTrue(all(ok for _, _, ok in res))

    def test_need_by_direction(self):
        # a falling a0 needs 14 ps and a rising one 26 ps; the sweep's 4 ps steps bracket both
        _, out = self.need(14 * PS, 26 * PS)
        np.testing.assert_allclose(out[-1], (16 * PS, 12 * PS), atol=1e-16)
        np.testing.assert_allclose(out[1], (28 * PS, 24 * PS), atol=1e-16)

    def test_need_swapped(self):
        _, out = self.need(26 * PS, 14 * PS)
        np.testing.assert_allclose(out[-1], (28 * PS, 24 * PS), atol=1e-16)
        np.testing.assert_allclose(out[1], (16 * PS, 12 * PS), atol=1e-16)

    def test_need_in_either_order(self):
        s = [10, 30, 20, 40, 15]
        ok = [False, True, True, True, False]
        self.assertEqual(tx.window_need(s, ok), (20, 15))
        self.assertEqual(tx.window_need(s[::-1], ok[::-1]), (20, 15))

    def test_need_above_a_late_failure(self):
        # a failure at 30 above passes at 20 and 25: the need is the first pass above it
        self.assertEqual(tx.window_need([10, 20, 25, 30, 35, 40], [False, True, True, False, True, True]),
                         (35, 30))

    def test_unbracketed_sweep_fails(self):
        with self.assertRaises(ValueError):
            tx.window_need([10, 20, 30], [True, True, True])
        with self.assertRaises(ValueError):
            tx.window_need([10, 20, 30], [False, False, False])
        with self.assertRaises(ValueError):
            tx.window_need([10, 20, 30], [True, True, False])
        with self.assertRaises(ValueError):
            self.need(0.0, 0.0)  # no failure anywhere: not bracketed

    def test_garbled_input_fails(self):
        with self.assertRaises(ValueError):
            tx.window_need([10, np.nan], [False, True])
        with self.assertRaises(ValueError):
            tx.window_need([10, 20], [False])
        t, ck4, a0, q, vals, tests = window_run(14 * PS, 26 * PS, SETUPS)
        with self.assertRaises(ValueError):
            tx.window_extract(t, ck4, np.zeros_like(a0), q, VDD, vals, tests)
        with self.assertRaises(ValueError):
            tx.window_extract(t, ck4, a0, q, VDD, vals, tests + [(len(vals) + 5, 1, 0)])


if __name__ == "__main__":
    unittest.main()
