"""The lane's slicer calibration readout and the trip searches of its deck."""
import contextlib
import io
import unittest

import numpy as np

import lane
from test_edges import PS, TCK, VDD
from test_lane import MV, Case

LO, HI = 0.0, VDD
REF = VDD / 2


def steps(times, values, t, ramp=1 * PS):
    """A waveform on grid t that holds values[k] from times[k] on, with linear ramps of `ramp`."""
    pts_t, pts_v = [t[0]], [values[0]]
    for tk, a, b in zip(times[1:], values[:-1], values[1:]):
        pts_t += [tk - ramp / 2, tk + ramp / 2]
        pts_v += [a, b]
    pts_t.append(t[-1])
    pts_v.append(values[-1])
    return np.interp(t, pts_t, pts_v)


def searched(trip, first, n, ratio=0.6):
    """Trials and decisions of a successive approximation from 0 about a slicer that trips at `trip`."""
    xs, qs, x = [], [], 0.0
    for k in range(n):
        q = x > trip
        xs.append(x)
        qs.append(q)
        x -= first * ratio ** k * (1 if q else -1)
    return xs, qs


class Lane:
    """A lane run's waveforms with both slicers searched in [t0, t1]: the pad shows the even trial
    from 35 ps before CKS rising to 27.5 ps after it and the odd one around CKSB rising; each
    decision reaches q 30 ps after its edge."""

    def __init__(self, trip_even, trip_odd, n=14, t0=1e-9, first=48 * MV, ref_ripple=0.0):
        self.t = np.arange(0.0, t0 + (n + 3) * TCK, 0.25 * PS)
        self.cks = t0 + 0.3 * TCK + TCK * np.arange(n)
        self.cksb = self.cks + TCK / 2
        self.t0, self.t1 = t0, t0 + (n + 0.5) * TCK
        xe, qe = searched(trip_even, first, n)
        xo, qo = searched(trip_odd, first, n)
        times = [0.0] + [x for c in self.cks for x in (c - 35 * PS, c + 27.5 * PS)]
        values = [0.0] + [x for pair in zip(xe, xo) for x in pair]
        self.ref = REF + ref_ripple * np.sin(2 * np.pi * self.t / 40e-12)
        self.pad = self.ref + steps(times, values, self.t)
        lvl = lambda q: HI if q else LO  # noqa: E731
        self.qe = steps([0.0] + list(self.cks + 30 * PS), [LO] + [lvl(q) for q in qe], self.t)
        self.qo = steps([0.0] + list(self.cksb + 30 * PS), [LO] + [lvl(q) for q in qo], self.t)
        self.xe, self.xo = np.array(xe), np.array(xo)


class TrimCode(Case):
    def test_sign_and_magnitude(self):
        # t6..t0
        self.assertEqual(lane.trim_code([HI, LO, LO, HI, HI, LO, HI], VDD), 13)
        self.assertEqual(lane.trim_code([LO, LO, LO, HI, HI, LO, HI], VDD), -13)
        self.assertEqual(lane.trim_code([HI, HI, LO, LO, LO, LO, LO], VDD), 32)
        self.assertEqual(lane.trim_code([LO, LO, LO, LO, LO, LO, HI], VDD), -1)

    def test_full_scale_and_zero(self):
        self.assertEqual(lane.trim_code([HI] * 7, VDD), 63)
        self.assertEqual(lane.trim_code([LO] + [HI] * 6, VDD), -63)
        self.assertEqual(lane.trim_code([HI] + [LO] * 6, VDD), 0)
        self.assertEqual(lane.trim_code([LO] * 7, VDD), 0)

    def test_garbled_levels_fail(self):
        self.assertFails(lane.trim_code, [HI, LO, LO, REF, HI, LO, HI], VDD)
        self.assertFails(lane.trim_code, [HI, LO, LO, HI, HI, LO], VDD)
        self.assertFails(lane.trim_code, [HI, LO, np.nan, HI, HI, LO, HI], VDD)


class CalOutcome(Case):
    def test_ok_and_its_failures(self):
        # busy, done, status1, status0
        self.assertEqual(lane.cal_outcome([LO, HI, HI, LO], VDD), "ok")
        self.assertEqual(lane.cal_outcome([LO, HI, HI, HI], VDD), "timed out")
        self.assertEqual(lane.cal_outcome([HI, LO, LO, HI], VDD), "still busy")
        self.assertEqual(lane.cal_outcome([LO, LO, LO, LO], VDD), "not done")
        self.assertEqual(lane.cal_outcome([LO, HI, LO, HI], VDD), "status 1")

    def test_garbled_levels_fail(self):
        self.assertFails(lane.cal_outcome, [LO, HI, REF, LO], VDD)
        self.assertFails(lane.cal_outcome, [LO, HI, HI], VDD)
        self.assertFails(lane.cal_outcome, [LO, np.nan, HI, LO], VDD)


class SearchTrials(Case):
    def trials(self, run, q, edges, t_sd=4 * PS, **kw):
        return lane.search_trials(run.t, run.pad, run.ref, q, edges, t_sd, run.t0, run.t1, VDD, **kw)

    def test_each_slicer_reads_its_own_trials(self):
        run = Lane(7.3 * MV, -11.6 * MV, ref_ripple=3 * MV)
        xs, qs = self.trials(run, run.qe, run.cks)
        np.testing.assert_allclose(xs, run.xe, atol=1e-9)
        self.assertEqual(list(qs), list(run.xe > 7.3 * MV))
        xs, qs = self.trials(run, run.qo, run.cksb)
        np.testing.assert_allclose(xs, run.xo, atol=1e-9)
        self.assertEqual(list(qs), list(run.xo > -11.6 * MV))

    def test_trip_of_each_slicer(self):
        run = Lane(7.3 * MV, -11.6 * MV)
        for q, edges, trip in ((run.qe, run.cks, 7.3 * MV), (run.qo, run.cksb, -11.6 * MV)):
            found, width = lane.rx.bracket(*self.trials(run, q, edges))
            self.assertGreater(width, 0)
            self.assertLess(width, 0.3 * MV)
            self.assertLess(abs(found - trip), width)

    def test_the_other_clock_reads_the_other_trials(self):
        # the odd trials on the even clock: not the even slicer's search
        run = Lane(7.3 * MV, -11.6 * MV)
        xs, _ = self.trials(run, run.qe, run.cksb)
        self.assertGreater(np.max(np.abs(xs[2:] - run.xe[2:len(xs)])), 5 * MV)

    def test_edges_near_the_window_ends_are_left_out(self):
        run = Lane(7.3 * MV, -11.6 * MV)
        xs, _ = self.trials(run, run.qe, run.cks)
        self.assertEqual(len(xs), 14)
        xs, _ = lane.search_trials(run.t, run.pad, run.ref, run.qe, run.cks, 4 * PS, run.t0 + 20 * PS, run.t1, VDD)
        self.assertEqual(len(xs), 13)

    def test_decision_between_the_rails_fails(self):
        run = Lane(7.3 * MV, -11.6 * MV)
        q = run.qe.copy()
        k = np.searchsorted(run.t, run.cks[5] + lane.DECISION_READ)
        q[k - 40:k + 40] = REF
        self.assertFails(self.trials, run, q, run.cks)

    def test_garbled_waveforms_fail(self):
        run = Lane(7.3 * MV, -11.6 * MV)
        pad = run.pad.copy()
        pad[1000] = np.nan
        self.assertFails(lane.search_trials, run.t, pad, run.ref, run.qe, run.cks, 4 * PS, run.t0, run.t1, VDD)
        self.assertFails(lane.search_trials, run.t, run.pad[:-1], run.ref, run.qe, run.cks, 4 * PS, run.t0, run.t1, VDD)
        self.assertFails(lane.search_trials, run.t, run.pad, run.ref, run.qe, run.cks[:2], 4 * PS, run.t0, run.t1, VDD)
        self.assertFails(lane.search_trials, [], [], [], [], run.cks, 4 * PS, run.t0, run.t1, VDD)


class Calibration(Case):
    def columns(self, run, even=(HI, LO, LO, HI, HI, LO, HI), odd=(LO, LO, LO, LO, HI, HI, LO),
                status=((LO, HI, HI, LO), (LO, HI, HI, LO))):
        col = {"v(rv)": run.pad, "v(vref)": run.ref, "v(xrx.se)": run.qe, "v(xrx.so)": run.qo}
        for s, levels in (("e", even), ("o", odd)):
            for k, v in zip(range(6, -1, -1), levels):
                col[f"v(cal_t{s}{k})"] = np.full(len(run.t), v)
        for s, levels in zip("eo", status):
            for n, v in zip(("b", "d", "s1", "s0"), levels):
                name = f"cal_{n[0]}{s}{n[1:]}"
                col[f"v({name})"] = np.full(len(run.t), v)
        return col

    def test_codes_and_trips_of_both_slicers(self):
        before = Lane(7.3 * MV, -11.6 * MV, t0=1e-9)
        after = Lane(0.4 * MV, -0.9 * MV, t0=3e-9, first=6 * MV)
        # one run: the search at code 0 in [1 ns, 2.75 ns], the one at the code found from 3 ns on
        t = after.t
        glue = lambda a, b: np.where(t < 2.9e-9, np.interp(t, before.t, a), b)  # noqa: E731
        run = after
        run.pad, run.ref = glue(before.pad, after.pad), glue(before.ref, after.ref)
        run.qe, run.qo = glue(before.qe, after.qe), glue(before.qo, after.qo)
        cks, cksb = np.concatenate([before.cks, after.cks]), np.concatenate([before.cksb, after.cksb])
        ph = {"zero": 0.9e-9, "b0": before.t0, "b1": before.t1, "a0": after.t0, "release": after.t1}
        with contextlib.redirect_stderr(io.StringIO()):
            res = lane.calibration(t, self.columns(run), ph, cks, cksb, 4 * PS, VDD)
        self.assertEqual((res["even"]["code"], res["odd"]["code"]), (13, -6))
        for side, b, a in (("even", 7.3, 0.4), ("odd", -11.6, -0.9)):
            self.assertLess(abs(res[side]["before"][0] - b * MV), 0.3 * MV)
            self.assertLess(abs(res[side]["after"][0] - a * MV), 0.05 * MV)
        figs = lane.calibration_figures(res)
        self.assertEqual((figs["cal_code_even"], figs["cal_code_odd"]), (13, -6))
        self.assertAlmostEqual(figs["offset_odd_before_mv"], res["odd"]["before"][0] / MV, places=9)
        self.assertAlmostEqual(figs["offset_even_after_mv"], res["even"]["after"][0] / MV, places=9)

    def test_failed_calibration_fails(self):
        run = Lane(7.3 * MV, -11.6 * MV)
        ph = {"zero": 0.9e-9, "b0": run.t0, "b1": run.t1, "a0": run.t0, "release": run.t1}
        for status in (((LO, HI, HI, HI), (LO, HI, HI, LO)), ((LO, HI, HI, LO), (HI, LO, LO, HI))):
            self.assertFails(lane.calibration, run.t, self.columns(run, status=status), ph, run.cks, run.cksb,
                             4 * PS, VDD)

    def test_search_that_brackets_nothing_fails(self):
        # a trip beyond the searched range: every decision a 0
        run = Lane(200 * MV, -11.6 * MV)
        ph = {"zero": 0.9e-9, "b0": run.t0, "b1": run.t1, "a0": run.t0, "release": run.t1}
        self.assertFails(lane.calibration, run.t, self.columns(run), ph, run.cks, run.cksb, 4 * PS, VDD)


class CalibrationFigures(Case):
    def result(self, even_widths, odd_widths):
        return {"even": {"code": 3, "before": (5 * MV, even_widths[0]), "after": (0.2 * MV, even_widths[1])},
                "odd": {"code": -4, "before": (-6 * MV, odd_widths[0]), "after": (-0.1 * MV, odd_widths[1])}}

    def test_widest_bracket_in_both_orders(self):
        f = lane.calibration_figures(self.result((0.4 * MV, 0.1 * MV), (0.2 * MV, 0.05 * MV)))
        self.assertAlmostEqual(f["offset_bracket_max_mv"], 0.4, places=9)
        f = lane.calibration_figures(self.result((0.2 * MV, 0.05 * MV), (0.4 * MV, 0.1 * MV)))
        self.assertAlmostEqual(f["offset_bracket_max_mv"], 0.4, places=9)
        # a negative width (a 0 above a 1) counts by its size
        f = lane.calibration_figures(self.result((0.2 * MV, -0.7 * MV), (0.4 * MV, 0.1 * MV)))
        self.assertAlmostEqual(f["offset_bracket_max_mv"], 0.7, places=9)

    def test_offsets_by_slicer_and_phase(self):
        f = lane.calibration_figures(self.result((0.4 * MV, 0.1 * MV), (0.2 * MV, 0.05 * MV)))
        self.assertEqual([f[k] for k in ("cal_code_even", "cal_code_odd")], [3, -4])
        np.testing.assert_allclose([f[f"offset_{s}_{g}_mv"] for s in ("even", "odd") for g in ("before", "after")],
                                   [5, 0.2, -6, -0.1], atol=1e-9)


if __name__ == "__main__":
    unittest.main()
