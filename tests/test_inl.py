"""Linearity fit of the linearity bench."""

import unittest

from ngspice_run import errors, has_error, run_deck, value


class Linearity(unittest.TestCase):

    def test_known_bump(self):
        print("inl: one bump of 0.1 in a line of slope 1", flush=True)
        text = run_deck("inl_known.sp")
        self.assertEqual(errors(text), [])
        self.assertAlmostEqual(value(text, "rising_pct"), 1.99005, delta=0.001)
        self.assertAlmostEqual(value(text, "falling_pct"), 1.99005, delta=0.001)

    def test_two_points_fail(self):
        print("inl: two points", flush=True)
        text = run_deck("inl_short.sp")
        self.assertTrue(has_error(text, "three points"))


if __name__ == "__main__":
    unittest.main()
