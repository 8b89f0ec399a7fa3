"""Operating point check of the small-signal benches."""

import unittest

from ngspice_run import errors, run_deck, value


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
        self.assertTrue(any("not the channel at rest" in line for line in errors(text)))

    def test_missing_solution_fails(self):
        print("opcheck: node with no DC path", flush=True)
        text = run_deck("opcheck_none.sp")
        self.assertTrue(any("operating point" in line for line in errors(text)))
        self.assertNotIn("Transient op finished", text)


if __name__ == "__main__":
    unittest.main()
