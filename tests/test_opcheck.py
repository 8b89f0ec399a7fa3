"""Operating point check of the small-signal benches."""

import unittest

from ngspice_run import errors, has_error, run_deck, value


class OperatingPoint(unittest.TestCase):

    def test_channel_at_rest_passes(self):
        print("opcheck: dividers at the rest levels", flush=True)
        text = run_deck("opcheck_rest.sp")
        self.assertEqual(errors(text), [])
        self.assertAlmostEqual(value(text, "op_in"), 0.6, delta=1e-6)
        self.assertAlmostEqual(value(text, "op_supply_ma"), 4.2, delta=1e-6)

    def test_stuck_output_fails(self):
        print("opcheck: one output at the supply", flush=True)
        text = run_deck("opcheck_stuck.sp")
        self.assertTrue(has_error(text, "not the channel at rest"))

    def test_missing_solution_fails(self):
        print("opcheck: node with no DC path", flush=True)
        text = run_deck("opcheck_none.sp")
        self.assertTrue(has_error(text, "operating point"))
        self.assertNotIn("Transient op finished", text)

    def test_bandgap_at_rest_passes(self):
        print("opcheck: bandgap divider at 1.2 V", flush=True)
        text = run_deck("opcheck_bandgap_rest.sp")
        self.assertEqual(errors(text), [])
        self.assertAlmostEqual(value(text, "op_vbg"), 1.2, delta=1e-4)
        self.assertAlmostEqual(value(text, "op_supply_ua"), 7.2, delta=1e-3)

    def test_bandgap_off_fails(self):
        print("opcheck: bandgap in its zero-current state", flush=True)
        text = run_deck("opcheck_bandgap_off.sp")
        self.assertTrue(has_error(text, "not the bandgap at rest"))

    def test_bandgap_without_vbg_fails(self):
        print("opcheck: bandgap mode on a deck without vbg", flush=True)
        text = run_deck("opcheck_bandgap_novbg.sp")
        self.assertNotEqual(errors(text), [])
        self.assertEqual(len([line for line in text.splitlines() if line.startswith("op_vbg =")]), 0)

    def test_shaper2_at_rest_passes(self):
        print("opcheck: shaper2 dividers at the rest levels", flush=True)
        text = run_deck("opcheck_shaper2_rest.sp")
        self.assertEqual(errors(text), [])
        self.assertAlmostEqual(value(text, "op_inp"), 0.6, delta=1e-6)
        self.assertAlmostEqual(value(text, "op_supply_ma"), 0.78, delta=1e-6)

    def test_shaper2_outputs_apart_fail(self):
        print("opcheck: shaper2 outputs at 1.2 and 0.6 V", flush=True)
        text = run_deck("opcheck_shaper2_swapped.sp")
        self.assertTrue(has_error(text, "not shaper2 at rest"))

    def test_shaper2_on_channel_current_fails(self):
        print("opcheck: shaper2 mode on 4.2 mA", flush=True)
        text = run_deck("opcheck_shaper2_channel.sp")
        self.assertTrue(has_error(text, "not shaper2 at rest"))

    def test_shaper1_at_rest_passes(self):
        print("opcheck: shaper1 divider at 0.55 V", flush=True)
        text = run_deck("opcheck_shaper1_rest.sp")
        self.assertEqual(errors(text), [])
        self.assertAlmostEqual(value(text, "op_in"), 0.55, delta=1e-4)
        self.assertAlmostEqual(value(text, "op_out"), 0.55, delta=1e-4)
        self.assertAlmostEqual(value(text, "op_supply_ma"), 0.2, delta=1e-4)

    def test_shaper1_stuck_output_fails(self):
        print("opcheck: shaper1 output at the supply", flush=True)
        text = run_deck("opcheck_shaper1_stuck.sp")
        self.assertTrue(has_error(text, "not shaper1 at rest"))


if __name__ == "__main__":
    unittest.main()
