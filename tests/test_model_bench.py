"""Model bench measurements"""

import math
import pathlib
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent/"benches"))
import model  # noqa: E402

STEP = 0.1e-9
CASES = pathlib.Path(__file__).resolve().parent/"cases"


def lagged(time, source, tau):
    """First-order lag of a sampled waveform, exact for a linear ramp between samples."""
    out = np.zeros_like(source)
    decay = math.exp(-STEP/tau)
    for index in range(1, len(source)):
        out[index] = source[index - 1] + (out[index - 1] - source[index - 1])*decay \
            + (source[index] - source[index - 1])*(1 - tau/STEP*(1 - decay))
    return out


def core_current(gain, rise, residue, decay, charge=165e-15, start=2e-6, baseline=2e-10):
    """Current out of an ideal core: the pulse through a lag, plus its tail."""
    time = np.arange(0, 4e-6, STEP)
    height = charge/4e-9
    pulse = np.interp(time, [start, start + 1e-9, start + 4e-9, start + 5e-9], [0, height, height, 0],
                      left=0, right=0)
    fast = lagged(time, pulse, rise)
    tail = lagged(time, fast*residue, decay)
    return time, -gain*(fast + tail) + baseline


class CoreCharge(unittest.TestCase):

    def test_known_core(self):
        print("model bench: core with a known gain, rise, residue and decay")
        time, current = core_current(1.44, 3e-9, 0.02, 1.7e-6)
        found = model.charge_response(time, current, 2e-6, 165e-15)
        self.assertAlmostEqual(found["gain"], 1.44, delta=0.005*1.44)
        self.assertAlmostEqual(found["rise"], 3e-9, delta=0.2e-9)
        self.assertAlmostEqual(found["residue"], 0.02, delta=0.002)
        self.assertAlmostEqual(found["decay"], 1.7e-6, delta=0.1e-6)
        self.assertEqual(found["sign"], -1)

    def test_negative_residue_and_other_sizes(self):
        print("model bench: undershooting tail, larger gain and slower rise")
        time, current = core_current(5.9, 6e-9, -0.01, 1.2e-6, charge=40e-15)
        found = model.charge_response(time, current, 2e-6, 40e-15)
        self.assertAlmostEqual(found["gain"], 5.9, delta=0.03)
        self.assertAlmostEqual(found["rise"], 6e-9, delta=0.2e-9)
        self.assertAlmostEqual(found["residue"], -0.01, delta=0.0015)

    def test_no_tail(self):
        print("model bench: a core with no tail reads no residue")
        time, current = core_current(1.44, 3e-9, 0.0, 1.7e-6)
        found = model.charge_response(time, current, 2e-6, 165e-15)
        self.assertLess(abs(found["residue"]), 2e-4)

    def test_no_pulse(self):
        print("model bench: a core that drives no charge fails")
        time = np.arange(0, 4e-6, STEP)
        with self.assertRaises(model.BenchError):
            model.charge_response(time, np.full_like(time, 1e-10), 2e-6, 165e-15)

    def test_pulse_outside_run(self):
        print("model bench: a pulse with no baseline before it fails")
        time, current = core_current(1.44, 3e-9, 0.0, 1.7e-6)
        with self.assertRaises(model.BenchError):
            model.charge_response(time, current, 0.005e-6, 165e-15)

    def test_change_charge(self):
        print("model bench: charge of a range change against the current before it")
        time = np.arange(0, 8e-6, STEP)
        current = np.where(time < 4.5e-6, 1e-10, 3e-10) + np.where((time >= 4.5e-6) & (time < 4.51e-6), 2e-6, 0)
        charge = model.change_charge(time, current, 4.5e-6)
        self.assertAlmostEqual(charge, 2e-6*10e-9 + 2e-10*150e-9, delta=0.01*2e-14)


class CsaOutput(unittest.TestCase):

    def wave(self, step, decay, sign=-1.0):
        time = np.arange(0, 4e-6, 1e-9)
        after = time >= 2e-6 + 2.5e-9
        return time, 0.66 + sign*step*np.exp(-(time - 2e-6 - 2.5e-9)/decay)*after

    def test_known_step(self):
        print("model bench: CSA step and decay from a known fall")
        time, voltage = self.wave(0.12, 1.1e-6)
        gain, decay = model.csa_step(time, voltage, 2e-6, 165e-15)
        self.assertAlmostEqual(gain, 0.12/165e-15, delta=0.005*0.12/165e-15)
        self.assertAlmostEqual(decay, 1.1e-6, delta=0.02e-6)

    def test_rising_step_fails(self):
        print("model bench: a CSA output that rises fails")
        time, voltage = self.wave(0.12, 1.1e-6, sign=1.0)
        with self.assertRaises(model.BenchError):
            model.csa_step(time, voltage, 2e-6, 165e-15)

    def test_remaining(self):
        print("model bench: CSA step left at a range change")
        time, voltage = self.wave(0.12, 1.1e-6)
        left = model.remaining(time, voltage, 3.5e-6, 2e-6)
        self.assertAlmostEqual(left, 0.12*math.exp(-(1.5e-6 - 2.5e-9 - 10e-9)/1.1e-6), delta=2e-4)
        with self.assertRaises(model.BenchError):
            model.remaining(time, voltage, 3.5e-6, 0.005e-6)

    def test_switch_law_in_both_orders(self):
        print("model bench: range-change charge against the CSA step left, in both orders")
        for first, second in (((0.5, -20.0), (23.0, -55.0)), ((23.0, -55.0), (0.5, -20.0))):
            offset, slope = model.switch_law(first, second)
            self.assertAlmostEqual(slope, -35.0/22.5)
            self.assertAlmostEqual(offset, -20.0 + 35.0/22.5*0.5)
        with self.assertRaises(model.BenchError):
            model.switch_law((1.0, 2.0), (1.0, 3.0))


class ShaperFits(unittest.TestCase):

    def test_known_transimpedance(self):
        print("model bench: shaper1 transimpedance with a known pole and lag")
        frequency = np.geomspace(1e3, 1e9, 121)
        s = 2j*np.pi*frequency
        response = -1e5/((1 + s*42e-9)*(1 + s*1.7e-9))
        resistance, tau, lag = model.first_order_lag(frequency, response)
        self.assertAlmostEqual(resistance, 1e5, delta=10)
        self.assertAlmostEqual(tau, 42e-9, delta=0.05e-9)
        self.assertAlmostEqual(lag, 1.7e-9, delta=0.05e-9)

    def test_pole_order(self):
        print("model bench: the larger time constant is the shaper's, in either order")
        frequency = np.geomspace(1e3, 1e9, 121)
        s = 2j*np.pi*frequency
        first = model.first_order_lag(frequency, -1e5/((1 + s*3e-9)*(1 + s*50e-9)))
        second = model.first_order_lag(frequency, -1e5/((1 + s*50e-9)*(1 + s*3e-9)))
        self.assertAlmostEqual(first[1], 50e-9, delta=0.05e-9)
        self.assertAlmostEqual(second[1], 50e-9, delta=0.05e-9)
        self.assertAlmostEqual(first[2], 3e-9, delta=0.05e-9)

    def test_not_inverting(self):
        print("model bench: a non-inverting shaper1 fails")
        frequency = np.geomspace(1e3, 1e9, 121)
        with self.assertRaises(model.BenchError):
            model.first_order_lag(frequency, 1e5/(1 + 2j*np.pi*frequency*42e-9))

    def test_flat(self):
        print("model bench: a response that never falls fails")
        frequency = np.geomspace(1e3, 1e9, 121)
        with self.assertRaises(model.BenchError):
            model.first_order_lag(frequency, np.full(121, -1e5 + 0j))


class Noise(unittest.TestCase):

    def test_variance(self):
        print("model bench: output noise of a flat front end and a flat shaper2")
        frequency = np.linspace(0, 1e6, 1001)
        front = np.full_like(frequency, 1e-8)
        own = np.full_like(frequency, 3e-8)
        variance = model.output_variance(frequency, front, np.full(1001, 2 + 0j), own)
        self.assertAlmostEqual(variance, (4e-16 + 9e-16)*1e6, delta=1e-12)

    def test_quadratic(self):
        print("model bench: noise power through three detector capacitances")
        a, b, c = model.quadratic([(20, 4 + 40 + 400), (2, 4 + 4 + 4), (10, 4 + 20 + 100)])
        self.assertAlmostEqual(a, 4)
        self.assertAlmostEqual(b, 2)
        self.assertAlmostEqual(c, 1)
        with self.assertRaises(model.BenchError):
            model.quadratic([(2, 1), (2, 1), (10, 3)])

    def test_electrons(self):
        print("model bench: ENC of 1 mV rms at 20 mV/fC")
        self.assertAlmostEqual(model.electrons(1.0, 20.0), 1e-15/0.020/model.ELECTRON*1e-3, delta=0.5)


class Discriminator(unittest.TestCase):

    KNOWN = {"disc_trip40_mv": 1.5, "disc_fall40_mv": -1.8, "disc_trip140_mv": 211.5, "disc_fall140_mv": 208.2,
             "disc_delay_ns": 5.0}

    def test_known_figures(self):
        print("model bench: discriminator parameters from known trip points and delay")
        found = model.disc_parameters(self.KNOWN)
        self.assertAlmostEqual(found["DISC_TRIP40_MV"], 1.5)
        self.assertAlmostEqual(found["DISC_LSB_MV"], 2.1)
        self.assertAlmostEqual(found["DISC_HYST_MV"], 3.3)
        self.assertAlmostEqual(found["DISC_DELAY_NS"], 5.0)

    def test_swapped_codes_fail(self):
        print("model bench: trip points of the two codes swapped")
        swapped = dict(self.KNOWN, disc_trip40_mv=211.5, disc_trip140_mv=1.5, disc_fall140_mv=-1.8)
        with self.assertRaises(model.BenchError):
            model.disc_parameters(swapped)

    def test_swapped_edges_fail(self):
        print("model bench: rising and falling trip points swapped")
        with self.assertRaises(model.BenchError):
            model.disc_parameters(dict(self.KNOWN, disc_trip140_mv=208.2, disc_fall140_mv=211.5))

    def test_negative_delay_fails(self):
        with self.assertRaises(model.BenchError):
            model.disc_parameters(dict(self.KNOWN, disc_delay_ns=-5.0))

    def test_missing_or_garbled_figure_fails(self):
        print("model bench: a discriminator figure missing or not a number")
        for name in self.KNOWN:
            if name == "disc_fall40_mv":
                continue
            with self.assertRaises(model.BenchError, msg=name):
                model.disc_parameters({key: value for key, value in self.KNOWN.items() if key != name})
            with self.assertRaises(model.BenchError, msg=name):
                model.disc_parameters(dict(self.KNOWN, **{name: float("nan")}))

    def run_deck(self, netlist):
        """The discriminator testbench on a netlist from tests/cases, with a
        header that stands in for signoff's at 1.8 V and 27 C."""
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            (folder/".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
            header = folder/"header.spice"
            header.write_text(".param vdd=1.8\n.temp 27\n")
            text = model.prepare_deck(model.ROOT/"benches"/"model_disc.sp", header, CASES/netlist)
            return model.figures(model.run_ngspice(folder, "model_disc", text))

    def test_known_deck(self):
        """The behavioural discriminator trips at 1.5 mV + (code - 40) x 2.1 mV,
        with 3.3 mV of hysteresis and 5 ns of delay. The slow ramp adds 0.01 mV."""
        print("model bench: discriminator testbench on a known behavioural discriminator")
        found = model.disc_parameters(self.run_deck("disc_known.spice"))
        self.assertAlmostEqual(found["DISC_TRIP40_MV"], 1.51, delta=0.02)
        self.assertAlmostEqual(found["DISC_LSB_MV"], 2.1, delta=0.001)
        self.assertAlmostEqual(found["DISC_HYST_MV"], 3.3, delta=0.03)
        self.assertAlmostEqual(found["DISC_DELAY_NS"], 5.0, delta=0.05)

    def test_stuck_deck_fails(self):
        print("model bench: discriminator testbench on a hit that never rises")
        with self.assertRaises(model.BenchError):
            self.run_deck("disc_stuck.spice")


class Files(unittest.TestCase):

    def write(self, folder, text):
        path = pathlib.Path(folder, "data.txt")
        path.write_text(text)
        return path

    def test_columns(self):
        print("model bench: real and complex columns by name")
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, " frequency z1 z1 x\n 1 2 3 4\n 5 6 7 8\n 9 10 11 12\n")
            found = model.read_columns(path, ["frequency", "z1", "x"])
            self.assertEqual(list(found["z1"]), [2 + 3j, 6 + 7j, 10 + 11j])
            self.assertEqual(list(found["x"]), [4, 8, 12])

    def test_bad_files(self):
        print("model bench: a missing, short, garbled or incomplete file fails")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(model.BenchError):
                model.read_columns(pathlib.Path(folder, "none.txt"), ["time"])
            for text in (" time\n", " time x\n 1 2\n 3 nan\n 5 6\n", " time x\n 1 2\n 3 oops\n 5 6\n",
                         " time x\n 1 2\n 3\n 5 6\n"):
                with self.assertRaises(model.BenchError):
                    model.read_columns(self.write(folder, text), ["time", "x"])
            with self.assertRaises(model.BenchError):
                model.read_columns(self.write(folder, " time x\n 1 2\n 3 4\n 5 6\n"), ["time", "y"])

    def test_figures(self):
        print("model bench: printed figures, the first of each name")
        found = model.figures("gain_high = 4.9\nnoise: x = y\ngain_high = 4.8\n code = 3\nError: x = 2 3\n")
        self.assertEqual(found, {"gain_high": 4.9, "code": 3.0})
        with self.assertRaises(model.BenchError):
            model.need(found, ["gain_low"], "a test")

    def test_error_lines(self):
        print("model bench: error lines, and figures that only look like them")
        text = "error_pct = 5.2\nError: no such vector\n  ERROR: bad\nerrors = 1\nno Error here\n"
        self.assertEqual(model.error_lines(text), ["Error: no such vector", "  ERROR: bad"])

    def test_deck(self):
        print("model bench: a testbench with signoff's cells and the trim code")
        with tempfile.TemporaryDirectory() as folder:
            source = pathlib.Path(folder, "benches", "bench.sp")
            source.parent.mkdir()
            source.write_text("* title\n.include ../spice/core.spice\n.include ../spice/pavcsa.spice\n"
                              ".include stimulus.inc\n.lib /x/sky130.lib.spice tt\n.csparam code=3\nx1 a b c\n")
            text = model.prepare_deck(source, "/h.spice", "/n.spice", 6)
            lines = text.splitlines()
            self.assertEqual(lines[:3], ["* title", ".include /h.spice", ".include /n.spice"])
            self.assertNotIn("core.spice", text)
            self.assertNotIn(".lib", text)
            self.assertIn(f".include {pathlib.Path(folder).resolve()}/spice/pavcsa.spice", text)
            self.assertIn(".csparam code=6", text)
            source.write_text("* title\nx1 a b c\n")
            with self.assertRaises(model.BenchError):
                model.prepare_deck(source, "/h.spice", "/n.spice", 6)


if __name__ == "__main__":
    unittest.main()
