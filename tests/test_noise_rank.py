"""Noise contributor ranking of the noise bench."""

import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile
import unittest

from ngspice_run import CASES, ROOT, value

SCRIPT = ROOT / "benches" / "noise_rank.py"
LINE = re.compile(r"noise:\s+(\S+)\s+([\d.]+)% of the power\s+(\d+) e$")
BOLTZMANN = 1.380649e-23


def rank(*files, folder=None):
    """Run the ranking script on FILES, or on FOLDER as the sign-off run
    folder, and return its exit code and output."""
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder:
        environment["SIGNOFF_DIR"] = str(folder)
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, files)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout + done.stderr


def ranking(text, name):
    """Device, share in percent and electrons of each line under range NAME."""
    rows = []
    inside = False
    for line in text.splitlines():
        if line.startswith("noise: ") and " range, " in line:
            inside = line.startswith(f"noise: {name} range, ")
        elif inside and LINE.match(line):
            device, share, electrons = LINE.match(line).groups()
            rows.append((device, float(share), float(electrons)))
    return rows


class Resistors(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        # Run the deck in a folder that stays until the ranking has read it.
        cls.folder = tempfile.TemporaryDirectory()
        init = pathlib.Path(cls.folder.name, ".spiceinit")
        init.write_text(f"set num_threads=1\nset ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")
        environment = dict(os.environ, SPICE_USERINIT_DIR=cls.folder.name)
        done = subprocess.run(["ngspice", "-b", str(CASES / "noise_resistors.sp")], cwd=cls.folder.name,
                              env=environment, capture_output=True, text=True, timeout=120)
        cls.deck = done.stdout + done.stderr
        cls.code, cls.text = rank(folder=cls.folder.name)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_known_shares(self):
        print("noise_rank: resistors of 1k, 2k and 4k, shares 4/7, 2/7 and 1/7", flush=True)
        self.assertEqual(self.code, 0, self.text)
        enc = value(self.deck, "enc_low")
        expected = [("xa", 4 / 7), ("rb", 2 / 7), ("rc", 1 / 7)]
        rows = ranking(self.text, "low")
        self.assertEqual([row[0] for row in rows], [device for device, _ in expected])
        for (device, share, electrons), (_, known) in zip(rows, expected):
            self.assertAlmostEqual(share, 100 * known, delta=0.06, msg=device)
            self.assertAlmostEqual(electrons, enc * math.sqrt(known), delta=0.001 * enc, msg=device)

    def test_total_is_rms_volts(self):
        print("noise_rank: integrated total of 571 Ohm from 1 kHz to 1 GHz", flush=True)
        parallel = 1 / (1 / 1e3 + 1 / 2e3 + 1 / 4e3)
        volts = math.sqrt(4 * BOLTZMANN * 300.15 * parallel * (1e9 - 1e3))
        self.assertAlmostEqual(value(self.deck, "enc_low"), volts / 1e-8, delta=0.002 * volts / 1e-8)

    def test_swapped_order(self):
        print("noise_rank: resistors swapped, ranking reversed", flush=True)
        rows = ranking(self.text, "high")
        self.assertEqual([row[0] for row in rows], ["rc", "rb", "xa"])
        self.assertAlmostEqual(rows[0][1], 100 * 4 / 7, delta=0.06)
        self.assertAlmostEqual(rows[2][1], 100 * 1 / 7, delta=0.06)

    def test_no_figures_printed(self):
        print("noise_rank: progress lines only", flush=True)
        self.assertFalse([line for line in self.text.splitlines() if " = " in line])


class KitNames(unittest.TestCase):

    def test_sources_summed_by_device(self):
        print("noise_rank: kit MOSFET and poly resistor, sources summed", flush=True)
        code, text = rank(CASES / "noise_kit.raw")
        self.assertEqual(code, 0, text)
        rows = ranking(text, "kit")
        self.assertEqual(rows, [("xs2.xrin1", 79.4, 891), ("xcore.xm1", 19.8, 445), ("rtp0", 0.8, 89)])


class BadInput(unittest.TestCase):

    def check_fails(self, path, words):
        code, text = rank(path)
        self.assertNotEqual(code, 0)
        self.assertIn(words, text)
        self.assertEqual(ranking(text, "low") + ranking(text, "high"), [])

    def test_missing_file(self):
        print("noise_rank: missing file", flush=True)
        self.check_fails(CASES / "noise_absent.raw", "is missing")

    def test_missing_folder_variable(self):
        print("noise_rank: no file and no run folder", flush=True)
        code, text = rank()
        self.assertNotEqual(code, 0)
        self.assertIn("SIGNOFF_DIR", text)

    def test_empty_file(self):
        print("noise_rank: empty file", flush=True)
        self.check_fails(CASES / "noise_empty.raw", "is empty")

    def test_garbled_file(self):
        print("noise_rank: values cut short", flush=True)
        self.check_fails(CASES / "noise_garbled.raw", "is garbled")

    def test_missing_total(self):
        print("noise_rank: no onoise_total", flush=True)
        self.check_fails(CASES / "noise_nototal.raw", "lacks onoise_total")


if __name__ == "__main__":
    unittest.main()
