"""Loop gain and phase margin script of the loops bench."""

import cmath
import math
import unittest

from ngspice_run import errors, has_error, run_deck, value, values


def loop_gain(frequency, gain, high_pass, low_pass):
    """Loop gain of ideal first-order sections at one frequency in Hz."""
    result = complex(gain)
    for corner in high_pass:
        result *= 1j * frequency / corner / (1 + 1j * frequency / corner)
    for corner in low_pass:
        result /= 1 + 1j * frequency / corner
    return result


def margins(gain, high_pass, low_pass):
    """Every unity crossing from 1 Hz to 10 GHz as (frequency, margin), found
    by bisection on a fine grid."""
    found = []
    grid = [10 ** (k / 1000) for k in range(10001)]
    for low, high in zip(grid, grid[1:]):
        above = abs(loop_gain(low, gain, high_pass, low_pass)) >= 1
        if above == (abs(loop_gain(high, gain, high_pass, low_pass)) >= 1):
            continue
        for _ in range(60):
            middle = math.sqrt(low * high)
            if (abs(loop_gain(middle, gain, high_pass, low_pass)) >= 1) == above:
                low = middle
            else:
                high = middle
        phase = math.degrees(cmath.phase(loop_gain(low, gain, high_pass, low_pass)))
        found.append((low, 180 - abs(phase)))
    return found


class Margin(unittest.TestCase):

    def test_two_pole_loop(self):
        print("tian: two poles, loaded amplifier output", flush=True)
        [(crossing, margin)] = margins(1000, [], [1e3, 1e6])
        text = run_deck("tian_two_pole.sp")
        self.assertEqual(errors(text), [])
        self.assertAlmostEqual(value(text, "margin"), margin, delta=0.3)
        self.assertAlmostEqual(value(text, "crossing") / crossing, 1, delta=0.01)

    def test_positive_feedback_is_refused(self):
        print("tian: sign swapped", flush=True)
        text = run_deck("tian_positive.sp")
        self.assertTrue(has_error(text, "positive"))
        self.assertEqual(value(text, "margin"), 0)

    def test_worse_of_two_crossings_in_both_orders(self):
        print("tian: two crossings, both orders", flush=True)
        cases = [([1e3, 1e3], [1e6, 1e8]), ([1e3, 1e-3], [1e6, 1e6])]
        text = run_deck("tian_two_crossings.sp")
        self.assertEqual(errors(text), [])
        printed = {name: values(text, name) for name in ("order_margin", "order_crossing")}
        self.assertEqual(len(printed["order_margin"]), 2)
        for k, (high_pass, low_pass) in enumerate(cases):
            found = margins(10, high_pass, low_pass)
            self.assertEqual(len(found), 2)
            self.assertGreater(abs(found[0][1] - found[1][1]), 20)
            crossing, margin = min(found, key=lambda pair: pair[1])
            self.assertAlmostEqual(printed["order_margin"][k], margin, delta=0.3)
            self.assertAlmostEqual(printed["order_crossing"][k] / crossing, 1, delta=0.01)

    def test_gain_below_unity_fails(self):
        print("tian: loop gain never reaches 1", flush=True)
        text = run_deck("tian_below.sp")
        self.assertTrue(has_error(text, "never reaches 1"))

    def test_gain_above_unity_at_the_end_fails(self):
        print("tian: loop gain above 1 at 10 GHz", flush=True)
        text = run_deck("tian_above.sp")
        self.assertTrue(has_error(text, "end of the sweep"))


if __name__ == "__main__":
    unittest.main()
