"""Measurements of the lane bench and the slicer trim, kickback and trip searches of the rx bench."""
import contextlib
import io
import re
import subprocess
import sys
import unittest
import warnings
from pathlib import Path

import numpy as np

import lane
import prbs
import rx
import sim
from test_edges import PS, TCK, VDD, run_folder

UI = TCK / 2
MV = 1e-3
ROOT = Path(__file__).resolve().parent.parent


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


def nrz(bits, t_first, tr, lo, hi, t_end, shifts=None):
    """Breakpoints of an NRZ stream, linear edges of tr (0-100 %) centred on the bit boundaries,
    boundary k moved by shifts[k]."""
    level = lambda b: hi if b else lo  # noqa: E731
    pts = [(0.0, level(bits[0]))]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            tb = t_first + k * UI + (shifts or {}).get(k, 0.0)
            pts += [(tb - tr / 2, level(bits[k - 1])), (tb + tr / 2, level(bits[k]))]
    pts.append((t_end, level(bits[-1])))
    return np.array([p[0] for p in pts]), np.array([p[1] for p in pts])


def pwl_points(text):
    """Times and values of a B-source pwl written by the lane bench."""
    nums = [float(x) for x in re.fullmatch(r"V=pwl\(time, (.*)\)", text).group(1).split(",")]
    return np.array(nums[0::2]), np.array(nums[1::2])


def changes(bits):
    return [k for k in range(1, len(bits)) if bits[k] != bits[k - 1]]


# ---- import ------------------------------------------------------------------------------------
class Import(Case):
    def test_import_starts_nothing(self):
        # no simulator on PATH: a tool check or a run at import would exit with a message
        d = run_folder(self)
        env = {"PATH": str(d), "HOME": str(d), "PYTHONDONTWRITEBYTECODE": "1"}
        code = f"import sys; sys.path.insert(0, {str(ROOT / 'bench')!r}); import lane, rx"
        r = subprocess.run([sys.executable, "-c", code], cwd=d, env=env, capture_output=True, text=True, timeout=60)
        self.assertEqual((r.returncode, r.stdout, r.stderr), (0, "", ""))
        self.assertEqual(list(d.iterdir()), [])


# ---- bench sources -----------------------------------------------------------------------------
class FirstKeptBit(Case):
    def test_edge_wholly_after_zero_is_kept(self):
        # bit 1 starts at 12.5 ps: its 20 ps edge runs from 2.5 to 22.5 ps
        self.assertEqual(lane.first_kept_bit(-50 * PS, UI, 20 * PS), 1)

    def test_edge_across_zero_is_dropped(self):
        # bit 1's edge runs from -2.5 to 17.5 ps, bit 2's from -5 to 15 ps
        self.assertEqual(lane.first_kept_bit(-55 * PS, UI, 20 * PS), 2)
        self.assertEqual(lane.first_kept_bit(-120 * PS, UI, 20 * PS), 3)
        self.assertEqual(lane.first_kept_bit(100 * PS, UI, 20 * PS), 0)


class BitsPwl(Case):
    BITS = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1]

    def test_levels_and_edges(self):
        t, v = pwl_points(lane.bits_pwl(self.BITS, 37.3 * PS, UI, 0.5, lo=0.2))
        self.assertEqual(t[0], 0.0)
        centres = 37.3 * PS + (np.arange(len(self.BITS)) + 0.5) * UI
        np.testing.assert_array_equal(np.interp(centres, t, v), [0.5 if b else 0.2 for b in self.BITS])
        # 50 % points on the boundaries, 16 ps from 10 to 90 %
        mid = sim.crossings(t, v, 0.35)
        np.testing.assert_allclose(mid, 37.3 * PS + np.array(changes(self.BITS)) * UI, rtol=0, atol=0.01 * PS)
        up10, up90 = sim.crossings(t, v, 0.23, +1), sim.crossings(t, v, 0.47, +1)
        np.testing.assert_allclose(up90 - up10, 16 * PS, rtol=0, atol=0.01 * PS)

    def test_stream_starting_before_zero(self):
        # bit 0 (a 1) lasts until 12.5 ps; the edge to bit 1 (a 0) lies wholly after t = 0
        t, v = pwl_points(lane.bits_pwl(self.BITS, -50 * PS, UI, 0.7))
        self.assertEqual(np.interp(1 * PS, t, v), 0.7)
        np.testing.assert_allclose(sim.crossings(t, v, 0.35, -1)[0], 12.5 * PS, rtol=0, atol=0.01 * PS)

    def test_edges_stay_centred_late_in_the_stream(self):
        # an aggressor's 216 bits: the last edges lie near 13 ns
        bits = prbs.prbs(15, 216, prbs.SEED_NEIGHBOUR1_PRBS15)
        t, v = pwl_points(lane.bits_pwl(bits, 37.3 * PS, UI, VDD))
        mid = sim.crossings(t, v, VDD / 2)
        self.assertEqual(len(mid), len(changes(bits)))
        err = mid - (37.3 * PS + np.array(changes(bits)) * UI)
        self.assertLess(np.abs(err).max(), 0.05 * PS)

    def test_no_bits_fails(self):
        self.assertFails(lane.bits_pwl, [], 37.3 * PS, UI, VDD)


# ---- small helpers -----------------------------------------------------------------------------
class Resample(Case):
    def test_grid_and_values(self):
        t = np.array([0.0, 4 * PS, 10 * PS])
        v = np.array([0.0, 0.4, 1.0])
        tg, vg = lane.resample(t, v, 1 * PS, 9 * PS, 0.25 * PS)
        self.assertEqual(len(tg), 33)
        self.assertAlmostEqual(tg[-1] / PS, 9.0, places=9)
        np.testing.assert_allclose(vg, tg / (10 * PS), rtol=0, atol=1e-12)

    def test_no_samples_fails(self):
        self.assertFails(lane.resample, np.array([]), np.array([]), 0.0, 10 * PS, 0.25 * PS)


class CircMean(Case):
    def test_mean_on_both_sides_of_the_wrap(self):
        self.assertAlmostEqual(lane.circ_mean(np.array([10, 20]) * PS, TCK) / PS, 15.0, places=6)
        self.assertAlmostEqual(lane.circ_mean(np.array([124, 3]) * PS, TCK) / PS, 1.0, places=6)
        self.assertAlmostEqual(lane.circ_mean(np.array([121, 2]) * PS, TCK) / PS, 124.0, places=6)

    def test_empty_or_nan_phases_fail(self):
        self.assertFails(lane.circ_mean, np.array([]), TCK)
        self.assertFails(lane.circ_mean, np.array([10 * PS, np.nan]), TCK)


class Wrap(Case):
    def test_half_open_interval(self):
        got = [lane.wrap(x * PS, TCK) / PS for x in (70, -70, 130, 62.5, -62.5, 0)]
        np.testing.assert_allclose(got, [-55, 55, 5, -62.5, -62.5, 0], rtol=0, atol=1e-9)


# ---- pad eye and bit grid ----------------------------------------------------------------------
class EyeOpening(Case):
    """300 mV NRZ about 0.35 V with 30 ps edges: 10 ps of each edge lies within +-50 mV, so the eye
    is 52.5 ps (0.84 UI) wide. Boundaries sit 0.125 ps after the 0.25 ps grid, so the band
    crossings fall between grid points and the opening is exact."""
    DT = 0.25 * PS
    BITS = prbs.prbs(7, 127, prbs.SEED_VICTIM_PRBS7)

    def eye(self, shifts=None, grid=None):
        t, v = nrz(self.BITS, 0.125 * PS, 30 * PS, 0.2, 0.5, 127 * UI, shifts)
        tg = np.arange(int(round(127 * UI / self.DT))) * (grid or self.DT)
        return tg, np.interp(tg, t, v)

    def test_clean_eye(self):
        tg, vg = self.eye()
        width, left, right = lane.eye_opening(tg, vg, 0.35, 0.05, 0.0, UI)
        self.assertAlmostEqual(width / UI, 0.84, delta=1e-6)
        self.assertAlmostEqual(left / PS, 5.125, delta=1e-6)
        self.assertAlmostEqual(right / PS, 57.625, delta=1e-6)

    def test_late_and_early_edges_close_their_own_sides(self):
        k1, k2 = changes(self.BITS)[5], changes(self.BITS)[20]
        for late, early in ((3, 2), (2, 3)):
            tg, vg = self.eye({k1: late * PS, k2: -early * PS})
            width, left, right = lane.eye_opening(tg, vg, 0.35, 0.05, 0.0, UI)
            self.assertAlmostEqual(width / PS, 52.5 - late - early, delta=1e-6)
            self.assertAlmostEqual(left / PS, 5.125 + late, delta=1e-6)
            self.assertAlmostEqual(right / PS, 57.625 - early, delta=1e-6)

    def test_closed_eye_is_zero(self):
        tg = np.arange(2000) * self.DT
        vg = 0.35 + 0.03 * np.sin(2 * np.pi * tg / (3 * UI))
        self.assertEqual(lane.eye_opening(tg, vg, 0.35, 0.05, 0.0, UI)[0], 0.0)

    def test_grid_that_does_not_divide_the_ui_fails(self):
        tg, vg = self.eye(grid=0.3 * PS)
        self.assertFails(lane.eye_opening, tg, vg, 0.35, 0.05, 0.0, UI)

    def test_waveform_outside_the_band_fails(self):
        tg = np.arange(2000) * self.DT
        self.assertFails(lane.eye_opening, tg, np.full_like(tg, 0.5), 0.35, 0.05, 0.0, UI)

    def test_nan_samples_fail(self):
        tg, vg = self.eye()
        vg[1000:1100] = np.nan
        self.assertFails(lane.eye_opening, tg, vg, 0.35, 0.05, 0.0, UI)


class BitGrid(Case):
    BITS = prbs.prbs(7, 100, prbs.SEED_VICTIM_PRBS7)

    def phase(self, x, t_first):
        d = (x - t_first) / UI
        return (d - round(d)) * UI

    def test_time_on_the_grid(self):
        t, v = nrz(self.BITS, 17 * PS, 30 * PS, 0.2, 0.5, 100 * UI)
        self.assertAlmostEqual(self.phase(lane.bit_grid(t, v, 0.35, UI), 17 * PS) / PS, 0.0, delta=0.01)

    def test_crossings_on_both_sides_of_a_boundary(self):
        # every other edge 1.5 ps late, the others 1.5 ps early, about a grid 0.5 ps after zero
        ks = changes(self.BITS)[:2 * (len(changes(self.BITS)) // 2)]
        shifts = {k: (1.5 if i % 2 else -1.5) * PS for i, k in enumerate(ks)}
        t, v = nrz(self.BITS[:ks[-1] + 1], 0.5 * PS, 30 * PS, 0.2, 0.5, (ks[-1] + 2) * UI, shifts)
        self.assertAlmostEqual(self.phase(lane.bit_grid(t, v, 0.35, UI), 0.5 * PS) / PS, 0.0, delta=0.01)

    def test_too_few_crossings_or_nan_fail(self):
        t, v = nrz([0, 1, 0, 1], 17 * PS, 30 * PS, 0.2, 0.5, 4 * UI)
        self.assertFails(lane.bit_grid, t, v, 0.35, UI)
        t, v = nrz(self.BITS, 17 * PS, 30 * PS, 0.2, 0.5, 100 * UI)
        v[10] = np.nan
        self.assertFails(lane.bit_grid, t, v, 0.35, UI)


# ---- timing margins ----------------------------------------------------------------------------
class BandMargins(Case):
    """A trapezoid through 0.35 V at 50 ps (rising), 150 ps (falling) and 260 ps (rising), 15 mV/ps:
    the +-20 mV band is crossed 4/3 ps either side of each."""
    T = np.array([0, 40, 60, 140, 160, 250, 270, 400]) * PS
    V = np.array([0.2, 0.2, 0.5, 0.5, 0.2, 0.2, 0.5, 0.5])

    def margins(self, ts):
        return lane.band_margins(self.T, self.V, 0.35, 0.02, np.array(ts) * PS)

    def test_one_instant(self):
        early, late = self.margins([90])
        self.assertAlmostEqual(early / PS, 90 - 51.3333333, places=5)
        self.assertAlmostEqual(late / PS, 148.6666667 - 90, places=5)

    def test_smallest_of_each_side_in_both_orders(self):
        for ts, want in (([60, 120, 200], (8.6666667, 28.6666667)), ([75, 140.5], (23.6666667, 8.1666667)),
                         ([140.5, 75], (23.6666667, 8.1666667))):
            early, late = self.margins(ts)
            self.assertAlmostEqual(early / PS, want[0], places=5, msg=ts)
            self.assertAlmostEqual(late / PS, want[1], places=5, msg=ts)

    def test_instant_in_the_band_is_zero(self):
        self.assertEqual(self.margins([50.5, 100]), (0.0, 0.0))

    def test_instants_outside_the_crossings(self):
        # before the first crossing and after the last: skipped, and none left fails
        self.assertEqual(self.margins([10, 90, 390]), self.margins([90]))
        self.assertFails(self.margins, [10, 390])
        self.assertFails(self.margins, [])


class SetupHold(Case):
    CAPTURES = np.array([100, 200, 300]) * PS

    def test_setup_smaller(self):
        su, ho = lane.setup_hold(self.CAPTURES, np.array([80, 130, 190, 260, 320]) * PS)
        self.assertAlmostEqual(su / PS, 10, places=9)
        self.assertAlmostEqual(ho / PS, 20, places=9)

    def test_hold_smaller(self):
        su, ho = lane.setup_hold(self.CAPTURES, np.array([75, 105, 170, 230, 275, 330]) * PS)
        self.assertAlmostEqual(su / PS, 25, places=9)
        self.assertAlmostEqual(ho / PS, 5, places=9)

    def test_captures_without_changes_on_both_sides(self):
        su, ho = lane.setup_hold(np.array([10, 100, 400]) * PS, np.array([80, 130]) * PS)
        self.assertAlmostEqual(su / PS, 20, places=9)
        self.assertAlmostEqual(ho / PS, 30, places=9)
        self.assertIsNone(lane.setup_hold(np.array([10, 400]) * PS, np.array([80, 130]) * PS))
        self.assertIsNone(lane.setup_hold(self.CAPTURES, np.array([])))


class EdgeSpacing(Case):
    FIRST = np.arange(10) * TCK + 10 * PS

    def test_mean_spacing(self):
        second = self.FIRST + 62.5 * PS
        second[2] += 0.4 * PS
        second[5] -= 0.4 * PS
        self.assertAlmostEqual(lane.edge_spacing(self.FIRST, second) / PS, 62.5, places=6)

    def test_next_edge_of_the_other_clock(self):
        # the second clock 5 ps ahead: its next edge comes 120 ps later
        self.assertAlmostEqual(lane.edge_spacing(self.FIRST, self.FIRST - 5 * PS) / PS, 120.0, places=6)

    def test_missing_edge(self):
        # one odd edge missing: fail, or the mean over each edge's next edge (one of them a period late)
        second = np.delete(self.FIRST + 62.5 * PS, 4)
        with contextlib.redirect_stderr(io.StringIO()):
            try:
                got = lane.edge_spacing(self.FIRST, second)
            except (SystemExit, Exception):
                return
        self.assertAlmostEqual(got / PS, 62.5 + 125 / 10, delta=2.0)

    def test_too_few_edges_fail(self):
        self.assertFails(lane.edge_spacing, self.FIRST[:2], self.FIRST[:2] + 62.5 * PS)
        self.assertFails(lane.edge_spacing, self.FIRST, np.array([]))
        self.assertFails(lane.edge_spacing, np.array([]), self.FIRST)


# ---- checker -----------------------------------------------------------------------------------
class DemuxSamples(Case):
    T = np.arange(101) * PS
    Q0 = np.interp(np.arange(101) * PS, [0, 40 * PS, 60 * PS, 100 * PS], [0, 0, VDD, VDD])

    def test_levels_by_output_and_capture(self):
        S = lane.demux_samples(self.T, [self.Q0, VDD - self.Q0], np.array([10, 49, 51.5, 90]) * PS, VDD / 2)
        np.testing.assert_array_equal(S, [[0, 0, 1, 1], [1, 1, 0, 0]])

    def test_nan_sample_fails(self):
        q = self.Q0.copy()
        q[10] = np.nan
        self.assertFails(lane.demux_samples, self.T, [q, self.Q0], np.array([10, 90]) * PS, VDD / 2)


class CheckWords(Case):
    """Output j carries sent[base + k_j + 8 n], as a lane whose demultiplexer starts mid-word."""
    SENT = prbs.prbs(7, 184, prbs.SEED_VICTIM_PRBS7)
    K = [3, 0, 7, 1, 6, 2, 5, 4]

    def words(self, base, n):
        sent = np.array(self.SENT)
        return np.array([[sent[base + k + 8 * i] for i in range(n)] for k in self.K])

    def test_clean_words(self):
        errors, bits, offs, mism = lane.check_words(self.words(5, 20), self.SENT, 10)
        self.assertEqual((errors, bits, mism), (0, 160, 0))
        self.assertEqual(list(offs), [5 + k for k in self.K])

    def test_shifted_alignment(self):
        for base in (6, 13, 40):
            errors, bits, offs, mism = lane.check_words(self.words(base, 15), self.SENT, 10)
            self.assertEqual((errors, mism), (0, 0), msg=base)
            self.assertEqual(list(offs), [base + k for k in self.K], msg=base)

    def test_one_error_after_the_alignment(self):
        S = self.words(5, 20)
        S[2, 15] ^= 1
        errors, bits, offs, mism = lane.check_words(S, self.SENT, 10)
        self.assertEqual((errors, bits, mism), (1, 160, 0))
        self.assertEqual(list(offs), [5 + k for k in self.K])

    def test_one_error_in_the_alignment_samples(self):
        S = self.words(5, 20)
        S[6, 3] ^= 1
        errors, bits, offs, mism = lane.check_words(S, self.SENT, 10)
        self.assertEqual((errors, bits, mism), (1, 160, 1))
        self.assertEqual(list(offs), [5 + k for k in self.K])

    def test_samples_past_the_stream_are_not_counted(self):
        # 23 words from base 5: the last word reaches bits 181 to 188 of 184
        S = np.array([[self.SENT[5 + k + 8 * i] if 5 + k + 8 * i < 184 else 0 for i in range(23)] for k in self.K])
        errors, bits, offs, mism = lane.check_words(S, self.SENT, 10)
        self.assertEqual((errors, bits), (0, 184 - 5))

    def test_garbled_words_fail(self):
        self.assertFails(lane.check_words, self.words(5, 20)[:7], self.SENT, 10)
        self.assertFails(lane.check_words, self.words(5, 8), self.SENT, 10)
        self.assertFails(lane.check_words, self.words(5, 20), self.SENT[:70], 10)


# ---- energy ------------------------------------------------------------------------------------
class Integral(Case):
    T = np.arange(11) * 10 * PS

    def test_constant_and_linear(self):
        constant = lane.integral(self.T, np.full(11, 2e-3), 12.5 * PS, 47.5 * PS)
        self.assertAlmostEqual(constant / 70e-15, 1.0, places=12)
        # y = 1 mA per 10 ps: (17^2 - 3^2) / 2 ps^2 / 10 ps
        linear = lane.integral(self.T, 1e-3 * self.T / (10 * PS), 3 * PS, 17 * PS)
        self.assertAlmostEqual(linear / 14e-15, 1.0, places=12)

    def test_nan_sample_fails(self):
        y = np.full(11, 2e-3)
        y[3] = np.nan
        self.assertFails(lane.integral, self.T, y, 12.5 * PS, 47.5 * PS)

    def test_window_beyond_the_samples_fails(self):
        self.assertFails(lane.integral, self.T, np.full(11, 2e-3), 50 * PS, 150 * PS)


def clock_on_capacitor(t, c, rises, ramp=18.75 * PS, high=62.5 * PS):
    """A clock of linear ramps and the current an ideal source delivers into a capacitance c, as
    the trapezoidal rule gives it: i(n+1) = 2 c (v(n+1) - v(n)) / h - i(n), which alternates in sign
    from step to step at a flat level after each corner."""
    pts = [(0.0, 0.0)]
    for r in rises:
        pts += [(r - ramp / 2, 0.0), (r + ramp / 2, VDD), (r + high - ramp / 2, VDD), (r + high + ramp / 2, 0.0)]
    v = np.interp(t, *zip(*pts))
    i = np.zeros_like(t)
    for n in range(len(t) - 1):
        i[n + 1] = 2 * c * (v[n + 1] - v[n]) / (t[n + 1] - t[n]) - i[n]
    return v, i


class DriverEnergy(Case):
    # steps of 0.7 and 1.3 ps in turn, which do not meet the ramps' corners
    T = np.cumsum(np.tile([0.7 * PS, 1.3 * PS], 1500)) - 0.7 * PS
    RISES = [100 * PS + k * 125 * PS for k in range(20)]

    def test_charge_on_rising_edges_with_the_ringing(self):
        v, i = clock_on_capacitor(self.T, 10e-15, self.RISES)
        flat = (v == VDD) & (self.T > 300 * PS)
        self.assertGreater(np.mean(np.abs(i[flat])), 1e-5)          # the ringing is there
        e = lane.driver_energy(self.T, i, v, VDD, 0.5e-9, 1.5e-9)      # rising edges 4 to 11
        self.assertAlmostEqual(e / (8 * 10e-15 * VDD ** 2), 1.0, places=6)
        rectified = VDD * lane.integral(self.T, np.maximum(i, 0), 0.5e-9, 1.5e-9)
        self.assertGreater(rectified, 1.5 * e)

    def test_reversed_current_fails(self):
        v, i = clock_on_capacitor(self.T, 10e-15, self.RISES)
        self.assertFails(lane.driver_energy, self.T, -i, v, VDD, 0.5e-9, 1.5e-9)

    def test_garbled_or_edgeless_input_fails(self):
        v, i = clock_on_capacitor(self.T, 10e-15, self.RISES)
        bad = v.copy()
        bad[700] = np.nan
        self.assertFails(lane.driver_energy, self.T, i, bad, VDD, 0.5e-9, 1.5e-9)
        self.assertFails(lane.driver_energy, self.T, i[:-5], v, VDD, 0.5e-9, 1.5e-9)
        self.assertFails(lane.driver_energy, self.T, i, v, VDD, 2.6e-9, 2.9e-9)
        self.assertFails(lane.driver_energy, self.T, i, np.zeros_like(v), VDD, 0.5e-9, 1.5e-9)


class EnergyBreakdown(Case):
    """Constant supply currents and clocks on capacitances over 10 ns, 160 bits."""
    T = np.arange(0, 12e-9, 1 * PS)
    DRAWN = {"tx": 1, "drv": 2, "pi": 3, "rx": 4, "fck": 5, "ckr": 12, "agg": 50, "ctl": 70}
    RISES = [20 * PS + k * 125 * PS for k in range(96)]

    def parts(self, drop=None):
        supply = {k: np.full_like(self.T, -a * 1e-3) for k, a in self.DRAWN.items() if k != drop}
        clock_out = {"ck8": clock_on_capacitor(self.T, 2e-15, self.RISES),
                     "ck8b": clock_on_capacitor(self.T, 1e-15, [r + 62.5 * PS for r in self.RISES])}
        clock_out.update({p: clock_on_capacitor(self.T, 0.5e-15 * (i + 1), [r + 15.625 * PS * (i % 4) for r in self.RISES])
                          for i, p in enumerate(lane.PHASES)})
        return supply, clock_out

    def test_each_part_per_bit(self):
        e = lane.energy_breakdown(self.T, *self.parts(), VDD, 1e-9, 11e-9, 160)
        per_ma = VDD * 1e-3 * 10e-9 / 160
        per_ff = 80 * 1e-15 * VDD ** 2 / 160      # 80 rising edges in 10 ns
        want = {"tx": per_ma, "drv": 2 * per_ma, "pi": 3 * per_ma, "rx": 4 * per_ma,
                "clock_lane_share": (5 + 12) * per_ma / 17, "bench_ck8": 3 * per_ff,
                "bench_phases": 0.5 * 36 * per_ff, "multiphase_estimate": 0.03e-12}
        self.assertEqual(set(e), set(want))
        for k, w in want.items():
            self.assertAlmostEqual(e[k] / w, 1.0, places=6, msg=k)

    def test_missing_supply_or_no_bits_fails(self):
        self.assertFails(lane.energy_breakdown, self.T, *self.parts(drop="ckr"), VDD, 1e-9, 11e-9, 160)
        self.assertFails(lane.energy_breakdown, self.T, *self.parts(), VDD, 1e-9, 11e-9, 0)


# ---- model against transistors -----------------------------------------------------------------
class PiRiseAt(Case):
    """A table every 64 codes, 31.25 ps per 64 codes (a period over 256 codes)."""
    CODES = [0, 64, 128, 192]

    def rise(self, first, codes=None):
        return [np.mod(first + 31.25 * c / 64, 125) * PS for c in (codes or self.CODES)]

    def at(self, codes, rise, code):
        return lane.pi_rise_at(codes, rise, code) / PS

    def test_between_table_codes(self):
        for code, want in ((32, 25.625), (64, 41.25), (100, 58.828125)):
            self.assertAlmostEqual(self.at(self.CODES, self.rise(10), code), want, places=9, msg=code)

    def test_past_the_last_table_code(self):
        self.assertAlmostEqual(self.at(self.CODES, self.rise(10), 224), 119.375, places=9)
        self.assertAlmostEqual(self.at(self.CODES, self.rise(10), 240), 2.1875, places=9)

    def test_rise_wrapping_at_the_period(self):
        # rises 90, 121.25, 27.5, 58.75 ps
        self.assertAlmostEqual(self.at(self.CODES, self.rise(90), 96), 11.875, places=9)
        self.assertAlmostEqual(self.at(self.CODES, self.rise(90), 32), 105.625, places=9)
        order = [2, 0, 3, 1]
        codes = [self.CODES[i] for i in order]
        self.assertAlmostEqual(self.at(codes, self.rise(90, codes), 96), 11.875, places=9)

    def test_code_below_the_first_table_code(self):
        # a table from code 16: codes 0 and 8 lie between its last entry (208) and 16 + 256
        codes = [16, 80, 144, 208]
        rise = [(10 + 31.25 * (c - 16) / 64) * PS for c in codes]
        self.assertAlmostEqual(self.at(codes, rise, 0), 2.1875, places=9)
        self.assertAlmostEqual(self.at(codes, rise, 8), 6.09375, places=9)

    def test_nan_in_the_table_fails(self):
        rise = self.rise(10)
        rise[1] = np.nan
        self.assertFails(lane.pi_rise_at, self.CODES, rise, 32)


class LaunchResiduals(Case):
    RISE = 100 * PS + np.arange(10) * TCK
    FALL = RISE + TCK / 2
    DELAYS = {(1, 1): 20 * PS, (1, 0): 22 * PS, (0, 1): 25 * PS, (0, 0): 27 * PS}

    def crossings(self):
        xs, ups = [], []
        for k in range(10):
            for launch, kind, up in ((self.RISE[k], 1, k % 2), (self.FALL[k], 0, 1 - k % 2)):
                xs.append(launch + self.DELAYS[(kind, up)])
                ups.append(up)
        res = (np.arange(len(xs)) * 0.1 - 1.0) * PS
        return np.array(xs) + res, np.array(ups), res

    def test_residual_of_each_kind(self):
        xs, ups, res = self.crossings()
        # a crossing before the first launch is left out
        xs, ups = np.concatenate([[50 * PS], xs]), np.concatenate([[1], ups])
        got = lane.launch_residuals(xs, ups, self.RISE, self.FALL, self.DELAYS)
        np.testing.assert_allclose(got, res, rtol=0, atol=1e-6 * PS)

    def test_too_few_edges_fail(self):
        xs, ups, _ = self.crossings()
        self.assertFails(lane.launch_residuals, xs[:7], ups[:7], self.RISE, self.FALL, self.DELAYS)

    def test_one_ui_runs_take_their_own_delay(self):
        # bits 1 1 0 1 0 0 1 ...: a change one UI after a change leaves 2.5 ps sooner
        bits = [1, 1, 0, 1, 0, 0, 1, 1, 0, 1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 0]
        launches = sorted([(r, 1) for r in self.RISE] + [(f, 0) for f in self.FALL])
        delays = {(k, u, s): (self.DELAYS[(k, u)] - (2.5 * PS if s else 0.0)) for k in (0, 1) for u in (0, 1)
                  for s in (0, 1)}
        xs, ups, want, last = [], [], [], None
        for n in range(1, len(bits)):
            if bits[n] != bits[n - 1]:
                t0, kind = launches[n]
                short = int(last == n - 1)
                xs.append(t0 + delays[(kind, bits[n], short)] + 0.01 * n * PS)
                ups.append(bits[n])
                want.append(0.01 * n * PS)
                last = n
        # given out of order, as rising then falling crossings
        order = np.argsort(ups, kind="stable")
        got = lane.launch_residuals(np.array(xs)[order], np.array(ups)[order], self.RISE, self.FALL, delays)
        np.testing.assert_allclose(got, want[1:], rtol=0, atol=1e-6 * PS)

    def test_crossings_and_directions_of_unequal_length_fail(self):
        xs, ups, _ = self.crossings()
        self.assertFails(lane.launch_residuals, xs, ups[:-1], self.RISE, self.FALL, self.DELAYS)


class PhaseAfter(Case):
    REFS = np.arange(10) * TCK + 3 * PS

    def test_phase_after_the_latest_edge(self):
        events = self.REFS + 30 * PS + np.where(np.arange(10) % 2, 0.5, -0.5) * PS
        events = np.concatenate([[1 * PS], events])
        self.assertAlmostEqual(lane.phase_after(events, self.REFS, TCK) / PS, 30.0, places=6)

    def test_phase_near_the_period(self):
        # 124 ps after one edge and 1 ps after the next: a mean of 0, not 62.5 ps
        events = self.REFS[:8] + np.where(np.arange(8) % 2, 126, 124) * PS
        got = lane.phase_after(events, self.REFS, TCK) / PS
        self.assertAlmostEqual(min(got, 125 - got), 0.0, places=6)

    def test_too_few_events_fail(self):
        self.assertFails(lane.phase_after, np.array([1, 2]) * PS, self.REFS, TCK)
        self.assertFails(lane.phase_after, self.REFS[3:4] + 5 * PS, self.REFS, TCK)
        self.assertFails(lane.phase_after, np.array([]), self.REFS, TCK)


# ---- slicer trim -------------------------------------------------------------------------------
class Bracket(Case):
    def test_middle_of_the_narrowest_bracket(self):
        xs = np.array([100, -50, 20, -10, 5]) * MV
        trip, width = rx.bracket(xs, [x > 3 * MV for x in xs])
        self.assertAlmostEqual(trip / MV, -2.5, places=9)
        self.assertAlmostEqual(width / MV, 15.0, places=9)

    def test_zero_above_a_one_gives_a_negative_width(self):
        trip, width = rx.bracket(np.array([10, 20, -30, 40]) * MV, [1, 0, 0, 1])
        self.assertAlmostEqual(trip / MV, 15.0, places=9)
        self.assertAlmostEqual(width / MV, -10.0, places=9)

    def test_one_sided_search_fails(self):
        self.assertFails(rx.bracket, [0.1, 0.05, 0.02], [1, 1, 1])
        self.assertFails(rx.bracket, [0.1, 0.05, 0.02], [0, 0, 0])
        self.assertFails(rx.bracket, [], [])

    def test_nan_input_fails(self):
        self.assertFails(rx.bracket, [0.01, np.nan, -0.01], [1, 0, 0])


class TrimStats(Case):
    CODES = list(range(-63, 64))

    def trips(self, lsb_neg, lsb_pos, offset=3 * MV):
        return [offset - (lsb_neg if c < 0 else lsb_pos) * c for c in self.CODES]

    def test_linear_trim(self):
        st = rx.trim_stats(self.CODES, self.trips(0.8 * MV, 0.8 * MV))
        want = {"lsb": 0.8, "step_min": 0.8, "step_max": 0.8, "range_pos": 50.4, "range_neg": -50.4, "offset": 3.0}
        for k, w in want.items():
            self.assertAlmostEqual(st[k] / MV, w, places=9, msg=k)
        self.assertEqual(st["nonmonotonic"], 0)

    def test_unequal_halves_in_both_orders(self):
        for neg, pos in ((0.8, 0.7), (0.7, 0.8)):
            st = rx.trim_stats(self.CODES, self.trips(neg * MV, pos * MV))
            self.assertAlmostEqual(st["range_pos"] / MV, 63 * neg, places=9)
            self.assertAlmostEqual(st["range_neg"] / MV, -63 * pos, places=9)
            self.assertAlmostEqual(st["lsb"] / MV, 0.75, places=9)
            self.assertAlmostEqual(st["step_min"] / MV, 0.7, places=9)
            self.assertAlmostEqual(st["step_max"] / MV, 0.8, places=9)

    def test_one_swapped_pair(self):
        trips = self.trips(0.8 * MV, 0.8 * MV)
        trips[73], trips[74] = trips[74], trips[73]
        st = rx.trim_stats(self.CODES, trips)
        self.assertEqual(st["nonmonotonic"], 1)
        self.assertAlmostEqual(st["step_min"] / MV, -0.8, places=9)
        self.assertAlmostEqual(st["step_max"] / MV, 1.6, places=9)
        self.assertAlmostEqual(st["lsb"] / MV, 0.8, places=9)
        # a flat step counts too
        trips = self.trips(0.8 * MV, 0.8 * MV)
        trips[20] = trips[21]
        self.assertEqual(rx.trim_stats(self.CODES, trips)["nonmonotonic"], 1)

    def test_wrong_codes_fail(self):
        trips = self.trips(0.8 * MV, 0.8 * MV)
        self.assertFails(rx.trim_stats, self.CODES[:-1], trips[:-1])
        self.assertFails(rx.trim_stats, self.CODES[::-1], trips)
        self.assertFails(rx.trim_stats, self.CODES, trips[:-1])

    def test_nan_trip_fails(self):
        trips = self.trips(0.8 * MV, 0.8 * MV)
        trips[40] = np.nan
        self.assertFails(rx.trim_stats, self.CODES, trips)


class KickRipple(Case):
    """16 periods from 100 ps on a 0.25 ps grid; ripple as an 8 GHz sine of a given peak-to-peak."""
    T0, NCYC = 100 * PS, 16
    T = np.arange(int(round((100 * PS + 16 * TCK) / (0.25 * PS))) + 1) * 0.25 * PS

    def columns(self, *pp):
        return np.column_stack([0.35 + p * MV / 2 * np.sin(2 * np.pi * (self.T - self.T0) / TCK) for p in pp])

    def ripple(self, v, t=None):
        pad, ref = rx.kick_ripple(self.T if t is None else t, v, self.T0, self.NCYC, 2)
        return pad / MV, ref / MV

    def test_pads_and_references_in_both_orders(self):
        for pp, want in (((4, 9, 1, 3), (9, 3)), ((9, 4, 3, 1), (9, 3)), ((1, 2, 6, 5), (2, 6)),
                         ((2, 1, 5, 6), (2, 6))):
            got = self.ripple(self.columns(*pp))
            np.testing.assert_allclose(got, want, rtol=0, atol=1e-6, err_msg=str(pp))

    def test_only_the_last_eight_periods(self):
        v = self.columns(4, 9, 1, 3)
        early = (self.T > self.T0 + 3.2 * TCK) & (self.T < self.T0 + 3.4 * TCK)
        late = (self.T > self.T0 + 12.2 * TCK) & (self.T < self.T0 + 12.4 * TCK)
        v[early, 0] += 0.050
        v[late, 3] += 0.007
        np.testing.assert_allclose(self.ripple(v), (9, 10), rtol=0, atol=1e-6)

    def test_truncated_run_fails(self):
        keep = self.T < self.T0 + 12 * TCK
        self.assertFails(self.ripple, self.columns(4, 9, 1, 3)[keep], self.T[keep])

    def test_nan_sample_fails(self):
        v = self.columns(4, 9, 1, 3)
        v[-100, 1] = np.nan
        self.assertFails(self.ripple, v)


if __name__ == "__main__":
    unittest.main()
