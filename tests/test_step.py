"""Step script of the core bench."""

import unittest

from ngspice_run import errors, has_error, run_deck, value


class Step(unittest.TestCase):

    def test_step_with_overshoot(self):
        print("step: 0.1 V falling step, 480 ns decay, ringing at the start", flush=True)
        text = run_deck("step_known.sp")
        self.assertEqual(errors(text), [])
        self.assertAlmostEqual(value(text, "step"), 0.1, delta=0.0005)
        self.assertAlmostEqual(value(text, "tau_ns"), 480, delta=2)

    def test_short_decay(self):
        print("step: 40 mV falling step, 150 ns decay", flush=True)
        text = run_deck("step_short.sp")
        self.assertEqual(errors(text), [])
        self.assertAlmostEqual(value(text, "step"), 0.04, delta=0.0002)
        self.assertAlmostEqual(value(text, "tau_ns"), 150, delta=1)

    def test_rising_step_fails(self):
        print("step: sign swapped", flush=True)
        text = run_deck("step_rising.sp")
        self.assertTrue(has_error(text, "does not fall"))
        self.assertEqual(value(text, "step"), 0)

    def test_points_outside_the_run_fail(self):
        print("step: decay points after the end of the run", flush=True)
        text = run_deck("step_outside.sp")
        self.assertTrue(has_error(text, "outside the run"))

    def test_missing_wave_fails(self):
        print("step: no waveform", flush=True)
        text = run_deck("step_nowave.sp")
        self.assertTrue(has_error(text, "no such vector"))


if __name__ == "__main__":
    unittest.main()
