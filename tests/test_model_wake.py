"""The model bench's wake figures: idle words, word clocks to error-free data and bits checked after wake."""
import contextlib
import io
import unittest
from pathlib import Path

import model

LOG = Path(__file__).resolve().parent / "cases" / "wake_log.txt"


def fails(fn, *args):
    with contextlib.redirect_stderr(io.StringIO()):
        try:
            fn(*args)
        except SystemExit as e:
            return e.code != 0
    return False


class WakeWords(unittest.TestCase):
    def test_clean_record(self):
        self.assertEqual(model.wake_words("hhhh0000"), 5)

    def test_error_then_clean(self):
        self.assertEqual(model.wake_words("hh1100100"), 8)

    def test_no_clean_word_after_the_last_error(self):
        self.assertEqual(model.wake_words("hh0001"), 7)

    def test_all_held(self):
        self.assertEqual(model.wake_words("hhhh"), 5)


class PauseMissed(unittest.TestCase):
    # timer, cleared, CK8T edges skipped, pauses, words held
    def test_cleared_one_block(self):
        self.assertFalse(model.pause_missed(0, 1, 4096, 1, 256))

    def test_timer_blocks(self):
        self.assertFalse(model.pause_missed(40, 0, 163840, 1, 10240))

    def test_timer_one_block_short(self):
        self.assertTrue(model.pause_missed(40, 0, 159744, 1, 9984))

    def test_cleared_past_its_timer(self):
        self.assertTrue(model.pause_missed(1, 1, 8192, 1, 512))

    def test_half_a_word(self):
        self.assertTrue(model.pause_missed(0, 1, 4104, 1, 256))

    def test_part_of_a_block(self):
        self.assertTrue(model.pause_missed(0, 1, 4112, 1, 257))

    def test_no_pause(self):
        self.assertTrue(model.pause_missed(0, 1, 0, 0, 0))

    def test_two_pauses(self):
        self.assertTrue(model.pause_missed(0, 1, 8192, 2, 512))

    def test_hold_short(self):
        self.assertTrue(model.pause_missed(0, 1, 4096, 1, 255))


class Figures(unittest.TestCase):
    def figures(self, text):
        return model.wake_figures(text, 3, (0, 3))

    def test_known_log(self):
        f = self.figures(LOG.read_text())
        # run 1 lane 0: the first clean word after the error at index 12 is the 14th
        self.assertEqual(f["wake_words"], 14)
        # fewest checked words: run 1 lane 0 holds 10
        self.assertEqual(f["wake_bits"], 160)
        # 4096 and 163840 CK8T edges of TX pause, 16 a word
        self.assertEqual(f["wake_idle_words"], 256)
        self.assertEqual(f["wake_long_idle_words"], 10240)
        # run 2's checkers held one word less than its pause
        self.assertEqual(f["wake_pause_misses"], 1)
        self.assertEqual(f["wake_errors"], 19)
        # 3970 is no multiple of 64, and 81920 leaves less than a word at the ends of a 10240-word pause
        self.assertEqual(f["wake_gate_misses"], 2)
        # run 1 lane 3's FIFO latency moved by a word, the others by 5 ps
        self.assertEqual(f["wake_fifo_changes"], 1)
        self.assertEqual(f["wake_slip_changes"], 1)
        self.assertEqual(f["wake_hopped_lanes"], 1)
        self.assertEqual(f["wake_hopped_errors"], 2)
        self.assertEqual(f["wake_vref_drift_mv"], 20.0)
        self.assertEqual(f["wake_skew_drift_ps"], 4.5)

    def test_both_orders(self):
        lines = LOG.read_text().splitlines()
        a = self.figures("\n".join(lines))
        b = self.figures("\n".join(lines[:1] + lines[1:][::-1]))
        self.assertEqual(a, b)

    def test_missing_lane_fails(self):
        text = "\n".join(ln for ln in LOG.read_text().splitlines() if not ln.startswith("wake 1 3 "))
        self.assertTrue(fails(self.figures, text))

    def test_missing_run_line_fails(self):
        text = "\n".join(ln for ln in LOG.read_text().splitlines() if not ln.startswith("wake_run 2 "))
        self.assertTrue(fails(self.figures, text))

    def test_garbled_record_fails(self):
        self.assertTrue(fails(self.figures, LOG.read_text().replace("hhhhhhhhh0001", "hhhhhhhhh00x1")))

    def test_garbled_fifo_latency_fails(self):
        self.assertTrue(fails(self.figures, LOG.read_text().replace(" 2.925 1.926 ", " 2.925 1.9x6 ")))

    def test_garbled_run_line_fails(self):
        self.assertTrue(fails(self.figures, LOG.read_text().replace(" 8192 1 512 ", " 8192 1 ")))

    def test_repeated_line_fails(self):
        text = LOG.read_text()
        self.assertTrue(fails(self.figures, text + text.splitlines()[2] + "\n"))

    def test_repeated_run_line_fails(self):
        text = LOG.read_text()
        self.assertTrue(fails(self.figures, text + text.splitlines()[1] + "\n"))

    def test_empty_log_fails(self):
        self.assertTrue(fails(self.figures, ""))


if __name__ == "__main__":
    unittest.main()
