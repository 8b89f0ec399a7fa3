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


if __name__ == "__main__":
    unittest.main()
