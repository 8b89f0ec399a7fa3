"""Supply noise integral of the supply bench."""

import math
import unittest

from ngspice_run import errors, has_error, run_deck, value, values


def lowpass_electrons(corner, gain):
    """Input charge of the band's white noise through a first-order low-pass."""
    integral = corner * (math.atan(1e8 / corner) - math.atan(1e4 / corner))
    return 1e-3 * math.sqrt(integral / (1e8 - 1e4)) / gain


class SupplyCharge(unittest.TestCase):

    def test_flat_transfer_past_the_band(self):
        print("supply: flat transfer swept from 1 kHz to 1 GHz", flush=True)
        text = run_deck("supply_flat.sp")
        self.assertEqual(errors(text), [])
        self.assertAlmostEqual(value(text, "flat"), 100.0, delta=0.1)
        self.assertAlmostEqual(value(text, "flat_4mhz"), 1.0, delta=0.001)

    def test_lowpass_and_three_times_larger(self):
        print("supply: 1 MHz low-pass, then the same times three", flush=True)
        text = run_deck("supply_lowpass.sp")
        self.assertEqual(errors(text), [])
        expected = lowpass_electrons(1e6, 1e-6)
        self.assertAlmostEqual(value(text, "lowpass") / expected, 1, delta=0.005)
        self.assertAlmostEqual(value(text, "lowpass_three") / expected, 3, delta=0.015)
        self.assertAlmostEqual(value(text, "lowpass_4mhz"), 1 / math.sqrt(17), delta=0.002)
        self.assertAlmostEqual(value(text, "lowpass_three_4mhz"), 3 / math.sqrt(17), delta=0.006)

    def test_operating_point_only_fails(self):
        print("supply: no .ac plot", flush=True)
        text = run_deck("supply_noac.sp")
        self.assertTrue(has_error(text, "no .ac sweep"))
        self.assertEqual(values(text, "noac"), [])

    def test_failed_run_fails(self):
        print("supply: .ac without an operating point", flush=True)
        text = run_deck("supply_failed.sp")
        self.assertTrue(has_error(text, "no .ac sweep"))
        self.assertEqual(values(text, "failed"), [])

    def test_narrow_sweep_fails(self):
        print("supply: sweep that stops at 1 MHz", flush=True)
        text = run_deck("supply_narrow.sp")
        self.assertTrue(has_error(text, "100 MHz"))
        self.assertEqual(values(text, "narrow"), [])

    def test_missing_gain_or_transfer_fails(self):
        print("supply: no gain per electron, then no transfer", flush=True)
        text = run_deck("supply_nogain.sp")
        self.assertTrue(has_error(text, "sp_gain"))
        self.assertTrue(has_error(text, "sp_h"))
        self.assertEqual(values(text, "nogain"), [])
        self.assertEqual(values(text, "notransfer"), [])


if __name__ == "__main__":
    unittest.main()
