"""The serialiser deck: q's delays after the CK8T edge that launches each bit, by kind of edge and
direction, the first bit after the capture edge, q's edge and tx_ck2 after CK8T."""
import unittest

import numpy as np

import measure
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


if __name__ == "__main__":
    unittest.main()
