"""Flip points, the slicer's trip points, trim steps, sampling function, reset time and clock-to-q,
and the noise seen through the sampling window."""
import contextlib
import io
import math
import unittest
from unittest import mock

import numpy as np

import measure
import rx
from test_edges import PS, TCK, VDD, clock_pts

MV = 1e-3


class FlipPoint(unittest.TestCase):
    def test_rising_scan(self):
        self.assertEqual(measure.flip_point([1, 2, 3, 4], [0, 0, 1, 1]), (2.5, 2.0, 3.0))

    def test_levels_in_any_order(self):
        self.assertEqual(measure.flip_point([4, 1, 3, 2], [1, 0, 1, 0]), (2.5, 2.0, 3.0))

    def test_falling_scan(self):
        self.assertEqual(measure.flip_point([1, 2, 3, 4], [1, 1, 1, 0], rising=False), (3.5, 3.0, 4.0))

    def test_direction_matters(self):
        with self.assertRaises(measure.MeasureError):
            measure.flip_point([1, 2, 3, 4], [0, 0, 1, 1], rising=False)
        with self.assertRaises(measure.MeasureError):
            measure.flip_point([1, 2, 3, 4], [1, 1, 0, 0])

    def test_scans_that_do_not_flip_once_fail(self):
        for levels, decisions in (([1, 2, 3], [1, 1, 1]), ([1, 2, 3], [0, 0, 0]), ([1, 2, 3, 4], [0, 1, 0, 1]),
                                  ([1], [0]), ([], []), ([1, 2, 3], [0, 1])):
            with self.assertRaises(measure.MeasureError, msg=f"{levels} {decisions}"):
                measure.flip_point(levels, decisions)

    def test_memory_band_spans_its_flips(self):
        dec = [0, 0, 0, 0, 0, 1, 0, 1, 1, 1, 1, 1]
        levels = list(range(1, 13))
        self.assertEqual(measure.flip_point(levels, dec), (6.5, 5.0, 8.0))
        self.assertEqual(measure.flip_point(levels[::-1], dec[::-1]), (6.5, 5.0, 8.0))
        self.assertEqual(measure.flip_point(levels, [1 - d for d in dec], rising=False), (6.5, 5.0, 8.0))

    def test_flips_apart_or_at_the_ends_fail(self):
        for dec in ([0, 0, 1, 1, 1, 0, 0, 1, 1, 1], [0, 1, 0, 1, 1, 1, 1], [0, 0, 0, 0, 1, 0, 1]):
            with self.assertRaises(measure.MeasureError, msg=f"{dec}"):
                measure.flip_point(list(range(len(dec))), dec)

    def test_nan_level_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.flip_point([1, np.nan, 3, 4], [0, 0, 1, 1])


class Noise(unittest.TestCase):
    def test_sigma_of_a_10_90_width(self):
        width = 6.8 * PS
        sigma = measure.gaussian_sigma(width)
        cdf = lambda x: 0.5 * (1 + math.erf(x / (sigma * math.sqrt(2))))  # noqa: E731
        self.assertAlmostEqual(cdf(width / 2) - cdf(-width / 2), 0.8, places=6)

    def test_white_noise_through_the_window(self):
        # one-sided white density S through a Gaussian window: rms = S sqrt(1 / (4 sigma sqrt(pi)))
        f = np.logspace(6, 12, 6001)
        sigma = 2.65 * PS
        rms = measure.window_noise(f, np.full_like(f, 5e-9), sigma)
        self.assertAlmostEqual(rms / (5e-9 * math.sqrt(1 / (4 * sigma * math.sqrt(math.pi)))), 1.0, delta=1e-3)

    def test_band_below_the_window(self):
        # noise only up to 1 GHz passes a 2.65 ps window almost whole: rms = S sqrt(1 GHz)
        f = np.linspace(0, 2e9, 20001)
        s = np.where(f <= 1e9, 5e-9, 0.0)
        rms = measure.window_noise(f, s, 2.65 * PS)
        self.assertAlmostEqual(rms / (5e-9 * math.sqrt(1e9)), 1.0, delta=1e-3)

    def test_empty_spectrum_fails(self):
        with self.assertRaises(Exception):
            measure.window_noise(np.array([]), np.array([]), 2.65 * PS)
        with self.assertRaises(Exception):
            measure.window_noise(np.array([1e9]), np.array([5e-9]), 2.65 * PS)


class NoiseDeck(unittest.TestCase):
    class Run:
        def __init__(self, log):
            self.log, self.pre = log, "* no simulator\n"

        def run(self, name, deck):
            return self.log

        def data(self, out):
            f = np.logspace(6, 12, 121)
            return f, np.full((len(f), 1), 5e-9)

    def noise(self, log):
        return measure.deck_noise(self.Run(log))

    def test_operating_point_read(self):
        out = self.noise("i(vdp) = -2.012e-05\ni(vdn) = -2.010e-05\nv(xn.tl) = 1.2e-01\n")
        self.assertAlmostEqual(out["i_pair"], 2.012e-5, places=12)
        self.assertEqual(out["v_tail"], 0.12)
        self.assertEqual(len(out["f"]), 121)

    def test_unbalanced_or_missing_operating_point_fails(self):
        for log in ("i(vdp) = -2.5e-05\ni(vdn) = -2.0e-05\nv(xn.tl) = 1.2e-01\n",
                    "i(vdp) = -2.0e-05\nv(xn.tl) = 1.2e-01\n", "i(vdp) = 0\ni(vdn) = 0\nv(xn.tl) = 0.1\n"):
            with self.assertRaises(measure.MeasureError, msg=log):
                self.noise(log)


class SlicerStandIn:
    """Decisions of a comparator with a stated trip point for every trim, a Gaussian sampling
    function and a reset time per sign; answers each read the slicer decks make."""

    def __init__(self, offset, steps, delay, sigma, reset, ckq):
        self.offset, self.steps, self.delay, self.sigma = offset, steps, delay, sigma
        self.reset_time, self.ckq = reset, ckq

    def trip(self, neg, mag):
        k = mag.bit_length() - 1
        return self.offset + (self.steps[("neg" if neg else "pos", k)] if mag else 0.0)

    def decide(self, scan, level, role, want):
        if scan.kind == "trim":
            return level > self.trip(scan.opts["neg"], scan.opts["mag"])
        if scan.kind == "aper":
            if role == "preset":
                return True
            weight = 0.5 * (1 + math.erf((level - self.delay) / (self.sigma * math.sqrt(2))))
            return weight < (1 + scan.opts["bias"]) / 2
        strong = scan.opts["sign"] > 0
        if role == "preset":
            return strong
        return (not strong) if level >= self.reset_time[scan.opts["sign"]] else strong

    def waves(self, deck):
        """Every saved vector of a slicer deck on one time grid."""
        cols = {}
        for scan, level, q, t_read, want, role in deck.reads:
            d = self.decide(scan, level, role, want)
            cols.setdefault(q, []).append((t_read, VDD if d else 0.0))
        pts = {q: sorted([(t - 0.5 * PS, v) for t, v in p] + [(t + 0.5 * PS, v) for t, v in p])
               for q, p in cols.items()}
        if "v(ck)" in deck.saves:
            pts["ck"] = clock_pts(deck.rises, deck.falls, deck.ramp_r, deck.ramp_f)
            up = [r + self.ckq[k] for k, r in enumerate(deck.rises) if k % 2 == 0]
            down = [r + self.ckq[k] for k, r in enumerate(deck.rises) if k % 2 == 1]
            pts["qckq"] = clock_pts(up, down, 3 * PS, 3 * PS)
            # qb moves 1 ps before q on even decisions and 2 ps after it on odd ones
            pts["qbckq"] = clock_pts([x + 2 * PS for x in down], [x - 1 * PS for x in up], 3 * PS, 3 * PS,
                                     start_high=True)
        names = [s[2:-1] for s in deck.saves]
        t = np.unique(np.concatenate([[p[0] for p in pts[n]] for n in names] + [[0.0, deck.tstop]]))
        v = np.column_stack([np.interp(t, *zip(*pts[n])) for n in names])
        return t, v


class FakeRun:
    """A measurement run whose decks are answered by a stand-in slicer instead of ngspice."""

    def __init__(self, slicer):
        self.slicer = slicer
        self.vdd = VDD
        self.pre = "* no simulator\n"
        self.slicer_nets = {"xa", "xb", "dp", "dn", "calb", "t6b"}
        self.decks = []
        self.texts = []
        self.notes = []

    def run(self, name, deck_text):
        self.decks.append(name)
        self.texts.append((name, deck_text))
        self.pending = name
        return ""

    def data(self, out):
        return self.slicer.waves(self.current)

    def note(self, text):
        self.notes.append(text)


def scans(slicer, parts=1):
    run = FakeRun(slicer)
    original = measure.SlicerDeck.deck

    def deck(self):
        run.current = self
        return original(self)
    with mock.patch.object(measure.SlicerDeck, "deck", deck), contextlib.redirect_stderr(io.StringIO()):
        out = measure.slicer_scans(run, (17.11 * PS / 0.6, 17.03 * PS / 0.6), parts=parts)
    return out, run


def trim_steps(neg_scale=1.0, pos_scale=1.0):
    steps = {}
    for k in range(6):
        steps[("neg", k)] = -1.49 * MV * 2 ** k * neg_scale * (1 + 0.03 * k)
        steps[("pos", k)] = 1.82 * MV * 2 ** k * pos_scale * (1 - 0.02 * k)
    return steps


class SlicerScans(unittest.TestCase):
    CKQ = [35 * PS, 29 * PS, 31 * PS, 32 * PS, 30 * PS, 28 * PS]

    def stand_in(self, **kw):
        args = dict(offset=3.0 * MV, steps=trim_steps(), delay=3.7 * PS, sigma=6.8 * PS / 2.5631,
                    reset={1: 20 * PS, -1: 27 * PS}, ckq=self.CKQ)
        args.update(kw)
        return SlicerStandIn(**args)

    def test_offset_and_trim_steps(self):
        out, run = scans(self.stand_in())
        self.assertEqual(run.decks, ["slicer_s1", "slicer_s1reset", "slicer_s2", "slicer_s2aper", "slicer_s3",
                                     "slicer_s3aper", "slicer_s4", "slicer_s4aper"])
        self.assertAlmostEqual(out["slicer_offset_mv"], 3.0, delta=0.05)
        steps = trim_steps()
        for k in range(6):
            self.assertAlmostEqual(out["slicer_trim_neg_mv"][k], steps[("neg", k)] / MV, delta=0.1)
            self.assertAlmostEqual(out["slicer_trim_pos_mv"][k], steps[("pos", k)] / MV, delta=0.1)

    def test_scans_dealt_to_three_decks_a_stage(self):
        one, _ = scans(self.stand_in())
        three, run = scans(self.stand_in(), parts=3)
        # the trims in three decks in stage 1 and two from stage 2; the reset time's and the
        # sampling function's scans in a deck of their own
        self.assertEqual(run.decks, ["slicer_s1a", "slicer_s1b", "slicer_s1c", "slicer_s1reset"]
                         + [f"slicer_s{k}{p}" for k in range(2, 5) for p in ("a", "b", "aper")])
        self.assertEqual(one, three)

    def test_steps_and_stop_times_of_the_decks(self):
        out, run = scans(self.stand_in(), parts=3)
        for d in run.texts:
            tran = [line.split() for line in d[1].splitlines() if line.startswith("tran ")]
            self.assertEqual(len(tran), 1)
            coarse = d[0].endswith(("aper", "reset"))
            self.assertEqual(float(tran[0][4]), 2e-12 if coarse else 1.25e-12, d[0])
            stop = float(tran[0][2])
            if coarse and d[0].endswith("reset"):
                # three low times of up to 62.5 ps an instance, each after a whole period
                self.assertLess(stop, measure.SLC_T0 + 3 * (TCK + TCK / 2 + TCK / 2) + TCK)
            else:
                # the last decision is read 0.85 of a period after the sixth clock edge
                self.assertAlmostEqual(stop, measure.SLC_T0 + 5.9 * TCK + 2 * PS, delta=1e-15)

    def test_negative_offset(self):
        out, run = scans(self.stand_in(offset=-4.2 * MV))
        self.assertAlmostEqual(out["slicer_offset_mv"], -4.2, delta=0.05)
        self.assertAlmostEqual(out["slicer_trim_pos_mv"][5], trim_steps()[("pos", 5)] / MV, delta=0.1)

    def test_sampling_function(self):
        out, run = scans(self.stand_in())
        self.assertAlmostEqual(out["slicer_delay_ps"], 3.7, delta=0.25)
        self.assertAlmostEqual(out["slicer_aperture_ps"], 6.8, delta=0.5)

    def test_reset_time_is_the_worse_sign(self):
        for reset in ({1: 20 * PS, -1: 27 * PS}, {1: 27 * PS, -1: 20 * PS}):
            out, run = scans(self.stand_in(reset=reset))
            self.assertGreaterEqual(out["slicer_reset_ps"], 27.0)
            self.assertLess(out["slicer_reset_ps"], 27.0 + 1.8)

    def test_clock_to_q_is_the_worst_after_the_first(self):
        # the first decision (35 ps) is left out; the worst later one is the fourth, where qb
        # comes 2 ps after q's 32 ps; then the same with the worst one second
        out, run = scans(self.stand_in())
        self.assertAlmostEqual(out["slicer_ckq_ps"], 34.0, delta=1e-6)
        out, run = scans(self.stand_in(ckq=[40 * PS, 33 * PS, 31 * PS, 27 * PS, 29 * PS, 28 * PS]))
        self.assertAlmostEqual(out["slicer_ckq_ps"], 35.0, delta=1e-6)

    def test_trim_of_the_wrong_sign_fails(self):
        steps = trim_steps()
        steps[("neg", 2)] = 6.0 * MV
        with self.assertRaises(measure.MeasureError):
            scans(self.stand_in(steps=steps))

    def test_trip_point_beyond_the_scan_fails(self):
        with self.assertRaises(measure.MeasureError):
            scans(self.stand_in(steps=trim_steps(neg_scale=3.0)))
        with self.assertRaises(measure.MeasureError):
            scans(self.stand_in(offset=70 * MV))

    def test_reset_longer_than_the_scan_fails(self):
        with self.assertRaises(measure.MeasureError):
            scans(self.stand_in(reset={1: 20 * PS, -1: 70 * PS}))


class CkqExtract(unittest.TestCase):
    def waves(self, dq, dqb):
        rises = [60 * PS + k * TCK for k in range(6)]
        falls = [r + TCK / 2 for r in rises]
        ck = clock_pts(rises, falls, 28 * PS, 28 * PS)
        q_up = [r + dq[k] for k, r in enumerate(rises) if k % 2 == 0]
        q_down = [r + dq[k] for k, r in enumerate(rises) if k % 2 == 1]
        qb_down = [r + dqb[k] for k, r in enumerate(rises) if k % 2 == 0]
        qb_up = [r + dqb[k] for k, r in enumerate(rises) if k % 2 == 1]
        pts = [ck, clock_pts(q_up, q_down, 3 * PS, 3 * PS), clock_pts(qb_up, qb_down, 3 * PS, 3 * PS, start_high=True)]
        t = np.unique(np.concatenate([[p[0] for p in s] for s in pts] + [[850 * PS]]))
        return t, [np.interp(t, *zip(*s)) for s in pts], rises

    def test_later_of_q_and_qb_worst_over_decisions(self):
        t, (ck, q, qb), rises = self.waves([40 * PS, 29 * PS, 30 * PS, 28 * PS, 27 * PS, 26 * PS],
                                           [38 * PS, 30 * PS, 33 * PS, 27 * PS, 26 * PS, 25 * PS])
        self.assertAlmostEqual(measure.ckq_extract(t, ck, q, qb, VDD, rises) / PS, 33.0, places=6)
        t, (ck, q, qb), rises = self.waves([40 * PS, 29 * PS, 27 * PS, 28 * PS, 34 * PS, 26 * PS],
                                           [38 * PS, 30 * PS, 26 * PS, 27 * PS, 30 * PS, 25 * PS])
        self.assertAlmostEqual(measure.ckq_extract(t, ck, q, qb, VDD, rises) / PS, 34.0, places=6)

    def test_decision_that_does_not_flip_fails(self):
        t, (ck, q, qb), rises = self.waves([30 * PS] * 6, [31 * PS] * 6)
        q = np.where(t > 400 * PS, q[np.searchsorted(t, 400 * PS)], q)
        with self.assertRaises(measure.MeasureError):
            measure.ckq_extract(t, ck, q, qb, VDD, rises)


def fails(fn, *args):
    """True when the call exits or raises instead of returning."""
    with contextlib.redirect_stderr(io.StringIO()):
        try:
            fn(*args)
        except (SystemExit, Exception):
            return True
    return False


class TripDecks(unittest.TestCase):
    def test_every_code_once_in_decks_of_eight(self):
        codes = list(range(-63, 64))
        parts = rx.deck_parts(codes, 8)
        self.assertEqual(len(parts), 16)
        self.assertTrue(all(len(p) <= 8 for p in parts))
        self.assertEqual(sorted(c for p in parts for c in p), codes)
        self.assertEqual(parts[0][:3], [-63, -47, -31])

    def test_trips_come_back_in_code_order(self):
        # a stand-in search whose trip is -1.5 mV a code, so that any mix-up of decks shows
        def search(d, pre, vdd, codes, tag, preset=0.0):
            return [(-1.5 * MV * c, 0.1 * MV) for c in codes]
        for codes in (list(range(-63, 64)), list(range(63, -64, -1)), [5, -2, 17]):
            with mock.patch.object(rx, "trip_search", search):
                found = rx.trip_points(None, "", VDD, codes)
            self.assertEqual([f[0] for f in found], [-1.5 * MV * c for c in codes])

    def test_bad_codes_or_jobs_fail(self):
        self.assertTrue(fails(rx.deck_parts, [], 8))
        self.assertTrue(fails(rx.deck_parts, [1, 2, 2], 8))
        self.assertTrue(fails(rx.deck_parts, [1, 2], 0))
        for text in ("0", "two", "-1", ""):
            with mock.patch.dict("os.environ", {"RX_JOBS": text}):
                self.assertTrue(fails(rx.jobs), text)
        with mock.patch.dict("os.environ", {"RX_JOBS": "3"}):
            self.assertEqual(rx.jobs(), 3)


class BenchClock(unittest.TestCase):
    def test_edges_and_midpoint(self):
        # pulse(0 v delay edge edge width period): 10-90 % is 0.8 of the edge, 50 % at delay + edge / 2
        for edge in (rx.CK_EDGE, rx.SLOW_EDGE):
            tok = rx.clock("ck", "ck", VDD, TCK, 100 * PS, edge=edge).split("pulse(")[1].rstrip(")").split()
            v1, delay, rise, fall, width, period = (float(x) for x in tok[1:])
            self.assertAlmostEqual(v1, VDD)
            self.assertAlmostEqual(rise, edge)
            self.assertAlmostEqual(fall, edge)
            self.assertAlmostEqual(delay + rise / 2, 100 * PS + edge / 2)
            self.assertAlmostEqual(rise + width + fall / 2 - rise / 2, TCK / 2)
            self.assertAlmostEqual(period, TCK)
        self.assertAlmostEqual(0.8 * rx.SLOW_EDGE, 20 * PS)
        self.assertAlmostEqual(0.8 * rx.CK_EDGE, 10 * PS)


if __name__ == "__main__":
    unittest.main()
