"""Measurements of the slicer calibration bench: offset_cal's outputs, the searches of one deck, and the
figures over seeds."""
import contextlib
import io
import unittest
import warnings

import numpy as np

import rx
import slicer

MV = 1e-3
VDD = 0.7


class Case(unittest.TestCase):
    def assertFails(self, fn, *args):
        """The call must raise or exit, not return a result."""
        with contextlib.redirect_stderr(io.StringIO()), np.errstate(all="ignore"), warnings.catch_warnings():
            warnings.simplefilter("ignore")
            try:
                out = fn(*args)
            except (SystemExit, Exception):
                return
        self.fail(f"returned {out!r} instead of failing")


def outputs(code, status=2, busy=None, done=None):
    """offset_cal's output levels for a signed code (t6 = 1 positive) and a status."""
    mag = abs(code)
    row = {f"c{i}": VDD * ((mag >> i) & 1) for i in range(6)}
    row["c6"] = VDD * (code > 0)
    row["s1"], row["s0"] = VDD * (status >> 1), VDD * (status & 1)
    row["busy"] = VDD * (status == 1 if busy is None else busy)
    row["done"] = VDD * (status in (2, 3) if done is None else done)
    return row


class CalResult(Case):
    def test_positive_code(self):
        self.assertEqual(slicer.cal_result(outputs(37), VDD), (2, 37))

    def test_negative_code(self):
        self.assertEqual(slicer.cal_result(outputs(-5), VDD), (2, -5))

    def test_bit_weights(self):
        self.assertEqual(slicer.cal_result(outputs(1), VDD), (2, 1))
        self.assertEqual(slicer.cal_result(outputs(-32), VDD), (2, -32))
        self.assertEqual(slicer.cal_result(outputs(63), VDD), (2, 63))

    def test_time_out_and_busy(self):
        self.assertEqual(slicer.cal_result(outputs(-12, status=3), VDD)[0], 3)
        self.assertEqual(slicer.cal_result(outputs(4, status=1), VDD)[0], 1)

    def test_code_without_done_fails(self):
        self.assertFails(slicer.cal_result, outputs(7, done=0), VDD)
        self.assertFails(slicer.cal_result, outputs(7, busy=1), VDD)

    def test_garbled_outputs_fail(self):
        for key, value in (("c3", VDD / 2), ("s1", np.nan), ("done", 0.3 * VDD)):
            row = outputs(9)
            row[key] = value
            self.assertFails(slicer.cal_result, row, VDD)
        row = outputs(9)
        del row["c6"]
        self.assertFails(slicer.cal_result, row, VDD)


def trips(untrimmed=3.0, pos=-80.0, neg=90.0, parked=0.5, prbs=-0.7, width=0.2):
    """Search results (trip, width) in volts from millivolts."""
    return {"untrimmed": (untrimmed * MV, width * MV), "pos63": (pos * MV, width * MV),
            "neg63": (neg * MV, 2 * width * MV), "parked": (parked * MV, width * MV),
            "prbs": (prbs * MV, width * MV)}


class SeedFigures(Case):
    def test_known_answers(self):
        f = slicer.seed_figures(trips(untrimmed=3.0, pos=-123.0, neg=129.0))
        self.assertAlmostEqual(f["lsb"] / MV, 2.0, places=9)
        self.assertAlmostEqual(f["range_pos"] / MV, 126.0, places=9)
        self.assertAlmostEqual(f["range_neg"] / MV, -126.0, places=9)
        self.assertAlmostEqual(f["untrimmed"] / MV, 3.0, places=9)
        self.assertAlmostEqual(f["resolution"] / MV, 0.4, places=9)
        self.assertAlmostEqual(f["residual_resolution"] / MV, 0.2, places=9)
        t = trips()
        t["prbs"] = (t["prbs"][0], 0.3 * MV)
        self.assertAlmostEqual(slicer.seed_figures(t)["residual_resolution"] / MV, 0.3, places=9)

    def test_missing_or_nan_search_fails(self):
        t = trips()
        del t["prbs"]
        self.assertFails(slicer.seed_figures, t)
        t = trips()
        t["parked"] = (np.nan, 0.1 * MV)
        self.assertFails(slicer.seed_figures, t)


class Summary(Case):
    CALS = {"parked": (2, 4), "prbs": (2, 5)}

    def seeds(self):
        a = slicer.seed_figures(trips(untrimmed=-20.0, pos=-100.0, neg=70.0, parked=4.0, prbs=-1.0))
        b = slicer.seed_figures(trips(untrimmed=12.0, pos=-60.0, neg=100.0, parked=0.5, prbs=-4.5))
        return a, b

    def test_worst_in_both_orders(self):
        a, b = self.seeds()
        for order in ([a, b], [b, a]):
            f = slicer.summary(order, [self.CALS, self.CALS])
            self.assertAlmostEqual(f["residual_offset_mv"], 4.5, places=9)
            self.assertAlmostEqual(f["residual_offset_parked_mv"], 4.0, places=9)
            self.assertAlmostEqual(f["residual_offset_prbs_mv"], 4.5, places=9)
            self.assertAlmostEqual(f["untrimmed_offset_mv"], 20.0, places=9)
            self.assertAlmostEqual(f["trim_lsb_min_mv"], 160 / 126, places=9)
            self.assertAlmostEqual(f["trim_lsb_max_mv"], 170 / 126, places=9)
            self.assertAlmostEqual(f["trim_lsb_mv"], 165 / 126, places=9)
            self.assertAlmostEqual(f["trim_range_pos_mv"], 88.0, places=9)
            self.assertAlmostEqual(f["trim_range_neg_mv"], -72.0, places=9)
            self.assertEqual(f["seeds"], 2)
            self.assertAlmostEqual(f["residual_resolution_mv"], 0.2, places=9)
            self.assertEqual((f["cal_codes"], f["cal_timeouts"]), (4, 0))

    def test_lsb_spread(self):
        a = slicer.seed_figures(trips(pos=-63.0, neg=63.0))
        b = slicer.seed_figures(trips(pos=-126.0, neg=126.0))
        for order in ([a, b], [b, a]):
            f = slicer.summary(order, [self.CALS, self.CALS])
            self.assertAlmostEqual(f["trim_lsb_min_mv"], 1.0, places=9)
            self.assertAlmostEqual(f["trim_lsb_max_mv"], 2.0, places=9)
            self.assertAlmostEqual(f["trim_lsb_mv"], 1.5, places=9)

    def test_timeouts_counted(self):
        a, b = self.seeds()
        f = slicer.summary([a, b], [self.CALS, {"parked": (3, 0), "prbs": (1, 0)}])
        self.assertEqual((f["cal_codes"], f["cal_timeouts"]), (2, 2))

    def test_no_seeds_or_missing_calibrations_fail(self):
        a, b = self.seeds()
        self.assertFails(slicer.summary, [], [])
        self.assertFails(slicer.summary, [a, b], [self.CALS])


class MeasureSeed(Case):
    """One deck's columns built from known trips: each search runs rx.py's approximation against its
    trip, and offset_cal's outputs hold a code from the end of each calibration."""
    TRIPS = {"untrimmed": -17.3 * MV, "pos63": -95.2 * MV, "neg63": 71.4 * MV, "parked": 1.7 * MV,
             "prbs": -2.2 * MV}
    CODES = {"parked": -13, "prbs": -12}

    def columns(self):
        phases, n = slicer.schedule()
        t = np.arange(0.0, slicer.edge(n) + 1e-15, 5e-12)
        v = np.zeros((len(t), len(slicer.COLUMNS)))
        col = {name: i for i, name in enumerate(slicer.COLUMNS)}
        for kind, name, k in phases:
            if kind != "search":
                continue
            _, x0, first, trials = slicer.SEARCHES[name]
            x = x0
            for j in range(trials):
                te = slicer.edge(k + 1 + j)
                w = (t > te - slicer.TCK + 1e-15) & (t <= te + 1e-15)
                v[w, col["x"]] = x
                q = x > self.TRIPS[name]
                v[(t > te) & (t <= te + slicer.TCK), col["q"]] = VDD * q
                x += -first * rx.SEARCH_RATIO ** j if q else first * rx.SEARCH_RATIO ** j
            if slicer.SEARCHES[name][0] is None:
                w = (t > slicer.edge(k)) & (t <= slicer.edge(k + trials + 1))
                for key, level in outputs(self.CODES[name]).items():
                    v[w, col[key]] = level
        return t, v, phases

    def test_known_trips_and_codes(self):
        t, v, phases = self.columns()
        found, cals = slicer.measure_seed(t, v, phases, VDD)
        for name, trip in self.TRIPS.items():
            tr, width = found[name]
            self.assertLess(abs(tr - trip), max(width, 0.3 * MV), name)
            self.assertGreater(width, 0, name)
        self.assertEqual(cals, {"parked": (2, -13), "prbs": (2, -12)})

    def test_wrong_columns_or_empty_run_fail(self):
        t, v, phases = self.columns()
        self.assertFails(slicer.measure_seed, t, v[:, :-1], phases, VDD)
        self.assertFails(slicer.measure_seed, t[:3], v[:3], phases, VDD)

    def test_one_sided_search_fails(self):
        t, v, phases = self.columns()
        v[:, slicer.COLUMNS.index("q")] = VDD
        self.assertFails(slicer.measure_seed, t, v, phases, VDD)


class SearchParts(Case):
    def test_step_points(self):
        pts = rx.search_steps(1e-9, first=0.060, steps=3)
        area = rx.SEARCH_RISE + rx.SEARCH_FLAT
        self.assertEqual(len(pts), 6)
        for n in range(3):
            self.assertAlmostEqual(pts[2 * n][0], 1e-9 + n * rx.TCK, delta=1e-18)
            self.assertAlmostEqual(pts[2 * n][1] * area / MV, 60 * 0.6 ** n, places=9)
            self.assertEqual(pts[2 * n][1], pts[2 * n + 1][1])

    def test_node_pulls_to_its_target_only_with_hold(self):
        plain = rx.search_node("a", "qa")
        held = rx.search_node("a", "qa", hold=("h", "x0"))
        self.assertEqual(plain[0], "Cxa xa 0 1")
        self.assertNotIn("v(h)", plain[1])
        self.assertIn("+v(h)*(v(x0)-v(xa))", held[1])
        self.assertIn("(2*v(qa)/v(vdd)-1)", held[1])


class Waveforms(Case):
    def test_levels_known_points(self):
        pts = slicer.levels([(1.0, 2.0, 0.5), (2.0, 3.0, 0.7), (5.0, 6.0, 0.1)])
        self.assertEqual(pts[0], (0.0, 0.0))
        self.assertEqual(pts[1:5], [(1.0, 0.0), (1.0 + 2e-12, 0.5), (2.0, 0.5), (2.0 + 2e-12, 0.7)])
        self.assertEqual(pts[-1], (6.0 + 2e-12, 0.0))

    def test_every_waveform_runs_forward(self):
        wave, phases, n = slicer.waveforms(VDD)
        for name, pts in wave.items():
            times = [p[0] for p in pts]
            self.assertTrue(all(b > a for a, b in zip(times, times[1:])), name)
            if name in ("fmag", "fsign", "start", "rstn", "drv"):
                self.assertEqual({p[1] for p in pts} - {0.0, VDD}, set(), name)

    def test_prbs_only_in_its_calibration(self):
        wave, phases, n = slicer.waveforms(VDD)
        (k,) = [k for kind, name, k in phases if kind == "cal" and name == "prbs"]
        begin, end = slicer.edge(k) - slicer.SWITCH, slicer.edge(k + 1 + slicer.CAL_CYCLES) - slicer.SWITCH
        pts = wave["drv"]
        self.assertTrue(all(p[1] == 0.0 for p in pts if p[0] < begin or p[0] > end + slicer.PRBS_EDGE))
        inside = [p[1] for p in pts if begin < p[0] < end]
        self.assertEqual(set(inside), {0.0, VDD})
        self.assertGreater(len(inside), 2 * slicer.CAL_CYCLES * 0.4)

    def test_update_window_only_at_search_trials(self):
        wave, phases, n = slicer.waveforms(VDD)
        pts = np.array(wave["win"])
        t = np.arange(0.0, slicer.edge(n), 0.05e-12)
        w = np.interp(t, pts[:, 0], pts[:, 1])
        trials = [j for kind, name, k in phases if kind == "search"
                  for j in range(k + 1, k + 1 + slicer.SEARCHES[name][3])]
        self.assertEqual(len(pts), 1 + 4 * len(trials))
        for j in trials:
            near = (t > slicer.edge(j)) & (t < slicer.edge(j + 1))
            self.assertAlmostEqual(float(np.sum(w[near]) * 0.05e-12), rx.SEARCH_FLAT, delta=0.1e-12)
        for kind, name, k in phases:
            if kind == "cal":
                inside = (t > slicer.edge(k)) & (t < slicer.edge(k + 1 + slicer.CAL_CYCLES))
                self.assertEqual(w[inside].max(), 0.0)

    def test_offset_cal_sees_the_clock_only_around_its_windows(self):
        wave, phases, n = slicer.waveforms(VDD)
        pts = np.array(wave["calon"])
        on = lambda when: np.interp(when, pts[:, 0], pts[:, 1])  # noqa: E731
        for kind, name, k in phases:
            if kind == "cal":
                # the start edge, the last edge of the window and the time-out edge after it
                for j in (k, k + slicer.CAL_CYCLES, k + slicer.CAL_CYCLES + 1):
                    self.assertEqual(on(slicer.edge(j) - 10e-12), 1.0, (name, j))
                    self.assertEqual(on(slicer.edge(j) + 70e-12), 1.0, (name, j))
            else:
                last = slicer.edge(k + slicer.SEARCHES[name][3])
                self.assertEqual(on(last - 10e-12), 0.0, name)

    def test_seed_option_comes_before_the_corner_header(self):
        text, _ = slicer.deck(7, VDD, ".include header.spice\n.include cells.spice\n", "/x/y.vvp")
        lines = text.splitlines()
        self.assertLess(lines.index(".option seed=7"), lines.index(".include header.spice"))


if __name__ == "__main__":
    unittest.main()
