"""Trip point, ramp, linearity, threshold code and operating point scripts of the discriminator testbenches."""

import unittest

from ngspice_run import errors, has_error, run_deck, value


class TripPoint(unittest.TestCase):

    def test_rising_and_falling(self):
        print("trip: rise at 1.25, fall at 4.5", flush=True)
        text = run_deck("trip_rise_fall.sp")
        self.assertEqual(errors(text), [])
        self.assertAlmostEqual(value(text, "rise_at"), 1.25, delta=1e-6)
        self.assertAlmostEqual(value(text, "fall_at"), 4.5, delta=1e-6)

    def test_no_crossing_fails(self):
        print("trip: output below its level", flush=True)
        self.assertTrue(has_error(run_deck("trip_none.sp"), "never crosses"))

    def test_late_start_fails(self):
        print("trip: sweep that starts past the level", flush=True)
        self.assertTrue(has_error(run_deck("trip_late.sp"), "starts past"))


class Ramp(unittest.TestCase):

    def test_schmitt_trigger(self):
        print("ramp: Schmitt trigger folding at 12.952 and 11.648 mV", flush=True)
        text = run_deck("ramp_schmitt.sp")
        self.assertEqual(errors(text), [])
        self.assertAlmostEqual(value(text, "rise_mv"), 12.952, delta=0.03)
        self.assertAlmostEqual(value(text, "fall_mv"), 11.648, delta=0.03)


class Linearity(unittest.TestCase):

    def check(self, name, lsb, dnl, inl, monotonic):
        text = run_deck(name)
        self.assertEqual(errors(text), [])
        self.assertAlmostEqual(value(text, "dnl_lsb"), lsb, delta=1e-4)
        self.assertAlmostEqual(value(text, "dnl_dnl"), dnl, delta=1e-4)
        self.assertAlmostEqual(value(text, "dnl_inl"), inl, delta=1e-4)
        self.assertEqual(value(text, "dnl_monotonic"), monotonic)

    def test_larger_step_first(self):
        print("dnl: larger step error first", flush=True)
        self.check("dnl_first.sp", 1.98301, 0.31114, 0.19644, 1)

    def test_larger_step_last(self):
        print("dnl: larger step error last", flush=True)
        self.check("dnl_last.sp", 1.99869, 0.30085, 0.24984, 1)

    def test_step_back(self):
        print("dnl: one code below the one before", flush=True)
        self.check("dnl_line.sp", 1.99816, 1.25023, 1.04247, 0)

    def test_unsorted_fails(self):
        print("dnl: codes out of order", flush=True)
        self.assertTrue(has_error(run_deck("dnl_unsorted.sp"), "must ascend"))

    def test_two_codes_fail(self):
        print("dnl: two codes", flush=True)
        self.assertTrue(has_error(run_deck("dnl_short.sp"), "three codes"))


class ThresholdCode(unittest.TestCase):

    def test_code_173(self):
        print("threshold: code 173 at 1.7 V", flush=True)
        text = run_deck("threshold_pins.sp")
        self.assertEqual(errors(text), [])
        self.assertAlmostEqual(value(text, "pins"), 173*1.7, delta=1e-6)

    def test_code_out_of_range_fails(self):
        print("threshold: code 256", flush=True)
        self.assertTrue(has_error(run_deck("threshold_range.sp"), "whole number from 0 to 255"))


class OperatingPoint(unittest.TestCase):

    def test_rest_passes(self):
        print("disc_opcheck: divider at the rest levels", flush=True)
        text = run_deck("disc_opcheck_rest.sp")
        self.assertEqual(errors(text), [])
        self.assertAlmostEqual(value(text, "op_ibd"), 0.7, delta=1e-6)
        self.assertAlmostEqual(value(text, "op_supply_ua"), 50, delta=1e-3)

    def test_large_supply_current_fails(self):
        print("disc_opcheck: 1 mA of supply current", flush=True)
        self.assertTrue(has_error(run_deck("disc_opcheck_supply.sp"), "not the discriminator at rest"))

    def test_missing_solution_fails(self):
        print("disc_opcheck: node with no DC path", flush=True)
        text = run_deck("disc_opcheck_none.sp")
        self.assertTrue(has_error(text, "operating point"))
        self.assertNotIn("Transient op finished", text)


if __name__ == "__main__":
    unittest.main()
