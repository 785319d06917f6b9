"""The cost figure of every bench and the table that `make test` prints from signoff's output."""
import contextlib
import io
import os
import subprocess
import sys
import tempfile
import time
import unittest
from pathlib import Path

import cost_table
import sim


def bench_folder(root, run, bench, corner, log, minutes=None):
    d = Path(root, run, "spec", bench, corner)
    d.mkdir(parents=True)
    (d / "command.log.cmd").write_text("cd . && python3 bench/x.py\n")
    (d / "command.log").write_text(log)
    if minutes is not None:
        t = time.time()
        os.utime(d / "command.log.cmd", (t - 60 * minutes, t - 60 * minutes))
        os.utime(d / "command.log", (t, t))
    return d


class ChildCpu(unittest.TestCase):
    def test_a_busy_child_is_counted(self):
        before = sim.child_cpu_s()
        subprocess.run([sys.executable, "-c", "x = 0\nfor i in range(3_000_000): x += i"], check=True)
        spent = sim.child_cpu_s() - before
        self.assertGreater(spent, 0.02)
        self.assertLess(spent, 30)

    def test_the_figure_is_printed_in_minutes(self):
        out = io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(io.StringIO()):
            sim.cost_figures()
        lines = [ln for ln in out.getvalue().splitlines() if ln.startswith("core_minutes = ")]
        self.assertEqual(len(lines), 1)
        self.assertAlmostEqual(float(lines[0].split("=")[1]), sim.child_cpu_s() / 60, delta=0.01)


class Table(unittest.TestCase):
    def test_known_answer(self):
        with tempfile.TemporaryDirectory() as root:
            bench_folder(root, "", "pi", "typ", "inl_deg = 2.1\ncore_minutes = 12.5\n", minutes=7.0)
            bench_folder(root, "", "lane", "slow", "errors = 0\ncore_minutes = 33.25\n", minutes=30.0)
            bench_folder(root, "faults/weak_trim", "model", "fast", "core_minutes = 9\n", minutes=4.0)
            lines = cost_table.table(root)
        rows = {tuple(c.strip() for c in ln.strip("|").split("|")[:3]): ln for ln in lines[2:-1]}
        self.assertIn("| 12.5 | 7.0 |", rows[("sign-off", "pi", "typ")])
        self.assertIn("| 33.2 | 30.0 |", rows[("sign-off", "lane", "slow")])
        self.assertIn("| 9.0 | 4.0 |", rows[("faults/weak_trim", "model", "fast")])
        self.assertIn("54.8", lines[-1])
        self.assertIn("0 of 3", lines[-1])

    def test_a_bench_without_the_figure_reads_missing_not_zero(self):
        with tempfile.TemporaryDirectory() as root:
            bench_folder(root, "", "logic", "nominal", "failures = 0\n", minutes=5.0)
            bench_folder(root, "", "pi", "typ", "core_minutes = 1.5\n", minutes=1.0)
            lines = cost_table.table(root)
        logic = [ln for ln in lines if "| logic |" in ln][0]
        self.assertIn("| missing | 5.0 |", logic)
        self.assertIn("1 of 2", lines[-1])
        self.assertIn("1.5", lines[-1])

    def test_a_bench_without_corners_is_listed(self):
        with tempfile.TemporaryDirectory() as root:
            d = Path(root, "spec", "logic")
            d.mkdir(parents=True)
            (d / "command.log.cmd").write_text("python3 bench/logic.py\n")
            (d / "command.log").write_text("failures = 0\n")
            lines = cost_table.table(root)
        self.assertIn("| sign-off | logic | - | missing |", lines[2])

    def test_a_garbled_figure_reads_missing(self):
        for text in ("core_minutes = 2.5.1\n", "core_minutes = nan\n", "core_minutes = -3\n"):
            with self.subTest(text=text):
                self.assertIsNone(cost_table.core_minutes(text))
        self.assertEqual(cost_table.core_minutes("core_minutes = 4\nx = 1\ncore_minutes = 6.5\n"), 6.5)

    def test_a_missing_log_or_command_file_reads_missing(self):
        with tempfile.TemporaryDirectory() as root:
            d = bench_folder(root, "", "pi", "typ", "core_minutes = 1\n")
            (d / "command.log.cmd").unlink()
            self.assertIsNone(cost_table.wall_minutes(d))

    def test_no_output_is_said_plainly(self):
        with tempfile.TemporaryDirectory() as root:
            self.assertIn("no bench runs", cost_table.table(root)[0])
