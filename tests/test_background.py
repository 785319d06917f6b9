"""The benches beside the lane lower their priority under the sign-off only."""
import os
import subprocess
import sys
import unittest
from pathlib import Path

BENCH = Path(__file__).resolve().parent.parent / "bench"
PROBE = f"import sys, os; sys.path.insert(0, {str(BENCH)!r}); import sim; sim.background(); print(os.nice(0))"


def niceness(env):
    base = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    r = subprocess.run([sys.executable, "-c", PROBE], env={**base, **env}, capture_output=True, text=True)
    if r.returncode != 0:
        raise AssertionError(r.stderr)
    return int(r.stdout.split()[-1])


class Background(unittest.TestCase):
    def test_under_signoff(self):
        self.assertEqual(niceness({"SIGNOFF_DIR": "/tmp"}) - os.nice(0), 10)

    def test_by_hand(self):
        self.assertEqual(niceness({}), os.nice(0))


if __name__ == "__main__":
    unittest.main()
