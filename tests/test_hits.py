"""Hit counting and timing script of the discriminator testbenches."""

import unittest

from ngspice_run import errors, has_error, run_deck, value, values


class Hits(unittest.TestCase):

    def test_known_edges(self):
        print("hits: two hits in the window, one after it", flush=True)
        text = run_deck("hits_known.sp")
        self.assertEqual(errors(text), [])
        self.assertEqual(value(text, "ht_count"), 2)
        self.assertAlmostEqual(value(text, "delay_ns"), 5.0, delta=0.05)
        self.assertAlmostEqual(value(text, "width_ns"), 500.0, delta=0.5)

    def test_first_hit_is_timed_in_both_orders(self):
        print("hits: short hit first", flush=True)
        text = run_deck("hits_order.sp")
        self.assertEqual(errors(text), [])
        self.assertEqual(value(text, "ht_count"), 2)
        self.assertAlmostEqual(value(text, "width_ns"), 100.0, delta=0.5)

    def test_falling_edge_is_not_a_hit(self):
        print("hits: output that idles high", flush=True)
        text = run_deck("hits_inverted.sp")
        self.assertEqual(errors(text), [])
        self.assertEqual(value(text, "ht_count"), 1)
        self.assertAlmostEqual(value(text, "delay_ns"), 505.0, delta=0.05)

    def test_window_outside_the_run_fails(self):
        print("hits: window after the run", flush=True)
        text = run_deck("hits_empty.sp")
        self.assertTrue(has_error(text, "hit window"))

    def test_missing_edges_fail(self):
        print("hits: no edge for a delay, no falling edge for a width", flush=True)
        text = run_deck("hits_none.sp")
        self.assertTrue(has_error(text, "hit delay"))
        self.assertTrue(has_error(text, "hit width"))


class Calibration(unittest.TestCase):

    def test_known_baselines_of_both_signs(self):
        print("calibrate: baselines of +33 and -33 mV, then one below the range", flush=True)
        text = run_deck("calibrate_known.sp")
        self.assertEqual(values(text, "th_found"), [56, 23, 0])
        self.assertEqual(len([line for line in errors(text) if "end of the code range" in line]), 1)

    def test_deck_without_hit_fails(self):
        print("calibrate: no hit in the deck", flush=True)
        text = run_deck("calibrate_nohit.sp")
        self.assertTrue(any("hit" in line for line in errors(text)))


if __name__ == "__main__":
    unittest.main()
