"""The parameter file: measure() writing it from its decks' results, the model bench reading it,
and the figure parsers of the model and logic benches."""
import contextlib
import io
import math
import os
import subprocess
import sys
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

import logic
import measure
import model
import sim
from test_edges import PS, run_folder

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# the parameter names of the agreed interface (tables by their base name)
NAMES = {
    "vdd", "ui_ps", "ser_ckfall_rise_ps", "ser_ckfall_fall_ps", "ser_ckrise_rise_ps", "ser_ckrise_fall_ps",
    "ser_first_bit_ps", "ser_edge_ps", "tx_ck2_after_ck8_ps", "step_dt_ps", "step_n",
    "step_victim_rise", "step_victim_fall", "step_agg1_rise", "step_agg1_fall", "step_agg2_rise", "step_agg2_fall",
    "pad_low_v", "pad_high_v", "vref_v", "ckrx_rise_delay_ps", "ckrx_fall_delay_ps", "ckrx_rise_from",
    "p0_delay_ps", "pi_n", "pi_code", "pi_rise_ps", "pi_high_ps", "cks_load_ff", "cksb_load_ff",
    "slicer_delay_ps", "slicer_aperture_ps", "slicer_offset_mv", "slicer_trim_neg_mv", "slicer_trim_pos_mv",
    "slicer_noise_mv", "slicer_ckq_ps", "slicer_reset_ps", "rx_ck4_after_cks_ps", "rx_ck2_after_ck4_ps",
    "rx_q_after_ck2_ps", "pulse_rise_w1", "pulse_rise_w2", "pulse_rise_w3", "pulse_fall_w1", "pulse_fall_w2",
    "pulse_fall_w3", "ser_ckfall_rise_short_ps", "ser_ckfall_fall_short_ps", "ser_ckrise_rise_short_ps",
    "ser_ckrise_fall_short_ps", "ser_ckfall_rise_long_ps", "ser_ckfall_fall_long_ps", "ser_ckrise_rise_long_ps",
    "ser_ckrise_fall_long_ps", "drv_strength",
    "half_sample_delay_ps", "half_odd_sample_delay_ps", "gate_delay_ps", "half_tx_delay_ps", "cks_after_ckp_ps",
    "tx_free_root_ps", "tx_fck2_after_root_ps", "tx_retime_ckq_ps", "tx_rst_release_ps",
    "rx_fck4_after_cks_ps", "rx_fck2_after_fck4_ps", "rx_gate_retime_ckq_ps",
}
# measured names that the model's nominal set may lack (the mode delays, nominal in bench/model.py)
MODE_NAMES = {"half_sample_delay_ps", "half_odd_sample_delay_ps", "gate_delay_ps", "half_tx_delay_ps",
              "cks_after_ckp_ps"}


def base(name):
    head, _, tail = name.rpartition(".")
    return head if head and tail.isdigit() else name


class ParamsText(unittest.TestCase):
    def test_read_back_by_the_model_bench(self):
        d = run_folder(self)
        values = {"vdd": 0.7, "step_n": np.int64(3), "pi_code": [0, 4, 255],
                  "pi_rise_ps": np.array([51.75, 1e-3, 124.99]), "slicer_trim_neg_mv": [-1.49, -48.43],
                  "tiny": 1.2345678e-21, "ckrx_rise_from": -1}
        p = d / "model_params.txt"
        p.write_text(measure.params_text(values, ["Ondrel block parameters", "second line"]))
        got = model.read_values(p)
        self.assertEqual(got["vdd"], 0.7)
        self.assertEqual(got["step_n"], 3)
        self.assertEqual([got[f"pi_code.{i}"] for i in range(3)], [0, 4, 255])
        self.assertNotIn("pi_code.3", got)
        self.assertEqual(got["pi_rise_ps.1"], 1e-3)
        self.assertEqual(got["slicer_trim_neg_mv.1"], -48.43)
        self.assertAlmostEqual(got["tiny"] / 1.2345678e-21, 1.0, places=6)
        self.assertEqual(got["ckrx_rise_from"], -1)
        self.assertEqual(len(got), 12)
        text = p.read_text().splitlines()
        self.assertEqual(text[:2], ["# Ondrel block parameters", "# second line"])

    def test_seven_digits(self):
        self.assertEqual(measure.params_text({"a": 16.38123456}, []), "a 16.38123\n")

    def test_non_finite_value_fails(self):
        for bad in (float("nan"), float("inf"), [1.0, float("nan")], np.array([np.inf])):
            with self.assertRaises(measure.MeasureError, msg=repr(bad)):
                measure.params_text({"a": bad}, [])


class ReadValues(unittest.TestCase):
    def write(self, text):
        d = run_folder(self)
        p = d / "p.txt"
        p.write_text(text)
        return p

    def test_known(self):
        p = self.write("# head\n\nvdd 0.7\npi_code.0 4\nstep_victim_rise.3 -1.5e-3\n  # indented comment\n")
        self.assertEqual(model.read_values(p), {"vdd": 0.7, "pi_code.0": 4.0, "step_victim_rise.3": -1.5e-3})

    def test_nominal_case_reads(self):
        p = {base(k) for k in model.read_values(CASES / "model_params_nominal.txt")}
        # the nominal set also holds the parameters that the measurements do not write yet
        self.assertLessEqual(p - set(model.NOMINAL_ONLY), NAMES)
        self.assertLessEqual(NAMES - p, MODE_NAMES)

    def test_bad_lines_fail(self):
        for line in ("vdd 0.7.1", "vdd", "vdd 0.7 V", "vdd nan", "vdd inf", "vdd 0x1", "vdd 1,5"):
            p = self.write(f"ui_ps 62.5\n{line}\n")
            with self.assertRaises(SystemExit, msg=line), contextlib.redirect_stderr(io.StringIO()):
                model.read_values(p)

    def test_repeated_name_fails(self):
        p = self.write("vdd 0.7\nui_ps 62.5\nvdd 0.7\n")
        with self.assertRaises(SystemExit), contextlib.redirect_stderr(io.StringIO()):
            model.read_values(p)

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            model.read_values(run_folder(self) / "absent.txt")


def stand_in_decks(settle, calls):
    """Results of every measurement deck as measure() gets them; settle holds the six step
    responses' settling indices (victim rise and fall, aggressor 1, aggressor 2)."""
    ser = {"ser_ckfall_rise_ps": 16.38, "ser_ckfall_fall_ps": 15.90, "ser_ckrise_rise_ps": 16.08,
           "ser_ckrise_fall_ps": 16.43, "ser_first_bit_ps": 646.0, "ser_edge_ps": 2.94, "tx_ck2_after_ck8_ps": 56.37,
           "_ser_edge_rise_ps": 2.9, "_ser_edge_fall_ps": 2.98}
    ser.update({f"ser_ck{a}_{b}_{c}_ps": 16.0 + (0.0 if c == "long" else -2.5) for a in ("fall", "rise")
                for b in ("rise", "fall") for c in ("short", "long")})
    clock = {"ckrx_rise_delay_ps": 95.28, "ckrx_fall_delay_ps": 95.32, "ckrx_rise_from": -1}
    codes = measure.pi_codes()
    pi = {"codes": codes, "rise": (51.75 + np.array(codes) * 125 / 256) % 125 * PS,
          "high": np.full(len(codes), 62.2 * PS), "cks_rise_2080": 17.11 * PS, "cks_fall_2080": 17.03 * PS,
          "p0_delay": 19.97 * PS, "p0_spread": 0.2 * PS}

    def steps(run, which, edge=None):
        calls[f"step_{which}"] = edge
        k = {"victim": 0, "agg1": 2, "agg2": 4}[which]
        n = 479 if which == "victim" else 339
        j = np.arange(n)
        amp = 0.7 if which == "victim" else 0.0175
        return {"rise": amp * (1 - np.exp(-j / 30.0)), "fall": -amp * (1 - np.exp(-j / 31.0)),
                "rise_settle": settle[k], "fall_settle": settle[k + 1],
                "before": 0.0 if which == "victim" else 0.01, "between": 0.7, "vref": 0.35}

    def victim():
        # the victim's steps come from the ser8 deck, timed from its q crossings
        v = steps(None, "victim")
        v.update(pulses=[], _t=None, _pad=None)
        return v

    def pulses(t, pad, pulses, rise, fall, n):
        calls["pulse_n"] = n
        calls["pulse_rise_30"] = rise[30]
        return {(k, w): np.full(n, 0.001 * w if k == "rise" else -0.001 * w) for k in ("rise", "fall") for w in (1, 2, 3)}

    def pi_deck(run, c_cks, c_cksb, **kw):
        calls["pi"] = (c_cks, c_cksb)
        return pi

    def rx_div(t, v, vdd):
        calls["rx_div_ramps"] = v
        return {"rx_ck4_after_cks_ps": 28.2}
    f = np.logspace(6, 12, 6001)
    return {
        "deck_rx_lane": lambda run, name, n_cyc, ramps=None: (name, ramps),
        "rx_load_extract": lambda t, v, vdd: {"cks_load_ff": 4.66, "cksb_load_ff": 4.69, "rx_ck2_after_ck4_ps": 24.94,
                                              "rx_q_after_ck2_ps": 9.79, "_rx_q_rise_ps": 11.5, "_rx_q_fall_ps": 8.1},
        "rx_div_extract": rx_div,
        "deck_ser8": lambda run: dict(ser, _victim=victim()),
        "pulse_extract": pulses,
        "deck_clock": lambda run: clock,
        "deck_pi": pi_deck,
        "deck_cks_edges": lambda run, c_cks, c_cksb: (17.21 * PS, 17.13 * PS, 20.3 * PS, {
            "rx_fck4_after_cks_ps": 3.04, "rx_fck2_after_fck4_ps": 25.19, "rx_gate_retime_ckq_ps": 9.88}),
        "deck_cks_half": lambda run, c_cks, c_cksb, full: calls.update(half_full=full) or (23.3 * PS, 14.0 * PS),
        "deck_tx_clock": lambda run: {"gate": 20.1 * PS, "half": 17.6 * PS, "free_root": 19.9 * PS,
                                      "fck2_after_root": 52.2 * PS, "ckq": 14.4 * PS, "release": 32.9 * PS},
        "deck_steps": steps,
        "deck_noise": lambda run: {"f": f, "s": np.full_like(f, 5e-9), "i_pair": 20e-6, "v_tail": 0.1},
        "slicer_scans": lambda run, ramps, *pool: calls.update(slicer_ramps=ramps) or {
            "slicer_offset_mv": 0.0, "slicer_trim_neg_mv": [-1.49, -3.31, -6.78, -13.55, -26.12, -48.43],
            "slicer_trim_pos_mv": [1.82, 3.97, 8.10, 15.70, 29.09, 51.24], "slicer_delay_ps": 3.68,
            "slicer_aperture_ps": 6.80, "slicer_ckq_ps": 29.15, "slicer_reset_ps": 22.39},
    }


class Measure(unittest.TestCase):
    """measure() with every deck stood in for: what it writes and how it refuses."""

    def setUp(self):
        self.d = run_folder(self)
        (self.d / "header.spice").write_text("* test corner\n.param vdd=0.7\n")
        (self.d / "cells.spice").write_text(".subckt rx_slicer in ref ck\nM1 a b c d nmos\n.ends\n")
        self.env = {"SIGNOFF_HEADER": str(self.d / "header.spice"), "SIGNOFF_NETLIST": str(self.d / "cells.spice"),
                    "SIGNOFF_CORNER": "typ"}

    def measure(self, settle, **changes):
        calls = {}
        decks = stand_in_decks(settle, calls)
        decks.update(changes)
        with contextlib.ExitStack() as stack:
            stack.enter_context(mock.patch.dict(os.environ, self.env))
            for name, fn in decks.items():
                stack.enter_context(mock.patch.object(measure, name, fn))
            stack.enter_context(contextlib.redirect_stderr(io.StringIO()))
            stack.enter_context(contextlib.redirect_stdout(io.StringIO()))
            measure.measure(self.d / "run")
        return model.read_values(self.d / "run" / "model_params.txt"), calls

    def test_file_holds_every_name(self):
        p, calls = self.measure((400, 380, 300, 290, 310, 320))
        self.assertEqual({base(k) for k in p if not k.startswith("sim_ns.")}, NAMES)
        nominal = model.read_values(CASES / "model_params_nominal.txt")
        self.assertLessEqual({base(k) for k in nominal} - set(model.NOMINAL_ONLY), {base(k) for k in p})

    def test_values_in_the_file(self):
        p, calls = self.measure((400, 380, 300, 290, 310, 320))
        self.assertEqual(p["ui_ps"], 62.5)
        self.assertEqual(p["vdd"], 0.7)
        self.assertEqual(p["drv_strength"], sim.DRIVER_STRENGTH["typ"])
        self.assertEqual(p["step_dt_ps"], 1.0)
        self.assertEqual(p["pi_n"], 72)
        self.assertEqual([p[f"pi_code.{i}"] for i in range(3)], [0, 4, 8])
        self.assertAlmostEqual(p["pi_rise_ps.0"], 51.75, places=4)
        self.assertAlmostEqual(p["pi_high_ps.71"], 62.2, places=4)
        self.assertAlmostEqual(p["p0_delay_ps"], 19.97, places=4)
        self.assertEqual((p["cks_load_ff"], p["cksb_load_ff"]), (4.66, 4.69))
        self.assertEqual((p["pad_low_v"], p["pad_high_v"], p["vref_v"]), (0.0, 0.7, 0.35))
        self.assertEqual(p["slicer_trim_neg_mv.5"], -48.43)
        self.assertEqual(p["rx_ck4_after_cks_ps"], 28.2)
        self.assertEqual(p["ckrx_rise_from"], -1)
        self.assertAlmostEqual(p["half_sample_delay_ps"], 23.3, places=6)
        self.assertAlmostEqual(p["half_odd_sample_delay_ps"], 14.0, places=6)
        self.assertAlmostEqual(p["gate_delay_ps"], 20.1, places=6)
        self.assertAlmostEqual(p["half_tx_delay_ps"], 17.6, places=6)
        self.assertAlmostEqual(p["cks_after_ckp_ps"], 20.3, places=6)
        self.assertAlmostEqual(p["tx_free_root_ps"], 19.9, places=6)
        self.assertAlmostEqual(p["tx_fck2_after_root_ps"], 52.2, places=6)
        self.assertAlmostEqual(p["tx_retime_ckq_ps"], 14.4, places=6)
        self.assertAlmostEqual(p["tx_rst_release_ps"], 32.9, places=6)
        self.assertEqual((p["rx_fck4_after_cks_ps"], p["rx_fck2_after_fck4_ps"], p["rx_gate_retime_ckq_ps"]),
                         (3.04, 25.19, 9.88))

    def test_decks_get_the_results_they_need(self):
        p, calls = self.measure((400, 380, 300, 290, 310, 320))
        self.assertEqual(calls["pi"], (4.66, 4.69))
        # the half-speed delays are taken against the full-rate mux's, from the short deck at code 0
        self.assertAlmostEqual(calls["half_full"], 20.3 * PS, places=18)
        self.assertIsNone(calls["step_victim"])       # no ideal input edge: the victim is ser8's
        # the pulse corrections get the victim's rise table held to the step tables' length
        self.assertEqual(calls["pulse_n"], p["step_n"])
        self.assertAlmostEqual(calls["pulse_rise_30"], 0.7 * (1 - math.exp(-1)), places=6)
        self.assertAlmostEqual(p["pulse_rise_w2.0"], 0.002, places=9)
        self.assertAlmostEqual(p["pulse_fall_w3.0"], -0.003, places=9)
        # rx_div and the slicer decks take CKS's edges from the short deck at code 0, not the table
        ramps = calls["rx_div_ramps"]
        self.assertAlmostEqual(ramps[0] / PS, 17.21 / 0.6, places=9)
        self.assertAlmostEqual(ramps[1] / PS, 17.13 / 0.6, places=9)
        self.assertEqual(calls["slicer_ramps"], ramps)

    def test_step_tables_are_cut_and_held_to_the_longest_settling(self):
        for settle, n in (((400, 380, 300, 290, 310, 320), 401), ((250, 240, 300, 290, 310, 320), 321)):
            p, calls = self.measure(settle)
            self.assertEqual(p["step_n"], n)
            for w in ("victim", "agg1", "agg2"):
                for k in ("rise", "fall"):
                    self.assertIn(f"step_{w}_{k}.{n - 1}", p)
                    self.assertNotIn(f"step_{w}_{k}.{n}", p)
            j = min(n, 339) - 1
            self.assertAlmostEqual(p[f"step_agg1_rise.{n - 1}"], p[f"step_agg1_rise.{j}"], places=12)
            self.assertAlmostEqual(p["step_victim_rise.30"], 0.7 * (1 - math.exp(-1)), places=6)
            self.assertAlmostEqual(p["step_victim_fall.31"], -0.7 * (1 - math.exp(-1)), places=6)

    def test_noise_through_the_measured_aperture(self):
        # white 5 nV/rtHz through a Gaussian of 6.8 ps 10-90 % width (sigma 2.653 ps)
        p, calls = self.measure((400, 380, 300, 290, 310, 320))
        sigma = 6.8e-12 / (2 * 1.2815516)
        want = 5e-9 * math.sqrt(1 / (4 * sigma * math.sqrt(math.pi))) * 1e3
        self.assertAlmostEqual(p["slicer_noise_mv"] / want, 1.0, delta=1e-3)

    def test_failing_deck_leaves_no_file(self):
        out = self.d / "run" / "model_params.txt"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text("vdd 0.7\n")

        def clock(run):
            raise measure.MeasureError("CKRX does not toggle before the markers")
        with self.assertRaises(SystemExit) as e:
            self.measure((400, 380, 300, 290, 310, 320), deck_clock=clock)
        self.assertNotEqual(e.exception.code, 0)
        self.assertFalse(out.exists())

    def test_non_finite_result_leaves_no_file(self):
        with self.assertRaises(SystemExit) as e:
            self.measure((400, 380, 300, 290, 310, 320),
                         deck_clock=lambda run: {"ckrx_rise_delay_ps": float("nan"), "ckrx_fall_delay_ps": 95.3,
                                                 "ckrx_rise_from": -1})
        self.assertNotEqual(e.exception.code, 0)
        self.assertFalse((self.d / "run" / "model_params.txt").exists())

    def test_missing_slicer_netlist_fails(self):
        (self.d / "cells.spice").write_text(".subckt rx_vref out vdd vss\n.ends\n")
        with self.assertRaises(measure.MeasureError):
            self.measure((400, 380, 300, 290, 310, 320))


class CornerValue(unittest.TestCase):
    def test_read_from_the_header(self):
        d = run_folder(self)
        (d / "h.spice").write_text("* slow\n.temp 125\n.param vdd=0.665\n.param rscale=1.2\n")
        (d / "n.spice").write_text("* no cells\n")
        env = {"SIGNOFF_HEADER": str(d / "h.spice"), "SIGNOFF_NETLIST": str(d / "n.spice")}
        with mock.patch.dict(os.environ, env):
            sim.preamble(d, [])
            self.assertEqual(sim.corner_value("vdd"), 0.665)
            self.assertEqual(sim.corner_value("rscale"), 1.2)
            with self.assertRaises(SystemExit), contextlib.redirect_stderr(io.StringIO()):
                sim.corner_value("cscale")


class TranNs(unittest.TestCase):
    def test_stop_times(self):
        deck = "* x\n.control\ntran 1p 1.800000e-09 0 1.000e-12 uic\ntran 1p 830p\nTRAN 1p 2ns\n.endc\n"
        self.assertAlmostEqual(measure.tran_ns(deck), 1.8 + 0.83 + 2.0, places=9)
        with self.assertRaises(ValueError):
            measure.tran_ns("tran 1p 2xs\n")


class FigureParsers(unittest.TestCase):
    class Proc:
        def __init__(self, rc):
            self.returncode = rc

    def finish(self, text, rc=0):
        d = run_folder(self)
        (d / "run_train.log").write_text(text)
        log = open(d / "run_train.log", "a")
        with contextlib.redirect_stderr(io.StringIO()):
            return model.finish_case(d, "train", (self.Proc(rc), log, 0.0))

    def test_model_case_figures(self):
        good = "# note\nerrors = 0\nlanes_trained = 17\ntrain_time_us = 7.95\nsim_time_us = 9.6\ncode_lane0 = 115\n"
        figs, text = self.finish(good)
        self.assertEqual(figs["lanes_trained"], 17.0)
        self.assertEqual(figs["train_time_us"], 7.95)
        self.assertEqual(figs["code_lane0"], 115.0)

    def test_model_case_refusals(self):
        good = "errors = 0\nlanes_trained = 17\ntrain_time_us = 7.95\nsim_time_us = 9.6\n"
        for text, rc in ((good.replace("lanes_trained = 17\n", ""), 0), (good.replace("7.95", "7.9.5"), 0),
                         ("ASSERTION at 5 ps: x\n" + good, 0), (good, 134), (good + "%Error: x\n", 0)):
            with self.assertRaises(SystemExit, msg=text):
                self.finish(text, rc)

    def test_model_case_refuses_non_numbers(self):
        good = "errors = 0\nlanes_trained = 17\ntrain_time_us = 7.95\nsim_time_us = 9.6\n"
        for bad in ("nan", "inf", "-nan"):
            with self.assertRaises(SystemExit, msg=bad):
                self.finish(good.replace("errors = 0", f"errors = {bad}"))

    def test_logic_figures_refuse_non_numbers(self):
        self.assertEqual(logic.parse_figures("failures = 0\nchecks = 12\n", ["failures", "checks"]),
                         {"failures": 0.0, "checks": 12.0})
        for bad in ("nan", "inf"):
            with self.assertRaises(ValueError, msg=bad):
                logic.parse_figures(f"failures = {bad}\nchecks = 12\n", ["failures", "checks"])


class LogicBench(unittest.TestCase):
    def test_self_test(self):
        d = run_folder(self)
        env = dict(os.environ, SIGNOFF_DIR=str(d), HOME="")
        r = subprocess.run([sys.executable, str(ROOT / "bench" / "logic.py"), "--self-test"], capture_output=True,
                           text=True, env=env, timeout=60)
        self.assertEqual(r.returncode, 0, r.stdout[-2000:] + r.stderr[-2000:])
        self.assertRegex(r.stdout, r"self-test: \d+ passed, 0 failed")

    def test_single_case_verdict(self):
        self.assertEqual(logic.single_case_verdict(0), (0, ""))
        self.assertEqual(logic.single_case_verdict(3), (1, "logic: 3 checks failed"))
        self.assertEqual(logic.single_case_verdict(1), (1, "logic: 1 checks failed"))
        for bad in (-1, 2.5):
            with self.assertRaises(ValueError, msg=bad):
                logic.single_case_verdict(bad)

    def test_step_t50(self):
        p = {"step_n": 40, "step_dt_ps": 1.0, "pad_high_v": 0.7, "pad_low_v": 0.0}
        for j in range(40):
            p[f"up.{j}"] = float(np.clip((j - 10) / 20, 0, 1)) * 0.7
            p[f"down.{j}"] = -float(np.clip((j - 14) / 10, 0, 1)) * 0.7
        self.assertAlmostEqual(logic.step_t50(p, "up"), 20.0, places=9)
        self.assertAlmostEqual(logic.step_t50(p, "down"), 19.0, places=9)
        for j in range(40):
            p[f"low.{j}"] = 0.3
        with self.assertRaises(SystemExit), contextlib.redirect_stderr(io.StringIO()):
            logic.step_t50(p, "low")


if __name__ == "__main__":
    unittest.main()
