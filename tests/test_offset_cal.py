"""offset_cal against a behavioural slicer (model/offset_cal_tb.sv under Icarus), and the reading of
that testbench's report."""
import math
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

import lane
import slicer

ROOT = Path(__file__).resolve().parent.parent
FIELDS = ["offset", "lsb", "big_at", "big", "memory", "noise", "n", "d", "status", "code", "trip", "edges",
          "revisit"]


def parse(text):
    """Cases of the testbench's report {name: {field: number}}; a report without its closing line, or
    with a line it cannot read, fails."""
    lines = text.splitlines()
    if "offset_cal_tb finished" not in lines:
        raise ValueError("the testbench did not finish")
    cases = {}
    for line in lines:
        if not line.startswith("case "):
            continue
        tok = line.split()
        if len(tok) != 2 + 2 * len(FIELDS) or tok[2::2] != FIELDS:
            raise ValueError(f"unreadable case line: {line}")
        cases[tok[1]] = {k: float(v) for k, v in zip(FIELDS, tok[3::2])}
    if not cases:
        raise ValueError("the testbench reported no case")
    return cases


def trips(case):
    """Trip (mV) at every signed trim value -63..63 of a case, as the testbench builds it."""
    out = {0: case["offset"]}
    for sign in (1, -1):
        total = 0.0
        for u in range(sign, 64 * sign, sign):
            total += case["big"] if u == case["big_at"] else case["lsb"]
            out[u] = case["offset"] + sign * total
    return out


def verdict(case):
    """What the case must end in: 'code' (in the trim range), 63 or -63 (the time-out at that end),
    or None where the memory or noise lets it go either way."""
    t = trips(case)
    band = abs(case["memory"]) + 3 * case["noise"]
    if t[63] > band and t[-63] < -band:
        return "code"
    if t[63] < -band:
        return 63
    if t[-63] > band:
        return -63
    return None


def step_edges(case):
    return int(case["d"]) + math.ceil(case["n"] / 8)


class Parse(unittest.TestCase):
    LINE = ("case a offset -1.000 lsb 1.200 big_at 99 big 0.000 memory 0.500 noise 0.000 n 1 d 0 "
            "status 2 code -1 trip 0.2000 edges 17 revisit 0")

    def test_known_line(self):
        c = parse(self.LINE + "\noffset_cal_tb finished\n")["a"]
        self.assertEqual((c["status"], c["code"], c["edges"], c["memory"]), (2, -1, 17, 0.5))

    def test_missing_end_garbled_or_empty_fails(self):
        with self.assertRaises(ValueError):
            parse(self.LINE + "\n")
        with self.assertRaises(ValueError):
            parse(self.LINE.replace(" edges 17", "") + "\noffset_cal_tb finished\n")
        with self.assertRaises(ValueError):
            parse("offset_cal_tb finished\n")

    def test_trip_table(self):
        c = parse(self.LINE.replace("big_at 99 big 0.000", "big_at -2 big 4.000") + "\noffset_cal_tb finished\n")["a"]
        t = trips(c)
        self.assertAlmostEqual(t[1], 0.2)
        self.assertAlmostEqual(t[-1], -2.2)
        self.assertAlmostEqual(t[-2], -6.2)
        self.assertAlmostEqual(t[63], -1 + 63 * 1.2)
        self.assertEqual(verdict(c), "code")
        self.assertEqual(verdict(dict(c, offset=-80.0)), 63)
        self.assertEqual(verdict(dict(c, offset=80.0)), -63)


class OffsetCal(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise RuntimeError(f"{tool} (Icarus Verilog) is not on PATH")
        with tempfile.TemporaryDirectory() as d:
            out = Path(d) / "tb.vvp"
            r = subprocess.run(["iverilog", "-g2012", "-o", str(out), str(ROOT / "model/offset_cal_tb.sv"),
                                str(ROOT / "rtl/offset_cal.sv")], capture_output=True, text=True)
            if r.returncode != 0:
                raise RuntimeError(f"iverilog failed:\n{r.stdout}{r.stderr}")
            r = subprocess.run(["vvp", "-n", str(out)], capture_output=True, text=True, timeout=600)
            if r.returncode != 0:
                raise RuntimeError(f"vvp failed:\n{r.stdout}{r.stderr}")
        cls.cases = parse(r.stdout)

    def group(self, prefix):
        out = {k: c for k, c in self.cases.items() if k.startswith(prefix)}
        self.assertTrue(out, prefix)
        return out

    def test_every_case_reported(self):
        self.assertEqual(len(self.cases), 5 * 421 + 61)

    def test_in_range_ends_on_a_crossing(self):
        for name, c in self.cases.items():
            if verdict(c) != "code":
                continue
            t = trips(c)
            steps = [abs(t[u + 1] - t[u]) for u in range(-63, 63)]
            self.assertEqual(c["status"], 2, name)
            self.assertLessEqual(abs(c["trip"]), max(steps) + abs(c["memory"]) + 3 * c["noise"] + 1e-6, name)
            self.assertAlmostEqual(c["trip"], t[int(c["code"])], places=3, msg=name)

    def test_past_full_scale_times_out_there(self):
        ends = 0
        for name, c in self.cases.items():
            v = verdict(c)
            if v in (63, -63) or (v is None and c["status"] == 3):
                self.assertEqual(c["status"], 3, name)
                self.assertEqual(abs(c["code"]), 63, name)
                if v is not None:
                    self.assertEqual(c["code"], v, name)
                    ends += 1
        self.assertGreater(ends, 100)

    def test_walk_never_comes_back(self):
        self.assertEqual([k for k, c in self.cases.items() if c["revisit"]], [])

    def test_search_and_one_walk_step_without_memory(self):
        # sign, six bits and one walk step: the fewest trials a calibration can take
        for name, c in self.group("even_").items():
            if c["status"] == 2:
                self.assertEqual(c["edges"], 1 + 8 * step_edges(c), name)

    def test_slicer_bench_window_covers_the_walks(self):
        worst = max(c["edges"] for p in ("even_", "memory_", "flip_")
                    for c in self.group(p).values() if c["status"] == 2)
        self.assertEqual((slicer.DECISIONS, slicer.DISCARD), (1, 1))
        self.assertLessEqual(worst, 1 + slicer.CAL_CYCLES)
        self.assertEqual(slicer.CAL_CYCLES, (8 + slicer.WALK) * slicer.TRIAL_EDGES)

    def test_lane_bench_window_covers_the_walks(self):
        worst = max(c["edges"] for c in self.group("lane_").values() if c["status"] == 2)
        self.assertEqual((lane.CAL_DECISIONS, lane.CAL_DISCARD), (4, 4))
        # the time-out acts on the edge after CAL_TIMEOUT edges from the start edge
        self.assertLessEqual(worst - 1, lane.CAL_TIMEOUT)
