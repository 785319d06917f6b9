"""Bit weights and order of the trim bit check (bench/trim_bits.py)."""
import contextlib
import io
import unittest

import numpy as np

import trim_bits

MV = 1e-3


def trips(lsb=1.2, offset=3.0, weight=None):
    """Trips (V) of every code the check runs: offset - code * lsb, with weight {bit: codes it is
    worth} replacing a bit's binary value."""
    weight = weight or {}
    out = {}
    for code in trim_bits.CODES:
        mag = abs(code)
        worth = sum(weight.get(k, 1 << k) for k in range(trim_bits.BITS) if mag >> k & 1)
        out[code] = (offset - np.sign(code) * worth * lsb) * MV
    return out


class BitFigures(unittest.TestCase):
    def fails(self, fn, *args):
        with contextlib.redirect_stderr(io.StringIO()), self.assertRaises(SystemExit):
            fn(*args)

    def test_binary_trim_passes(self):
        weights, disorder = trim_bits.bit_figures(trips())
        for w in weights:
            self.assertAlmostEqual(w / MV, 1.2, places=9)
        self.assertEqual(disorder, [])
        self.assertEqual(trim_bits.problems(weights, disorder), [])

    def test_swapped_bits_one_and_four_fail(self):
        weights, disorder = trim_bits.bit_figures(trips(weight={1: 16, 4: 2}))
        self.assertAlmostEqual(weights[1] / MV, 1.2 * 8, places=9)
        self.assertAlmostEqual(weights[4] / MV, 1.2 / 8, places=9)
        self.assertEqual(disorder, [-8, -2, 4, 16])
        bad = trim_bits.problems(weights, disorder)
        self.assertTrue(any(p.startswith("bit 1 ") for p in bad))
        self.assertTrue(any(p.startswith("bit 4 ") for p in bad))

    def test_a_bit_at_twice_and_a_half_its_value_fails(self):
        for bit in (0, 5):
            heavy = trips(weight={bit: 2.5 * (1 << bit)})
            bad = trim_bits.problems(*trim_bits.bit_figures(heavy))
            self.assertEqual([p for p in bad if p.startswith("bit ")], [f"bit {bit} weighs 2.50 of the median"])
            light = trips(weight={bit: 0.4 * (1 << bit)})
            self.assertTrue(any(p.startswith(f"bit {bit} ") for p in trim_bits.problems(*trim_bits.bit_figures(light))))

    def test_uneven_but_binary_enough_passes(self):
        weights, disorder = trim_bits.bit_figures(trips(weight={0: 1.8, 5: 32 * 0.6}))
        self.assertEqual(trim_bits.problems(weights, disorder), [])

    def test_reversed_sign_fails(self):
        t = trips()
        flipped = {c: -v for c, v in t.items()}
        bad = trim_bits.problems(*trim_bits.bit_figures(flipped))
        self.assertTrue(bad[0].startswith("median bit weight"))
        self.assertGreater(len(bad), 5)

    def test_missing_or_nan_trip_fails(self):
        t = trips()
        del t[-8]
        self.fails(trim_bits.bit_figures, t)
        t = trips()
        t[16] = float("nan")
        self.fails(trim_bits.bit_figures, t)

    def test_codes_both_signs_of_every_bit(self):
        self.assertEqual(sorted(trim_bits.CODES), [-32, -16, -8, -4, -2, -1, 0, 1, 2, 4, 8, 16, 32])


if __name__ == "__main__":
    unittest.main()
