"""Switched charge and clock-pin capacitance, RX divider and demultiplexer delays, step responses."""
import unittest

import numpy as np

import measure
from test_edges import PS, TCK, VDD, clock_pts

FF = 1e-15


class SwitchedCharge(unittest.TestCase):
    def test_constant_current_between_grid_points(self):
        t = np.linspace(0, 100 * PS, 101)
        i = np.full_like(t, 2e-6)
        q = measure.switched_charge(t, i, 10.5 * PS, 40.25 * PS)
        self.assertAlmostEqual(q / (2e-6 * 29.75 * PS), 1.0, places=12)

    def test_ramp_current(self):
        t = np.linspace(0, 100 * PS, 11)
        i = t / (100 * PS) * 1e-6
        q = measure.switched_charge(t, i, 0.0, 50 * PS)
        self.assertAlmostEqual(q / (0.5 * 0.5e-6 * 50 * PS), 1.0, places=12)

    def test_sign_follows_the_current(self):
        t = np.linspace(0, 100 * PS, 101)
        self.assertLess(measure.switched_charge(t, np.full_like(t, -1e-6), 10 * PS, 20 * PS), 0)

    def test_empty_fails(self):
        with self.assertRaises(ValueError):
            measure.switched_charge(np.array([]), np.array([]), 0.0, 1e-12)


def pin_waves(c_pin, n_cyc=9, t_r0=60 * PS, ramp=12.5 * PS, leak=0.0, dt=0.05 * PS):
    """An ideal clock and the current a pin of c_pin (plus a steady leak) draws from it."""
    rises = [t_r0 + k * TCK for k in range(n_cyc + 1)]
    falls = [r + TCK / 2 for r in rises]
    tstop = t_r0 + n_cyc * TCK + 40 * PS
    t = np.arange(0, tstop, dt)
    v = np.interp(t, *zip(*clock_pts(rises, falls, ramp, ramp)))
    return t, v, c_pin * np.gradient(v, t) + leak, np.array(rises), np.array(falls)


class PinCapacitance(unittest.TestCase):
    def test_known_capacitance(self):
        t, v, i, r, f = pin_waves(3 * FF)
        c = measure.pin_capacitance(t, i, r[2:6], f[1:7], VDD)
        self.assertAlmostEqual(c / (3 * FF), 1.0, delta=1e-3)

    def test_reversed_probe_fails(self):
        t, v, i, r, f = pin_waves(3 * FF)
        with self.assertRaises(measure.MeasureError):
            measure.pin_capacitance(t, -i, r[2:6], f[1:7], VDD)

    def test_too_few_edges_fail(self):
        t, v, i, r, f = pin_waves(3 * FF)
        with self.assertRaises(measure.MeasureError):
            measure.pin_capacitance(t, i, r[2:3], f[1:7], VDD)
        with self.assertRaises(measure.MeasureError):
            measure.pin_capacitance(t, i, np.array([]), np.array([]), VDD)


def rx_lane_waves(c_cks, c_cksb, d_ck4=(27 * PS, 29 * PS), d_ck2=(25 * PS, 25 * PS), d_q=(8 * PS, 12 * PS), leak=0.0):
    """The rx_lane deck's saved vectors (cks, cksb, i(Vpa), i(Vpb), ck4, ck2, q0..q7) for an ideal
    lane: pins of stated capacitance, ck4 toggling on CKS rising (rising and falling delays), ck2
    on ck4 rising, every demultiplexer output toggling after each ck2 rising edge (rising and
    falling delays)."""
    dt = 0.05 * PS
    t_r0, n_cyc, ramp = 60 * PS, 9, 12.5 * PS
    rises = [t_r0 + k * TCK for k in range(n_cyc + 1)]
    falls = [r + TCK / 2 for r in rises]
    tstop = t_r0 + n_cyc * TCK + 40 * PS
    t = np.arange(0, tstop, dt)
    cks = np.interp(t, *zip(*clock_pts(rises, falls, ramp, ramp)))
    cksb = np.interp(t, *zip(*clock_pts(falls, rises, ramp, ramp, start_high=True)))
    ia = c_cks * np.gradient(cks, t) + leak
    ib = c_cksb * np.gradient(cksb, t)
    e4 = [r + (d_ck4[0] if k % 2 == 0 else d_ck4[1]) for k, r in enumerate(rises)]
    r4 = e4[0::2]
    ck4 = np.interp(t, *zip(*clock_pts(e4[0::2], e4[1::2], 6 * PS, 6 * PS)))
    e2 = [r + d_ck2[k % 2] for k, r in enumerate(r4)]
    r2 = e2[0::2]
    ck2 = np.interp(t, *zip(*clock_pts(e2[0::2], e2[1::2], 6 * PS, 6 * PS)))
    q_up = [r2[k] + d_q[0] for k in range(1, len(r2), 2)]
    q_down = [r2[k] + d_q[1] for k in range(2, len(r2), 2)]
    q = np.interp(t, *zip(*clock_pts(q_up, q_down, 4 * PS, 4 * PS)))
    v = np.column_stack([cks, cksb, ia, ib, ck4, ck2] + [q] * 8)
    return t, v


class RxLoadExtract(unittest.TestCase):
    def test_known_lane(self):
        t, v = rx_lane_waves(4.66 * FF, 4.69 * FF)
        out = measure.rx_load_extract(t, v, VDD)
        self.assertAlmostEqual(out["cks_load_ff"], 4.66, delta=0.005)
        self.assertAlmostEqual(out["cksb_load_ff"], 4.69, delta=0.005)
        self.assertAlmostEqual(out["rx_ck2_after_ck4_ps"], 25.0, places=6)
        self.assertAlmostEqual(out["_rx_q_rise_ps"], 8.0, places=6)
        self.assertAlmostEqual(out["_rx_q_fall_ps"], 12.0, places=6)
        self.assertAlmostEqual(out["rx_q_after_ck2_ps"], 10.0, places=6)

    def test_pins_swapped(self):
        t, v = rx_lane_waves(4.69 * FF, 4.66 * FF, d_q=(12 * PS, 8 * PS))
        out = measure.rx_load_extract(t, v, VDD)
        self.assertAlmostEqual(out["cks_load_ff"], 4.69, delta=0.005)
        self.assertAlmostEqual(out["cksb_load_ff"], 4.66, delta=0.005)
        self.assertAlmostEqual(out["_rx_q_rise_ps"], 12.0, places=6)

    def test_steady_pin_current_cancels_over_whole_periods(self):
        # the charge is averaged over rising and falling edges of whole periods, so a steady
        # current into the pin (2 uA here) adds as much on a rising edge as it takes on a falling one
        t, v = rx_lane_waves(4.66 * FF, 4.69 * FF, leak=2e-6)
        out = measure.rx_load_extract(t, v, VDD)
        self.assertAlmostEqual(out["cks_load_ff"], 4.66, delta=0.01)

    def test_ck2_delay_is_the_mean_of_both_directions(self):
        # ck2 rising 24 ps and falling 26 ps after ck4 rising, and the other way round
        for d_ck2 in ((24 * PS, 26 * PS), (26 * PS, 24 * PS)):
            t, v = rx_lane_waves(4.66 * FF, 4.69 * FF, d_ck2=d_ck2)
            self.assertAlmostEqual(measure.rx_load_extract(t, v, VDD)["rx_ck2_after_ck4_ps"], 25.0, places=6)

    def test_divider_that_never_toggles_fails(self):
        t, v = rx_lane_waves(4.66 * FF, 4.69 * FF)
        v[:, 4] = 0.0
        with self.assertRaises(Exception):
            measure.rx_load_extract(t, v, VDD)

    def test_outputs_that_never_move_fail(self):
        t, v = rx_lane_waves(4.66 * FF, 4.69 * FF)
        v[:, 6:14] = 0.0
        with self.assertRaises(measure.MeasureError):
            measure.rx_load_extract(t, v, VDD)


class RxDivExtract(unittest.TestCase):
    def test_mean_of_both_directions(self):
        # ck4 rising 27 ps and falling 31 ps after CKS rising, and the other way round
        t, v = rx_lane_waves(4.66 * FF, 4.69 * FF, d_ck4=(27 * PS, 31 * PS))
        self.assertAlmostEqual(measure.rx_div_extract(t, v, VDD)["rx_ck4_after_cks_ps"], 29.0, places=6)
        t, v = rx_lane_waves(4.66 * FF, 4.69 * FF, d_ck4=(31 * PS, 27 * PS))
        self.assertAlmostEqual(measure.rx_div_extract(t, v, VDD)["rx_ck4_after_cks_ps"], 29.0, places=6)

    def test_late_divider_fails(self):
        # ck4 more than half a period after CKS: no CKS edge within the window causes it
        t, v = rx_lane_waves(4.66 * FF, 4.69 * FF, d_ck4=(70 * PS, 70 * PS))
        with self.assertRaises(measure.MeasureError):
            measure.rx_div_extract(t, v, VDD)

    def test_no_clock_fails(self):
        t, v = rx_lane_waves(4.66 * FF, 4.69 * FF)
        v[:, 0] = 0.0
        with self.assertRaises(measure.MeasureError):
            measure.rx_div_extract(t, v, VDD)


class StepSamples(unittest.TestCase):
    def test_rc_step_from_a_baseline(self):
        t = np.linspace(0, 1e-9, 10001)
        ts = 100 * PS
        v = 0.2 + np.where(t > ts, 0.5 * (1 - np.exp(-(t - ts) / (20 * PS))), 0.0)
        s = measure.step_samples(t, v, ts, 1 * PS, 500)
        self.assertEqual(len(s), 500)
        self.assertAlmostEqual(s[0], 0.0, places=9)
        self.assertAlmostEqual(s[20], 0.5 * (1 - np.exp(-1)), delta=2e-4)
        self.assertAlmostEqual(s[-1], 0.5, delta=1e-6)

    def test_falling_step_is_negative(self):
        t = np.linspace(0, 1e-9, 10001)
        ts = 100 * PS
        v = 0.6 - np.where(t > ts, 0.5 * (1 - np.exp(-(t - ts) / (20 * PS))), 0.0)
        s = measure.step_samples(t, v, ts, 1 * PS, 500)
        self.assertAlmostEqual(s[-1], -0.5, delta=1e-6)

    def test_empty_fails(self):
        with self.assertRaises(ValueError):
            measure.step_samples(np.array([]), np.array([]), 0.0, 1 * PS, 5)


class SettleAndHold(unittest.TestCase):
    def test_settle_index(self):
        resp = np.array([0.0, 0.5, 0.9, 1.05, 0.9995, 1.0003, 1.0, 1.0])
        self.assertEqual(measure.settle_index(resp, 1e-3), 4)
        self.assertEqual(measure.settle_index(resp, 0.2), 2)
        self.assertEqual(measure.settle_index(np.ones(5), 1e-3), 0)

    def test_settle_index_takes_the_last_excursion(self):
        # unequal excursions in both orders: the later one decides
        self.assertEqual(measure.settle_index(np.array([0, 5.0, 0, 0, 0.01, 0, 0]), 1e-3), 5)
        self.assertEqual(measure.settle_index(np.array([0, 0.01, 0, 0, 5.0, 0, 0]), 1e-3), 5)

    def test_settle_index_of_a_negative_step(self):
        resp = -np.array([0.0, 0.5, 0.9, 1.05, 0.9995, 1.0003, 1.0, 1.0])
        self.assertEqual(measure.settle_index(resp, 1e-3), 4)

    def test_settle_index_with_nan_fails(self):
        with self.assertRaises(Exception):
            measure.settle_index(np.array([0.0, 0.5, np.nan]), 1e-3)

    def test_settle_index_of_nothing_fails(self):
        with self.assertRaises(Exception):
            measure.settle_index(np.array([]), 1e-3)

    def test_hold_to(self):
        np.testing.assert_array_equal(measure.hold_to([1, 2, 3], 5), [1, 2, 3, 3, 3])
        np.testing.assert_array_equal(measure.hold_to([1, 2, 3, 4], 2), [1, 2])
        with self.assertRaises(Exception):
            measure.hold_to([], 3)


def step_deck(tau_rise=15 * PS, tau_fall=18 * PS, seg=480 * PS, base=0.01, swing=0.68):
    """A step deck's saved vectors: input rising at 40 ps and falling one segment later, the pad
    answering 20 ps (22 ps) later with a single time constant."""
    t = np.arange(0, 40 * PS + 2 * seg + 0.01 * PS, 0.25 * PS)
    tr, tf = 40 * PS, 40 * PS + seg
    inp = np.interp(t, [0, tr - 10 * PS, tr + 10 * PS, tf - 10 * PS, tf + 10 * PS, t[-1]], [0, 0, VDD, VDD, 0, 0])
    x1 = np.clip(t - tr - 20 * PS, 0, None)
    x2 = np.clip(t - tf - 22 * PS, 0, None)
    up = swing * (1 - np.exp(-x1 / tau_rise))
    pad = base + np.where(t < tf + 22 * PS, up, np.interp(tf + 22 * PS, t, up) - swing * (1 - np.exp(-x2 / tau_fall)))
    vref = np.full_like(t, 0.35)
    return t, pad, inp, vref


class StepExtract(unittest.TestCase):
    def test_known_steps(self):
        t, pad, inp, vref = step_deck()
        out = measure.step_extract(t, pad, inp, vref, VDD)
        rise, fall = out["rise"], out["fall"]
        self.assertEqual(len(rise), 479)
        self.assertAlmostEqual(rise[35], 0.68 * (1 - np.exp(-1)), delta=1e-4)
        self.assertAlmostEqual(fall[40], -0.68 * (1 - np.exp(-1)), delta=1e-4)
        self.assertAlmostEqual(rise[19], 0.0, places=9)
        # within 0.2 mV from 20 + 15 ln(0.68 / 0.2e-3) = 141.97 ps and 22 + 18 ln(3400) = 168.37 ps
        self.assertIn(out["rise_settle"], (142, 143))
        self.assertEqual(out["fall_settle"], 169)
        self.assertAlmostEqual(out["before"], 0.01, places=9)
        self.assertAlmostEqual(out["between"], 0.69, places=6)
        self.assertAlmostEqual(out["vref"], 0.35, places=9)

    def test_unsettled_step_fails(self):
        t, pad, inp, vref = step_deck(tau_rise=150 * PS)
        with self.assertRaises(measure.MeasureError):
            measure.step_extract(t, pad, inp, vref, VDD)

    def test_input_that_steps_twice_fails(self):
        t, pad, inp, vref = step_deck()
        inp2 = np.maximum(inp, np.interp(t, [0, 700 * PS, 720 * PS, 800 * PS, 820 * PS, t[-1]], [0, 0, VDD, VDD, 0, 0]))
        with self.assertRaises(measure.MeasureError):
            measure.step_extract(t, pad, inp2, vref, VDD)
        with self.assertRaises(measure.MeasureError):
            measure.step_extract(t, pad, VDD - inp, vref, VDD)


UI = 62.5 * PS


def victim_run(kick=0.0, tau=15 * PS, delay=20 * PS, swing=0.68, base=0.01):
    """The victim part of a ser8 deck: the pattern's bits at their q crossings (bit n at
    1 ns + n UI), the pad a single-pole response delay after each edge, plus `kick` volts times a
    unit bump 30 ps after the second edge of each pulse (a known correction)."""
    bits = [b for w in measure.SER_WORDS + measure.VICTIM_WORDS for b in w]
    start = 8 * len(measure.SER_WORDS)
    times = {n: 1e-9 + n * UI for n in range(1, len(bits)) if bits[n] != bits[n - 1]}
    t = np.arange(0, 1e-9 + (len(bits) + 2) * UI, 0.25 * PS)
    pad = np.full_like(t, base + swing * bits[start - 1])
    for n in sorted(times):
        if n < start:
            continue
        x = np.clip(t - times[n] - delay, 0, None)
        pad += (swing if bits[n] else -swing) * (1 - np.exp(-x / tau))
    ns = [n for n in sorted(times) if n >= start]
    nw = len(measure.PULSE_WIDTHS)
    seconds = [ns[3 + 2 * i] for i in range(nw)] + [ns[4 + 2 * nw + 2 * i] for i in range(nw)]
    for n in seconds:
        x = t - times[n] - 30 * PS
        pad += kick * np.exp(-(x / (10 * PS)) ** 2) * (1 if bits[n] else -1)
    return t, pad, np.full_like(t, 0.35), times, bits, start


class VictimPattern(unittest.TestCase):
    def test_words_and_settling(self):
        bits = [b for w in measure.VICTIM_WORDS for b in w]
        self.assertTrue(all(len(w) == 8 for w in measure.VICTIM_WORDS))
        runs, level, n = [], bits[0], 0
        for b in bits:
            if b == level:
                n += 1
            else:
                runs.append((level, n))
                level, n = b, 1
        # two zeros, a step up and down of 8 UI, pulses of 1, 2, 3 UI each followed by 7 UI
        self.assertEqual(runs[:8], [(0, 2), (1, 8), (0, 8), (1, 1), (0, 7), (1, 2), (0, 7), (1, 3)])
        self.assertEqual(runs[8:15], [(0, 7), (1, 8), (0, 1), (1, 7), (0, 2), (1, 7), (0, 3)])


class VictimExtract(unittest.TestCase):
    def test_steps_from_the_q_crossings(self):
        t, pad, vref, times, bits, start = victim_run()
        out = measure.victim_extract(t, pad, vref, times, bits, start)
        self.assertEqual(len(out["rise"]), round(measure.VICTIM_SETTLE * UI / PS) - 1)
        self.assertAlmostEqual(out["rise"][35], 0.68 * (1 - np.exp(-1)), delta=2e-4)
        self.assertAlmostEqual(out["fall"][35], -0.68 * (1 - np.exp(-1)), delta=2e-4)
        self.assertAlmostEqual(out["rise"][19], 0.0, places=9)
        self.assertIn(out["rise_settle"], (142, 143))
        self.assertAlmostEqual(out["before"], 0.01, places=6)
        self.assertAlmostEqual(out["between"], 0.69, places=4)
        widths = [round((tb - ta) / UI) for ta, _, tb, _, _ in out["pulses"]]
        self.assertEqual(widths, [1, 2, 3, 1, 2, 3])
        self.assertEqual([(a, b) for _, a, _, b, _ in out["pulses"]], [(True, False)] * 3 + [(False, True)] * 3)

    def test_missing_transition_fails(self):
        t, pad, vref, times, bits, start = victim_run()
        del times[max(times)]
        with self.assertRaises(measure.MeasureError):
            measure.victim_extract(t, pad, vref, times, bits, start)

    def test_unsettled_step_fails(self):
        t, pad, vref, times, bits, start = victim_run(tau=150 * PS)
        with self.assertRaises(measure.MeasureError):
            measure.victim_extract(t, pad, vref, times, bits, start)


class PulseExtract(unittest.TestCase):
    def corrections(self, kick, n=300):
        t, pad, vref, times, bits, start = victim_run(kick=kick)
        v = measure.victim_extract(t, pad, vref, times, bits, start)
        rise, fall = measure.hold_to(v["rise"], n), measure.hold_to(v["fall"], n)
        return measure.pulse_extract(t, pad, v["pulses"], rise, fall, n)

    def test_linear_pad_needs_no_correction(self):
        corr = self.corrections(0.0)
        self.assertEqual(sorted(corr), [(k, w) for k in ("fall", "rise") for w in (1, 2, 3)])
        for c in corr.values():
            self.assertLess(np.abs(c).max(), 1e-4)

    def test_known_bump_is_found_with_its_sign(self):
        corr = self.corrections(0.05)
        for (k, w), c in corr.items():
            j = int(np.argmax(np.abs(c)))
            self.assertIn(j, (29, 30, 31), (k, w))
            self.assertAlmostEqual(c[j], 0.05 if k == "rise" else -0.05, delta=2e-3, msg=(k, w))

    def test_table_past_the_next_edge_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.corrections(0.0, n=700)

    def test_pulse_of_no_width_fails(self):
        t, pad, vref, times, bits, start = victim_run()
        v = measure.victim_extract(t, pad, vref, times, bits, start)
        bad = [(ta, a, ta + 1.5 * UI, b, tn) for ta, a, tb, b, tn in v["pulses"]]
        with self.assertRaises(measure.MeasureError):
            measure.pulse_extract(t, pad, bad, v["rise"][:300], v["fall"][:300], 300)

    def test_nan_pad_fails(self):
        t, pad, vref, times, bits, start = victim_run()
        v = measure.victim_extract(t, pad, vref, times, bits, start)
        pad = pad.copy()
        pad[len(pad) // 2:] = np.nan
        with self.assertRaises(measure.MeasureError):
            measure.pulse_extract(t, pad, v["pulses"], v["rise"][:300], v["fall"][:300], 300)


class Superposed(unittest.TestCase):
    def test_sum_of_steps(self):
        rise = np.linspace(0, 0.5, 11)
        fall = -rise
        t = np.array([0.0, 5e-12, 12e-12, 30e-12])
        out = measure.superposed(t, 0.1, [(2e-12, True), (8e-12, False)], rise, fall, 1e-12)
        # before 2 ps: 0.1; at 5 ps 0.1 + 0.15; at 12 ps 0.1 + 0.5 - 0.2; later held: 0.1
        np.testing.assert_allclose(out, [0.1, 0.25, 0.4, 0.1], atol=1e-12)


if __name__ == "__main__":
    unittest.main()
