"""Bench `rx_gate` and the free chain's parameters with the simulator stood in for: delays after CKS and
fck4, the stop's length and place, runt pulses, the retime windows and their margins."""
import unittest

import numpy as np

import measure
import pi as pibench
import rx_gate
from test_edges import PS, TCK, VDD, clock_pts, on_grid

RAMP = 10 * PS


def wave(rises, falls, t_end, start_high=False):
    return clock_pts(rises, falls, RAMP, RAMP, start_high=start_high)


def free_chain(n=96, t_tap0=1000 * PS, d4=30 * PS, d2=25 * PS, ckq=10 * PS, cks_after=21 * PS,
               stop=None, gate_changes=(), launch_from_fck2=True):
    """Edge times of a lane's clocks: taps every TCK, fck4 toggling d4 after each tap edge (rising on
    even ones), fck2 toggling d2 after each fck4 rise, CKS (and ckp, 1 ps after the tap) missing the
    root edges listed in `stop`, the gate level changing at gate_changes and the retime flop's
    output ckq after the first fck4 rise past each change."""
    taps = t_tap0 + TCK * np.arange(n)
    f4 = taps + d4
    f4r, f4f = f4[0::2], f4[1::2]
    f2 = f4r + d2
    f2r, f2f = f2[0::2], f2[1::2]
    keep = np.ones(n, bool)
    if stop is not None:
        keep[stop[0]:stop[1]] = False
    ckp_r = (taps + 1 * PS)[keep]
    cks_r = (taps + cks_after)[keep]
    en = []
    for c in gate_changes:
        e = f4r[f4r > c][0]
        en.append(e + ckq)
    return {"taps": taps, "f4r": f4r, "f4f": f4f, "f2r": f2r, "f2f": f2f, "ckp_r": ckp_r, "cks_r": cks_r,
            "en": en}


def gate_deck_vectors(stop_len=64, runt_at=None, en_late=False, launch=40 * PS):
    """The seven vectors of a gate deck (ckp, cks, ckt, fck4, fck2, en, gate): the logic's level
    falls `launch` after an rx_fck2 rise and is held 16 rx_fck2 cycles; the flop takes each change
    on the next fck4 rise; the root clock stops from the tap edge after that fck4 edge's own."""
    n = 120
    base = free_chain(n)
    f2r = base["f2r"]
    g_fall = f2r[4] + launch
    g_rise = f2r[4 + rx_gate.HOLD_FCK2] + launch
    c = free_chain(n, gate_changes=(g_fall, g_rise))
    taps = c["taps"]
    k_stop = int(np.argmin(np.abs(taps - (c["en"][0] - 40 * PS)))) + 1
    k_start = k_stop + stop_len
    c = free_chain(n, stop=(k_stop, k_start), gate_changes=(g_fall, g_rise))
    en = list(c["en"])
    if en_late:
        en = [e + 2 * TCK for e in en]
    t_end = taps[-1] + TCK
    ckp_r, cks_r = c["ckp_r"], c["cks_r"]
    ckp_f, cks_f = ckp_r + TCK / 2, cks_r + TCK / 2
    if runt_at is not None:
        cks_f = cks_f.copy()
        cks_f[runt_at] = cks_r[runt_at] + 20 * PS
    f4 = np.sort(np.concatenate([c["f4r"], c["f4f"]]))
    f4_r, f4_f = f4[0::2], f4[1::2]
    f2 = np.sort(np.concatenate([c["f2r"], c["f2f"]]))
    sig = [wave(ckp_r, ckp_f, t_end), wave(cks_r, cks_f, t_end), wave(taps, taps + TCK / 2, t_end),
           wave(f4_r, f4_f, t_end), wave(f2[0::2], f2[1::2], t_end),
           wave([en[1]], [en[0]], t_end, start_high=True), wave([g_rise], [g_fall], t_end, start_high=True)]
    t, v = on_grid(sig, t_end)
    return t, np.column_stack(v)


class Delays(unittest.TestCase):
    def test_fck4_after_cks_known_and_negative(self):
        c = free_chain(d4=30 * PS, cks_after=21 * PS)
        d = rx_gate.fck4_after_cks(c["f4r"], c["taps"], c["cks_r"])
        np.testing.assert_allclose(d, 9 * PS, atol=1e-18)
        c = free_chain(d4=15 * PS, cks_after=21 * PS)
        d = rx_gate.fck4_after_cks(c["f4f"], c["taps"], c["cks_r"])
        np.testing.assert_allclose(d, -6 * PS, atol=1e-18)

    def test_fck4_after_cks_skips_stopped_cycles(self):
        c = free_chain(stop=(10, 74))
        d = rx_gate.fck4_after_cks(c["f4r"], c["taps"], c["cks_r"])
        self.assertEqual(len(d), 48 - 32)
        np.testing.assert_allclose(d, 9 * PS, atol=1e-18)

    def test_fck4_after_cks_needs_cks(self):
        c = free_chain()
        with self.assertRaises(rx_gate.GateError):
            rx_gate.fck4_after_cks(c["f4r"], c["taps"], [])

    def test_delays_after_known_and_missing_cause(self):
        c = free_chain(d2=25 * PS)
        np.testing.assert_allclose(rx_gate.delays_after(c["f2r"], c["f4r"], TCK), 25 * PS, atol=1e-18)
        with self.assertRaises(rx_gate.GateError):
            rx_gate.delays_after([c["f4r"][0] - 1 * PS], c["f4r"], TCK)


class Stops(unittest.TestCase):
    def test_clock_stop_counts_the_missing_edges(self):
        r = 100 * PS + TCK * np.concatenate([np.arange(10), np.arange(74, 90)])
        last, first, n = rx_gate.clock_stop(r, TCK)
        self.assertEqual(n, 64)
        self.assertAlmostEqual(last, 100 * PS + 9 * TCK, places=18)
        self.assertAlmostEqual(first, 100 * PS + 74 * TCK, places=18)

    def test_clock_stop_refuses_a_bad_clock(self):
        r = TCK * np.arange(20)
        with self.assertRaises(rx_gate.GateError):
            rx_gate.clock_stop(r, TCK)                       # never stopped
        with self.assertRaises(rx_gate.GateError):
            rx_gate.clock_stop(np.delete(r, [5, 12]), TCK)   # two stops
        with self.assertRaises(rx_gate.GateError):
            rx_gate.clock_stop(np.concatenate([r[:5], r[9:] + TCK / 2]), TCK)   # not whole periods
        with self.assertRaises(rx_gate.GateError):
            rx_gate.clock_stop(r[:3], TCK)

    def test_pulse_times_leave_out_the_stop(self):
        r = TCK * np.concatenate([np.arange(5), np.arange(9, 14)])
        f = r + 60 * PS
        high, low = rx_gate.pulse_times(r, f, (r[4], r[5]))
        np.testing.assert_allclose(high, 60 * PS, atol=1e-18)
        np.testing.assert_allclose(low, 65 * PS, atol=1e-18)
        self.assertEqual((len(high), len(low)), (9, 8))

    def test_pulse_times_leave_out_a_stop_held_high(self):
        r = 2 * TCK * np.concatenate([np.arange(5), np.arange(38, 43)])
        f = r + TCK
        f[4] = r[5] - TCK
        high, low = rx_gate.pulse_times(r, f, (r[4], r[5]))
        np.testing.assert_allclose(high, TCK, atol=1e-18)
        np.testing.assert_allclose(low, TCK, atol=1e-18)
        self.assertEqual((len(high), len(low)), (9, 8))

    def test_runts_counts_each_short_side(self):
        self.assertEqual(rx_gate.runts([62.5 * PS, 60 * PS], [62.5 * PS], TCK), 0)
        self.assertEqual(rx_gate.runts([62.5 * PS, 20 * PS], [100 * PS], TCK), 2)

    def test_stop_position(self):
        tap0, tap1 = 1000 * PS, 9000 * PS
        stop = (tap0 + 1 * PS, tap1 + TCK + 1 * PS)
        self.assertEqual(rx_gate.stop_position(stop, (tap0, tap1)), (1, 1))
        self.assertEqual(rx_gate.stop_position(stop, (tap0 - TCK, tap1 - TCK)), (2, 2))
        with self.assertRaises(rx_gate.GateError):
            rx_gate.stop_position(stop, (tap0 + TCK / 2, tap1))


class GateDeck(unittest.TestCase):
    def test_known_deck(self):
        t, v = gate_deck_vectors()
        f = rx_gate.gate_figures(t, v, VDD, False, 40 * PS)
        self.assertEqual(f["stopped_root_cycles"], 64)
        self.assertEqual(f["stopped_cks_cycles"], 64)
        self.assertEqual(f["runt_pulses"], 0)
        self.assertEqual((f["stop_after_tap_cycles"], f["restart_after_tap_cycles"]), (1, 1))
        self.assertAlmostEqual(f["launch_ps"], 40, places=6)
        self.assertAlmostEqual(f["arrival_stop_ps"], 40, places=6)
        self.assertAlmostEqual(f["arrival_restart_ps"], 40, places=6)
        self.assertAlmostEqual(f["rx_fck2_after_fck4_ps"], 25, places=6)
        self.assertAlmostEqual(f["rx_gate_retime_ckq_ps"], 10, places=6)
        self.assertAlmostEqual(f["rx_fck4_after_cks_ps"], 9, places=6)
        self.assertAlmostEqual(f["min_high_ps"], 62.5, places=6)
        self.assertEqual(f["stopped_high"], 0)

    def test_stop_of_another_length_is_reported(self):
        t, v = gate_deck_vectors(stop_len=63)
        f = rx_gate.gate_figures(t, v, VDD, False, 40 * PS)
        self.assertEqual(f["stopped_root_cycles"], 63)
        self.assertEqual(f["restart_after_tap_cycles"], 0)

    def test_runt_is_counted(self):
        t, v = gate_deck_vectors(runt_at=30)
        f = rx_gate.gate_figures(t, v, VDD, False, 40 * PS)
        self.assertEqual(f["runt_pulses"], 2)
        self.assertAlmostEqual(f["min_high_ps"], 20, places=6)

    def test_enable_on_a_later_edge_fails(self):
        t, v = gate_deck_vectors(en_late=True)
        with self.assertRaises(rx_gate.GateError):
            rx_gate.gate_figures(t, v, VDD, False, 40 * PS)

    def test_launch_off_its_statement_fails(self):
        t, v = gate_deck_vectors()
        with self.assertRaises(rx_gate.GateError):
            rx_gate.gate_figures(t, v, VDD, False, 80 * PS)

    def test_missing_vector_fails(self):
        t, v = gate_deck_vectors()
        with self.assertRaises(IndexError):
            rx_gate.gate_figures(t, v[:, :6], VDD, False, 40 * PS)


class Windows(unittest.TestCase):
    def flop_trial(self, change, capture_edge, ckq=10 * PS, glitch=False):
        """A flop's output falling ckq after capture_edge, and the clock's rising edges."""
        clock = 1000 * PS + 2 * TCK * np.arange(4)
        q_fall = capture_edge + ckq
        pts = [(0.0, VDD), (q_fall - 5 * PS, VDD), (q_fall + 5 * PS, 0.0), (3000 * PS, 0.0)]
        if glitch:
            pts = [(0.0, VDD), (clock[1] + 5 * PS, VDD), (clock[1] + 10 * PS, 0.5 * VDD),
                   (clock[1] + 15 * PS, VDD)] + pts[1:]
        t, (q,) = on_grid([pts], 3000 * PS)
        return clock, [q_fall], (t, q)

    def test_classify_capture(self):
        clock = 1000 * PS + 2 * TCK * np.arange(4)
        c, q, w = self.flop_trial(clock[1] - 30 * PS, clock[1])
        self.assertEqual(rx_gate.classify_capture(clock[1] - 30 * PS, 0, c, q, w, VDD, 10 * PS)[0], "early")
        c, q, w = self.flop_trial(clock[1] + 5 * PS, clock[2])
        self.assertEqual(rx_gate.classify_capture(clock[1] + 5 * PS, 0, c, q, w, VDD, 10 * PS)[0], "late")
        c, q, w = self.flop_trial(clock[1] - 2 * PS, clock[1], ckq=14 * PS)
        self.assertEqual(rx_gate.classify_capture(clock[1] - 2 * PS, 0, c, q, w, VDD, 10 * PS)[0], "aperture")
        c, q, w = self.flop_trial(clock[1] + 1 * PS, clock[2], glitch=True)
        self.assertEqual(rx_gate.classify_capture(clock[1] + 1 * PS, 0, c, q, w, VDD, 10 * PS)[0], "aperture")
        with self.assertRaises(rx_gate.GateError):
            rx_gate.classify_capture(clock[1], 0, c, [], w, VDD, 10 * PS)

    def test_aperture_known_in_both_orders(self):
        x = np.arange(-10, 11, 2) * PS
        o = ["early"] * 4 + ["aperture"] * 2 + ["late"] * 5
        self.assertEqual(tuple(round(a / PS, 6) for a in rx_gate.aperture(x, o)), (4.0, 2.0))
        self.assertEqual(tuple(round(a / PS, 6) for a in rx_gate.aperture(x[::-1], o[::-1])), (4.0, 2.0))

    def test_aperture_refuses(self):
        x = np.arange(-4, 5, 2) * PS
        for o in (["aperture", "early", "aperture", "late", "late"],
                  ["early", "early", "aperture", "late", "aperture"],
                  ["early", "late", "early", "late", "late"],
                  ["early", "aperture", "late", "aperture", "late"]):
            with self.assertRaises(rx_gate.GateError, msg=o):
                rx_gate.aperture(x, o)

    def test_pulse_state(self):
        tap = 1000 * PS
        t = np.arange(0, 2000) * PS
        full = np.interp(t, [0, tap - 4 * PS, tap + 6 * PS, tap + 58 * PS, tap + 68 * PS, 2000 * PS],
                         [0, 0, VDD, VDD, 0, 0])
        runt = np.interp(t, [0, tap - 4 * PS, tap + 6 * PS, tap + 20 * PS, tap + 30 * PS, 2000 * PS],
                         [0, 0, VDD, VDD, 0, 0])
        low = np.interp(t, [0, tap, tap + 10 * PS, tap + 30 * PS, 2000 * PS], [0, 0, 0.3 * VDD, 0, 0])
        self.assertEqual(rx_gate.pulse_state(t, full, VDD, tap), "full")
        self.assertEqual(rx_gate.pulse_state(t, runt, VDD, tap), "runt")
        self.assertEqual(rx_gate.pulse_state(t, low, VDD, tap), "runt")
        self.assertEqual(rx_gate.pulse_state(t, np.zeros_like(t), VDD, tap), "none")

    def test_latch_outcome(self):
        self.assertEqual(rx_gate.latch_outcome(True, ["full", "none", "none"]), "early")
        self.assertEqual(rx_gate.latch_outcome(True, ["full", "full", "none"]), "late")
        self.assertEqual(rx_gate.latch_outcome(True, ["full", "runt", "none"]), "aperture")
        self.assertEqual(rx_gate.latch_outcome(False, ["none", "full", "full"]), "early")
        self.assertEqual(rx_gate.latch_outcome(False, ["none", "none", "full"]), "late")
        self.assertEqual(rx_gate.latch_outcome(False, ["full", "full", "full"]), "aperture")

    def test_retime_ckq_keeps_clean_captures(self):
        f4 = 1000 * PS + 2 * TCK * np.arange(10)
        gate = [f4[2] + 40 * PS, f4[5] - 5 * PS, f4[7] + 60 * PS]
        en = [f4[3] + 10 * PS, f4[5] + 13 * PS, f4[8] + 11 * PS]
        np.testing.assert_allclose(rx_gate.retime_ckq(f4, gate, en), [10 * PS, 11 * PS], atol=1e-18)


class TapLoad(unittest.TestCase):
    def test_known_capacitance_and_refusal(self):
        from test_charge_steps import FF, pin_waves
        t, v, i, r, f = pin_waves(0.5 * FF)
        self.assertAlmostEqual(rx_gate.tap_capacitance(t, i, r[2:6], f[1:7], VDD) / (0.5 * FF), 1.0, delta=1e-3)
        with self.assertRaises(rx_gate.GateError):
            rx_gate.tap_capacitance(t, -i, r[2:6], f[1:7], VDD)
        with self.assertRaises(rx_gate.GateError):
            rx_gate.tap_capacitance(t, i, r[2:3], f[1:7], VDD)


class Margins(unittest.TestCase):
    def gates(self, d42=(25.0, 26.0), arrivals=((35.0, 32.0), (36.0, 33.0))):
        return {f"g{i}": {"rx_fck2_after_fck4_ps": d, "arrival_stop_ps": a[0], "arrival_restart_ps": a[1]}
                for i, (d, a) in enumerate(zip(d42, arrivals))}

    def test_known_margins(self):
        flop = {"fall": (24 * PS, -18 * PS), "rise": (27 * PS, -20 * PS)}
        latches = {False: {"stop": (22 * PS, -20 * PS), "restart": (29 * PS, -27 * PS)},
                   True: {"stop": (23 * PS, -21 * PS), "restart": (30 * PS, -26 * PS)}}
        m = rx_gate.margins(self.gates(), flop, latches)
        self.assertAlmostEqual(m["stage1_setup_margin_ps"], 250 - 27 - 26 - 150, places=6)
        self.assertAlmostEqual(m["stage1_hold_margin_ps"], 25 + 0 + 18, places=6)
        self.assertAlmostEqual(m["stage2_setup_margin_ps"], 125 - 30 - 36, places=6)
        self.assertAlmostEqual(m["stage2_hold_margin_ps"], 32 + 20, places=6)
        self.assertAlmostEqual(m["launch_window_max_ps"], 250 - 27 - 26, places=6)

    def test_worst_in_both_orders(self):
        flop = {"fall": (27 * PS, -20 * PS), "rise": (24 * PS, -18 * PS)}
        latches = {True: {"stop": (22 * PS, -20 * PS), "restart": (29 * PS, -27 * PS)},
                   False: {"stop": (23 * PS, -21 * PS), "restart": (30 * PS, -26 * PS)}}
        m = rx_gate.margins(self.gates(d42=(26.0, 25.0), arrivals=((36.0, 33.0), (35.0, 32.0))), flop, latches)
        self.assertAlmostEqual(m["stage1_setup_margin_ps"], 250 - 27 - 26 - 150, places=6)
        self.assertAlmostEqual(m["stage1_hold_margin_ps"], 25 + 0 + 18, places=6)
        self.assertAlmostEqual(m["stage2_setup_margin_ps"], 125 - 30 - 36, places=6)
        self.assertAlmostEqual(m["stage2_hold_margin_ps"], 32 + 20, places=6)


class FreeChainParams(unittest.TestCase):
    """The block measurements' free-chain parameters from the CKS edges deck's vectors."""

    def vectors(self, ckq=10 * PS):
        n = 16
        c = free_chain(n, t_tap0=pibench.T_START - 10 * TCK)
        f4 = np.sort(np.concatenate([c["f4r"], c["f4f"]]))
        f2 = np.sort(np.concatenate([c["f2r"], c["f2f"]]))
        # the gate level follows rx_fck2 over two of its edges, the flop's output ckq after the next fck4 rise
        g = [f2[1], f2[2]]
        e = [c["f4r"][c["f4r"] > x][0] + ckq for x in g]
        t_end = c["taps"][-1] + TCK
        sig = [wave(c["cks_r"], c["cks_r"] + TCK / 2, t_end), wave(c["ckp_r"], c["ckp_r"] + TCK / 2, t_end),
               wave(c["taps"], c["taps"] + TCK / 2, t_end), wave(f4[0::2], f4[1::2], t_end),
               wave(f2[0::2], f2[1::2], t_end), wave([g[1]], [g[0]], t_end, start_high=True),
               wave([e[1]], [e[0]], t_end, start_high=True)]
        t, v = on_grid(sig, t_end)
        return t, np.column_stack(v)

    def test_known_answer(self):
        t, v = self.vectors()
        p = measure.rx_free_chain_extract(t, v, VDD)
        self.assertAlmostEqual(p["rx_fck4_after_cks_ps"], 9, places=6)
        self.assertAlmostEqual(p["rx_fck2_after_fck4_ps"], 25, places=6)
        self.assertAlmostEqual(p["rx_gate_retime_ckq_ps"], 10, places=6)

    def test_no_clean_capture_fails(self):
        t, v = self.vectors()
        v[:, 6] = VDD
        with self.assertRaises(measure.MeasureError):
            measure.rx_free_chain_extract(t, v, VDD)


if __name__ == "__main__":
    unittest.main()
