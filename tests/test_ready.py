"""Ready-time script of the power-up bench."""

import unittest

from ngspice_run import errors, has_error, run_deck, value, values


class Ready(unittest.TestCase):

    def test_known_pulses(self):
        print("ready: last miss at the fourth of six pulses", flush=True)
        text = run_deck("ready_known.sp")
        self.assertEqual(errors(text), [])
        self.assertAlmostEqual(value(text, "ready_us"), 45, delta=0.01)

    def test_pulses_in_another_order(self):
        print("ready: last miss at the third of six pulses", flush=True)
        text = run_deck("ready_order.sp")
        self.assertEqual(errors(text), [])
        self.assertAlmostEqual(value(text, "ready_us"), 35, delta=0.01)

    def test_unsettled_gain_fails(self):
        print("ready: no pulse before the last within 1%", flush=True)
        text = run_deck("ready_unsettled.sp")
        self.assertTrue(has_error(text, "no pulse before the last"))
        self.assertEqual(values(text, "ready_us"), [])

    def test_short_run_fails(self):
        print("ready: run ends before the settled pulse", flush=True)
        text = run_deck("ready_short.sp")
        self.assertTrue(has_error(text, "run ends before"))
        self.assertEqual(values(text, "ready_us"), [])

    def test_flat_run_fails(self):
        print("ready: no pulses at all", flush=True)
        text = run_deck("ready_flat.sp")
        self.assertTrue(has_error(text, "no amplitude"))
        self.assertEqual(values(text, "ready_us"), [])


if __name__ == "__main__":
    unittest.main()
