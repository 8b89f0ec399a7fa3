"""Pole pair fit of the shaper2 bench."""

import unittest

from ngspice_run import errors, has_error, run_deck, value, values


class PolePair(unittest.TestCase):

    def test_known_pair_with_lag(self):
        print("biquad: 4.88 MHz, zeta 0.8, 3 ns pole, gain 3.7", flush=True)
        text = run_deck("biquad_known.sp")
        self.assertEqual(errors(text), [])
        self.assertAlmostEqual(value(text, "gain"), 3.7, delta=0.01)
        self.assertAlmostEqual(value(text, "fn") / 4.88e6, 1, delta=0.005)
        self.assertAlmostEqual(value(text, "zeta"), 0.8, delta=0.005)
        self.assertAlmostEqual(value(text, "lag") * 1e9, 3.0, delta=0.05)
        self.assertLess(value(text, "misfit"), 0.1)

    def test_real_pole_on_either_side_of_the_pair(self):
        print("biquad: real pole faster, then slower, than the pair", flush=True)
        text = run_deck("biquad_order.sp")
        self.assertEqual(errors(text), [])
        fn = values(text, "order_fn")
        zeta = values(text, "order_zeta")
        lag = values(text, "order_lag")
        self.assertEqual(len(fn), 2)
        for k, (frequency, damping, pole) in enumerate([(4.88e6, 0.8, 3e-9), (20e6, 0.5, 30e-9)]):
            self.assertAlmostEqual(fn[k] / frequency, 1, delta=0.005)
            self.assertAlmostEqual(zeta[k], damping, delta=0.005)
            self.assertAlmostEqual(lag[k] / pole, 1, delta=0.02)

    def test_inverting_response_keeps_its_sign(self):
        print("biquad: gain of -3.7", flush=True)
        text = run_deck("biquad_inverted.sp")
        self.assertEqual(errors(text), [])
        self.assertAlmostEqual(value(text, "gain"), -3.7, delta=0.01)
        self.assertAlmostEqual(value(text, "fn") / 4.88e6, 1, delta=0.005)

    def test_missing_transfer_fails(self):
        print("biquad: no transfer vector", flush=True)
        text = run_deck("biquad_missing.sp")
        self.assertTrue(has_error(text, "bq_h"))
        self.assertEqual(value(text, "fn"), 0)

    def test_flat_response_fails(self):
        print("biquad: resistive divider", flush=True)
        text = run_deck("biquad_flat.sp")
        self.assertTrue(has_error(text, "never falls"))
        self.assertEqual(value(text, "fn"), 0)

    def test_single_pole_fails(self):
        print("biquad: one real pole", flush=True)
        text = run_deck("biquad_first_order.sp")
        self.assertTrue(has_error(text, "pole pair"))
        self.assertEqual(value(text, "fn"), 0)


if __name__ == "__main__":
    unittest.main()
