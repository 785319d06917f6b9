"""The lane bench's mode decks: the parked gap, the clock stops, the wake check and the trims."""
import numpy as np

import lane
import prbs
from test_edges import PS, TCK, VDD, run_folder
from test_lane import Case, pwl_points

UI = TCK / 2
WORD = 8 * UI


class GappedBits(Case):
    BITS = [1, 0, 1, 1, 0, 1, 1, 1, 0, 1]

    def level(self, text, times):
        t, v = pwl_points(text)
        return np.interp(times, t, v)

    def test_stream_continues_after_the_gap(self):
        # bits 0..3 before the gap at 300 ps, low for 500 ps, bit 4 on at 800 ps
        text = lane.gapped_bits_pwl(self.BITS, 50 * PS, UI, VDD, 300 * PS, 500 * PS)
        before = 50 * PS + (np.arange(4) + 0.5) * UI
        after = 50 * PS + 500 * PS + (np.arange(4, 10) + 0.5) * UI
        np.testing.assert_allclose(self.level(text, before), [VDD * b for b in self.BITS[:4]])
        np.testing.assert_allclose(self.level(text, after), [VDD * b for b in self.BITS[4:]])
        np.testing.assert_allclose(self.level(text, np.linspace(320, 780, 10) * PS), 0.0)

    def test_without_a_gap_it_is_bits_pwl(self):
        text = lane.gapped_bits_pwl(self.BITS, 50 * PS, UI, VDD, 1.0, 0.0)
        centres = 50 * PS + (np.arange(10) + 0.5) * UI
        np.testing.assert_allclose(self.level(text, centres), self.level(lane.bits_pwl(self.BITS, 50 * PS, UI, VDD),
                                                                          centres))


class ClockGap(Case):
    def test_known(self):
        r = list(100 * PS + np.arange(10) * TCK) + list(100 * PS + np.arange(74, 80) * TCK)
        start, end, left = lane.clock_gap(r, TCK)
        self.assertAlmostEqual(start, 100 * PS + 9 * TCK, places=15)
        self.assertAlmostEqual(end, 100 * PS + 74 * TCK, places=15)
        self.assertEqual(left, 64)

    def test_too_few_edges_fail(self):
        self.assertFails(lane.clock_gap, [1e-9, 2e-9], TCK)


class WakeCheck(Case):
    """Demultiplexer words of a full-rate deck whose output j carries bit offs[j] + 8 k at capture
    k (ck0 + k WORD); the wake deck's stream leads it by `shift` bits and its clocks stop `idle`."""
    OFFS = [3, 5, 7, 9, 4, 6, 8, 10]

    def setUp(self):
        self.sent = prbs.prbs(7, 300, prbs.SEED_VICTIM_PRBS7)
        self.ck0, self.idle, self.shift = 2e-9, 64 * TCK, 16
        self.gap = (4.1e-9, 4.1e-9 + self.idle + TCK)

    def words(self, slip=0):
        pre = self.ck0 + WORD * np.arange(0, 5)
        post = self.ck0 + WORD * np.arange(5, 18) + self.idle
        caps = np.concatenate([pre, post])
        S = np.zeros((8, len(caps)), int)
        for i, c in enumerate(caps):
            k = i
            for j in range(8):
                n = self.OFFS[j] + 8 * k + self.shift + (slip if c > self.gap[1] else 0)
                S[j, i] = self.sent[n]
        return S, caps

    def test_clean_wake(self):
        S, caps = self.words()
        pre, post = lane.wake_check(S, caps, self.sent, self.OFFS, self.ck0, self.gap, self.idle, self.shift)
        self.assertEqual(pre, (0, 40))
        self.assertEqual(post, (0, 104))

    def test_a_slip_at_the_wake_is_counted(self):
        S, caps = self.words(slip=2)
        pre, post = lane.wake_check(S, caps, self.sent, self.OFFS, self.ck0, self.gap, self.idle, self.shift)
        self.assertEqual(pre[0], 0)
        self.assertGreater(post[0], 20)

    def test_idle_a_word_off_is_counted(self):
        S, caps = self.words()
        pre, post = lane.wake_check(S, caps, self.sent, self.OFFS, self.ck0, self.gap, self.idle - WORD, self.shift)
        self.assertGreater(post[0], 20)

    def test_capture_inside_the_idle_fails(self):
        S, caps = self.words()
        caps = caps.copy()
        caps[5] = self.gap[0] + 1e-9
        self.assertFails(lane.wake_check, S, caps, self.sent, self.OFFS, self.ck0, self.gap, self.idle, self.shift)


class ReadTrims(Case):
    def write(self, rows):
        d = run_folder(self)
        lines = []
        for k, row in enumerate(rows):
            t = k * 1e-12
            lines.append(" ".join(f"{t:.6e} {v:.6e}" for v in row))
        (d / "cal.dat").write_text("\n".join(lines) + "\n")
        return d / "cal.dat"

    def levels(self, even, odd, done=(1, 1), status=(2, 2)):
        lv = {}
        for side, code in (("e", even), ("o", odd)):
            for k in range(7):
                lv[f"cal_t{side}{k}"] = VDD * ((code >> k) & 1)
        for side, dn, st in (("e", done[0], status[0]), ("o", done[1], status[1])):
            lv[f"cal_b{side}"] = 0.0
            lv[f"cal_d{side}"] = VDD * dn
            lv[f"cal_s{side}1"] = VDD * (st >> 1)
            lv[f"cal_s{side}0"] = VDD * (st & 1)
        return [lv[n] for n in lane.CAL_LINES]

    def test_known_codes_from_the_last_row(self):
        path = self.write([self.levels(0, 0, done=(0, 0), status=(0, 0)), self.levels(0b1000101, 0b0010011)])
        self.assertEqual(lane.read_trims(path, VDD), {"e": 0b1000101, "o": 0b0010011})

    def test_timed_out_calibration_fails(self):
        path = self.write([self.levels(5, 6, status=(2, 3))])
        self.assertFails(lane.read_trims, path, VDD)

    def test_missing_column_fails(self):
        path = self.write([self.levels(5, 6)[:-1]])
        self.assertFails(lane.read_trims, path, VDD)


class HalfCode(Case):
    LSB = 125 / 256

    def setUp(self):
        import model
        from pathlib import Path
        self.p = model.read_values(Path(__file__).resolve().parent / "cases" / "model_params_nominal.txt")
        self.p.update({"half_tx_delay_ps": 18.0, "half_sample_delay_ps": 23.0, "half_odd_sample_delay_ps": 14.0})

    def test_moves_with_the_delays(self):
        c0 = lane.half_code(self.p, 40.0, 20.0)
        # the bits 10 LSB later: the code follows them; the sampling clock 10 LSB later: it moves back
        # (within a code: the nominal table is not exactly linear)
        self.p["half_tx_delay_ps"] += 10 * self.LSB
        self.assertIn((lane.half_code(self.p, 40.0, 20.0) - c0) % 256, (9, 10, 11))
        self.p["half_tx_delay_ps"] -= 10 * self.LSB
        self.p["half_sample_delay_ps"] += 10 * self.LSB
        self.p["half_odd_sample_delay_ps"] += 10 * self.LSB
        self.assertIn((lane.half_code(self.p, 40.0, 20.0) - c0) % 256, (245, 246, 247))

    def test_half_a_period_of_skew_moves_it_128_codes(self):
        c0 = lane.half_code(self.p, 40.0, 20.0)
        self.assertIn((lane.half_code(self.p, 40.0 + 62.5, 20.0) - c0) % 256, (127, 128, 129))

    def test_missing_mode_delay_fails(self):
        del self.p["half_odd_sample_delay_ps"]
        self.assertFails(lane.half_code, self.p, 40.0, 20.0)


class CheckWordsTail(Case):
    def setUp(self):
        self.sent = np.array(prbs.prbs(7, 120, prbs.SEED_VICTIM_PRBS7))
        # ten words, output j carrying bit j - 13 + 8 k: the first two words start before the stream
        self.S = np.zeros((8, 10), int)
        for k in range(10):
            for j in range(8):
                n = j - 13 + 8 * k
                self.S[j, k] = self.sent[n] if n >= 0 else 1 - (j % 2)

    def test_known(self):
        errors, bits, offs, mism = lane.check_words_tail(self.S, self.sent, 4)
        self.assertEqual((errors, mism), (0, 0))
        self.assertEqual(offs, [j - 13 for j in range(8)])
        self.assertEqual(bits, 80 - 13)

    def test_error_in_an_early_word_is_counted(self):
        S = self.S.copy()
        S[7, 1] = 1 - S[7, 1]          # bit 2
        errors, bits, offs, mism = lane.check_words_tail(S, self.sent, 4)
        self.assertEqual((errors, bits), (1, 67))

    def test_too_few_words_fail(self):
        self.assertFails(lane.check_words_tail, self.S[:, :3], self.sent, 4)
