"""The wake deck's idle scheme: its counts, its build and the figures read from its waveforms."""
from pathlib import Path
from types import SimpleNamespace

import numpy as np

import prbs
import wake_scheme
from test_edges import TCK, VDD, run_folder
from test_lane import Case

CASES = Path(__file__).resolve().parent / "cases"


class Counts(Case):
    def test_known(self):
        c = wake_scheme.counts(5)
        self.assertEqual((c["RX_START"], c["TX_START"], c["IDLE_AT"], c["WAKE_AT"]), (52, 57, 53, 65))
        self.assertEqual((c["STOP"], c["RESTART"]), (64, 96))

    def test_steps_before_their_block_ends(self):
        # the idle step is taken in the block before S, the wake step in the first half of W's block
        c = wake_scheme.counts(5)
        block = wake_scheme.BLOCK
        self.assertLess(c["TX_START"] + 1, c["STOP"])
        self.assertLess(c["WAKE_AT"] % block, block // 2)
        self.assertEqual(c["IDLE_AT"] // block + 1, c["STOP"] // block)
        self.assertEqual(c["WAKE_AT"] // block + 1, c["RESTART"] // block)

    def test_latency_moves_only_the_tx_count(self):
        a, b = wake_scheme.counts(4), wake_scheme.counts(7)
        self.assertEqual(b["TX_START"] - a["TX_START"], 3)
        self.assertEqual(a["RX_START"], b["RX_START"])


class Latency(Case):
    def setUp(self):
        import model
        self.p = model.read_values(CASES / "model_params_nominal.txt")

    def test_known(self):
        import logic
        t50 = 0.5 * (logic.step_t50(self.p, "step_victim_rise") + logic.step_t50(self.p, "step_victim_fall"))
        ps = 1250 + self.p["ser_first_bit_ps"] + t50 + self.p["slicer_delay_ps"]
        self.assertEqual(wake_scheme.latency_words(self.p), round(ps / 1000) + wake_scheme.PIPELINE_WORDS)

    def test_a_word_more_of_delay_adds_a_word(self):
        p = dict(self.p)
        p["ser_first_bit_ps"] += 1000
        self.assertEqual(wake_scheme.latency_words(p), wake_scheme.latency_words(self.p) + 1)

    def test_missing_parameter_fails(self):
        p = dict(self.p)
        del p["slicer_delay_ps"]
        self.assertFails(wake_scheme.latency_words, p)


class Literal(Case):
    def test_bit_zero_is_the_lsb(self):
        self.assertEqual(wake_scheme.bits_literal([1, 0, 0]), "3'b001")
        self.assertEqual(wake_scheme.bits_literal([0, 1, 1, 0]), "4'b0110")


class Build(Case):
    def setUp(self):
        import model
        self.p = model.read_values(CASES / "model_params_nominal.txt")
        self.p["gate_delay_ps"] = 20.0
        self.d = run_folder(self)
        self.lane = SimpleNamespace(d=self.d, vdd=VDD, div_start={"rx4": 0, "rx2": 1}, jit=[0.0] * 400)

    def test_plan_builds_the_logic_and_ends_after_the_restart(self):
        m = wake_scheme.plan(self.lane, self.p, 0.6e-9, str(wake_scheme.sim.ROOT / "rtl"))
        self.assertTrue(Path(m["vvp"]).exists())
        header = (self.d / "wake_stream.svh").read_text()
        self.assertIn(f"localparam int TX_START = {m['scheme']['TX_START']};", header)
        # the restart comes W + 1 - TX_START words after the first word edge
        words = m["scheme"]["RESTART"] + 1 - m["scheme"]["TX_START"]
        self.assertAlmostEqual(m["tstop"], 0.6e-9 + words * 1e-9 + wake_scheme.AFTER_RESTART, places=15)
        self.assertEqual(m["sent"][:len(prbs.prbs(7, 184, prbs.SEED_VICTIM_PRBS7))], prbs.prbs(7, 184, prbs.SEED_VICTIM_PRBS7))
        self.assertGreater(len(m["sent"]) * wake_scheme.UI, m["tstop"])

    def test_missing_rtl_fails(self):
        self.assertFails(wake_scheme.plan, self.lane, self.p, 0.6e-9, str(self.d / "nortl"))

    def test_a_compile_error_fails(self):
        rtl = wake_scheme.sim.ROOT / "rtl"
        (self.d / "broken").mkdir()
        for f in wake_scheme.RTL:
            (self.d / "broken" / f).write_text((rtl / f).read_text())
        (self.d / "broken" / "rx_idle.sv").write_text("module rx_idle(\n")
        self.assertFails(wake_scheme.plan, self.lane, self.p, 0.6e-9, str(self.d / "broken"))


def square(t, period, stops=(), high_first=False):
    """A clock of the given period held low over each (start, end) stop."""
    v = ((np.floor(t / (period / 2)) % 2) == (0 if high_first else 1)).astype(float) * VDD
    for a, b in stops:
        v[(t >= a) & (t < b)] = 0.0
    return v


def level(t, falls, rises):
    # from 0 V at the start, as a dac bridge's output
    v = np.full_like(t, VDD)
    v[t < 20e-12] = 0.0
    for a, b in zip(falls, rises):
        v[(t >= a) & (t < b)] = 0.0
    return v


class GateFigures(Case):
    def setUp(self):
        self.t = np.arange(0.0, 60e-9, 1e-12)

    def cols(self, tx_stop=(10e-9, 10e-9 + 256 * TCK), rx_gate=(20e-9, 20e-9 + 128 * TCK)):
        t = self.t
        return {"v(rck)": square(t, TCK, [tx_stop]), "v(ckt)": square(t, TCK),
                "v(txen)": level(t, [9.7e-9], [9.7e-9 + 32e-9]), "v(rxen)": level(t, [rx_gate[0]], [rx_gate[1]])}

    def test_known(self):
        g = wake_scheme.gate_figures(self.t, self.cols(), VDD)
        self.assertEqual(g["tx_stopped_cycles"], 256)
        self.assertEqual(g["rx_gated_cycles"], 128)
        self.assertAlmostEqual(g["pause_words"], 32.0, places=2)

    def test_other_lengths(self):
        g = wake_scheme.gate_figures(self.t, self.cols((10e-9, 10e-9 + 64 * TCK), (20e-9, 20e-9 + 192 * TCK)), VDD)
        self.assertEqual((g["tx_stopped_cycles"], g["rx_gated_cycles"]), (64, 192))

    def test_a_gate_that_never_opens_fails(self):
        c = self.cols()
        c["v(rxen)"] = level(self.t, [20e-9], [70e-9])
        self.assertFails(wake_scheme.gate_figures, self.t, c, VDD)

    def test_an_enable_that_never_falls_fails(self):
        c = self.cols()
        c["v(txen)"] = np.full_like(self.t, VDD)
        self.assertFails(wake_scheme.gate_figures, self.t, c, VDD)


class StreamErrors(Case):
    SENT = prbs.prbs(7, 600, prbs.SEED_VICTIM_PRBS7)

    def test_a_clean_piece(self):
        got = [0] * 20 + self.SENT[100:400]
        self.assertEqual(wake_scheme.stream_errors(got, self.SENT)[:2], (0, 300))

    def test_a_flipped_bit_counts_once(self):
        got = [0] * 20 + self.SENT[100:400]
        got[250] ^= 1
        self.assertEqual(wake_scheme.stream_errors(got, self.SENT)[0], 1)

    def test_a_lost_word_is_counted(self):
        got = [0] * 20 + self.SENT[100:250] + self.SENT[266:400]
        self.assertGreater(wake_scheme.stream_errors(got, self.SENT)[0], 20)

    def test_a_repeated_word_is_counted(self):
        got = [0] * 20 + self.SENT[100:250] + self.SENT[234:400]
        self.assertGreater(wake_scheme.stream_errors(got, self.SENT)[0], 20)

    def test_no_match_fails(self):
        self.assertFails(wake_scheme.stream_errors, [1] * 100, self.SENT)

    def test_too_short_fails(self):
        self.assertFails(wake_scheme.stream_errors, [0, 0] + self.SENT[100:120], self.SENT)

    def test_no_one_fails(self):
        self.assertFails(wake_scheme.stream_errors, [0] * 100, self.SENT)


class WakeStream(Case):
    SENT = prbs.prbs(7, 900, prbs.SEED_VICTIM_PRBS7)
    ORDER = [3, 0, 6, 1, 7, 2, 5, 4]     # output j carries bit ORDER[j] of each word

    def words(self, run):
        n = len(run) // 8
        run = np.asarray(run[:8 * n]).reshape(n, 8)
        return np.array([run[:, self.ORDER[j]] for j in range(8)])

    def received(self, start=40, stop_bits=200, park=300, after=236):
        """The stream from bit `start`, parked for `park` bits after `stop_bits`, then running on."""
        return self.SENT[start:start + stop_bits] + [0] * park + self.SENT[start + stop_bits:start + stop_bits + after]

    def test_clean_wake(self):
        r = wake_scheme.wake_stream_check(self.words(self.received()), self.SENT, 10)
        self.assertEqual((r["pre_errors"], r["post_errors"]), (0, 0))
        self.assertEqual(r["pre_bits"] + r["post_bits"] + r["parked_bits"], 200 + 300 + 236)
        self.assertGreaterEqual(r["post_bits"], 224)
        self.assertLessEqual(abs(r["parked_bits"] - 300), 12)

    def test_a_lost_word_is_counted(self):
        run = self.SENT[40:240] + [0] * 300 + self.SENT[256:480]
        self.assertGreater(wake_scheme.wake_stream_check(self.words(run), self.SENT, 10)["post_errors"], 20)

    def test_a_repeated_word_is_counted(self):
        run = self.SENT[40:240] + [0] * 300 + self.SENT[224:464]
        self.assertGreater(wake_scheme.wake_stream_check(self.words(run), self.SENT, 10)["post_errors"], 20)

    def test_an_error_after_the_wake_is_counted_there(self):
        run = self.received()
        run[200 + 300 + 50] ^= 1
        r = wake_scheme.wake_stream_check(self.words(run), self.SENT, 10)
        self.assertEqual((r["pre_errors"], r["post_errors"]), (0, 1))

    def test_an_error_before_the_idle_is_counted_there(self):
        run = self.received()
        run[120] ^= 1
        r = wake_scheme.wake_stream_check(self.words(run), self.SENT, 10)
        self.assertEqual((r["pre_errors"], r["post_errors"]), (1, 0))

    def test_held_levels_around_the_park_are_cut(self):
        # ser8 holds its last bit for about a word before the park and after it
        run = self.SENT[40:240] + [1] * 15 + [0] * 300 + [1] * 17 + self.SENT[240:476]
        r = wake_scheme.wake_stream_check(self.words(run), self.SENT, 10)
        self.assertEqual((r["pre_errors"], r["post_errors"]), (0, 0))
        self.assertLessEqual(abs(r["parked_bits"] - 332), 14)

    def test_a_lost_word_beside_held_levels_is_counted(self):
        run = self.SENT[40:240] + [1] * 15 + [0] * 300 + [1] * 17 + self.SENT[256:492]
        self.assertGreater(wake_scheme.wake_stream_check(self.words(run), self.SENT, 10)["post_errors"], 20)

    def test_no_park_fails(self):
        self.assertFails(wake_scheme.wake_stream_check, self.words(self.SENT[40:700]), self.SENT, 10)

    def test_nothing_after_the_park_fails(self):
        self.assertFails(wake_scheme.wake_stream_check, self.words(self.SENT[40:240] + [0] * 304), self.SENT, 10)


class ExtendClock(Case):
    def test_the_first_draws_stay_and_the_clock_reaches_the_end(self):
        import lane
        ln = SimpleNamespace(jit=[0.1, 0.2, 0.3, 0.4])
        wake_scheme.extend_clock(ln, 10e-9)
        self.assertGreaterEqual(len(ln.jit) // 2 * TCK + lane.T0, 10e-9)
        import random
        rng = random.Random(lane.SEED_CLOCK_JITTER)
        self.assertEqual(ln.jit[:3], [rng.gauss(0.0, lane.RJ_RMS) for _ in range(3)])

    def test_a_long_enough_clock_is_left_alone(self):
        ln = SimpleNamespace(jit=[0.5] * 1000)
        wake_scheme.extend_clock(ln, 10e-9)
        self.assertEqual(ln.jit, [0.5] * 1000)
