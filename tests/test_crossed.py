"""The crossed-corner runner's headers and environment."""
import contextlib
import io
import tempfile
import unittest
from pathlib import Path

import crossed


def params(text):
    out = {}
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0] == ".param":
            key, value = tok[1].split("=")
            out[key] = float(value)
        elif tok and tok[0] == ".temp":
            out["temp"] = float(tok[1])
        elif tok and tok[0] == ".include":
            out["model"] = Path(tok[1]).name
    return out


class Headers(unittest.TestCase):
    def test_slow_and_cold(self):
        p = params(crossed.header_text("A"))
        self.assertEqual(p["model"], "7nm_SS.pm")
        self.assertEqual((p["vdd"], p["temp"], p["rscale"], p["cscale"], p["wire"]), (0.665, -40, 1.2, 1.2, 1))

    def test_fast_and_hot_at_low_supply(self):
        p = params(crossed.header_text("B"))
        self.assertEqual(p["model"], "7nm_FF.pm")
        self.assertEqual((p["vdd"], p["temp"], p["rscale"], p["cscale"]), (0.665, 125, 0.8, 0.8))

    def test_passives_against_transistors(self):
        c, d = params(crossed.header_text("C")), params(crossed.header_text("D"))
        self.assertEqual((c["model"], c["temp"], c["rscale"]), ("7nm_SS.pm", 125, 0.8))
        self.assertEqual((d["model"], d["vdd"], d["temp"], d["cscale"]), ("7nm_FF.pm", 0.735, -40, 1.2))

    def test_nearer_locked_corner(self):
        with tempfile.TemporaryDirectory() as t:
            near = {n: crossed.environment(n, Path(t))["SIGNOFF_CORNER"] for n in "ABCD"}
            head = Path(crossed.environment("B", Path(t))["SIGNOFF_HEADER"]).read_text()
        self.assertEqual(near, {"A": "slow", "B": "fast", "C": "slow", "D": "fast"})
        self.assertIn(".temp 125", head)

    def test_unknown_crossing_fails(self):
        with self.assertRaises(ValueError):
            crossed.header_text("E")
        with contextlib.redirect_stderr(io.StringIO()), self.assertRaises(SystemExit):
            crossed.main(["channel", "E"])

    def test_unknown_or_missing_bench_fails(self):
        for argv in ([], ["lane"], ["nokit", "A"]):
            with contextlib.redirect_stderr(io.StringIO()), self.assertRaises(SystemExit):
                crossed.main(argv)


if __name__ == "__main__":
    unittest.main()
