"""The lane bench's mode decks: the clock stops, the wake check, the currents and the trims."""
import numpy as np

import lane
import prbs
from test_edges import PS, TCK, VDD, run_folder
from test_lane import Case

UI = TCK / 2
WORD = 8 * UI


class ClockGap(Case):
    def test_known(self):
        r = list(100 * PS + np.arange(10) * TCK) + list(100 * PS + np.arange(74, 80) * TCK)
        start, end, left = lane.clock_gap(r, TCK)
        self.assertAlmostEqual(start, 100 * PS + 9 * TCK, places=15)
        self.assertAlmostEqual(end, 100 * PS + 74 * TCK, places=15)
        self.assertEqual(left, 64)

    def test_too_few_edges_fail(self):
        self.assertFails(lane.clock_gap, [1e-9, 2e-9], TCK)


class WakeWords(Case):
    """Captures in order: output j reads stream position OFFS[j] - 3 + 8 k at capture k. The stream is
    the sent bits from bit 27 up to the stop after bit 95 (six 16-bit words), 39 idle zeros, then the
    held bit before `resume` and the sent bits from `resume` on."""
    OFFS = [3, 5, 7, 9, 4, 6, 8, 10]
    STOP, START, IDLE = 96, 27, 39

    def setUp(self):
        self.sent = prbs.prbs(7, 300, prbs.SEED_VICTIM_PRBS7)

    def words(self, resume=96, captures=30, idle=None):
        stream = (list(self.sent[self.START:self.STOP]) + [0] * (self.IDLE if idle is None else idle)
                  + list(self.sent[resume - 1:]))
        S = np.zeros((8, captures), int)
        for k in range(captures):
            for j in range(8):
                S[j, k] = stream[self.OFFS[j] - 3 + 8 * k]
        return S

    def test_clean_wake(self):
        r = lane.wake_words(self.words(), self.sent)
        # before: bits 27..95; after: bits 96 on, 240 stream bits less 69, the idle and the held bit
        self.assertEqual((r["pre_errors"], r["pre_bits"]), (0, 69))
        self.assertEqual((r["post_errors"], r["post_bits"]), (0, 240 - 69 - 40))
        self.assertEqual((r["last_word"], r["first_word"], r["lost_words"]), (5, 6, 0))

    def test_the_borrowed_grid_would_read_half_the_bits_wrong(self):
        # one bit off the stream's own alignment, as a grid taken from another deck can be
        S = self.words()
        borrowed = sum(int(S[j, k] != self.sent[self.START + self.OFFS[j] - 3 + 8 * k + 1])
                       for k in range(8) for j in range(8))
        self.assertGreater(borrowed, 20)
        r = lane.wake_words(S, self.sent)
        self.assertEqual(r["pre_errors"] + r["post_errors"], 0)

    def test_the_held_level_beside_the_park_is_idle(self):
        # ser8 holds a 1 for a word on either side of the park, as the logic's pause leaves the pad
        stream = list(self.sent[self.START:self.STOP]) + [1] * 16 + [0] * 40 + [1] * 16 + list(self.sent[self.STOP:])
        S = np.array([[stream[self.OFFS[j] - 3 + 8 * k] for k in range(30)] for j in range(8)])
        r = lane.wake_words(S, self.sent)
        self.assertEqual((r["pre_errors"], r["pre_bits"], r["post_errors"]), (0, 69, 0))
        self.assertEqual((r["last_word"], r["first_word"], r["lost_words"]), (5, 6, 0))
        self.assertEqual(r["post_bits"], 240 - 69 - 72)

    def test_a_lost_word(self):
        r = lane.wake_words(self.words(resume=112), self.sent)
        self.assertEqual((r["first_word"], r["lost_words"], r["post_errors"]), (7, 1, 0))

    def test_a_repeated_word(self):
        r = lane.wake_words(self.words(resume=80), self.sent)
        self.assertEqual((r["first_word"], r["lost_words"], r["post_errors"]), (5, -1, 0))

    def test_a_bit_error_after_the_wake_is_counted(self):
        S = self.words()
        S[2, 20] = 1 - S[2, 20]
        r = lane.wake_words(S, self.sent)
        self.assertEqual((r["pre_errors"], r["post_errors"], r["lost_words"]), (0, 1, 0))

    def test_no_idle_fails(self):
        self.assertFails(lane.wake_words, self.words(idle=0), self.sent)

    def test_no_captures_after_the_idle_fail(self):
        self.assertFails(lane.wake_words, self.words()[:, :16], self.sent)

    def test_samples_of_seven_outputs_fail(self):
        self.assertFails(lane.wake_words, self.words()[:7], self.sent)


class MeanCurrents(Case):
    def test_known(self):
        t = np.linspace(0, 1e-9, 101)
        cur = lane.mean_currents(t, {"a": -2e-3 * np.ones(101), "b": -np.where(t < 0.5e-9, 1e-3, 3e-3)}, 0.2e-9, 0.8e-9)
        self.assertAlmostEqual(cur["a"], 2e-3, places=12)
        self.assertAlmostEqual(cur["b"], 2e-3, delta=2e-5)

    def test_reversed_window_fails(self):
        t = np.linspace(0, 1e-9, 11)
        self.assertFails(lane.mean_currents, t, {"a": np.zeros(11)}, 0.8e-9, 0.2e-9)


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


class Draws(Case):
    def log(self, values, wake=False):
        names = [w if wake else f for f, w in lane.DRAW_PROBES]
        return "\n".join(["Circuit: lane"] + [f"@{n}[delvtrand] = {v}" for n, v in zip(names, values)] + ["done"])

    def folder(self, decks):
        d = run_folder(self)
        for name, text in decks.items():
            (d / f"{name}.log").write_text(text)
        return d

    def test_known(self):
        self.assertEqual(lane.draws(self.log(["1e-3", "-2e-3", "3e-3"]))[lane.DRAW_PROBES[2][0]], "3e-3")

    def test_equal_draws_pass(self):
        d = self.folder({"lane": self.log(["1e-3", "-2e-3", "3e-3"]),
                         "lane_wake": self.log(["1e-3", "-2e-3", "3e-3"], wake=True),
                         "lane_half0": self.log(["1e-3", "-2e-3", "3e-3"])})
        lane.check_draws(d, ("lane_wake", "lane_half0"))

    def test_a_moved_draw_fails(self):
        d = self.folder({"lane": self.log(["1e-3", "-2e-3", "3e-3"]),
                         "lane_wake": self.log(["1e-3", "-2e-3", "4e-3"], wake=True)})
        self.assertFails(lane.check_draws, d, ("lane_wake",))

    def test_the_wake_deck_read_by_the_full_rate_names_fails(self):
        d = self.folder({"lane": self.log(["1e-3", "-2e-3", "3e-3"]),
                         "lane_wake": self.log(["1e-3", "-2e-3", "3e-3"])})
        self.assertFails(lane.check_draws, d, ("lane_wake",))

    def test_a_missing_draw_fails(self):
        self.assertFails(lane.draws, self.log(["1e-3", "-2e-3"]))
