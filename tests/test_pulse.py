"""Peak and pulse measurement scripts of the benches."""

import unittest

from ngspice_run import errors, has_error, run_deck, value, values


class Peak(unittest.TestCase):

    def test_coarse_gaussian(self):
        print("peak: gaussian sampled every 2 ns", flush=True)
        text = run_deck("peak_gauss.sp")
        self.assertEqual(errors(text), [])
        self.assertAlmostEqual(value(text, "peak_time") * 1e9, 2073.4, delta=0.1)
        self.assertAlmostEqual(value(text, "peak_value"), 0.5, delta=0.001)

    def test_larger_of_two_in_both_orders(self):
        print("peak: two peaks, both orders", flush=True)
        text = run_deck("peak_pair.sp")
        times = values(text, "order_time")
        self.assertEqual(len(times), 2)
        self.assertAlmostEqual(times[0] * 1e9, 2200, delta=0.1)
        self.assertAlmostEqual(times[1] * 1e9, 2050, delta=0.1)

    def test_negative_pulse_is_not_a_peak(self):
        print("peak: falling pulse", flush=True)
        text = run_deck("peak_negative.sp")
        self.assertAlmostEqual(value(text, "peak_value"), 0.0, delta=0.001)

    def test_window_outside_the_run_fails(self):
        print("peak: window outside the run", flush=True)
        text = run_deck("peak_empty.sp")
        self.assertTrue(has_error(text, "peak window"))


class Pulse(unittest.TestCase):

    def test_known_pulse(self):
        print("pulse: known amplitude, peaking time, undershoot and tail", flush=True)
        text = run_deck("pulse_known.sp")
        self.assertEqual(errors(text), [])
        self.assertAlmostEqual(value(text, "amplitude"), 0.5, delta=0.001)
        self.assertAlmostEqual(value(text, "baseline"), 0.1, delta=0.0005)
        self.assertAlmostEqual(value(text, "peaking_ns"), 70.0, delta=0.1)
        self.assertAlmostEqual(value(text, "undershoot_pct"), 2.0, delta=0.05)
        self.assertAlmostEqual(value(text, "tail_pct"), 0.8, delta=0.02)


if __name__ == "__main__":
    unittest.main()
