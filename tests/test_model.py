"""SystemVerilog channel model and its testbenches in Icarus Verilog."""

import math
import pathlib
import re
import shutil
import subprocess
import tempfile
import unittest

from ngspice_run import errors, value, values

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
CASES = ROOT / "tests" / "cases"


def apply_patch(path, patch):
    """Apply each hunk of a unified diff to the file at path. A hunk whose old
    lines are not found exactly once fails."""
    text = path.read_text()
    lines = patch.read_text().splitlines()
    hunks = []
    start = next(index for index, line in enumerate(lines) if line.startswith("--- ")) + 2
    for line in lines[start:]:
        if line.startswith("@@"):
            hunks.append(([], []))
        elif hunks and line[:1] in (" ", ""):
            hunks[-1][0].append(line[1:])
            hunks[-1][1].append(line[1:])
        elif hunks and line.startswith("-"):
            hunks[-1][0].append(line[1:])
        elif hunks and line.startswith("+"):
            hunks[-1][1].append(line[1:])
    if not hunks:
        raise AssertionError(f"{patch.name} holds no hunk")
    for old, new in hunks:
        old_text = "\n".join(old) + "\n"
        if text.count(old_text) != 1:
            raise AssertionError(f"{patch.name} does not apply to {path.name}")
        text = text.replace(old_text, "\n".join(new) + "\n")
    path.write_text(text)


def simulate(bench, parameters="model_params_example.svh", patch=None, overrides=(), model=True, timeout=120):
    """Compile the model with a testbench in a fresh folder and run it. bench is a
    file in model/ or tests/cases/, parameters a file in tests/cases/ that is
    copied in as pavcsa_params.svh (None leaves it out), and patch a planted bug
    applied to the copy of the model, which model=False leaves out. Returns the
    compile and run results."""
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        sources = folder / "model"
        shutil.copytree(MODEL, sources, ignore=shutil.ignore_patterns("pavcsa_params.svh"))
        if patch:
            apply_patch(sources / "pavcsa.sv", CASES / patch)
        included = folder / "parameters"
        included.mkdir()
        if parameters:
            shutil.copy(CASES / parameters, included / "pavcsa_params.svh")
        bench_path = sources / bench if (sources / bench).exists() else CASES / bench
        top = bench_path.stem
        command = ["iverilog", "-g2012", "-I", str(sources), "-I", str(included), "-o", str(folder / "sim")]
        command += [f"-P{top}.{name}={setting}" for name, setting in overrides]
        command += [str(sources / "pavcsa.sv")] if model else []
        command += [str(bench_path)]
        built = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
        if built.returncode != 0:
            return built, None
        ran = subprocess.run(["vvp", "-n", str(folder / "sim")], cwd=folder, capture_output=True, text=True,
                             timeout=timeout)
        return built, ran


def run(bench, **options):
    """Compile and run, fail on a compile error, and return the run's exit status and output."""
    built, ran = simulate(bench, **options)
    if built.returncode != 0:
        raise AssertionError(f"{bench} does not compile:\n{built.stdout}{built.stderr}")
    return ran.returncode, ran.stdout + ran.stderr


def parameters(name):
    """The localparams of a parameter file in tests/cases, as numbers. A value
    may be plain arithmetic on numbers."""
    found = {}
    for match in re.finditer(r"localparam\s+(?:real|int)\s+(\w+)\s*=\s*([^;]+);", (CASES / name).read_text()):
        text = match.group(2)
        if not re.fullmatch(r"[\d\s.eE+\-*/()]+", text):
            raise AssertionError(f"{name}: {match.group(1)} is not a number")
        found[match.group(1)] = float(eval(text))
    return found


def residual_mv(p, suffix, charge_fc, delay_ns):
    """CSA step left delay_ns after the start of a trapezoid pulse, whose
    charge arrives on average 2.5 ns after its start."""
    return charge_fc * p[f"CSA_GAIN_{suffix}_MV_FC"] * math.exp(-(delay_ns - 2.5) / p[f"CSA_DECAY_{suffix}_NS"])


def equations_pulse(p, suffix, charge_fc, step_ns=0.02, end_ns=1000.0):
    """Peak, peaking time and last value of the model's equations for one
    trapezoid of the channel testbench, baseline left out, by Runge-Kutta at a
    fine step on the exact current."""
    wn = 2 * math.pi * p["S2_FN_MHZ"] * 1e-3
    height = charge_fc / 4.0

    def current(t):
        if t <= 0 or t >= 5:
            return 0.0
        return height * min(t, 1.0, 5.0 - t)

    def slope(x, i):
        feedback, tail, shaper1, lag, shaper2, shaper2_slope = x
        charge_in = p["CORE_GAIN_" + suffix] * (feedback + tail)
        return [(i - feedback) / p[f"CORE_RISE_{suffix}_NS"],
                (p["CORE_RESIDUE_" + suffix] * feedback - tail) / p[f"CORE_DECAY_{suffix}_NS"],
                -shaper1 / p["S1_DECAY_NS"] + p["S1_GAIN_MV_FC"] * 1e-3 * charge_in,
                (shaper1 - lag) / (p["S1_LAG_NS"] + p["S2_LAG_NS"]),
                shaper2_slope,
                p["S2_GAIN"] * wn * wn * lag - 2 * p["S2_ZETA"] * wn * shaper2_slope - wn * wn * shaper2]

    x = [0.0] * 6
    wave = [0.0]
    for k in range(round(end_ns / step_ns)):
        t = k * step_ns
        k1 = slope(x, current(t))
        k2 = slope([a + step_ns / 2 * b for a, b in zip(x, k1)], current(t + step_ns / 2))
        k3 = slope([a + step_ns / 2 * b for a, b in zip(x, k2)], current(t + step_ns / 2))
        k4 = slope([a + step_ns * b for a, b in zip(x, k3)], current(t + step_ns))
        x = [a + step_ns / 6 * (b + 2 * c + 2 * d + e) for a, b, c, d, e in zip(x, k1, k2, k3, k4)]
        wave.append(x[4])
    top = max(range(len(wave)), key=wave.__getitem__)
    return wave[top], top * step_ns, wave[-1]


class KnownAnswer(unittest.TestCase):

    def test_cr_rc2(self):
        """With 1 ps rise and lag and no residue, a short charge Q reaches shaper1
        as Q*CORE_GAIN at once, so v1 = Q*CORE_GAIN*S1_GAIN*exp(-t/tau) with
        tau = S1_DECAY. Two more poles at 1/tau (zeta = 1, wn = 1/tau) give
        v2 = S2_GAIN*Q*CORE_GAIN*S1_GAIN*(t/tau)^2/2*exp(-t/tau), which peaks at
        t = 2*tau with 2*exp(-2)*Q*CORE_GAIN*S1_GAIN*S2_GAIN. The trapezoid of
        the testbench moves the peak by its centre, 2.5 ns."""
        print("model: CR-RC^2 known answer, tau = 35 ns", flush=True)
        status, text = run("pavcsa_pulse_tb.sv", parameters="model_params_known.svh")
        self.assertEqual(status, 0, text)
        self.assertEqual(errors(text), [])
        for suffix, core_gain in (("high", 1.0), ("low", 4.0)):
            expected = core_gain * 2.75 * 3.42 * 2 * math.exp(-2)
            self.assertAlmostEqual(value(text, "gain_" + suffix) / expected, 1.0, delta=0.005)
            self.assertAlmostEqual(value(text, "tp_" + suffix) / (2 * 35.0 + 2.5), 1.0, delta=0.005)


class PulseBench(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        print("model: pulse testbench with the example parameters", flush=True)
        cls.status, cls.text = run("pavcsa_pulse_tb.sv")

    def test_gains(self):
        print("model: gains of the right size and ratio", flush=True)
        p = parameters("model_params_example.svh")
        self.assertEqual(self.status, 0, self.text)
        self.assertEqual(errors(self.text), [])
        high = value(self.text, "gain_high")
        low = value(self.text, "gain_low")
        self.assertTrue(4.25 < high < 5.75, high)
        self.assertTrue(17 < low < 23, low)
        # the low range rises more slowly, which costs it about 1%
        expected = p["CORE_GAIN_LOW"] / p["CORE_GAIN_HIGH"]
        self.assertTrue(abs(low / high / expected - 1) < 0.02, (low / high, expected))
        self.assertAlmostEqual(value(self.text, "amp_high") / (high * 0.165), 1.0, delta=1e-5)
        self.assertAlmostEqual(value(self.text, "amp_low") / (low * 0.040), 1.0, delta=1e-5)

    def test_equations(self):
        print("model: peaks against the equations at a 20 ps step", flush=True)
        p = parameters("model_params_example.svh")
        for suffix, charge in (("HIGH", 165.0), ("LOW", 40.0)):
            peak, peaking, _ = equations_pulse(p, suffix, charge)
            name = suffix.lower()
            self.assertTrue(abs(value(self.text, "amp_" + name) / peak - 1) < 0.001,
                            (suffix, value(self.text, "amp_" + name), peak))
            self.assertTrue(abs(value(self.text, "tp_" + name) - peaking) < 0.1,
                            (suffix, value(self.text, "tp_" + name), peaking))

    def test_range_changes_settle(self):
        print("model: range changes settle", flush=True)
        self.assertTrue(0 <= value(self.text, "settle_down_pct") < 0.1)
        self.assertTrue(0 <= value(self.text, "settle_up_pct") < 0.1)

    def test_smaller_step(self):
        print("model: 0.05 ns step against 0.25 ns", flush=True)
        status, fine = run("pavcsa_pulse_tb.sv", overrides=[("STEP_NS", 0.05)])
        self.assertEqual(status, 0, fine)
        for suffix in ("high", "low"):
            self.assertTrue(abs(value(fine, "amp_" + suffix) / value(self.text, "amp_" + suffix) - 1) < 0.001)
            self.assertTrue(abs(value(fine, "tp_" + suffix) - value(self.text, "tp_" + suffix)) < 0.1)


class Detail(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        print("model: baselines, range-change charges and pole-zero tails", flush=True)
        cls.status, cls.text = run("model_detail_tb.sv")
        cls.p = parameters("model_params_example.svh")

    def test_baselines(self):
        self.assertEqual(self.status, 0, self.text)
        self.assertAlmostEqual(value(self.text, "base_high_mv"), self.p["BASE_HIGH_MV"], delta=3e-5)
        self.assertAlmostEqual(value(self.text, "base_low_mv"), self.p["BASE_LOW_MV"], delta=3e-5)

    def test_range_change_charges(self):
        """Each change brings its charge through the new range, plus the step
        between the baselines. The change to high comes 8 us after a 40 fC
        pulse, whose CSA step adds its own share."""
        step = self.p["BASE_LOW_MV"] - self.p["BASE_HIGH_MV"]
        gain_low = equations_pulse(self.p, "LOW", 1.0, end_ns=200.0)[0] * 1000
        gain_high = equations_pulse(self.p, "HIGH", 1.0, end_ns=200.0)[0] * 1000
        down = self.p["SWITCH_DOWN_FC"] * gain_low + step
        charge = self.p["SWITCH_UP_FC"] + self.p["SWITCH_UP_FC_MV"] * residual_mv(self.p, "LOW", 40.0, 8000.0)
        up = charge * gain_high - step
        self.assertAlmostEqual(value(self.text, "switch_down_mv") / down, 1.0, delta=0.01)
        self.assertAlmostEqual(value(self.text, "switch_up_mv") / up, 1.0, delta=0.01)

    def test_change_after_pulse(self):
        print("model: a range change 2.5 us after a pulse", flush=True)
        status, text = run("model_residual_tb.sv")
        self.assertEqual(status, 0, text)
        gain_high = equations_pulse(self.p, "HIGH", 1.0, end_ns=200.0)[0] * 1000
        left = residual_mv(self.p, "LOW", 40.0, 2500.0)
        self.assertGreater(abs(self.p["SWITCH_UP_FC_MV"] * left), abs(self.p["SWITCH_UP_FC"]))
        up = (self.p["SWITCH_UP_FC"] + self.p["SWITCH_UP_FC_MV"] * left) * gain_high
        self.assertAlmostEqual(value(text, "switch_up_mv") / up, 1.0, delta=0.01)

    def test_tails(self):
        print("model: tails 1 us after a pulse against the equations", flush=True)
        for suffix, charge in (("HIGH", 165.0), ("LOW", 40.0)):
            tail = equations_pulse(self.p, suffix, charge)[2] * 1000
            self.assertAlmostEqual(value(self.text, f"tail_{suffix.lower()}_mv") / tail, 1.0, delta=0.02,
                                   msg=suffix)


    def test_clip(self):
        self.assertAlmostEqual(value(self.text, "clip_top_v"), self.p["SWING_V"], delta=1e-6)
        self.assertAlmostEqual(value(self.text, "clip_bottom_v"), -self.p["SWING_V"], delta=1e-6)


class Measurement(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        print("model: pulse measurement on known waveforms", flush=True)
        _, cls.text = run("model_measure_tb.sv", parameters=None, model=False)

    def test_known_peak_between_samples(self):
        self.assertEqual(value(self.text, "single_found"), 1)
        self.assertAlmostEqual(value(self.text, "single_base"), 0.1, delta=1e-6)
        self.assertAlmostEqual(value(self.text, "single_amplitude"), 0.5, delta=0.0005)
        self.assertAlmostEqual(value(self.text, "single_peaking"), 73.4, delta=0.01)

    def test_larger_peak_in_both_orders(self):
        self.assertAlmostEqual(value(self.text, "larger_first_peaking"), 100.0, delta=0.01)
        self.assertAlmostEqual(value(self.text, "larger_second_peaking"), 250.0, delta=0.01)
        self.assertAlmostEqual(value(self.text, "larger_first_amplitude"), 0.5, delta=0.0005)
        self.assertAlmostEqual(value(self.text, "larger_second_amplitude"), 0.5, delta=0.0005)

    def test_no_peak_fails(self):
        for name in ("negative_found", "ramp_found", "nan_base_found", "late_found"):
            self.assertEqual(value(self.text, name), 0, name)
        self.assertIn("Error: pulse at 8000.0 ns has no peak inside its window", self.text)
        self.assertIn("Error: pulse at 10000.0 ns has no peak inside its window", self.text)
        self.assertIn("Error: pulse at 12000.0 ns gives no valid amplitude", self.text)
        self.assertIn("Error: pulse at 16800.0 ns lies outside the record", self.text)

    def test_largest_deviation_in_both_orders(self):
        self.assertAlmostEqual(value(self.text, "deviation_negative_second"), 0.03, delta=1e-5)
        self.assertAlmostEqual(value(self.text, "deviation_negative_first"), 0.03, delta=1e-5)

    def test_deviation_without_data_fails(self):
        self.assertEqual(value(self.text, "deviation_nan_found"), 0)
        self.assertEqual(value(self.text, "deviation_late_found"), 0)
        self.assertIn("Error: vdiff is not a number at 16200.0 ns", self.text)


class SelfCheck(unittest.TestCase):

    def test_passes(self):
        print("model: self-checking testbench with the example parameters", flush=True)
        status, text = run("pavcsa_tb.sv")
        self.assertEqual(status, 0, text)
        self.assertEqual(errors(text), [])
        self.assertEqual(values(text, "failures"), [0])
        self.assertEqual(text.count(", pass"), 26, text)

    def test_unsettled_range_change_fails(self):
        print("model: planted bug, a range change that never settles", flush=True)
        status, text = run("pavcsa_tb.sv", patch="model_bug_unsettled.patch")
        self.assertEqual(status, 0, text)
        self.assertGreater(value(text, "failures"), 0)
        self.assertRegex(text, r"change to low range .*FAIL")

    def test_stuck_nan_fails(self):
        print("model: planted bug, outputs NaN after the pin is driven", flush=True)
        status, text = run("pavcsa_tb.sv", patch="model_bug_stuck_nan.patch")
        self.assertEqual(status, 0, text)
        self.assertGreater(value(text, "failures"), 0)
        self.assertIn("outp always a number after reset, FAIL", text)
        self.assertIn("outn always a number after reset, FAIL", text)

    def test_hit_with_en_low_fails(self):
        print("model: planted bug, hit ignores en", flush=True)
        status, text = run("pavcsa_tb.sv", patch="model_bug_disc_enable.patch")
        self.assertEqual(status, 0, text)
        self.assertGreater(value(text, "failures"), 0)
        self.assertIn("hit low while en is low, FAIL", text)
        self.assertRegex(text, r"165 fC with en low hits 1 per pulse.*FAIL")

    def test_delay_in_whole_steps_fails(self):
        print("model: planted bug, hit delayed from the sample after the crossing", flush=True)
        status, text = run("pavcsa_tb.sv", patch="model_bug_disc_steps.patch")
        self.assertEqual(status, 0, text)
        self.assertGreater(value(text, "failures"), 0)
        self.assertRegex(text, r"delay .* ns, limits .*FAIL")

    def test_pulse_bench_stops_without_peak(self):
        print("model: pulse testbench on NaN outputs", flush=True)
        status, text = run("pavcsa_pulse_tb.sv", patch="model_bug_stuck_nan.patch")
        self.assertNotEqual(status, 0)
        self.assertTrue(errors(text), text)
        self.assertEqual(values(text, "gain_high"), [])


class Parameters(unittest.TestCase):

    def test_missing_file_fails_to_compile(self):
        print("model: no parameter file", flush=True)
        built, ran = simulate("pavcsa_tb.sv", parameters=None)
        self.assertNotEqual(built.returncode, 0)
        self.assertIsNone(ran)
        self.assertIn("pavcsa_params.svh", built.stdout + built.stderr)

    def test_none_kept_with_the_model(self):
        self.assertFalse((MODEL / "pavcsa_params.svh").exists(), "parameter files are generated per corner")

    def test_negative_time_constant_fails(self):
        print("model: negative rise time", flush=True)
        status, text = run("pavcsa_tb.sv", parameters="model_params_garbled.svh")
        self.assertNotEqual(status, 0)
        self.assertIn("Error: pavcsa_params.svh holds a time constant", text)
        self.assertEqual(values(text, "failures"), [])


class Discriminator(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        print("model: discriminator on known ramps", flush=True)
        cls.status, cls.text = run("model_disc_tb.sv")
        cls.p = parameters("model_params_example.svh")

    def pin(self, name):
        match = re.search(rf"^{name} = (\S+)$", self.text, re.MULTILINE)
        self.assertIsNotNone(match, f"{name} not printed:\n{self.text}")
        return match.group(1)

    def test_trip_points(self):
        """A ramp at 0.01 mV/ns reaches hit 0.01 mV/ns times the delay past the trip point."""
        self.assertEqual(self.status, 0, self.text)
        p = self.p
        late = 0.01 * p["DISC_DELAY_NS"]
        self.assertAlmostEqual(value(self.text, "rise40_mv"), p["DISC_TRIP40_MV"] + late, delta=0.002)
        self.assertAlmostEqual(value(self.text, "offset_rise40_mv"), p["DISC_TRIP40_MV"] + 5.0 + late, delta=0.002)
        trip140 = p["DISC_TRIP40_MV"] + 100 * p["DISC_LSB_MV"]
        self.assertAlmostEqual(value(self.text, "rise140_mv"), trip140 + late, delta=0.002)
        self.assertAlmostEqual(value(self.text, "fall140_mv"), trip140 - p["DISC_HYST_MV"] - late, delta=0.002)
        self.assertEqual(value(self.text, "slow_rises"), 2)

    def test_delay_both_edges(self):
        print("model: delay from the crossing between samples, rising and falling", flush=True)
        self.assertAlmostEqual(value(self.text, "rise_delay_ns"), self.p["DISC_DELAY_NS"], delta=0.002)
        self.assertAlmostEqual(value(self.text, "fall_delay_ns"), self.p["DISC_DELAY_NS"], delta=0.002)

    def test_hysteresis_holds(self):
        self.assertEqual(value(self.text, "wobble_rises"), 1)

    def test_enable(self):
        self.assertEqual(value(self.text, "disabled_rises"), 0)
        self.assertEqual(self.pin("disabled_hit"), "0")
        self.assertEqual(self.pin("enabled_hit"), "1")

    def test_fixed_pins(self):
        print("model: pins and output fixed from time 0, threshold below the output", flush=True)
        self.assertEqual(self.pin("fixed_early_hit"), "0")
        self.assertEqual(self.pin("fixed_late_hit"), "1")

    def test_unknown_pins(self):
        for name in ("th_unknown_hit", "en_unknown_hit", "range_unknown_hit"):
            self.assertEqual(self.pin(name), "x", name)
        self.assertEqual(self.pin("known_again_hit"), "1")

    def test_garbled_hysteresis_fails(self):
        print("model: negative discriminator hysteresis", flush=True)
        status, text = run("pavcsa_tb.sv", parameters="model_params_disc_garbled.svh")
        self.assertNotEqual(status, 0)
        self.assertIn("Error: pavcsa_params.svh holds a discriminator", text)
        self.assertIn("negative hysteresis", text)
        self.assertEqual(values(text, "failures"), [])


def garwood(count, upper):
    """Exact 95% bound of a Poisson mean from one count, by bisection on the
    cumulative distribution."""
    def at_most(n, mean):
        if mean <= 0:
            return 1.0
        return sum(math.exp(-mean + k * math.log(mean) - math.lgamma(k + 1)) for k in range(n + 1))
    if not upper and count == 0:
        return 0.0
    low, high = 0.0, count + 10 * math.sqrt(count + 1) + 10
    for _ in range(100):
        middle = (low + high) / 2
        if (at_most(count, middle) > 0.025) if upper else (at_most(count - 1, middle) > 0.975):
            low = middle
        else:
            high = middle
    return (low + high) / 2


class HitRecord(unittest.TestCase):
    """Noise hit-rate record on the CR-RC^2 known answer, whose white charge noise
    has S(w) in proportion to 1/(1 + (w tau)^2)^3. Then the integral of w^2 S over
    that of S is 1/(3 tau^2), so Rice's nu0 is 1/(2 pi sqrt(3) tau), 2.6254 MHz at
    tau = 35 ns."""

    NU0_MHZ = 1e3 / (2 * math.pi * math.sqrt(3) * 35.0)

    @classmethod
    def setUpClass(cls):
        print("model: hit-rate record, 2 ms on the CR-RC^2 known answer", flush=True)
        cls.status, cls.text = run("hits_tb.sv", parameters="model_params_known.svh",
                                   overrides=[("RECORD_NS", 2.0e6)], timeout=300)
        cls.p = parameters("model_params_known.svh")
        cls.rows = [line.split() for line in cls.text.splitlines() if re.match(r"(high|low) \d\.\d ", line)]

    def sigma(self, suffix):
        p = self.p
        return math.sqrt(p[f"NOISE_A_{suffix}"] + 10 * p[f"NOISE_B_{suffix}"] + 100 * p[f"NOISE_C_{suffix}"])

    def test_rice_rate(self):
        self.assertEqual(self.status, 0, self.text)
        self.assertEqual(errors(self.text), [])
        found = re.findall(r"(high|low) range, rms (\S+) mV, Rice's nu0 (\S+) MHz at the 4.0 ns step and (\S+) MHz",
                           self.text)
        self.assertEqual([name for name, *_ in found], ["high", "low"], self.text)
        for name, rms, coarse, fine in found:
            self.assertAlmostEqual(float(rms) / self.sigma(name.upper()), 1.0, delta=1e-3, msg=name)
            self.assertAlmostEqual(float(fine) / self.NU0_MHZ, 1.0, delta=0.003, msg=name)
            self.assertAlmostEqual(float(coarse) / self.NU0_MHZ, 1.0, delta=0.01, msg=name)

    def test_record_rms(self):
        found = re.findall(r"(high|low) range, record rms (\S+) mV against (\S+) mV", self.text)
        self.assertEqual(len(found), 2, self.text)
        for name, measured, formula in found:
            self.assertAlmostEqual(float(measured) / float(formula), 1.0, delta=0.05, msg=name)

    def test_levels(self):
        print("model: thresholds at 3 to 6 times the rms above the baseline", flush=True)
        self.assertEqual(len(self.rows), 14, self.text)
        for row in self.rows:
            suffix = row[0].upper()
            level = float(row[1])
            expected = self.p[f"BASE_{suffix}_MV"] + level * self.sigma(suffix)
            self.assertAlmostEqual(float(row[2]), expected, delta=1e-3, msg=row)
        self.assertEqual([float(row[1]) for row in self.rows[:7]], [3.0, 3.5, 4.0, 4.5, 5.0, 5.5, 6.0])

    def test_counts_against_rice(self):
        """Rice's count over 2 ms, and the record's counts inside 99.9% of a Poisson
        count where it expects 20 or more."""
        for row in self.rows:
            level = float(row[1])
            count = int(row[4])
            rice = float(row[5])
            self.assertAlmostEqual(rice / (self.NU0_MHZ * 1e6 * math.exp(-level ** 2 / 2) * 2e-3), 1.0, delta=0.01,
                                   msg=row)
            if rice >= 20:
                self.assertLess(abs(count - rice), 3.3 * math.sqrt(rice), msg=row)
                self.assertIn(row[10], ("agrees", "differs"), msg=row)
            else:
                self.assertEqual(row[10], "too_short", msg=row)
        for name in ("high", "low"):
            counts = [int(row[4]) for row in self.rows if row[0] == name]
            self.assertEqual(counts, sorted(counts, reverse=True), name)
            self.assertGreater(counts[0], 20, name)

    def test_summary(self):
        print("model: the record names the thresholds that its length checks", flush=True)
        for name in ("high", "low"):
            checked = [row[1] for row in self.rows if row[0] == name and row[10] != "too_short"]
            unchecked = [row[1] for row in self.rows if row[0] == name and row[10] == "too_short"]
            match = re.search(rf"^hits_tb: {name} range, checked at ([\d. ]+) times the rms, too short at ([\d. ]+),",
                              self.text, re.MULTILINE)
            self.assertIsNotNone(match, self.text)
            self.assertEqual(match.group(1).split(), checked)
            self.assertEqual(match.group(2).split(), unchecked)

    def test_time_high(self):
        """hit is high for a small share of the time. A threshold below the
        baseline, or the time taken from the wrong edges, gives nearly all of it."""
        for row in self.rows:
            self.assertLess(float(row[8]), 0.01, msg=row)
        self.assertGreater(float(self.rows[0][8]), 0.0)

    def test_poisson_intervals(self):
        for count, low, high in ((0, 0.0, 3.6889), (1, 0.0253, 5.5716), (10, 4.7954, 18.3904)):
            self.assertAlmostEqual(garwood(count, False), low, delta=1e-3)
            self.assertAlmostEqual(garwood(count, True), high, delta=1e-3)
        for row in self.rows:
            count = int(row[4])
            self.assertAlmostEqual(float(row[6]), garwood(count, False), delta=1e-3 * (1 + count), msg=row)
            self.assertAlmostEqual(float(row[7]), garwood(count, True), delta=1e-3 * (1 + count), msg=row)
        self.assertTrue(any(int(row[4]) == 0 for row in self.rows))

    def test_garbled_parameters_fail(self):
        print("model: hit-rate record on a negative hysteresis", flush=True)
        status, text = run("hits_tb.sv", parameters="model_params_disc_garbled.svh", overrides=[("RECORD_NS", 1.0e5)])
        self.assertNotEqual(status, 0)
        self.assertIn("Error: pavcsa_params.svh holds a discriminator", text)
        self.assertFalse(re.search(r"^(high|low) \d\.\d ", text, re.MULTILINE))


class Noise(unittest.TestCase):

    def test_output_rms(self):
        print("model: output noise at 10 pF against the formula", flush=True)
        status, text = run("model_noise_tb.sv")
        self.assertEqual(status, 0, text)
        for suffix in ("high", "low"):
            measured = value(text, f"rms_{suffix}_mv")
            formula = value(text, f"formula_{suffix}_mv")
            self.assertAlmostEqual(measured / formula, 1.0, delta=0.1, msg=suffix)

    def test_seed_repeats(self):
        print("model: same seed twice, then another seed", flush=True)
        short = [("RUN_NS", 4000.0)]
        _, first = run("model_noise_tb.sv", overrides=short)
        _, second = run("model_noise_tb.sv", overrides=short)
        _, other = run("model_noise_tb.sv", overrides=short + [("SEED", 8)])
        self.assertEqual(first, second)
        self.assertNotEqual(value(first, "checksum"), value(other, "checksum"))
        self.assertEqual(value(first, "samples"), value(other, "samples"))


if __name__ == "__main__":
    unittest.main()
